"""Model plots: frequency against control, and the phase-noise estimate"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

POINTS = 13
CORNERS = ["slow", "tt", "fast"]


def curves(path):
    """Curves of the model bench's CSV, by name, as lists of (x, y)."""
    print(f"reading {path}", file=sys.stderr)
    found = {}
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            found.setdefault(row["curve"], []).append((float(row["x"]), float(row["y"])))
    for name in ("f_model_ghz_vs_vtune_v", "pn_estimate_dbc_vs_offset_hz", "pn_balanced_dbc_vs_offset_hz"):
        if name not in found:
            raise SystemExit(f"{path}: no curve {name}")
    return found


def tune_frequencies(log):
    """vtune and frequency at each control point, from a tune bench's log."""
    print(f"reading {log}", file=sys.stderr)
    text = Path(log).read_text()
    control = [float(value) for value in re.findall(r"(?m)^vtune_v = (\S+)$", text)]
    frequency = [float(value) for value in re.findall(r"(?m)^f_ghz = (\S+)$", text)]
    if len(frequency) != POINTS or len(control) != POINTS:
        raise SystemExit(f"{log}: expected {POINTS} control points")
    return control, frequency


def plot_frequency(run_folder, schematic_folder, output):
    model = curves(Path(run_folder, "spec/model/tt/model_curves.csv"))
    extracted = tune_frequencies(Path(run_folder, "spec/tune/tt/command.log"))
    schematic = tune_frequencies(Path(schematic_folder, "spec/tune/tt/command.log"))

    # Draw the three sources on one axis
    figure, axis = plt.subplots(figsize=(5, 3.4))
    voltage, frequency = zip(*model["f_model_ghz_vs_vtune_v"])
    axis.plot(voltage, frequency, "-", label="model")
    axis.plot(*extracted, "o", label="transistors, extracted core")
    axis.plot(*schematic, "s", markerfacecolor="none", label="transistors, schematic core at its own band")
    axis.axhspan(9.7, 10.3, color="0.9")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(fontsize=8)
    axis.set_title("tune and model benches at tt (doc/plot_model.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}", file=sys.stderr)


def plot_phase_noise(run_folder, output):
    figure, axis = plt.subplots(figsize=(5, 3.4))

    # Draw both estimates at each corner in one colour
    for corner in CORNERS:
        model = curves(Path(run_folder, f"spec/model/{corner}/model_curves.csv"))
        offset, noise = zip(*model["pn_estimate_dbc_vs_offset_hz"])
        line, = axis.semilogx(offset, noise, label=f"{corner}, along the cycle")
        offset, noise = zip(*model["pn_balanced_dbc_vs_offset_hz"])
        axis.semilogx(offset, noise, color=line.get_color(), linestyle="--", linewidth=0.8,
                      label=f"{corner}, balanced point")
    axis.axvline(1e6, color="0.5", linestyle=":")
    axis.axhline(-95, color="0.5", linestyle="-.")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.legend(fontsize=7)
    axis.set_title("estimates from .noise, model bench (doc/plot_model.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}", file=sys.stderr)


def main(run_folder="build/signoff/qvco", schematic_folder="build/schematic", output_folder="doc"):
    plot_frequency(run_folder, schematic_folder, Path(output_folder, "frequency.png"))
    plot_phase_noise(run_folder, Path(output_folder, "phase_noise.png"))


if __name__ == "__main__":
    main(*sys.argv[1:])
