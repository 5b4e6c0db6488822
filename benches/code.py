"""Held-code check"""

import os
import sys
from pathlib import Path

from qvco import measure
from qvco.decks import band_search, held_code, run_and_write, deck, progress, search, simulate

# A held code settles within 10 ns of enable on the extracted core; the amplitude is read over the last 5 ns
STATIC_NS = 16.0
FULL_SCALE = 31


def static_amplitude(folder, band, code):
    """Differential peak amplitude of tank I with the code on the DAC bits from enable on."""
    saved = {"ip": "v(i_p)", "in": "v(i_n)"}
    body = held_code(code) + run_and_write(STATIC_NS, saved, f"static{code}.dat")
    simulate("code", folder, deck(folder, f"static{code}", body, band=band))
    table = measure.load_table(folder / f"static{code}.dat", ["time", *saved])
    return measure.peak_amplitude(table["time"], table["ip"] - table["in"], 1e-9 * (STATIC_NS - 5), 1e-9 * STATIC_NS)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        band, _, _ = band_search("code", folder)
        progress("code", f"band {band}")
        held = search("code", folder, band)
        progress("code", f"held code {held}")
        codes = [code for code in range(held - 2, held + 2) if 0 <= code <= FULL_SCALE]
        amplitudes = {code: static_amplitude(folder, band, code) for code in codes}
        full = amplitudes[FULL_SCALE] if FULL_SCALE in amplitudes else static_amplitude(folder, band, FULL_SCALE)
        error = measure.held_code_error(held, amplitudes)
    except measure.MeasureError as failure:
        print(f"code: error: {failure}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    print(f"held_code = {held}")
    for code, amplitude in amplitudes.items():
        print(f"amp_code{code}_v = {amplitude:.6g}")
    print(f"error_lsb = {error}")
    print(f"amp_full_v = {full:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
