"""Tuning range with the code held from the trim"""

import os
import sys
from pathlib import Path

from qvco import measure
from qvco.decks import held_code, run_and_write, deck, progress, search, simulate

# Control points in volts
POINTS = [0.0, 0.3, 0.6, 0.9, 1.2]
# The first point holds from time zero, so the start-up from enable (5.7 ns) settles by 14 ns
FIRST_NS = 19.0
# After each step the frequency is within 0.02 % of its final value in 8 ns, and is read over the next 5 ns
POINT_NS = 13.0
SETTLE_NS = 8.0
EDGE_NS = 0.05


def sweep_source():
    """vtune at each point in turn, from time zero."""
    corners = [(0.0, POINTS[0])]
    for index, level in enumerate(POINTS[1:]):
        step = FIRST_NS + index * POINT_NS
        corners += [(step, POINTS[index]), (step + EDGE_NS, level)]
    return "vtunesource vtune_source 0 pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in corners) + ")"


def windows():
    """Reading window of each point, in seconds."""
    ends = [FIRST_NS + index * POINT_NS for index in range(len(POINTS))]
    return [(1e-9 * (end - POINT_NS + SETTLE_NS), 1e-9 * end) for end in ends]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        held = search("tune", folder)
        progress("tune", f"held code {held}")
        saved = {"ip": "v(i_p)", "in": "v(i_n)", "qp": "v(q_p)", "qn": "v(q_n)",
                 "oip": "v(i_outp)", "oin": "v(i_outn)"}
        stop = FIRST_NS + (len(POINTS) - 1) * POINT_NS
        body = held_code(held) + run_and_write(stop, saved, "sweep.dat")
        simulate("tune", folder, deck(folder, "sweep", body, vtune=sweep_source()))
        table = measure.load_table(folder / "sweep.dat", ["time", *saved])
        figures = measure.tune_figures(table, windows())
    except measure.MeasureError as failure:
        print(f"tune: error: {failure}", file=sys.stderr)
        return 1

    print(f"held_code = {held}")
    for name, value in figures:
        print(measure.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
