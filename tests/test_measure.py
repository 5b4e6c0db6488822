"""Measurement tests on synthetic waveforms"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from qvco import measure
from qvco.measure import MeasureError, NotSettledError

ROOT = Path(__file__).resolve().parents[1]
F0 = 10e9


def sample_times(end, step=2e-12, seed=1):
    """Uneven time steps around step, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * end / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < end]
    return np.append(time, end)


def sine(time, amplitude=0.4, f=F0, phase_deg=0.0):
    return amplitude * np.sin(2 * np.pi * f * time - np.radians(phase_deg))


def stepped_amplitude(time, steps):
    """Piecewise amplitude from (start time, amplitude) pairs."""
    amplitude = np.zeros_like(time)
    for start, value in steps:
        amplitude[time >= start] = value
    return amplitude


def stepped_phase(time, steps):
    """Phase in cycles of a frequency that steps at (start time, Hz) pairs, continuous across each step."""
    f = stepped_amplitude(time, steps)
    return np.concatenate([[0.0], np.cumsum(f[:-1] * np.diff(time))])


def pulse(time, rise_phase, fall_phase, f=F0, edge=0.01):
    """Periodic pulse from -1 to 1 with tanh edges at the given phases, in cycles."""
    x = np.mod(f * time - rise_phase, 1.0)
    width = np.mod(fall_phase - rise_phase, 1.0)
    level = sum(np.tanh((x - k) / edge) - np.tanh((x - k - width) / edge) for k in (-1, 0, 1))
    return level - 1.0


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:>17}" for name in names)
    np.savetxt(path, data, fmt="%17.10e", header=header, comments=" ")
    return path


def system_columns(end=40e-9, enable=5e-9, steps=((8e-9, 0.7), (20e-9, 0.41)),
                   lag_deg=90.0, code=12):
    time = sample_times(end, step=3e-12)
    amplitude = stepped_amplitude(time, ((0.0, 0.01),) + tuple(steps))
    i_tank = amplitude * np.sin(2 * np.pi * F0 * time)
    q_tank = amplitude * np.sin(2 * np.pi * F0 * time - np.radians(lag_deg))
    columns = {
        "time": time,
        "ip": 1.2 + 0.5 * i_tank, "in": 1.2 - 0.5 * i_tank,
        "qp": 1.2 + 0.5 * q_tank, "qn": 1.2 - 0.5 * q_tank,
        "oip": 0.9 + 0.15 * np.sin(2 * np.pi * F0 * time - 0.3),
        "oin": 0.9 - 0.15 * np.sin(2 * np.pi * F0 * time - 0.3),
        "oqp": 0.9 + 0.15 * np.sin(2 * np.pi * F0 * time - 0.3 - np.radians(lag_deg)),
        "oqn": 0.9 - 0.15 * np.sin(2 * np.pi * F0 * time - 0.3 - np.radians(lag_deg)),
        "tisw": np.full_like(time, 0.15), "ticpl": np.full_like(time, 0.2),
        "tqsw": np.full_like(time, 0.15), "tqcpl": np.full_like(time, 0.2),
        "idd": np.full_like(time, 9.2e-3),
        "en": np.where(time > enable, 1.2, 0.0),
    }
    for k in range(5):
        columns[f"b{k}"] = bit_waveform(time, [(enable + 0.2e-9, 1)] + (
            [] if code >> k & 1 else [(enable + 10.2e-9 + 0.01e-9 * k, 0)]))
    for name, sign in (("bip", 1), ("bin", -1)):
        columns[name] = 1.15 + sign * 0.45 * 0.5 * i_tank
    for name, sign in (("bqp", 1), ("bqn", -1)):
        columns[name] = 1.15 + sign * 0.45 * 0.5 * q_tank
    return columns


def pushing_columns(f_ghz, supply, end=12e-9):
    """Buffer outputs and vdd of one run at a steady frequency and supply."""
    time = sample_times(end, step=3e-12)
    output = 0.15 * np.sin(2 * np.pi * 1e9 * f_ghz * time)
    ripple = 2e-3 * np.sin(2 * np.pi * 2 * F0 * time)
    return {"time": time, "oip": 0.9 + output, "oin": 0.9 - output, "vdd": supply + ripple}


def pushing_files(tmp_path, levels):
    """One table a run, from (GHz, V) pairs in run order."""
    return [write_table(tmp_path / f"pushing{index}.txt", pushing_columns(f, v))
            for index, (f, v) in enumerate(levels)]


def bit_waveform(time, steps, high=1.2, edge=0.1e-9):
    """Logic level with linear edges of the given 0 to 100 % time, centred on each step's time."""
    level = np.zeros_like(time)
    for centre, value in steps:
        ramp = np.clip((time - centre) / edge + 0.5, 0.0, 1.0)
        level = level + (value * high - level) * ramp
    return level


def run_main(argv, capsys):
    status = measure.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def parse_figures(text):
    figures = []
    for line in text.strip().splitlines():
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return figures


# Crossings and frequency

