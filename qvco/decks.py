"""Decks of the command benches: the search on the whole circuit, then runs at a held code.

A command bench gets the sign-off's model header and netlist through SIGNOFF_HEADER and
SIGNOFF_NETLIST, and writes its own decks around them in SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from qvco import measure

ROOT = Path(__file__).resolve().parent.parent
ENABLE_NS = 5.7
# The search holds its code at the 13th clock edge after enable, 70.5 ns; the bits settle well within 2 ns
SEARCH_NS = 73.0
# vtune at the trim, near the middle of the band, through 1 kohm as in every bench
TRIM_V = 0.75
TRIM_VTUNE = f"vtunesource vtune_source 0 {TRIM_V}"

# Control points of the tuning sweep in volts. The first point holds from time zero, so the
# start-up from enable (5.7 ns) settles by 14 ns. After each step the frequency is within 0.02 %
# of its final value in 8 ns, and is read over the next 5 ns.
SWEEP_POINTS = [0.0, 0.3, 0.6, 0.9, 1.2]
FIRST_NS = 19.0
POINT_NS = 13.0
SETTLE_NS = 8.0
EDGE_NS = 0.05

# The whole circuit, for the search
WHOLE = """
xdut vdd 0 vref vtune clk en code0 code1 code2 code3 code4 clk_buf en_buf cmp
+ i_outp i_outn q_outp q_outn i_p i_n q_p q_n qvco
"""

# The oscillator with its detector and buffers alone, for a held code. The comparator and
# the interface cells do not touch the tanks at a held code, and hold most of the MOS devices.
ANALOG = """
xdut vdd 0 vref vtune b0 b1 b2 b3 b4 vpk vrep
+ i_outp i_outn q_outp q_outn i_p i_n q_p q_n qvco_analog
"""


def progress(bench, message):
    print(f"{bench}: {message}", file=sys.stderr, flush=True)


def project_file(name):
    """A bench or circuit file with its includes of leaf blocks taken out, since the netlist has them."""
    text = (ROOT / name).read_text()
    return re.sub(r"(?im)^\.include\s+\S+\.sp\s*$", "", text)


def logic_fragment(folder):
    # Link the logic into the run folder, because ngspice lowers the case of a path in sim_args
    link = folder / "amp_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/amp_cal.vvp")
    return project_file("benches/logic.inc").replace("$ROOT/build/rtl/amp_cal.vvp", "./amp_cal.vvp")


def deck(folder, name, body, vtune=TRIM_VTUNE):
    """Write a deck from the sign-off header and netlist, the top level, the sources and a body."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    parts = [
        f"* {name}",
        header,
        f'.include "{netlist}"',
        project_file("circuits/qvco.sp"),
        project_file("benches/next_stage.sp"),
        f".param t_enable={ENABLE_NS}n t_supply=0 t_noise=0",
        project_file("benches/sources.inc"),
        vtune,
        "rtune vtune_source vtune 1k",
        body,
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(parts) + "\n")
    return path


def simulate(bench, folder, path):
    progress(bench, f"running {path.name}")
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|aborted", text):
        raise measure.MeasureError(f"ngspice failed on {path.name}, see {log}")


def run_and_write(stop_ns, saved, data):
    """Options, transient and the control block that writes the saved vectors to data."""
    columns = " ".join(saved)
    lets = "\n".join(f"let {name} = {vector}" for name, vector in saved.items())
    vectors = " ".join(saved.values())
    return f"""
* 100 Mohm from every node to ground helps the saturated full-scale start-up past timestep failures
.option method=trap reltol=1e-3 rshunt=1e8
.save {vectors}
.tran 2p {stop_ns}n 0 2p
.control
set wr_singlescale
set wr_vecnames
run
{lets}
wrdata {data} {columns}
.endc
"""


def search(bench, folder):
    """Run the search on the whole circuit at the trim's vtune, as in the system bench, and return the held code."""
    saved = {"ip": "v(i_p)", "in": "v(i_n)", "en": "v(en)"}
    saved |= {f"b{bit}": f"v(xdut.b{bit})" for bit in range(5)}
    body = logic_fragment(folder) + WHOLE + run_and_write(SEARCH_NS, saved, "search.dat")
    simulate(bench, folder, deck(folder, "search", body))
    table = measure.load_table(folder / "search.dat", ["time", *saved])
    return measure.code_from_bits(table)


def held_code(code):
    """Sources that put a code straight onto the DAC bits from enable on."""
    sources = ["vbiton bit_on 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd})"]
    for bit in range(5):
        level = "bit_on" if code >> bit & 1 else "0"
        sources.append(f"vbit{bit} b{bit} {level} 0")
    return "\n".join(sources) + "\n" + ANALOG


def sweep_source():
    """vtune at each control point in turn, from time zero."""
    corners = [(0.0, SWEEP_POINTS[0])]
    for index, level in enumerate(SWEEP_POINTS[1:]):
        step = FIRST_NS + index * POINT_NS
        corners += [(step, SWEEP_POINTS[index]), (step + EDGE_NS, level)]
    return "vtunesource vtune_source 0 pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in corners) + ")"


def sweep_windows():
    """Reading window of each control point, in seconds."""
    ends = [FIRST_NS + index * POINT_NS for index in range(len(SWEEP_POINTS))]
    return [(1e-9 * (end - POINT_NS + SETTLE_NS), 1e-9 * end) for end in ends]


def sweep_stop_ns():
    return FIRST_NS + (len(SWEEP_POINTS) - 1) * POINT_NS


def tuning_sweep(bench, folder):
    """Search at the trim, then sweep vtune over the control points at the held code.

    Returns the held code and the tune figures (frequency and both amplitudes at each point).
    """
    held = search(bench, folder)
    progress(bench, f"held code {held}")
    saved = {"ip": "v(i_p)", "in": "v(i_n)", "qp": "v(q_p)", "qn": "v(q_n)",
             "oip": "v(i_outp)", "oin": "v(i_outn)"}
    body = held_code(held) + run_and_write(sweep_stop_ns(), saved, "sweep.dat")
    simulate(bench, folder, deck(folder, "sweep", body, vtune=sweep_source()))
    table = measure.load_table(folder / "sweep.dat", ["time", *saved])
    return held, measure.tune_figures(table, sweep_windows())
