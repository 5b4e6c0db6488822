"""Drift bench helpers on made-up waveforms and logs"""

import os
from pathlib import Path

import numpy as np
import pytest

from qvco import decks, measure
from qvco.measure import MeasureError, NotSettledError

CASES = Path(__file__).resolve().parent / "cases"
F0 = 10.13e9


def report(message):
    print(f"test_drift: {message}", flush=True)


def record(end=16e-9, step=1e-12, amplitude=0.4, growth=0.0, lag_deg=90.0):
    """Tanks at F0 with an amplitude that grows by the given fraction a nanosecond, and steady tails."""
    time = np.arange(0.0, end + step / 2, step)
    envelope = amplitude * (1 + growth * (time - end) * 1e9)
    i_tank = envelope * np.sin(2 * np.pi * F0 * time)
    q_tank = envelope * np.sin(2 * np.pi * F0 * time - np.radians(lag_deg))
    return {
        "time": time,
        "ip": 1.2 + 0.5 * i_tank, "in": 1.2 - 0.5 * i_tank,
        "qp": 1.2 + 0.5 * q_tank, "qn": 1.2 - 0.5 * q_tank,
        "tisw": np.full_like(time, 0.14), "tqsw": np.full_like(time, 0.13),
    }


# Settled amplitude
def test_settled_amplitude_of_steady_sine():
    table = record(amplitude=0.42)
    amplitude = measure.settled_amplitude(table["time"], table["ip"] - table["in"], 11e-9, 16e-9)
    report(f"steady amplitude {amplitude:.4f} V")
    assert amplitude == pytest.approx(0.42, rel=2e-3)


@pytest.mark.parametrize("growth", [0.01, -0.01])
def test_settled_amplitude_fails_while_moving(growth):
    table = record(growth=growth)
    with pytest.raises(NotSettledError, match="moves from"):
        measure.settled_amplitude(table["time"], table["ip"] - table["in"], 11e-9, 16e-9)


def test_settled_amplitude_accepts_a_small_drift():
    table = record(growth=0.001)
    amplitude = measure.settled_amplitude(table["time"], table["ip"] - table["in"], 11e-9, 16e-9)
    assert amplitude == pytest.approx(0.4, rel=2e-3)


def test_settled_amplitude_needs_the_window_inside_the_record():
    table = record()
    with pytest.raises(MeasureError, match="outside the record"):
        measure.settled_amplitude(table["time"], table["ip"] - table["in"], 11e-9, 20e-9)


# Moved figures
@pytest.mark.parametrize("lag_deg", [90.0, -90.0])
def test_moved_figures_read_both_tanks_and_the_lower_tail(lag_deg):
    table = record(amplitude=0.38, lag_deg=lag_deg)
    (amp_i, amp_q), tail = measure.moved_figures(table, 11e-9, 16e-9)
    report(f"amplitudes {amp_i:.4f} and {amp_q:.4f} V, tail {tail:.3f} V")
    assert amp_i == pytest.approx(0.38, rel=2e-3)
    assert amp_q == pytest.approx(0.38, rel=2e-3)
    assert tail == pytest.approx(0.13)


def test_moved_figures_give_none_for_a_tank_that_never_settles():
    table = record()
    moving = record(growth=0.02)
    table["qp"], table["qn"] = moving["qp"], moving["qn"]
    (amp_i, amp_q), _ = measure.moved_figures(table, 11e-9, 16e-9)
    assert amp_i == pytest.approx(0.4, rel=2e-3)
    assert amp_q is None


def test_unsettled_amplitude_prints_as_failed():
    assert measure.format_figure("amp_v", None) == "amp_v = failed"


# Conditions from the log
def test_logged_conditions_of_a_moved_run():
    temperature, supply = measure.logged_conditions((CASES / "drift_moved.log").read_text())
    report(f"log reports {temperature:g} C and {supply:g} V")
    assert (temperature, supply) == (85.0, 1.32)


@pytest.mark.parametrize("dropped, message", [
    ("Doing analysis", "no analysis temperature"),
    ("supply   ", "no initial value"),
])
def test_logged_conditions_fail_when_a_line_is_missing(dropped, message):
    lines = (CASES / "drift_moved.log").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith(dropped))
    with pytest.raises(MeasureError, match=message):
        measure.logged_conditions(text)


def test_logged_conditions_fail_on_two_temperatures():
    text = (CASES / "drift_moved.log").read_text() + "\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    with pytest.raises(MeasureError, match="several conditions"):
        measure.logged_conditions(text)


@pytest.mark.parametrize("found", [(85.0, 1.32), (85.0, 1.3205)])
def test_check_conditions_accepts_the_wanted_ones(found):
    measure.check_conditions(found, (85.0, 1.32))


@pytest.mark.parametrize("found", [(27.0, 1.32), (85.0, 1.2), (0.0, 1.08)])
def test_check_conditions_fails_on_other_ones(found):
    with pytest.raises(MeasureError, match="not 85 C and 1.32 V"):
        measure.check_conditions(found, (85.0, 1.32))


# Band read back from the switch drives
@pytest.mark.parametrize("band", [0, 5, 10, 15])
def test_band_from_drives(band):
    time = np.linspace(0.0, 16e-9, 5)
    table = {"time": time}
    for bit, name in enumerate(measure.BAND_DRIVES):
        table[name] = np.full_like(time, 1.32 if band >> bit & 1 else 0.01)
    assert measure.band_from_drives(table, 1.32) == band


# Header copy with its own temperature and vdd
def test_conditions_header_ends_with_the_override(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with decks.conditions(tmp_path, "cold", 0.0, 1.08) as path:
        assert os.environ["SIGNOFF_HEADER"] == str(path)
        lines = path.read_text().splitlines()
    assert os.environ["SIGNOFF_HEADER"] == str(header)
    report(f"header copy ends with {lines[-2]} and {lines[-1]}")
    assert lines[:3] == ["* tt", ".temp 27", ".param vdd=1.2"]
    assert lines[-2:] == [".temp 0", ".param vdd=1.08"]


def test_conditions_restore_the_header_after_a_failure(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(MeasureError):
        with decks.conditions(tmp_path, "hot", 85.0, 1.32):
            raise MeasureError("run failed")
    assert os.environ["SIGNOFF_HEADER"] == str(header)


def test_logged_conditions_of_several_runs_must_agree(tmp_path):
    text = (CASES / "drift_moved.log").read_text()
    (tmp_path / "bands.log").write_text(text)
    (tmp_path / "search.log").write_text(text)
    assert decks.logged_conditions(tmp_path, ["bands", "search"]) == (85.0, 1.32)
    (tmp_path / "search.log").write_text(text.replace("1.32\n", "1.2\n", 1))
    with pytest.raises(MeasureError, match="different conditions"):
        decks.logged_conditions(tmp_path, ["bands", "search"])
