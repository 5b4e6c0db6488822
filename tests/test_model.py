"""Model tests with known answers"""

import math

import numpy as np
import pytest

from qvco import model
from qvco.model import ModelError

# Per-finger coefficients of a made-up varactor, and a constant part
SLOPES = np.array([3.7e-15, 2.4e-15, 0.0, 0.0])
INTERCEPTS = np.array([2.0e-15, 1.0e-15, 0.42, 0.11])
VOLTAGE = np.linspace(-0.4, 1.5, 39)


def made_up_curves(counts=(8, 16, 32)):
    truth = model.ScalableVaractor(SLOPES, INTERCEPTS)
    return {count: (VOLTAGE, truth.capacitance(VOLTAGE, count)) for count in counts}


def series_loop(omega, inductance=0.6e-9, capacitance=0.4e-12, resistance=3.0):
    return resistance + 1j * (omega * inductance - 1 / (omega * capacitance))


# Varactor

def test_tanh_fit_recovers_coefficients():
    coefficients = np.array([240e-15, 155e-15, 0.42, 0.1])
    fitted = model.fit_tanh(VOLTAGE, model.tanh_capacitance(VOLTAGE, *coefficients))
    assert fitted == pytest.approx(coefficients, rel=1e-4)


def test_tanh_fit_of_falling_curve_keeps_vm1_positive():
    fitted = model.fit_tanh(VOLTAGE, model.tanh_capacitance(VOLTAGE, 240e-15, -155e-15, 0.42, 0.1))
    assert fitted[1] == pytest.approx(-155e-15, rel=1e-4)
    assert fitted[3] == pytest.approx(0.1, rel=1e-4)


def test_scalable_fit_recovers_finger_scaling():
    varactor, residual = model.fit_varactor(made_up_curves())
    assert residual < 0.01
    assert varactor.slopes[:2] == pytest.approx(SLOPES[:2], rel=1e-3)

    # Extrapolate to 64 fingers, twice the largest fitted count
    cm0, cm1, vm0, vm1 = varactor.coefficients(64)
    assert cm0 == pytest.approx(2.0e-15 + 64 * 3.7e-15, rel=1e-3)
    assert cm1 == pytest.approx(1.0e-15 + 64 * 2.4e-15, rel=1e-3)
    assert vm0 == pytest.approx(0.42, abs=1e-4)
    assert vm1 == pytest.approx(0.11, rel=1e-3)


@pytest.mark.parametrize("bumped", [8, 32])
def test_fit_residual_is_the_worst_curve_in_either_order(bumped):
    curves = made_up_curves()
    voltage, capacitance = curves[bumped]
    capacitance = capacitance.copy()
    capacitance[20] *= 1.05
    curves[bumped] = (voltage, capacitance)
    _, residual = model.fit_varactor(curves)
    assert 2.0 < residual < 6.0


def test_large_signal_capacitance_of_a_parabola():
    # C = c0 + c2 V^2 gives c0 + c2 (bias^2 + A^2 / 4) for the fundamental
    curve = lambda v: 100e-15 + 40e-15 * v ** 2
    assert model.large_signal_capacitance(curve, 0.5, 0.2) == pytest.approx(100e-15 + 40e-15 * (0.25 + 0.01))
    assert model.large_signal_capacitance(lambda v: 0 * v + 300e-15, 0.6, 0.2) == pytest.approx(300e-15)


def test_large_signal_conductance_of_a_line():
    assert model.large_signal_conductance(lambda v: 1e-3 + 2e-3 * v, 0.5, 0.3) == pytest.approx(2e-3)


