"""Held-code check"""

import os
import re
import subprocess
import sys
from pathlib import Path

from qvco import measure

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
ENABLE_NS = 5.7
STATIC_NS = 25.0
FULL_SCALE = 31


def progress(message):
    print(f"code: {message}", file=sys.stderr, flush=True)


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


def deck(folder, name, body):
    """Write a deck from the sign-off header and netlist, the top level, the sources and a body."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    parts = [
        f"* {name}",
        header,
        f'.include "{netlist}"',
        project_file("circuits/qvco.sp"),
        project_file("benches/next_stage.sp"),
        f".param t_enable={ENABLE_NS}n t_supply=0",
        project_file("benches/sources.inc"),
        "vtunesource vtune_source 0 0.6",
        "rtune vtune_source vtune 1k",
        body,
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(parts) + "\n")
    return path


def simulate(folder, path):
    progress(f"running {path.name}")
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|aborted", text):
        raise measure.MeasureError(f"ngspice failed on {path.name}, see {log}")


def instance_and_run(stop_ns, saved, data):
    columns = " ".join(saved)
    lets = "\n".join(f"let {name} = {vector}" for name, vector in saved.items())
    vectors = " ".join(saved.values())
    return f"""
xdut vdd 0 vref vtune clk en code0 code1 code2 code3 code4 clk_buf en_buf cmp
+ i_outp i_outn q_outp q_outn i_p i_n q_p q_n qvco
.option method=trap reltol=1e-3 rshunt=1e9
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


def calibrate(folder):
    """Run the search as in the system bench and return the held code."""
    saved = {"ip": "v(i_p)", "in": "v(i_n)", "en": "v(en)"}
    saved |= {f"b{bit}": f"v(xdut.b{bit})" for bit in range(5)}
    body = logic_fragment(folder) + instance_and_run(100, saved, "search.dat")
    simulate(folder, deck(folder, "search", body))
    table = measure.load_table(folder / "search.dat", ["time", *saved])
    return measure.code_from_bits(table)


def static_amplitude(folder, code):
    """Differential peak amplitude of tank I with the code held from enable on."""
    sources = ["vcodehigh code_high 0 {vdd}"]
    for bit in range(5):
        level = "code_high" if code >> bit & 1 else "0"
        sources.append(f"rcode{bit} {level} code{bit} 50")
    saved = {"ip": "v(i_p)", "in": "v(i_n)"}
    body = "\n".join(sources) + instance_and_run(STATIC_NS, saved, f"static{code}.dat")
    simulate(folder, deck(folder, f"static{code}", body))
    table = measure.load_table(folder / f"static{code}.dat", ["time", *saved])
    return measure.peak_amplitude(table["time"], table["ip"] - table["in"], 1e-9 * (STATIC_NS - 5), 1e-9 * STATIC_NS)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        held = calibrate(folder)
        progress(f"held code {held}")
        codes = [code for code in range(held - 2, held + 2) if 0 <= code <= FULL_SCALE]
        amplitudes = {code: static_amplitude(folder, code) for code in codes}
        full = amplitudes[FULL_SCALE] if FULL_SCALE in amplitudes else static_amplitude(folder, FULL_SCALE)
        error = measure.held_code_error(held, amplitudes)
    except measure.MeasureError as failure:
        print(f"code: error: {failure}", file=sys.stderr)
        return 1

    print(f"held_code = {held}")
    for code, amplitude in amplitudes.items():
        print(f"amp_code{code}_v = {amplitude:.6g}")
    print(f"error_lsb = {error}")
    print(f"amp_full_v = {full:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
