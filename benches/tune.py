"""Tuning range with the code held from the trim"""

import os
import sys
from pathlib import Path

from qvco import measure
from qvco.decks import tuning_sweep


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        band, held, figures = tuning_sweep("tune", folder)
    except measure.MeasureError as failure:
        print(f"tune: error: {failure}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    print(f"held_code = {held}")
    for name, value in figures:
        print(measure.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
