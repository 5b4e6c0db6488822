"""Model tests with known answers"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from qvco import model
from qvco.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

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
    assert model.large_signal_capacitance(curve, 0.5, 0.2) == pytest.approx(100e-15 + 40e-15 * (0.25 + 0.01), rel=1e-6, abs=0)
    assert model.large_signal_capacitance(lambda v: 0 * v + 300e-15, 0.6, 0.2) == pytest.approx(300e-15, rel=1e-6, abs=0)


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


def loaded_loop(omega, inductance=0.6e-9, capacitance=0.4e-12, series=3.0, parallel=200.0):
    """An inductor with series loss against a capacitor shunted by a resistor, and the inductor alone."""
    inductor = series + 1j * omega * inductance
    return inductor + 1 / (1 / parallel + 1j * omega * capacitance), inductor


def test_lossless_loop_gives_l_and_c_of_a_loaded_tank():
    omega = 2 * np.pi * np.linspace(8e9, 12e9, 41)
    loop, inductor = loaded_loop(omega)
    reactive = model.lossless_loop(omega, loop, inductor)
    assert model.series_inductance(omega, reactive) == pytest.approx(0.6e-9, rel=1e-6)
    assert model.series_capacitance(omega, reactive) == pytest.approx(0.4e-12, rel=1e-6)

    # The load bends the slopes of the raw loop by several percent
    assert abs(model.series_capacitance(omega, loop) / 0.4e-12 - 1) > 0.02


def test_lossless_loop_inputs_fail_clearly():
    omega = 2 * np.pi * np.linspace(8e9, 12e9, 41)
    loop, inductor = loaded_loop(omega)
    with pytest.raises(ModelError, match="impedances against"):
        model.lossless_loop(omega, loop[:-1], inductor)
    with pytest.raises(ModelError, match="not capacitive"):
        model.lossless_loop(omega, inductor + 1j * omega * 0.1e-9, inductor)
    with pytest.raises(ModelError, match="no impedance"):
        model.lossless_loop(omega, inductor, inductor)
    with pytest.raises(ModelError, match="missing"):
        model.lossless_loop(None, loop, inductor)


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
    assert model.wiring_capacitance(netlist, "core", "a", "b") == pytest.approx(10e-15 + 7.5e-15, rel=1e-6, abs=0)
    assert model.wiring_capacitance(netlist, "core", "b", "a") == pytest.approx(10e-15 + 7.5e-15, rel=1e-6, abs=0)
    with pytest.raises(ModelError, match="not found"):
        model.wiring_capacitance(netlist, "nocore", "a", "b")
    with pytest.raises(ModelError, match="not a SPICE number"):
        model.wiring_capacitance(netlist.replace("10f", "ten"), "core", "a", "b")


# Varactor slices

OMEGA = 2 * np.pi * 10e9


def test_slice_of_two_capacitors_is_their_series():
    coupling = 1 / (1j * OMEGA * 300e-15)
    gate = 1j * OMEGA * 100e-15
    assert model.gate_divider(coupling, gate) == pytest.approx(0.75)
    assert model.slice_admittance(coupling, gate) == pytest.approx(1j * OMEGA * 75e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_differential_admittance_of_two_nodes(order):
    positive, negative = [1j * OMEGA * 200e-15, 1j * OMEGA * 600e-15][::order]
    assert model.differential_admittance(positive, positive) == pytest.approx(positive / 2)
    assert model.differential_admittance(positive, negative) == pytest.approx(1j * OMEGA * 150e-15)
    with pytest.raises(ModelError, match="no admittance"):
        model.differential_admittance(positive, -positive)


def test_large_signal_slice_of_a_fixed_capacitor():
    coupling = 1 / (1j * OMEGA * 300e-15)
    admittance, gate_swing = model.large_signal_slice(OMEGA, lambda v: 0 * v + 100e-15, lambda v: 0 * v, 0.3, 0.2,
                                                      coupling, 0.0)
    assert admittance == pytest.approx(1j * OMEGA * 75e-15)
    assert gate_swing == pytest.approx(0.15)


def test_large_signal_slice_follows_its_own_gate_swing():
    # C = c0 + c2 V^2 gives c0 + c2 (bias^2 + a^2 / 4) at a gate swing a, which sets the divider
    c0, c2, bias, swing, cc = 100e-15, 400e-15, 0.2, 0.4, 300e-15
    effective = lambda a: c0 + c2 * (bias ** 2 + a ** 2 / 4)
    expected = brentq(lambda a: a - swing * cc / (cc + effective(a)), 0.0, swing)
    admittance, gate_swing = model.large_signal_slice(OMEGA, lambda v: c0 + c2 * v ** 2, lambda v: 0 * v, bias,
                                                      swing, 1 / (1j * OMEGA * cc), 0.0)
    assert gate_swing == pytest.approx(expected, rel=1e-6)
    series = cc * effective(expected) / (cc + effective(expected))
    assert admittance.imag / OMEGA == pytest.approx(series, rel=1e-6)
    assert admittance.real == pytest.approx(0.0, abs=1e-12)


def test_large_signal_slice_carries_gate_loss_and_resistor():
    # A gate conductance of 1 mS and a 10 kohm resistor add up at the gate, behind the coupling cap
    coupling = 1 / (1j * OMEGA * 300e-15)
    gate = 1.1e-3 + 1j * OMEGA * 100e-15
    admittance, _ = model.large_signal_slice(OMEGA, lambda v: 0 * v + 100e-15, lambda v: 0 * v + 1e-3, 0.5, 0.2,
                                             coupling, 1e-4)
    assert admittance == pytest.approx(gate / (1 + coupling * gate))


def test_large_signal_slice_inputs_fail_clearly():
    curve = lambda v: 0 * v + 100e-15
    with pytest.raises(ModelError, match="must not be negative"):
        model.large_signal_slice(OMEGA, curve, curve, 0.3, -0.2, 1.0, 0.0)
    with pytest.raises(ModelError, match="not numeric"):
        model.large_signal_slice(OMEGA, curve, curve, 0.3, "wide", 1.0, 0.0)


# Tuning network in a netlist

NETWORK = """
.subckt core a b ctl t1 t2 sw vss
* two slices, a band switch and things that look like them
xca a ga cap_cmim w=18u l=18u ; coupling
xra ga t1 vss rppd w=0.5u l=20u
xva ctl ga ctl vss sg13_lv_nmos w=4u l=0.18u ng=4 m=20 rfmode=1
xcb b gb cap_cmim w=15.5u
+ l=15.5u
xrb t2 gb vss rhigh w=0.5u l=20u
xvb ctl gb ctl vss sg13_lv_nmos w=4u l=0.18u ng=4 m=15 rfmode=1
xbca a sa cap_cmim w=3.5u l=3.5u
xbcb b sb cap_cmim w=3.5u l=3.5u
xbs sa sw sb vss sg13_lv_nmos w=16u l=0.13u ng=8 m=2 rfmode=1
xdiode ctl ctl vss vss sg13_lv_nmos w=1u l=1u
xplain a vss cap_cmim w=5u l=5u
Cwire ga vss 2f
.ends core
"""


def test_tuning_network_found_by_connections():
    slices, switches = model.tuning_network(NETWORK, "core", ["a", "b"])
    found = {piece["mos"]["name"]: piece for piece in slices}
    assert sorted(found) == ["xva", "xvb"]
    assert (found["xva"]["node"], found["xva"]["gate"], found["xva"]["tap"]) == ("a", "ga", "t1")
    assert (found["xvb"]["node"], found["xvb"]["gate"], found["xvb"]["tap"]) == ("b", "gb", "t2")
    assert found["xvb"]["coupling"]["parameters"] == {"w": "15.5u", "l": "15.5u"}
    assert found["xva"]["mos"]["parameters"]["m"] == "20"
    assert {piece["control"] for piece in slices} == {"ctl"}
    assert [(switch["mos"]["name"], switch["nodes"], switch["gate"]) for switch in switches] == \
        [("xbs", ["a", "b"], "sw")]


def test_tuning_network_faults_fail_clearly():
    with pytest.raises(ModelError, match="2 bias resistors"):
        model.tuning_network(NETWORK.replace("Cwire ga vss 2f", "xrextra ga vss vss rppd w=1u l=1u"),
                             "core", ["a", "b"])
    with pytest.raises(ModelError, match="several control nets"):
        model.tuning_network(NETWORK.replace("xvb ctl gb ctl", "xvb other gb other"), "core", ["a", "b"])
    with pytest.raises(ModelError, match="no varactor slice"):
        model.tuning_network(NETWORK, "core", ["vss"])
    with pytest.raises(ModelError, match="not found"):
        model.tuning_network(NETWORK, "nocore", ["a", "b"])
    with pytest.raises(ModelError, match="no nodes"):
        model.devices(NETWORK.replace("xdiode ctl ctl vss vss sg13_lv_nmos", "xdiode w=1u"), "core")


def test_devices_keep_values_and_drop_comments():
    found = {device["name"]: device for device in model.devices(NETWORK, "core")}
    assert found["cwire"]["nodes"] == ["ga", "vss"]
    assert model.spice_number(found["cwire"]["parameters"]["value"]) == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert found["xca"]["parameters"] == {"w": "18u", "l": "18u"}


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


def test_frequency_noise_as_phase_noise():
    # 10 Hz/rtHz at 1 MHz is S_f = 100 Hz^2/Hz, and L = 100 / (2 * 1e12)
    assert model.frequency_noise_dbc(10.0, 1e6) == pytest.approx(10 * math.log10(5e-11))
    assert model.frequency_noise_dbc(20.0, 1e6) == pytest.approx(model.frequency_noise_dbc(10.0, 1e6) + 6.02, abs=0.01)
    curve = model.frequency_noise_dbc(np.array([10.0, 10.0]), np.array([1e5, 1e6]))
    assert curve[0] - curve[1] == pytest.approx(20.0)
    with pytest.raises(ModelError, match="negative"):
        model.frequency_noise_dbc(-1.0, 1e6)
    with pytest.raises(ModelError, match="missing"):
        model.frequency_noise_dbc(None, 1e6)


@pytest.mark.parametrize("order", [1, -1])
def test_power_sum_of_noise_terms(order):
    assert model.power_sum_dbc(-100.0, -100.0) == pytest.approx(-96.99, abs=0.01)
    assert model.power_sum_dbc(*[-100.0, -110.0][::order]) == pytest.approx(-99.586, abs=0.001)
    with pytest.raises(ModelError, match="not numeric"):
        model.power_sum_dbc(-100.0, "quiet")
    with pytest.raises(ModelError, match="empty"):
        model.power_sum_dbc()


# Comparison with the transistors

@pytest.mark.parametrize("order", [1, -1])
def test_frequency_error_is_the_largest_in_either_order(order):
    predicted = np.array([9.2, 10.0, 10.9])[::order]
    measured = np.array([9.2, 10.3, 10.9])[::order]
    assert model.frequency_error_pct(predicted, measured) == pytest.approx(100 * 0.3 / 10.3)
    with pytest.raises(ModelError, match="points against"):
        model.frequency_error_pct(predicted, measured[:2])


# Model bench

def slice_piece(node, tap, m="20", coupling="coupling0", resistor="resistor1"):
    return dict(node=node, tap=tap, gate=f"g{tap}{node}", mos=dict(model="sg13_lv_nmos", parameters={
        "w": "4u", "l": "0.18u", "ng": "4", "m": m, "rfmode": "1"}), coupling_kind=coupling, resistor_kind=resistor)


def test_slice_groups_by_tap_and_size():
    pieces = [slice_piece(node, "tap1") for node in bench.TANK_NODES] + [slice_piece("i_p", "tap2", m="15")]
    groups = bench.slice_groups(pieces)
    assert sorted(groups) == ["tap1", "tap2"]
    assert len(groups["tap1"]) == 4
    assert bench.fingers(groups["tap2"][0]) == 60

    # Copy counts share a group, and another channel length on the same tap makes its own
    pieces.append(slice_piece("i_n", "tap2", m="30"))
    assert sorted(bench.slice_groups(pieces)) == ["tap1", "tap2"]
    longer = slice_piece("i_n", "tap2")
    longer["mos"]["parameters"]["l"] = "0.25u"
    groups = bench.slice_groups(pieces + [longer])
    assert sorted(groups) == ["tap1", "tap2_1", "tap2_2"]
    assert [len(groups[label]) for label in ("tap2_1", "tap2_2")] == [2, 1]


def test_q_slices_pair_with_their_i_twins():
    pieces = [slice_piece(node, tap) for tap in ("tap1", "tap2") for node in bench.TANK_NODES]
    bench.pair_twins(pieces)
    in_i = [piece for piece in pieces if piece["node"] in ("i_p", "i_n")]
    for piece in pieces:
        twin = in_i[piece["twin"]]
        assert (twin["tap"], bench.MIRROR[piece["node"]]) == (piece["tap"], twin["node"])
    pieces[-1]["coupling_kind"] = "coupling9"
    with pytest.raises(ModelError, match="differ"):
        bench.pair_twins(pieces)


def test_outer_net_follows_a_port_up():
    text = ".subckt top x y vss\nxinner y x vss inner\n.ends top\n"
    assert bench.outer_net(text, "top", "inner", "b", ["a", "b", "vss"]) == ("xinner", "x")
    with pytest.raises(ModelError, match="not a port"):
        bench.outer_net(text, "top", "inner", "c", ["a", "b", "vss"])
    with pytest.raises(ModelError, match="0 instances"):
        bench.outer_net(text, "top", "other", "b", ["a", "b", "vss"])


RAW = """Title: * noise
Plotname: Noise Spectral Density Curves
No. Variables: 3
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.xb.xr.nr1_body 1/f noise\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+06
\t2.5e-09
\t4.0e-09
"""


def test_raw_file_of_one_point(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    values = bench.read_raw(path)
    assert values["onoise_n.xb.xr.nr1_body 1/f noise"] == pytest.approx(2.5e-9)
    assert values["onoise_spectrum"] == pytest.approx(4e-9)
    path.write_text(RAW.replace("\t4.0e-09\n", ""))
    with pytest.raises(ModelError, match="2 values"):
        bench.read_raw(path)
    path.write_text(RAW.replace("4.0e-09", "lots"))
    with pytest.raises(ModelError, match="not a number"):
        bench.read_raw(path)
    with pytest.raises(ModelError, match="not found"):
        bench.read_raw(tmp_path / "none.raw")


def test_noise_sources_fall_into_groups():
    parts = {"onoise_n.xdut.xcore.xra.nr1": 3.0, "onoise_n.xdut.xcore.xra.nr1_body thermal noise": 3.0,
             "onoise_n.xdut.xbias.xfilter1.nr1": 4.0, "onoise_rtune": 1.0, "onoise_rtune_thermal": 1.0,
             "onoise_n.xdut.xbufi.xq1.qnpn13g2": 2.0, "onoise_n.xdut.xcore.xrab.nr1": 0.5}
    densities = dict(parts, onoise_spectrum=math.sqrt(9 + 16 + 1 + 4 + 0.25))
    powers = bench.source_groups(densities, ["xra"], ["xdut.xbias."])
    assert powers == pytest.approx(dict(resistors=9.0, taps=16.0, vtune=1.0, other=4.25))
    with pytest.raises(ModelError, match="do not add up"):
        bench.source_groups(dict(parts, onoise_spectrum=2.0), ["xra"], ["xdut.xbias."])
    with pytest.raises(ModelError, match="do not add up"):
        bench.source_groups(parts, ["xra"], ["xdut.xbias."])


def synthetic_tank(c0=80e-15, c1=100e-15, coupling=300e-15, bias=0.6):
    """A tank of known L and C with one linear-law slice on each node and no coupling current."""
    omega = 2 * np.pi * np.linspace(8e9, 12e9, 41)
    inductor = 3.0 + 1j * omega * 0.6e-9
    loop = inductor + 1 / (1e-3 + 1j * omega * 0.3e-12)
    pieces = [bench.Slice(node, lambda v: c0 + c1 * v, lambda v: 0 * v, lambda vtune: bias,
                          lambda w: 1 / (1j * w * coupling), lambda w: 0j) for node in ("i_p", "i_n")]
    drive = np.ones(omega.size, dtype=complex)
    return bench.Tank(pieces, 0.6e-9, 0.3e-12, 0.0, omega, loop, inductor, (1e-3, 0.0), omega, drive, drive)


def test_tank_frequency_and_slice_gains_of_a_known_tank():
    c0, c1, coupling, vtune = 80e-15, 100e-15, 300e-15, 0.3
    tank = synthetic_tank(c0, c1, coupling)

    # A linear law keeps its small-signal value under any swing
    gate = c0 + c1 * (0.6 - vtune)
    capacitance = 0.3e-12 + coupling * gate / (coupling + gate) / 2
    frequency = 1 / (2 * np.pi * math.sqrt(0.6e-9 * capacitance))
    point = tank.at(vtune)
    assert point["frequency"] == pytest.approx(frequency, rel=1e-9)
    conductance = 3.0 / (9.0 + (2 * np.pi * frequency * 0.6e-9) ** 2) + 1e-3
    assert point["amplitude"] == pytest.approx(2 / np.pi * 1e-3 / conductance, rel=1e-4)

    # One node's slice moves the differential capacitance by a quarter of its series change
    slope = 0.25 * (coupling / (coupling + gate)) ** 2 * c1
    expected = -frequency / (2 * capacitance) * slope
    assert tank.gains(vtune) == pytest.approx([expected, expected], rel=1e-3)


def test_tank_needs_slices_on_two_nodes():
    tank = synthetic_tank()
    tank.slices = tank.slices[:1]
    with pytest.raises(ModelError, match="on 1 nodes"):
        tank.at(0.3)


def test_interpolated_curves_real_and_complex():
    x = np.array([0.0, 1.0, 2.0])
    assert bench.interpolated(x, np.array([0.0, 10.0, 30.0]))(1.5) == pytest.approx(20.0)
    assert bench.interpolated(x, np.array([0, 2 + 2j, 4 + 8j]))(1.5) == pytest.approx(3 + 5j)


@pytest.mark.parametrize("law", ["tanh", "raw"])
def test_slices_built_from_their_laws_and_passives(law):
    pieces = [slice_piece(node, "tap1") for node in bench.TANK_NODES]
    for piece in pieces:
        piece.update(group="tap1", wiring=2e-15)
    voltage = np.linspace(-1.0, 1.0, 41)
    truth = model.ScalableVaractor(SLOPES, INTERCEPTS)
    curves = {"tap1": ({80: (voltage, 2 * truth.capacitance(voltage, 80))}, {80: (voltage, 1e-3 + 0 * voltage)})}
    omega = 2 * np.pi * np.linspace(8e9, 12e9, 5)
    passives = {"coupling0": 1j * omega * 400e-15, "resistor1": 1e-4 + 0j * omega}
    biases = {piece["gate"]: np.linspace(0.5, 0.62, len(bench.POINTS)) for piece in pieces}
    built = bench.build_slices(dict(slices=pieces), curves, {"tap1": truth}, biases, omega, passives, law)

    # Only the I tank's slices are built, each with its own node
    assert [piece.node for piece in built] == ["i_p", "i_n"]
    first = built[0]
    expected = truth.capacitance(0.3, 80) * (1 if law == "tanh" else 2)
    assert first.capacitance(0.3) == pytest.approx(expected, rel=1e-3)
    assert first.loss(0.3) == pytest.approx(1e-3)
    assert first.bias(0.6) == pytest.approx(0.56)
    assert first.coupling(OMEGA) == pytest.approx(1 / (1j * OMEGA * 400e-15))
    assert first.passive(OMEGA) == pytest.approx(1e-4 + 1j * OMEGA * 2e-15)
