"""Drift bench with its simulations replaced by made-up runs"""

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from qvco import measure

ROOT = Path(__file__).resolve().parents[1]
F0 = 10.13e9

spec = importlib.util.spec_from_file_location("drift_bench", ROOT / "benches/drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)


def moved_table(code, band, supply, amplitude, growth=0.0, end=16e-9, step=1e-12):
    """A held run with steady bits and band drives, tanks at F0 and an amplitude that may grow."""
    time = np.arange(0.0, end + step / 2, step)
    envelope = amplitude * (1 + growth * (time - end) * 1e9)
    i_tank = envelope * np.sin(2 * np.pi * F0 * time)
    q_tank = envelope * np.sin(2 * np.pi * F0 * time - np.pi / 2)
    table = {
        "time": time,
        "ip": supply + 0.5 * i_tank, "in": supply - 0.5 * i_tank,
        "qp": supply + 0.5 * q_tank, "qn": supply - 0.5 * q_tank,
        "tisw": np.full_like(time, 0.24), "tqsw": np.full_like(time, 0.25),
        "en": np.where(time > 5.7e-9, supply, 0.0),
    }
    for bit in range(5):
        table[f"b{bit}"] = table["en"] * (code >> bit & 1)
    for bit, name in enumerate(measure.BAND_DRIVES):
        table[name] = np.full_like(time, supply if band >> bit & 1 else 0.0)
    return table


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The drift bench on made-up runs; the returned dict sets what each end gives."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    setup = {"trims": {drift.COLD_END: (8, 12), drift.HOT_END: (7, 11)},
             "amplitudes": {drift.HOT_END: 0.48, drift.COLD_END: 0.37},
             "growth": 0.0, "moved_code": None, "logged": None}
    current = {}

    def conditions_of(folder):
        temperature, supply = Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()[-2:]
        return float(temperature.split()[1]), float(supply.split("=")[1])

    def trim(bench, folder):
        current[folder] = conditions_of(folder)
        band, held = setup["trims"][current[folder]]
        return band, [], 0.0, held

    def moved_run(bench, folder, band, code):
        end = conditions_of(folder)
        current[folder] = end
        table = moved_table(setup["moved_code"] if setup["moved_code"] is not None else code, band,
                            end[1], setup["amplitudes"][end], setup["growth"])
        return table, (11e-9, 16e-9)

    def logged_conditions(folder, names):
        return setup["logged"] or current[folder]

    monkeypatch.setattr(drift, "trim", trim)
    monkeypatch.setattr(drift, "moved_run", moved_run)
    monkeypatch.setattr(drift, "logged_conditions", logged_conditions)
    return setup


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return [tuple(part.strip() for part in line.split("=")) for line in lines]


def test_bench_prints_both_directions(bench, capsys):
    assert drift.main() == 0
    figures = printed(capsys)
    values = dict(figures)
    print(f"test_drift_bench: {len(figures)} figures printed")
    assert values["rise_band"] == "8" and values["rise_code"] == "12"
    assert values["fall_band"] == "7" and values["fall_code"] == "11"
    assert (values["rise_trim_temp_c"], values["rise_trim_vdd_v"]) == ("0", "1.08")
    assert (values["rise_moved_temp_c"], values["rise_moved_vdd_v"]) == ("85", "1.32")
    assert (values["fall_trim_temp_c"], values["fall_moved_vdd_v"]) == ("85", "1.08")
    assert float(values["fall_tail_v"]) == pytest.approx(0.24)
    amplitudes = [float(value) for name, value in figures if name == "amp_v"]
    assert amplitudes == pytest.approx([0.48, 0.48, 0.37, 0.37], rel=2e-3)


def test_unsettled_amplitude_prints_as_failed(bench, capsys):
    bench["growth"] = 0.02
    assert drift.main() == 0
    amplitudes = [value for name, value in printed(capsys) if name == "amp_v"]
    assert amplitudes == ["failed"] * 4


def test_bench_fails_when_the_bits_move(bench, capsys):
    bench["moved_code"] = 13
    assert drift.main() == 1
    assert "holds code 13" in capsys.readouterr().err


def test_bench_fails_when_an_override_does_not_take(bench, capsys):
    bench["logged"] = (27.0, 1.2)
    assert drift.main() == 1
    captured = capsys.readouterr()
    assert "used 27 C and 1.2 V" in captured.err
    assert "amp_v" not in captured.out
