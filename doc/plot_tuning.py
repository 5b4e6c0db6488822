"""Tuning curve, local gain and held-code amplitude plot, from the tune bench of a sign-off run"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["slow", "tt", "fast"]
POINTS = 13
TRIM_V = 0.37


def values(text, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", text)]


def figures(log):
    """vtune, frequency, local gain and tank I amplitude at each control point, from the tune bench's log."""
    text = log.read_text()
    control = values(text, "vtune_v")
    frequency = values(text, "f_ghz")
    gain = values(text, "gain_ghz_per_v")
    amplitude = values(text, "amp_v")[::2]
    if not all(len(series) == POINTS for series in (control, frequency, gain, amplitude)):
        raise SystemExit(f"{log}: expected {POINTS} control points")
    return control, frequency, gain, amplitude


def main(run_folder="build/signoff/qvco", output="doc/tuning.png"):
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5, 6.5), sharex=True)

    # Plot each corner against the vtune node's own level
    for corner in CORNERS:
        log = Path(run_folder, "spec/tune", corner, "command.log")
        print(f"reading {log}", file=sys.stderr)
        control, frequency, gain, amplitude = figures(log)
        top.plot(control, frequency, "o-", label=corner, markersize=3)
        middle.plot(control, gain, "o-", label=corner, markersize=3)
        bottom.plot(control, amplitude, "o-", label=corner, markersize=3)

    # Mark the required band, the amplitude window and the trim
    top.axhspan(9.7, 10.3, color="0.9")
    bottom.axhspan(0.3, 0.5, color="0.9")
    for axis in (top, middle, bottom):
        axis.axvline(TRIM_V, color="0.5", linestyle=":", linewidth=1)
    top.set_ylabel("frequency (GHz)")
    middle.set_ylabel("local gain (GHz/V)")
    bottom.set_ylabel("tank I amplitude (V)")
    bottom.set_xlabel("vtune (V)")
    top.legend(fontsize=8)
    top.set_title("tune bench, extracted core, band and code held (doc/plot_tuning.py)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    main(*sys.argv[1:])