def test_varactor_inputs_fail_clearly():
    with pytest.raises(ModelError, match="at least 3 needed"):
        model.fit_varactor({16: made_up_curves()[16], 32: made_up_curves()[32]})
    with pytest.raises(ModelError, match="missing"):
        model.fit_tanh(None, None)
    with pytest.raises(ModelError, match="not numeric"):
        model.fit_tanh(["0.1", "x", "0.3", "0.4", "0.5"], [1, 2, 3, 4, 5])
    with pytest.raises(ModelError, match="must be positive"):
        model.fit_tanh(VOLTAGE, -model.tanh_capacitance(VOLTAGE, 240e-15, 155e-15, 0.42, 0.1))
    with pytest.raises(ModelError, match="must rise"):
        model.fit_tanh(VOLTAGE[::-1], model.tanh_capacitance(VOLTAGE, 240e-15, 155e-15, 0.42, 0.1))


# Tank

def test_series_loop_gives_l_and_c():
    omega = 2 * np.pi * np.linspace(8e9, 12e9, 41)
    loop = series_loop(omega)
    assert model.series_inductance(omega, loop) == pytest.approx(0.6e-9, rel=1e-9)
    assert model.series_capacitance(omega, loop) == pytest.approx(0.4e-12, rel=1e-9)


def test_tank_conductance_adds_inductor_and_core_loss():
    omega = 2 * np.pi * np.linspace(8e9, 12e9, 41)
    inductor = 3.0 + 1j * omega * 0.6e-9
    core = 1 / (2e-3 + 1j * omega * 0.4e-12)
    at = 2 * np.pi * 10e9
    expected = 3.0 / (3.0 ** 2 + (at * 0.6e-9) ** 2) + 2e-3
    assert model.tank_conductance(omega, inductor + core, inductor, at) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ModelError, match="outside the tank sweep"):
        model.tank_conductance(omega, inductor + core, inductor, 2 * np.pi * 20e9)


def test_tank_inputs_fail_clearly():
    omega = 2 * np.pi * np.linspace(8e9, 12e9, 41)
    with pytest.raises(ModelError, match="impedances against"):
        model.series_inductance(omega, series_loop(omega)[:-1])
    with pytest.raises(ModelError, match="not finite"):
        model.series_capacitance(omega, np.append(series_loop(omega)[:-1], np.nan))
    with pytest.raises(ModelError, match="capacitance is not positive"):
        model.series_capacitance(omega, 1j * omega * 0.6e-9 + 1j / (omega * 0.4e-12))


def test_wiring_capacitance_from_a_netlist():
    netlist = """
.subckt core a b vss
Cw0 a b 10f
Cw1 a vss 3e-14
Cw2 b vss 1.0e-14
Cw3 b
+ other 0.0
X1 a b vss cap_cmim w=5u l=5u
.ends core
"""
    assert model.wiring_capacitance(netlist, "core", "a", "b") == pytest.approx(10e-15 + 7.5e-15)
    assert model.wiring_capacitance(netlist, "core", "b", "a") == pytest.approx(10e-15 + 7.5e-15)
    with pytest.raises(ModelError, match="not found"):
        model.wiring_capacitance(netlist, "nocore", "a", "b")
    with pytest.raises(ModelError, match="not a SPICE number"):
        model.wiring_capacitance(netlist.replace("10f", "ten"), "core", "a", "b")


# Frequency, amplitude and quadrature

def test_frequency_at_resonance_and_off_it():
    inductance, capacitance, conductance = 0.6e-9, 0.42e-12, 3e-3
    resonance = 1 / (2 * np.pi * math.sqrt(inductance * capacitance))
    assert model.oscillation_frequency(inductance, capacitance, conductance) == pytest.approx(resonance)

    # Coupling of m = 0.5 with no lag runs the tank m / (2 Q) above resonance
    tangent = model.coupling_tangent(2e-3, 1e-3, 0.0, 0.0)
    assert tangent == pytest.approx(0.5)
    omega = 2 * np.pi * model.oscillation_frequency(inductance, capacitance, conductance, tangent)
    assert omega * capacitance - 1 / (omega * inductance) == pytest.approx(conductance * tangent)
    q_tank = 2 * np.pi * resonance * capacitance / conductance
    assert omega / (2 * np.pi * resonance) - 1 == pytest.approx(0.5 / (2 * q_tank), rel=0.05)


