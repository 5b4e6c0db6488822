"""Decks of the command benches: the search on the whole circuit, then runs at a held code.

A command bench gets the sign-off's model header and netlist through SIGNOFF_HEADER and
SIGNOFF_NETLIST, and writes its own decks around them in SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

from qvco import measure

ROOT = Path(__file__).resolve().parent.parent
ENABLE_NS = 5.7
# The search holds its code at the 13th clock edge after enable, 70.5 ns; the bits settle well within 2 ns
SEARCH_NS = 73.0
# vtune at the trim, through 1 kohm as in every bench. The knees of the slices sit about 0.1 V lower at
# the slow corner than at the fast one, and 0.37 V leaves at least 4.4 % of range above and below the
# trim at both, which the band margins of 1 % need with the band step of 0.7 %.
TRIM_V = 0.37
TRIM_VTUNE = f"vtunesource vtune_source 0 {TRIM_V}"

# Control points of the tuning sweep in volts, 0.1 V apart. The first point holds from time zero,
# so the start-up from enable (5.7 ns) settles by 14 ns. Each later point is read over the last
# 2.5 ns of its 6 ns, against the vtune node's own mean there, which the 1 kohm source drives
# through the slices' capacitance.
SWEEP_POINTS = [round(0.1 * step, 1) for step in range(13)]
FIRST_NS = 16.0
POINT_NS = 6.0
SETTLE_NS = 3.5
EDGE_NS = 0.05

# Band search: the oscillator at a mid-scale code and the trim's vtune, at band 0, at each bit alone
# and at band 15, the band switches' gate RC (about 1 ns) settling for 1.5 ns and the frequency read
# over the next 2.5 ns. The bits' capacitances add, so 1/f^2 of every band follows from those of band 0
# and the four single bits; band 15 checks the sum. The band whose frequency lies nearest the middle
# of 9.7 to 10.3 GHz is chosen. Six bands in one run take 36 ns where all sixteen took 76 ns.
BANDS = 16
SEARCHED_BANDS = (0, 1, 2, 4, 8, 15)
BAND_CODE = 16
BAND_FIRST_NS = 16.0
BAND_NS = 4.0
BAND_SETTLE_NS = 1.5
TARGET_GHZ = 10.0

# The whole circuit, for the search
WHOLE = """
xdut vdd 0 vref vtune band0 band1 band2 band3 clk en code0 code1 code2 code3 code4 clk_buf en_buf cmp
+ i_outp i_outn q_outp q_outn i_p i_n q_p q_n qvco
"""

# The oscillator with its detector and buffers alone, for a held code. The comparator and
# the interface cells do not touch the tanks at a held code, and hold most of the MOS devices.
ANALOG = """
xdut vdd 0 vref vtune band0 band1 band2 band3 b0 b1 b2 b3 b4 vpk vrep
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


def deck(folder, name, body, vtune=TRIM_VTUNE, band=None, netlist=None):
    """Write a deck from the sign-off header and netlist, the top level, the sources and a body.

    With no band, the body must drive the band inputs itself. A netlist given here replaces the
    sign-off's.
    """
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"]).resolve()
    sources = project_file("benches/sources.inc")
    parts = [
        f"* {name}",
        header,
        f'.include "{netlist}"',
        project_file("circuits/qvco.sp"),
        project_file("benches/next_stage.sp"),
        f".param t_enable={ENABLE_NS}n t_supply=0 t_noise=0 band={0 if band is None else band}",
        sources if band is not None else re.sub(r"(?m)^vband\d .*\n", "", sources),
        vtune,
        "rtune vtune_source vtune 1k",
        body,
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(parts) + "\n")
    return path


# Copies by m on the kit's MOS line share one draw of the length and width offsets, while in the
# layout every copy is its own device with its own offsets. The kit already scales the threshold
# and mobility terms with m, so a mismatch run gives each such line a wrapper that cuts the offsets'
# spread by the square root of the copy count, the spread of the copies' mean. That is the first-order
# effect of separate instances, at the CPU cost of one. The wrapper's defaults are the kit line's, so
# that a parameter left off a line means the same on the wrapper.
COPIES_WRAPPER = """
.param kit_nmos_dl_mm={sg13g2_lv_nmos_dl_mm} kit_nmos_dw_mm={sg13g2_lv_nmos_dw_mm}
.subckt mos_copies d g s b w=0.35u l=0.34u ng=1 copies=1 ad=0 as=0 pd=0 ps=0 rfmode=0 pre_layout=1
.param sg13g2_lv_nmos_dl_mm={kit_nmos_dl_mm/sqrt(copies)}
.param sg13g2_lv_nmos_dw_mm={kit_nmos_dw_mm/sqrt(copies)}
xdevice d g s b sg13_lv_nmos w={w} l={l} ng={ng} m={copies} ad={ad} as={as} pd={pd} ps={ps} rfmode={rfmode} pre_layout={pre_layout}
.ends mos_copies
"""
COPIES_PARAMETERS = {"w", "l", "ng", "m", "ad", "as", "pd", "ps", "rfmode", "pre_layout"}


