"""Calibration transient plot"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from qvco import measure

ENABLE_NS = 5.7
BITS = ["b0", "b1", "b2", "b3", "b4"]


def envelope(time, signal, period):
    """Peak of |signal| over each period, at the period's end."""
    edges = np.arange(time[0], time[-1], period)
    peaks = [np.max(np.abs(signal[(time >= start) & (time < start + period)]), initial=0.0)
             for start in edges]
    return edges + period, np.array(peaks)


def code_against_time(table):
    """DAC code read from the bits at every time point, threshold half the en level."""
    half = 0.5 * float(np.max(table["en"]))
    return sum((table[name] > half).astype(int) << bit for bit, name in enumerate(BITS))


def main(run_folder="build/signoff/qvco", output="doc/calibration.png"):
    data = Path(run_folder, "spec/system/tt/system.dat")
    print(f"reading {data}", file=sys.stderr)
    table = measure.load_table(data, ["time", "ip", "in", "qp", "qn", "en", *BITS])
    time = table["time"]

    # Amplitude of each tank, one point a 100 ps window
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    for name, (plus, minus) in {"I": ("ip", "in"), "Q": ("qp", "qn")}.items():
        at, peak = envelope(time, table[plus] - table[minus], 100e-12)
        top.plot(at * 1e9, peak, label=f"tank {name}")
    top.axhspan(0.3, 0.5, color="0.9")
    top.set_ylabel("differential peak (V)")
    top.legend(fontsize=8)

    # Code on the DAC bits
    bottom.step(time * 1e9, code_against_time(table), where="post")
    bottom.axvline(ENABLE_NS, color="0.5", linestyle=":")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (ns)")
    top.set_title("system bench at tt, extracted core (doc/plot_calibration.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    main(*sys.argv[1:])