def test_coupling_lag_of_90_degrees_brings_the_tank_back_to_resonance():
    assert model.coupling_tangent(2e-3, 1e-3, 0.0, -math.pi / 2) == pytest.approx(0.0, abs=1e-12)
    assert model.coupling_tangent(2e-3, 1e-3, 0.0, -0.5) < model.coupling_tangent(2e-3, 1e-3, 0.0, 0.5)


def test_hard_switched_amplitude():
    assert model.amplitude(1e-3, 0.0, 0.0, 0.0, 2.5e-3) == pytest.approx(2 / np.pi * 0.4)
    assert model.amplitude(1e-3, 0.5e-3, 0.0, -math.pi / 2, 2.5e-3) == pytest.approx(2 / np.pi * 0.6)


def test_iq_sensitivity_without_lag_is_q_over_2_m_squared():
    sensitivity = model.iq_sensitivity_deg(2e-3, 1e-3, 0.0, 0.0, 10.0)
    assert sensitivity == pytest.approx(math.degrees(10.0 / (2 * 0.5 ** 2)))
    with pytest.raises(ModelError, match="does not hold the quadrature"):
        model.iq_sensitivity_deg(2e-3, 0.0, 0.0, 0.0, 10.0)


# Phase noise

def test_leeson_at_known_q_power_and_noise_factor():
    # 2 F k T / Ps with F = 3, T = 300 K and Ps = 1 mW is 2.485e-17, and (10 GHz / (2 * 10 * 1 MHz))^2 = 2.5e5
    estimate = model.leeson_dbc(1e6, 10e9, 10.0, 1e-3, 3.0, 300.0 - model.CELSIUS)
    assert estimate == pytest.approx(-112.067, abs=0.01)
    assert model.leeson_dbc(1e6, 10e9, 20.0, 1e-3, 3.0, 26.85) == pytest.approx(estimate - 6.02, abs=0.01)
    assert model.leeson_dbc(1e6, 10e9, 10.0, 2e-3, 3.0, 26.85) == pytest.approx(estimate - 3.01, abs=0.01)
    assert model.leeson_dbc(1e6, 10e9, 10.0, 1e-3, 6.0, 26.85) == pytest.approx(estimate + 3.01, abs=0.01)
    curve = model.leeson_dbc(np.array([1e5, 1e6]), 10e9, 10.0, 1e-3, 3.0, 26.85)
    assert curve[0] - curve[1] == pytest.approx(20.0, abs=0.01)


def test_noise_factor_and_signal_power():
    conductance = 2.5e-3
    thermal = 4 * model.BOLTZMANN * 300.0 * conductance
    assert model.noise_factor(5 * thermal, conductance, 26.85) == pytest.approx(5.0)
    assert model.signal_power(0.4, conductance) == pytest.approx(0.2e-3)


def test_noise_inputs_fail_clearly():
    with pytest.raises(ModelError, match="noise factor is missing"):
        model.leeson_dbc(1e6, 10e9, 10.0, 1e-3, None, 27.0)
    with pytest.raises(ModelError, match="loaded Q must be positive"):
        model.leeson_dbc(1e6, 10e9, -10.0, 1e-3, 3.0, 27.0)
    with pytest.raises(ModelError, match="not numeric"):
        model.noise_factor("lots", 2.5e-3, 27.0)
    with pytest.raises(ModelError, match="not finite"):
        model.signal_power(float("nan"), 2.5e-3)


# Comparison with the transistors

@pytest.mark.parametrize("order", [1, -1])
def test_frequency_error_is_the_largest_in_either_order(order):
    predicted = np.array([9.2, 10.0, 10.9])[::order]
    measured = np.array([9.2, 10.3, 10.9])[::order]
    assert model.frequency_error_pct(predicted, measured) == pytest.approx(100 * 0.3 / 10.3)
    with pytest.raises(ModelError, match="points against"):
        model.frequency_error_pct(predicted, measured[:2])