def separate_copy_offsets(text):
    """Put every sg13_lv_nmos line with copies (m above 1) on the mos_copies wrapper; returns the text and the count."""
    lines = []
    count = 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "sg13_lv_nmos":
            parameters = dict(word.lower().split("=", 1) for word in words[6:])
            if int(float(parameters.get("m", "1"))) > 1:
                unknown = set(parameters) - COPIES_PARAMETERS
                if unknown:
                    raise measure.MeasureError(f"copies of {words[0]} carry parameters the wrapper does not pass: {sorted(unknown)}")
                parameters["copies"] = parameters.pop("m")
                line = " ".join(words[:5] + ["mos_copies"] + [f"{key}={value}" for key, value in parameters.items()])
                count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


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
* 100 Mohm from every node to ground helps the saturated full-scale start-up past timestep failures;
* breakpoints within 10 fs of the time reached are dropped, because a step of a few fs onto one stalls
* an HBT in saturation
.option method=trap reltol=1e-3 rshunt=1e8 minbreak=1e-14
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


def band_search(bench, folder):
    """Step the band inputs through the searched bands at the trim's vtune and a held code.

    Returns the chosen band, the frequency of every band in GHz (measured or summed from the bits),
    and the per cent by which the sum misses the measured band 15.
    """
    ends = [BAND_FIRST_NS + index * BAND_NS for index in range(len(SEARCHED_BANDS))]
    sources = []
    for bit in range(4):
        corners = []
        for index, (band, end) in enumerate(zip(SEARCHED_BANDS, ends)):
            start = end - BAND_NS if index else 0.0
            level = "{vdd}" if band >> bit & 1 else "0"
            corners += [f"{start:g}n {level}", f"{end - EDGE_NS:g}n {level}"]
        sources.append(f"vband{bit} band_source{bit} 0 pwl(" + " ".join(corners) + ")")
    saved = {"oip": "v(i_outp)", "oin": "v(i_outn)"}
    body = "\n".join(sources) + "\n" + held_code(BAND_CODE) + run_and_write(ends[-1], saved, "bands.dat")
    simulate(bench, folder, deck(folder, "bands", body))
    table = measure.load_table(folder / "bands.dat", ["time", *saved])
    windows = [(1e-9 * (end - BAND_NS + BAND_SETTLE_NS), 1e-9 * end) for end in ends]
    measured = {band: measure.frequency(table["time"], table["oip"] - table["oin"], t0, t1) * 1e-9
                for band, (t0, t1) in zip(SEARCHED_BANDS, windows)}
    frequencies, check = measure.band_frequencies(measured, BANDS)
    return measure.nearest_band(frequencies, TARGET_GHZ), frequencies, check


def search(bench, folder, band):
    """Run the search on the whole circuit at the trim's vtune and a band, as in the system bench, and return the held code."""
    saved = {"ip": "v(i_p)", "in": "v(i_n)", "en": "v(en)"}
    saved |= {f"b{bit}": f"v(xdut.b{bit})" for bit in range(5)}
    body = logic_fragment(folder) + WHOLE + run_and_write(SEARCH_NS, saved, "search.dat")
    simulate(bench, folder, deck(folder, "search", body, band=band))
    table = measure.load_table(folder / "search.dat", ["time", *saved])
    return measure.code_from_bits(table)


def held_code(code):
    """Sources that put a code straight onto the DAC bits from enable on."""
    sources = ["vbiton bit_on 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd})"]
    for bit in range(5):
        level = "bit_on" if code >> bit & 1 else "0"
        sources.append(f"vbit{bit} b{bit} {level} 0")
    return "\n".join(sources) + "\n" + ANALOG


def sweep_source(points=SWEEP_POINTS):
    """vtune at each control point in turn, from time zero."""
    corners = [(0.0, points[0])]
    for index, level in enumerate(points[1:]):
        step = FIRST_NS + index * POINT_NS
        corners += [(step, points[index]), (step + EDGE_NS, level)]
    return "vtunesource vtune_source 0 pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in corners) + ")"


