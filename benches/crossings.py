"""Corner crossings outside CI"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/offline.toml"
CROSSINGS = {
    "cold_slow": "ss MOS, 1.08 V, 0 °C, typical passives and HBTs",
    "hot_fast_low_supply": "ff MOS, 1.08 V, 85 °C, res, cap and HBTs bcs",
    "cold_fast_high_supply": "ff MOS, 1.32 V, 0 °C, res, cap and HBTs bcs",
    "passives_low_band": "ff MOS, HBTs bcs, res and cap wcs, 1.32 V, 85 °C",
    "passives_high_band": "ss MOS, HBTs wcs, res and cap bcs, 1.08 V, 0 °C",
}
BENCHES = ["dac", "detector", "iq", "system", "tune"]

# signoff prints a run's figures as name=value words, or the reason that the run failed in their place
FIGURE = re.compile(r"[A-Za-z_]\w*=")


def progress(message):
    print(f"crossings: {message}", file=sys.stderr, flush=True)


def simulate(corner, bench, folder):
    """One bench at one crossing, in a folder of its own, with its log beside it."""
    out = folder / corner / bench
    log = folder / f"{corner}.{bench}.log"
    progress(f"{bench} at {corner}")
    with open(log, "w") as output:
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "--samples", "0", "-j", "1"],
                              stdout=output, stderr=subprocess.STDOUT)
    progress(f"{bench} at {corner} ended, exit {done.returncode}")


def result(corner, bench, folder):
    """The printed figures and rows of one run, or the reason that it failed or did not run."""
    log = folder / f"{corner}.{bench}.log"
    if not log.exists():
        return corner, bench, None, "not run"
    text = log.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}:")]
    summary = lines[-1].split(":", 1)[1].strip() if lines else ""
    rows = [line.strip() for line in text.splitlines() if line.startswith("row ")]

    # Judge the run by its figures, because signoff also exits non-zero when a row is missed
    if not FIGURE.match(summary):
        reason = summary or next((line for line in reversed(text.splitlines()) if line.strip()), "no output")
        return corner, bench, None, reason
    return corner, bench, "; ".join([summary] + rows), ""


def write_record(results, path):
    """Write the figures of every run, failures too, as an RST table."""
    rows = []
    for corner, bench, figures, reason in sorted(results, key=lambda r: (list(CROSSINGS).index(r[0]), r[1])):
        outcome = figures if figures else reason if reason == "not run" else "failed: " + reason
        rows.append(f"   * - {corner}\n     - {bench}\n     - {outcome}")
    text = f"""Corner crossings
================

This file is written by ``make crossings`` (benches/crossings.py) from the last run of each bench at each
crossing, with ``signoff sim {CONFIG} BENCH --corner CROSSING --samples 0``: the quadrature core and the
tail DAC extracted from their layouts, the other blocks as schematics. Do not edit it by hand.

The runs print every row of the specification and of the project. A row limited to the typical corner
(``corners = ["tt"]``, such as detector_trip_typical) binds only there, and is printed here for reading.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
""" + "".join(f"   * - {name}\n     - {text}\n" for name, text in CROSSINGS.items()) + """
.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Crossing
     - Bench
     - Figures as printed
""" + "\n".join(rows) + "\n"
    Path(path).write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--record", default="doc/crossings.rst")
    parser.add_argument("--corner", action="append", choices=list(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    runs = [(corner, bench) for corner in (args.corner or CROSSINGS) for bench in (args.bench or BENCHES)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda run: simulate(*run, folder), runs))

    # Record every crossing and bench, from the last run of each in the folder
    results = [result(corner, bench, folder) for corner in CROSSINGS for bench in BENCHES]
    write_record(results, args.record)
    progress(f"wrote {args.record}, {sum(r[2] is None for r in results)} of {len(results)} runs failed or not run")

    # Fail on any run of this call that printed no figures
    failed = [f"{bench} at {corner}" for corner, bench, figures, _ in results if figures is None and (corner, bench) in runs]
    if failed:
        progress(f"{len(failed)} of {len(runs)} runs printed no figures: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