def test_crossings_are_rising_edges():
    time = sample_times(3e-9)
    crossings = measure.rising_crossings(time, sine(time), 0.0, 3e-9)
    expected = np.arange(1, crossings.size + 1) / F0
    print(f"{crossings.size} crossings, first at {crossings[0] * 1e12:.3f} ps")
    assert crossings.size == 29
    assert np.max(np.abs(crossings - expected)) < 0.05e-12


@pytest.mark.parametrize("f", [4.9e9, 9.8e9, 19.6e9])
def test_frequency_of_known_sine(f):
    time = sample_times(5e-9)
    measured = measure.frequency(time, sine(time, f=f, phase_deg=37.0), 0.5e-9, 5e-9)
    print(f"{f * 1e-9:.2f} GHz reads {measured * 1e-9:.5f} GHz")
    assert measured == pytest.approx(f, rel=1e-4)


def test_frequency_needs_twenty_periods():
    time = sample_times(3e-9)
    with pytest.raises(MeasureError, match="at least 20"):
        measure.frequency(time, sine(time), 0.0, 1.5e-9)


def test_frequency_ignores_ripple_near_zero():
    time = sample_times(3e-9, step=0.5e-12)
    signal = sine(time) + 0.03 * np.sin(2 * np.pi * 30 * F0 * time)
    assert measure.frequency(time, signal, 0.0, 3e-9) == pytest.approx(F0, rel=1e-4)


# Amplitude, envelope and settling

@pytest.mark.parametrize("amplitude", [0.2, 0.4, 0.8])
def test_peak_amplitude_of_differential_sine(amplitude):
    time = sample_times(3e-9)
    positive = 1.1 + 0.5 * sine(time, amplitude)
    negative = 1.1 - 0.5 * sine(time, amplitude)
    measured = measure.peak_amplitude(time, positive - negative, 1e-9, 3e-9)
    print(f"{amplitude} V reads {measured:.4f} V")
    assert measured == pytest.approx(amplitude, rel=2e-3)


def test_envelope_gives_one_value_a_period():
    time = sample_times(4e-9, step=1e-12)
    amplitude = stepped_amplitude(time, ((0.0, 0.2), (2e-9, 0.4)))
    starts, values = measure.envelope(time, amplitude * np.sin(2 * np.pi * F0 * time),
                                      0.0, 1 / F0)
    assert starts.size == 40
    assert np.allclose(values[:20], 0.2, rtol=2e-3)
    assert np.allclose(values[20:], 0.4, rtol=2e-3)