def sweep_windows(points=SWEEP_POINTS):
    """Reading window of each control point, in seconds."""
    ends = [FIRST_NS + index * POINT_NS for index in range(len(points))]
    return [(1e-9 * (end - POINT_NS + SETTLE_NS), 1e-9 * end) for end in ends]


def sweep_stop_ns(points=SWEEP_POINTS):
    return FIRST_NS + (len(points) - 1) * POINT_NS


def held_sweep(bench, folder, band, held, points):
    """Sweep vtune over the points at a held code and band; returns the saved table and the windows."""
    saved = {"ip": "v(i_p)", "in": "v(i_n)", "qp": "v(q_p)", "qn": "v(q_n)",
             "oip": "v(i_outp)", "oin": "v(i_outn)", "vt": "v(vtune)"}
    body = held_code(held) + run_and_write(sweep_stop_ns(points), saved, "sweep.dat")
    simulate(bench, folder, deck(folder, "sweep", body, vtune=sweep_source(points), band=band))
    return measure.load_table(folder / "sweep.dat", ["time", *saved]), sweep_windows(points)


def trim(bench, folder):
    """Band search, then the search on the whole circuit at that band; returns the band, its bands' frequencies and sum check, and the held code."""
    band, band_frequencies, check = band_search(bench, folder)
    progress(bench, f"band {band}")
    held = search(bench, folder, band)
    progress(bench, f"held code {held}")
    return band, band_frequencies, check, held


def tuning_sweep(bench, folder):
    """Band search and trim, then sweep vtune over the control points at the held code and band.

    Returns the band, the held code and the tune figures (frequency, vtune and both amplitudes at
    each point, then the band's ends, margins and gains).
    """
    band, band_frequencies, check, held = trim(bench, folder)
    table, windows = held_sweep(bench, folder, band, held, SWEEP_POINTS)
    figures = [("band_f_ghz", f) for f in band_frequencies] + [("band_sum_error_pct", check)]
    figures += measure.tune_figures(table, windows)
    return band, held, figures


# Ends of the temperature and supply range in C and V. The drift bench trims at one end and runs at the other.
COLD_END = (0.0, 1.08)
HOT_END = (85.0, 1.32)

# Held run after the move, read over its last 5 ns
MOVED_NS = 16.0
MOVED_READ_NS = 5.0


@contextmanager
def conditions(folder, name, temperature, supply):
    """Write the decks made within on a copy of the sign-off header that ends at its own temperature and vdd.

    ngspice keeps the last .temp and .param of a name, so the lines added after the header win.
    The trim functions read the header from SIGNOFF_HEADER, which points at the copy until the block ends.
    """
    original = os.environ["SIGNOFF_HEADER"]
    path = folder / f"{name}.spice"
    path.write_text(Path(original).read_text() + f"\n.temp {temperature:g}\n.param vdd={supply:g}\n")
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        yield path
    finally:
        os.environ["SIGNOFF_HEADER"] = original


def logged_conditions(folder, names):
    """Temperature and vdd that the logs of the named decks report, the same for all of them."""
    found = {name: measure.logged_conditions((folder / f"{name}.log").read_text(errors="replace")) for name in names}
    if len(set(found.values())) > 1:
        raise measure.MeasureError("the runs report different conditions: " +
                                   ", ".join(f"{name} {t:g} C {v:g} V" for name, (t, v) in found.items()))
    return found[names[0]]


def moved_run(bench, folder, band, code):
    """Run the oscillator with a code and band held from enable on; returns the saved table and its reading window."""
    saved = {"ip": "v(i_p)", "in": "v(i_n)", "qp": "v(q_p)", "qn": "v(q_n)",
             "tisw": "v(xdut.ti_sw)", "tqsw": "v(xdut.tq_sw)", "en": "v(en)"}
    saved |= {f"b{bit}": f"v(b{bit})" for bit in range(5)}
    saved |= {name: f"v(xdut.{name})" for name in measure.BAND_DRIVES}
    body = held_code(code) + run_and_write(MOVED_NS, saved, "moved.dat")
    simulate(bench, folder, deck(folder, "moved", body, band=band))
    table = measure.load_table(folder / "moved.dat", ["time", *saved])
    return table, (1e-9 * (MOVED_NS - MOVED_READ_NS), 1e-9 * MOVED_NS)
