"""I/Q accuracy at a held code"""

import os
import sys
from pathlib import Path

from qvco import measure
from qvco.decks import COPIES_WRAPPER, deck, held_code, progress, run_and_write, separate_copy_offsets, simulate

# Code 11 and band 8, the typical corner's trim, read over the last 8 ns
HELD = 11
BAND = 8
STOP_NS = 20.0
READ_NS = 8.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    saved = {"oip": "v(i_outp)", "oin": "v(i_outn)", "oqp": "v(q_outp)", "oqn": "v(q_outn)"}
    body = held_code(HELD) + run_and_write(STOP_NS, saved, "iq.dat")
    netlist = None
    try:
        # Give copies their own length and width offsets in a mismatch run
        if "mismatch" in header:
            text, count = separate_copy_offsets(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
            netlist = folder / "copies.spice"
            netlist.write_text(text)
            body = COPIES_WRAPPER + body
            progress("iq", f"{count} MOS lines with copies on the mos_copies wrapper")
        simulate("iq", folder, deck(folder, "iq", body, band=BAND, netlist=netlist))
        table = measure.load_table(folder / "iq.dat", ["time", *saved])
        figures = measure.iq_figures(table, 1e-9 * (STOP_NS - READ_NS), 1e-9 * STOP_NS)
    except measure.MeasureError as failure:
        print(f"iq: error: {failure}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(measure.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