@pytest.mark.parametrize("steps, expected", [
    (((8e-9, 0.7), (30e-9, 0.42)), 25e-9),
    (((12e-9, 0.35),), 7e-9),
    (((8e-9, 0.2), (16e-9, 0.45), (22e-9, 0.55), (26e-9, 0.49)), 21e-9),
])
def test_settle_time_of_stepped_amplitude(steps, expected):
    time = sample_times(40e-9, step=3e-12)
    amplitude = stepped_amplitude(time, ((0.0, 0.01),) + steps)
    signal = amplitude * np.sin(2 * np.pi * F0 * time)
    settle = measure.settle_time(time, signal, 5e-9, 1 / F0)
    print(f"settles after {settle * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
    assert abs(settle - expected) <= 1 / F0


@pytest.mark.parametrize("steps", [((8e-9, 0.7),), ((8e-9, 0.4), (30e-9, 0.6)), ()])
def test_settle_time_fails_when_never_settled(steps):
    time = sample_times(40e-9, step=3e-12)
    amplitude = stepped_amplitude(time, ((0.0, 0.01),) + steps)
    with pytest.raises(NotSettledError, match="never settles"):
        measure.settle_time(time, amplitude * np.sin(2 * np.pi * F0 * time), 5e-9, 1 / F0)


# I/Q lag

def test_lag_reads_ninety_when_q_lags():
    time = sample_times(4e-9)
    lag = measure.iq_lag(time, sine(time), sine(time, phase_deg=90.0), 0.5e-9, 3.5e-9)
    print(f"Q lagging reads {lag:.3f} deg")
    assert lag == pytest.approx(90.0, abs=0.05)
    assert measure.iq_error(lag) < 0.05


def test_lag_reads_minus_ninety_on_sign_swap():
    time = sample_times(4e-9)
    lag = measure.iq_lag(time, sine(time), sine(time, phase_deg=-90.0), 0.5e-9, 3.5e-9)
    print(f"Q leading reads {lag:.3f} deg")
    assert lag == pytest.approx(-90.0, abs=0.05)
    assert measure.iq_error(lag) == pytest.approx(180.0, abs=0.05)
    assert measure.iq_error(lag) > 3.0


@pytest.mark.parametrize("shift, expected", [
    (80.0, 80.0), (100.0, 100.0), (3.0, 3.0), (200.0, -160.0), (-10.0, -10.0),
])
def test_lag_of_known_shift(shift, expected):
    time = sample_times(4e-9)
    lag = measure.iq_lag(time, sine(time), sine(time, phase_deg=shift), 0.5e-9, 3.5e-9)
    assert lag == pytest.approx(expected, abs=0.05)


def test_lag_uses_rising_edges():
    # Rising edges are 90 degrees apart and falling edges 18 degrees apart
    time = sample_times(4e-9, step=0.5e-12)
    i_signal = pulse(time, 0.0, 0.5)
    q_signal = pulse(time, 0.25, 0.55)
    lag = measure.iq_lag(time, i_signal, q_signal, 0.5e-9, 3.5e-9)
    print(f"pulses read {lag:.3f} deg")
    assert lag == pytest.approx(90.0, abs=0.5)


@pytest.mark.parametrize("centre", [0.0, 180.0])
def test_lag_averages_on_circle(centre):
    # Step the Q phase by 2 degrees every 10 cycles, switching far from its crossings
    time = sample_times(4e-9)
    cycle = np.floor(F0 * time - 0.25)
    shift = centre + np.where((cycle // 10) % 2 == 0, -1.0, 1.0)
    lag = measure.iq_lag(time, sine(time), sine(time, phase_deg=shift), 0.5e-9, 3.5e-9)
    print(f"lag stepping about {centre:g} deg reads {lag:.3f} deg")
    assert abs(lag) == pytest.approx(centre, abs=0.5)


@pytest.mark.parametrize("angle, expected", [
    (180.0, 180.0), (-180.0, 180.0), (270.0, -90.0), (-90.0, -90.0), (540.0, 180.0), (0.0, 0.0),
])
def test_wrap_degrees(angle, expected):
    assert measure.wrap_degrees(angle) == pytest.approx(expected)


# Held code

@pytest.mark.parametrize("amplitudes, held, expected", [
    ({10: 0.35, 11: 0.38, 12: 0.41, 13: 0.44}, 12, 0),
    ({12: 0.35, 13: 0.38, 14: 0.41, 15: 0.44}, 14, 0),
    ({11: 0.35, 12: 0.41, 13: 0.44, 14: 0.47}, 13, 1),
    ({11: 0.35, 12: 0.38, 13: 0.39, 14: 0.42}, 13, -1),
    ({11: 0.40, 12: 0.43, 13: 0.46, 14: 0.49}, 13, 2),
    ({11: 0.30, 12: 0.33, 13: 0.36, 14: 0.39}, 13, -2),
])
def test_held_code_error(amplitudes, held, expected):
    assert measure.held_code_error(held, amplitudes) == expected
    reversed_order = dict(reversed(list(amplitudes.items())))
    assert measure.held_code_error(held, reversed_order) == expected


@pytest.mark.parametrize("amplitudes, lowest", [
    ({10: 0.41, 11: 0.38, 12: 0.42, 13: 0.37}, 10),
    ({10: 0.37, 11: 0.42, 12: 0.38, 13: 0.41}, 11),
    ({10: 0.37, 11: 0.38, 12: 0.39, 13: 0.41}, 13),
])
def test_lowest_code_in_both_orders(amplitudes, lowest):
    assert measure.lowest_code_reaching(amplitudes) == lowest
    assert measure.lowest_code_reaching(dict(reversed(list(amplitudes.items())))) == lowest


def test_held_code_at_full_scale_has_no_code_above():
    assert measure.held_code_error(31, {29: 0.36, 30: 0.38, 31: 0.39}) == -2


def test_held_code_needs_every_neighbour():
    with pytest.raises(MeasureError, match="expected"):
        measure.held_code_error(12, {10: 0.35, 12: 0.41, 13: 0.44})


# Collector-emitter peak, supply current and code

@pytest.mark.parametrize("first, last", [(1.3, 1.1), (1.1, 1.3)])
def test_vce_peak_in_both_orders(first, last):
    time = np.linspace(0, 10e-9, 1001)
    bump = np.exp(-((time - 6e-9) / 0.2e-9) ** 2)
    table = {"time": time, "c0": 1.0 + (first - 1.0) * bump, "e0": np.zeros_like(time),
             "c1": np.full_like(time, 1.2), "e1": 0.2 - (last - 1.0) * bump}
    pairs = [("c0", "e0"), ("c1", "e1")]
    assert measure.vce_peak(table, pairs) == pytest.approx(max(first, last), abs=1e-6)
    assert measure.vce_peak(table, pairs[::-1]) == pytest.approx(max(first, last), abs=1e-6)


def test_vce_peak_starts_at_enable():
    time = np.linspace(0, 10e-9, 1001)
    collector = np.where(time < 2e-9, 1.6, 1.0) + 0.3 * np.exp(-((time - 6e-9) / 0.2e-9) ** 2)
    table = {"time": time, "c": collector, "e": np.zeros_like(time)}
    assert measure.vce_peak(table, [("c", "e")]) == pytest.approx(1.6)
    assert measure.vce_peak(table, [("c", "e")], t0=3e-9) == pytest.approx(1.3, abs=1e-6)


def test_supply_current_is_time_weighted():
    # Sample the first half ten times more densely than the second
    time = np.concatenate([np.linspace(0, 5e-9, 5001), np.linspace(5e-9, 10e-9, 501)[1:]])
    idd = np.where(time < 5e-9, 9e-3, 11e-3)
    measured = measure.supply_current_ma(time, idd, 0.0, 10e-9)
    print(f"supply reads {measured:.4f} mA")
    assert measured == pytest.approx(10.0, abs=0.01)


def test_peak_difference_in_both_orders():
    time = np.linspace(0, 10e-9, 1001)
    bump = np.exp(-((time - 6e-9) / 0.2e-9) ** 2)
    table = {"time": time, "b0": 1.0 + 0.3 * bump, "c0": np.full_like(time, 0.9),
             "b1": np.full_like(time, 1.0), "c1": 0.9 - 0.1 * bump}
    pairs = [("b0", "c0"), ("b1", "c1")]
    assert measure.peak_difference(table, pairs) == pytest.approx(0.4, abs=1e-6)
    assert measure.peak_difference(table, pairs[::-1]) == pytest.approx(0.4, abs=1e-6)


# Bit timing

def bit_table(steps_by_bit, end=20e-9, edges=None):
    time = sample_times(end, step=5e-12)
    table = {"time": time, "en": np.where(time > 1e-9, 1.08, 0.0)}
    for k in range(5):
        edge = (edges or {}).get(k, 0.1e-9)
        table[f"b{k}"] = bit_waveform(time, steps_by_bit.get(k, []), high=1.08, edge=edge)
    return table


@pytest.mark.parametrize("late_bit", [0, 4])
def test_bit_skew_in_both_orders(late_bit):
    steps = {k: [(2e-9, 1)] for k in range(5)}
    steps[late_bit] = [(2.15e-9, 1)]
    skew, edge = measure.bit_timing(bit_table(steps), 1e-9)
    assert skew == pytest.approx(0.15e-9, abs=2e-12)
    assert edge == pytest.approx(0.08e-9, abs=2e-12)


@pytest.mark.parametrize("slow_bit, direction", [(0, 0), (4, 0), (2, 1)])
def test_slowest_edge_of_either_direction(slow_bit, direction):
    steps = {k: [(2e-9, 1), (7e-9, 0)] for k in range(5)}
    table = bit_table(steps, edges={slow_bit: 0.5e-9})
    if direction:
        # Make the slow edge a rising one only
        table[f"b{slow_bit}"] = np.maximum(table[f"b{slow_bit}"], bit_table(
            {slow_bit: [(2e-9, 1), (7e-9, 0)]})[f"b{slow_bit}"] * (table["time"] > 5e-9))
    skew, edge = measure.bit_timing(table, 1e-9)
    assert edge == pytest.approx(0.4e-9, abs=5e-12)
    assert skew < 2e-12


def test_bit_timing_groups_steps_apart():
    # Bits 0 and 1 fall 5 ns apart: two steps of one bit each after the shared rise
    steps = {k: [(2e-9, 1)] for k in range(5)}
    steps[0].append((7e-9, 0))
    steps[1].append((12e-9, 0))
    skew, _ = measure.bit_timing(bit_table(steps), 1e-9)
    assert skew < 2e-12


def test_bit_timing_ignores_glitch_inside_swing():
    steps = {k: [(2e-9, 1)] for k in range(5)}
    table = bit_table(steps)
    dip = np.exp(-((table["time"] - 9e-9) / 0.05e-9) ** 2)
    table["b3"] = table["b3"] - 0.6 * 1.08 * dip
    skew, edge = measure.bit_timing(table, 1e-9)
    assert skew < 2e-12
    assert edge == pytest.approx(0.08e-9, abs=2e-12)


@pytest.mark.parametrize("case, message", [
    ("no switching", "no bit switches"),
    ("one bit a step", "no code step"),
    ("no enable", "en never rises"),
])
def test_bit_timing_fails_without_shared_step(case, message):
    steps = {} if case == "no switching" else {0: [(2e-9, 1)], 1: [(9e-9, 1)]}
    table = bit_table(steps)
    if case == "no enable":
        table["en"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match=message):
        measure.bit_timing(table, 1e-9)


@pytest.mark.parametrize("code", [12, 19, 0, 31])
def test_code_from_bits(code):
    time = np.linspace(0, 1e-9, 11)
    table = {"time": time, "en": np.full_like(time, 1.08)}
    for k in range(5):
        table[f"b{k}"] = np.full_like(time, 0.6 if code >> k & 1 else 0.45)
    assert measure.code_from_bits(table) == code


# Tuning gain, band and pushing

CONTROL = [0.0, 0.1, 0.2, 0.3, 0.4]
# Gains rise toward the top of the band, and the mirror image has them rise toward the bottom.
# The points outside 9.7 to 10.3 GHz carry the largest gains, which the ratio must leave out.
RISING_GAIN = [9.5, 9.75, 9.9, 10.05, 10.25, 10.6]
FALLING_GAIN = [20.0 - f for f in reversed(RISING_GAIN)]


def test_local_gains_of_known_curve():
    # Central differences are exact on a parabola; each end takes its one segment
    frequencies = [9.5 + 2 * v + v * v for v in CONTROL]
    gains = measure.local_gains(CONTROL, frequencies)
    print(f"gains {np.round(gains, 4)} GHz/V")
    assert gains == pytest.approx([2.1, 2.2, 2.4, 2.6, 2.7], abs=1e-9)


def test_local_gains_keep_the_sign():
    frequencies = [10.5 - 1.5 * v for v in CONTROL]
    assert measure.local_gains(CONTROL, frequencies) == pytest.approx([-1.5] * 5, abs=1e-9)


@pytest.mark.parametrize("levels, frequencies, message", [
    (CONTROL[::-1], [9.8, 9.9, 10.0, 10.1, 10.2], "do not rise"),
    ([0.0, 0.1, 0.1, 0.3], [9.8, 9.9, 10.0, 10.1], "do not rise"),
    (CONTROL[:4], [9.8, 9.9, 10.0, 10.1, 10.2], "4 control levels against 5"),
    ([0.0], [10.0], "1 control levels"),
    ([0.0, 0.1, np.nan], [9.9, 10.0, 10.1], "not finite"),
    (CONTROL[:3], [9.9, np.inf, 10.1], "not finite"),
])
def test_local_gains_fail_on_bad_input(levels, frequencies, message):
    with pytest.raises(MeasureError, match=message):
        measure.local_gains(levels, frequencies)


@pytest.mark.parametrize("frequencies", [RISING_GAIN, FALLING_GAIN])
def test_gain_ratio_inside_the_band_in_both_orders(frequencies):
    levels = [0.1 * step for step in range(6)]
    ratio = measure.gain_ratio(levels, frequencies)
    print(f"gains {np.round(measure.local_gains(levels, frequencies), 3)} GHz/V, ratio {ratio:.4f}")
    assert ratio == pytest.approx(2.75 / 1.5, rel=1e-9)


def test_gain_ratio_follows_the_band_limits():
    levels = [0.1 * step for step in range(6)]
    ratio = measure.gain_ratio(levels, RISING_GAIN, low=9.4, high=10.7)
    assert ratio == pytest.approx(3.5 / 1.5, rel=1e-9)


@pytest.mark.parametrize("frequencies, message", [
    ([9.5, 9.6, 9.8, 10.4, 10.6], "1 control points within"),
    ([9.2, 9.4, 9.5, 9.6, 9.65], "0 control points within"),
    ([9.8, 10.0, 10.1, 10.05, 10.2], "does not rise"),
    ([10.2, 10.1, 10.0, 9.9, 9.8], "does not rise"),
    ([9.8, 9.9, np.nan, 10.1, 10.2], "not finite"),
])
def test_gain_ratio_fails_without_a_rising_band(frequencies, message):
    with pytest.raises(MeasureError, match=message):
        measure.gain_ratio(CONTROL, frequencies)


@pytest.mark.parametrize("f_min, f_max, below, above", [
    (9.5, 10.5, 100 * 0.2 / 9.7, 100 * 0.2 / 10.3),
    (9.8, 10.2, -100 * 0.1 / 9.7, -100 * 0.1 / 10.3),
    (9.6, 10.25, 100 * 0.1 / 9.7, -100 * 0.05 / 10.3),
])
def test_band_margins(f_min, f_max, below, above):
    assert measure.band_margins(f_min, f_max) == pytest.approx((below, above), rel=1e-9)


@pytest.mark.parametrize("f_min, f_max, message", [
    (10.5, 9.5, "lies above"),
    (np.nan, 10.5, "not finite"),
    (9.5, np.inf, "not finite"),
])
def test_band_margins_fail_on_bad_ends(f_min, f_max, message):
    with pytest.raises(MeasureError, match=message):
        measure.band_margins(f_min, f_max)


@pytest.mark.parametrize("frequencies, expected", [
    ([10.6, 10.03, 9.96, 9.4], 1),
    ([9.4, 9.96, 10.03, 10.6], 2),
    ([10.6, 10.4, 10.3, 10.1], 3),
    ([9.9, 9.5, 9.3, 9.1], 0),
    ([10.25, 9.75], 0),
    ([9.75, 10.25], 0),
])
def test_nearest_band_in_both_orders(frequencies, expected):
    assert measure.nearest_band(frequencies, 10.0) == expected


@pytest.mark.parametrize("frequencies, message", [
    ([], "no band"),
    ([10.3, np.nan, 9.7], "not finite"),
])
def test_nearest_band_fails_on_bad_input(frequencies, message):
    with pytest.raises(MeasureError, match=message):
        measure.nearest_band(frequencies, 10.0)


def bank(capacitances, base=1.0):
    """Frequencies of a binary bank whose bits add the given capacitances to a tank of base."""
    return {band: 10.0 / np.sqrt(base + sum(c for bit, c in enumerate(capacitances) if band >> bit & 1))
            for band in range(2 ** len(capacitances))}


def test_band_frequencies_from_the_bits():
    exact = bank([0.013, 0.025, 0.051, 0.098])
    measured = {band: exact[band] for band in (0, 1, 2, 4, 8, 15)}
    frequencies, check = measure.band_frequencies(measured, 16)
    assert frequencies == pytest.approx([exact[band] for band in range(16)], rel=1e-12)
    assert check == pytest.approx(0.0, abs=1e-9)


def test_band_frequencies_keep_the_measured_bands_and_report_the_top_band():
    exact = bank([0.013, 0.025, 0.051, 0.098])
    measured = {band: exact[band] for band in (0, 1, 2, 4, 8)}
    measured[15] = exact[15] * 1.002
    frequencies, check = measure.band_frequencies(measured, 16)
    assert frequencies[15] == measured[15]
    assert frequencies[7] == pytest.approx(exact[7], rel=1e-12)
    assert check == pytest.approx(100 * (1 / 1.002 - 1), rel=1e-9)


@pytest.mark.parametrize("measured, message", [
    ({0: 10.0, 1: 9.9, 2: 9.8, 4: 9.6, 15: 9.0}, "needs bands \\[8\\]"),
    ({0: 10.0, 1: 9.9, 2: 9.8, 4: np.nan, 8: 9.3, 15: 9.0}, "not a positive number"),
    ({0: 10.0, 1: 9.9, 2: 9.8, 4: 9.6, 8: -9.3, 15: 9.0}, "not a positive number"),
])
def test_band_frequencies_fail_on_bad_input(measured, message):
    with pytest.raises(MeasureError, match=message):
        measure.band_frequencies(measured, 16)


@pytest.mark.parametrize("high, low, up, down", [
    (10.012, 9.982, 0.2, 0.3),
    (10.018, 9.988, 0.3, 0.2),
    (9.982, 10.012, -0.3, -0.2),
    (9.988, 10.018, -0.2, -0.3),
])
def test_pushing_in_both_orders(high, low, up, down):
    # Nominal 1.2 V, stepped by 5 % both ways
    slopes = measure.supply_slopes([10.0, high, low], [1.2, 1.26, 1.14])
    assert slopes == pytest.approx([up, down], abs=1e-9)
    assert measure.pushing([10.0, high, low], [1.2, 1.26, 1.14]) == pytest.approx(0.3, abs=1e-9)
    assert measure.pushing([10.0, low, high], [1.2, 1.14, 1.26]) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("frequencies, supplies, message", [
    ([10.0, 10.01, 9.99], [1.2, 1.2, 1.14], "step of zero"),
    ([10.0, 10.01], [1.2, 1.26, 1.14], "2 frequencies against 3"),
    ([10.0], [1.2], "1 frequencies"),
    ([10.0, np.nan, 9.99], [1.2, 1.26, 1.14], "not finite"),
    ([10.0, 10.01, 9.99], [1.2, 1.26, np.nan], "not finite"),
])
def test_pushing_fails_on_bad_input(frequencies, supplies, message):
    with pytest.raises(MeasureError, match=message):
        measure.pushing(frequencies, supplies)


# Loader

def test_load_reads_named_columns(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_table(tmp_path / "run.txt", {"time": time, "v(ip)": time * 2, "idd": time})
    table = measure.load_table(path, ["time", "ip"])
    assert sorted(table) == ["ip", "time"]
    assert np.allclose(table["ip"], time * 2)


def test_load_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.load_table(tmp_path / "absent.txt")


def test_load_fails_on_missing_column(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_table(tmp_path / "run.txt", {"time": time, "ip": time})
    with pytest.raises(MeasureError, match=r"missing columns in \(has time, ip\)"):
        measure.load_table(path, ["time", "ip", "in"])


@pytest.mark.parametrize("text, message", [
    (" time ip\n 0 1\n 1e-12 oops\n 2e-12 1\n", "not a number"),
    (" time ip\n 0 1\n 1e-12 1\n 2e-12\n", "has 1 fields"),
    (" time ip\n 0 1\n 1e-12 nan\n 2e-12 1\n", "not finite"),
    (" time ip\n 0 1\n", "short"),
    (" time ip\n", "short"),
    ("", "empty"),
    (" 0 1\n 1e-12 1\n 2e-12 1\n 3e-12 1\n", "expected 'time'"),
    (" time ip time in\n 0 1 0 1\n 1 1 1 1\n 2 1 2 1\n", "repeated columns time"),
    (" time ip\n 0 1\n 2e-12 1\n 1e-12 1\n", "backwards"),
])
def test_load_fails_on_garbled_table(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.load_table(path)


def test_window_outside_record_fails():
    time = sample_times(3e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.peak_amplitude(time, sine(time), 1e-9, 4e-9)


# Command line

def test_system_command_prints_every_figure(tmp_path, capsys):
    path = write_table(tmp_path / "system.txt", system_columns())
    status, out, err = run_main(["system", path, "--enable-ns", 5, "--window-ns", 30, 40], capsys)
    print(out + err)
    assert status == 0
    figures = parse_figures(out)
    assert [name for name, _ in figures] == [
        "settle_ns", "amp_v", "amp_v", "idd_ma", "lag_deg", "iq_error_deg",
        "vce_peak_v", "f_ghz", "code", "bit_skew_ns", "bit_edge_ns", "buffer_vbc_v"]
    values = dict(figures)
    assert abs(values["settle_ns"] - 15.0) <= 0.1
    assert figures[1][1] == pytest.approx(0.41, rel=3e-3)
    assert figures[2][1] == pytest.approx(0.41, rel=3e-3)
    assert values["idd_ma"] == pytest.approx(9.2, rel=1e-6)
    assert values["lag_deg"] == pytest.approx(90.0, abs=0.05)
    assert values["iq_error_deg"] < 0.05
    assert values["vce_peak_v"] == pytest.approx(1.2 + 0.35 - 0.15, abs=2e-3)
    assert values["f_ghz"] == pytest.approx(10.0, rel=1e-4)
    assert values["code"] == 12
    assert "code = 12" in out
    assert values["bit_skew_ns"] == pytest.approx(0.04, abs=1e-3)
    assert values["bit_edge_ns"] == pytest.approx(0.08, abs=1e-3)

    # Add the 0.25 V collector drop to the peak of base and collector swings, 0.7 V from 8 ns
    swing = abs(0.225 * 0.7 + 0.15 * np.exp(-0.3j))
    assert values["buffer_vbc_v"] == pytest.approx(0.25 + swing, abs=2e-3)


def test_system_command_fails_on_sign_swap(tmp_path, capsys):
    path = write_table(tmp_path / "swap.txt", system_columns(lag_deg=-90.0))
    status, out, _ = run_main(["system", path, "--enable-ns", 5, "--window-ns", 30, 40], capsys)
    values = dict(parse_figures(out))
    assert status == 0
    assert values["lag_deg"] == pytest.approx(-90.0, abs=0.05)
    assert values["iq_error_deg"] > 3.0


def test_system_command_fails_when_never_settled(tmp_path, capsys):
    path = write_table(tmp_path / "wild.txt", system_columns(steps=((8e-9, 0.7),)))
    status, out, err = run_main(["system", path, "--enable-ns", 5, "--window-ns", 30, 40],
                                capsys)
    assert status == 0
    assert "settle_ns = failed" in out.splitlines()
    assert "never settles" in err


def tune_columns():
    """System columns with vtune and the output frequency stepping at 32 and 36 ns."""
    columns = system_columns(lag_deg=87.0)
    time = columns["time"]
    output = 0.15 * np.sin(2 * np.pi * stepped_phase(time, [(0.0, F0), (32e-9, 10.1e9), (36e-9, 10.25e9)]))
    columns["oip"], columns["oin"] = 0.9 + output, 0.9 - output
    columns["vt"] = stepped_amplitude(time, [(0.0, 0.3), (32e-9, 0.4), (36e-9, 0.5)])
    return columns


def test_iq_and_tune_commands(tmp_path, capsys):
    path = write_table(tmp_path / "system.txt", system_columns(lag_deg=87.0))
    status, out, _ = run_main(["iq", path, "--window-ns", 30, 40], capsys)
    assert status == 0
    figures = parse_figures(out)
    assert [name for name, _ in figures] == ["iq_error_deg", "lag_deg"]
    assert figures[0][1] == pytest.approx(3.0, abs=0.05)
    assert figures[1][1] == pytest.approx(87.0, abs=0.05)

    path = write_table(tmp_path / "tune.txt", tune_columns())
    status, out, err = run_main(["tune", path, "--window-ns", 28, 32, "--window-ns", 32, 36,
                                 "--window-ns", 36, 40], capsys)
    print(out + err)
    assert status == 0
    figures = parse_figures(out)
    assert [name for name, _ in figures] == (["vtune_v", "f_ghz", "amp_v", "amp_v"] * 3
                                             + ["gain_ghz_per_v"] * 3
                                             + ["f_min_ghz", "f_max_ghz", "margin_low_pct",
                                                "margin_high_pct", "gain_ratio"])
    for point, (expected_level, expected_f) in enumerate([(0.3, 10.0), (0.4, 10.1), (0.5, 10.25)]):
        (_, level), (_, f), (_, i_amp), (_, q_amp) = figures[4 * point:4 * point + 4]
        assert level == pytest.approx(expected_level, abs=1e-9)
        assert f == pytest.approx(expected_f, rel=1e-5)
        assert i_amp == pytest.approx(0.41, rel=3e-3)
        assert q_amp == pytest.approx(0.41, rel=3e-3)
    values = figures[12:]
    assert [value for _, value in values[:3]] == pytest.approx([1.0, 1.25, 1.5], abs=5e-3)
    assert dict(values[3:]) == pytest.approx({
        "f_min_ghz": 10.0, "f_max_ghz": 10.25, "margin_low_pct": -100 * 0.3 / 9.7,
        "margin_high_pct": -100 * 0.05 / 10.3, "gain_ratio": 1.5}, abs=5e-3)


def test_tune_command_needs_the_control(tmp_path, capsys):
    columns = tune_columns()
    del columns["vt"]
    path = write_table(tmp_path / "tune.txt", columns)
    status, out, err = run_main(["tune", path, "--window-ns", 28, 32, "--window-ns", 32, 36], capsys)
    assert status == 1
    assert out == ""
    assert "missing columns vt" in err


@pytest.mark.parametrize("levels", [
    [(10.0, 1.2), (10.018, 1.26), (9.988, 1.14)],
    [(10.0, 1.2), (9.988, 1.14), (10.018, 1.26)],
])
def test_pushing_command_in_both_orders(tmp_path, capsys, levels):
    paths = pushing_files(tmp_path, levels)
    status, out, err = run_main(["pushing", *paths, "--window-ns", 8, 12], capsys)
    print(out + err)
    assert status == 0
    figures = parse_figures(out)
    assert [name for name, _ in figures] == [
        "f_nominal_ghz", "f_high_ghz", "f_low_ghz", "push_up_ghz_per_v", "push_down_ghz_per_v",
        "pushing_ghz_per_v"]
    values = dict(figures)
    assert values["f_nominal_ghz"] == pytest.approx(10.0, rel=1e-5)
    assert values["f_high_ghz"] == pytest.approx(10.018, rel=1e-5)
    assert values["f_low_ghz"] == pytest.approx(9.988, rel=1e-5)
    assert values["push_up_ghz_per_v"] == pytest.approx(0.3, abs=5e-3)
    assert values["push_down_ghz_per_v"] == pytest.approx(0.2, abs=5e-3)
    assert values["pushing_ghz_per_v"] == pytest.approx(0.3, abs=5e-3)


@pytest.mark.parametrize("high, low, up, down", [(9.982, 10.012, -0.3, -0.2), (9.988, 10.018, -0.2, -0.3)])
def test_pushing_command_prints_a_falling_slope_as_its_magnitude(tmp_path, capsys, high, low, up, down):
    paths = pushing_files(tmp_path, [(10.0, 1.2), (high, 1.26), (low, 1.14)])
    status, out, _ = run_main(["pushing", *paths, "--window-ns", 8, 12], capsys)
    assert status == 0
    values = dict(parse_figures(out))
    assert values["push_up_ghz_per_v"] == pytest.approx(up, abs=5e-3)
    assert values["push_down_ghz_per_v"] == pytest.approx(down, abs=5e-3)
    assert values["pushing_ghz_per_v"] == pytest.approx(0.3, abs=5e-3)


@pytest.mark.parametrize("case, message", [
    ("missing column", "missing columns vdd"),
    ("no step", "less than 1 %"),
    ("same way", "same way"),
    ("short window", "at least 20"),
])
def test_pushing_command_fails_on_bad_input(tmp_path, capsys, case, message):
    supplies = {"no step": (1.2, 1.2), "same way": (1.26, 1.29)}.get(case, (1.26, 1.14))
    paths = pushing_files(tmp_path, [(10.0, 1.2), (10.012, supplies[0]), (9.982, supplies[1])])
    if case == "missing column":
        columns = pushing_columns(10.0, 1.2)
        del columns["vdd"]
        write_table(paths[0], columns)
    window = [10.5, 12] if case == "short window" else [8, 12]
    status, out, err = run_main(["pushing", *paths, "--window-ns", *window], capsys)
    print(err.strip())
    assert status == 1
    assert out == ""
    assert message in err


def test_pushing_command_needs_three_runs(tmp_path, capsys):
    paths = pushing_files(tmp_path, [(10.0, 1.2), (10.012, 1.26)])
    with pytest.raises(SystemExit):
        measure.main(["pushing", *map(str, paths), "--window-ns", "8", "12"])


@pytest.mark.parametrize("lag", [90.0, -90.0, 84.0])
def test_core_command_reads_the_tanks(tmp_path, capsys, lag):
    columns = system_columns(lag_deg=lag)
    columns["oqp"], columns["oqn"] = columns["oip"], columns["oin"]
    path = write_table(tmp_path / "core.txt", columns)
    status, out, _ = run_main(["core", path, "--window-ns", 30, 40], capsys)
    assert status == 0
    figures = parse_figures(out)
    assert [name for name, _ in figures] == ["lag_deg", "iq_error_deg", "f_ghz", "amp_v", "amp_v"]
    assert figures[0][1] == pytest.approx(lag, abs=0.05)
    assert figures[2][1] == pytest.approx(10.0, rel=1e-4)
    assert figures[4][1] == pytest.approx(0.41, rel=3e-3)


@pytest.mark.parametrize("case", ["missing file", "missing column", "garbled"])
def test_commands_fail_on_bad_input(tmp_path, capsys, case):
    path = tmp_path / "run.txt"
    columns = system_columns(end=10e-9)
    if case == "missing column":
        del columns["tqcpl"]
    if case != "missing file":
        write_table(path, columns)
    if case == "garbled":
        lines = path.read_text().splitlines()
        lines[100] = lines[100][:30] + "#?" + lines[100][32:]
        path.write_text("\n".join(lines) + "\n")
    status, out, err = run_main(["system", path, "--enable-ns", 5, "--window-ns", 6, 9], capsys)
    print(err.strip())
    assert status == 1
    assert out == ""
    assert "measure: error:" in err


def test_module_runs_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "qvco.measure", "iq", tmp_path / "absent.txt",
                             "--window-ns", "1", "2"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "not found" in result.stderr
