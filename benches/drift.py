"""Trimmed amplitude after a supply and temperature move"""

import os
import sys
from pathlib import Path

from qvco import measure
from qvco.decks import COLD_END, HOT_END, conditions, logged_conditions, moved_run, progress, trim

# Trim at the first end, then run at the second with the code and band held
DIRECTIONS = {"rise": (COLD_END, HOT_END), "fall": (HOT_END, COLD_END)}


def direction(folder, name, trim_end, moved_end):
    """Figures of one direction: the trim, the conditions that each run used, and the amplitudes after the move."""
    folder.mkdir(exist_ok=True)

    # Trim at the first end
    progress("drift", f"{name}: trim at {trim_end[0]:g} C and {trim_end[1]:g} V")
    with conditions(folder, "trim_header", *trim_end):
        band, _, _, held = trim("drift", folder)
    trimmed = logged_conditions(folder, ["bands", "search"])
    measure.check_conditions(trimmed, trim_end)

    # Hold the code and band at the second end
    progress("drift", f"{name}: band {band} and code {held} held at {moved_end[0]:g} C and {moved_end[1]:g} V")
    with conditions(folder, "moved_header", *moved_end):
        table, (t0, t1) = moved_run("drift", folder, band, held)
    moved = logged_conditions(folder, ["moved"])
    measure.check_conditions(moved, moved_end)

    # Check that the bits and the band stayed put
    high = float(table["en"].max())
    code = measure.code_from_bits(table)
    drives = measure.band_from_drives(table, high)
    if code != held or drives != band:
        raise measure.MeasureError(f"{name}: the moved run holds code {code} and band {drives}, "
                                   f"not the trim's code {held} and band {band}")

    (amp_i, amp_q), tail = measure.moved_figures(table, t0, t1)
    readings = ", ".join("not settled" if value is None else f"{value:.4f} V" for value in (amp_i, amp_q))
    progress("drift", f"{name}: tank amplitudes {readings}, switching tail {tail:.4f} V")
    return [
        (f"{name}_band", band),
        (f"{name}_code", held),
        (f"{name}_trim_temp_c", trimmed[0]),
        (f"{name}_trim_vdd_v", trimmed[1]),
        (f"{name}_moved_temp_c", moved[0]),
        (f"{name}_moved_vdd_v", moved[1]),
        (f"{name}_amp_i_v", amp_i),
        (f"{name}_amp_q_v", amp_q),
        (f"{name}_tail_v", tail),
    ], [amp_i, amp_q]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures, amplitudes = [], []
    try:
        for name, (trim_end, moved_end) in DIRECTIONS.items():
            more, moved = direction(folder / name, name, trim_end, moved_end)
            figures += more
            amplitudes += moved
    except measure.MeasureError as failure:
        print(f"drift: error: {failure}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(measure.format_figure(name, value))

    # An amplitude that never settled prints as failed, so that the row fails
    for value in amplitudes:
        print(measure.format_figure("amp_v", value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
