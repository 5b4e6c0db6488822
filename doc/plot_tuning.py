"""Tuning curve plot"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CONTROL_V = [0.0, 0.3, 0.6, 0.9, 1.2]
CORNERS = ["slow", "tt", "fast"]


def figures(log):
    """Frequency and tank I amplitude at each control point, from the tune bench's log."""
    text = log.read_text()
    frequency = [float(value) for value in re.findall(r"(?m)^f_ghz = (\S+)$", text)]
    amplitude = [float(value) for value in re.findall(r"(?m)^amp_v = (\S+)$", text)][::2]
    if len(frequency) != len(CONTROL_V) or len(amplitude) != len(CONTROL_V):
        raise SystemExit(f"{log}: expected {len(CONTROL_V)} control points")
    return frequency, amplitude


def main(run_folder="build/signoff/qvco", output="doc/tuning.png"):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)

    # Plot each corner
    for corner in CORNERS:
        log = Path(run_folder, "spec/tune", corner, "command.log")
        print(f"reading {log}", file=sys.stderr)
        frequency, amplitude = figures(log)
        top.plot(CONTROL_V, frequency, "o-", label=corner)
        bottom.plot(CONTROL_V, amplitude, "o-", label=corner)

    # Mark the required band and amplitude window
    top.axhspan(9.7, 10.3, color="0.9")
    bottom.axhspan(0.3, 0.5, color="0.9")
    top.set_ylabel("frequency (GHz)")
    bottom.set_ylabel("tank I amplitude (V)")
    bottom.set_xlabel("vtune (V)")
    top.legend()
    top.set_title("tune bench, extracted core (doc/plot_tuning.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    main(*sys.argv[1:])
