"""Phase noise along the cycle, with known answers"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from qvco import measure, model
from qvco.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def phases(count):
    return 2 * np.pi * np.arange(count) / count


# Impulse sensitivity weighting

@pytest.mark.parametrize("count", [4, 8, 16, 32])
def test_constant_source_gives_the_stationary_density(count):
    assert model.isf_weighted_density(phases(count), np.full(count, 3.5e-23)) == pytest.approx(3.5e-23, rel=1e-12)


def test_source_near_the_crossings_gives_its_known_fraction():
    # On within delta of each zero crossing of A cos(theta), where the sensitivity -sin(theta) peaks:
    # (1/pi) * 2 * integral of sin^2 over the two windows = (2 delta + sin(2 delta)) / pi
    theta = phases(3600)
    for delta in (math.pi / 4, math.pi / 12):
        on = np.abs(np.cos(theta)) < math.sin(delta)
        expected = (2 * delta + math.sin(2 * delta)) / math.pi
        assert model.isf_weighted_density(theta, on * 1.0) == pytest.approx(expected, rel=2e-3)

        # The same source on near the peaks gives the rest
        assert model.isf_weighted_density(theta, (~on) * 1.0) == pytest.approx(1 - expected, rel=2e-3)

    # A quarter of the time on, near the crossings, counts for 0.5 + 1/pi, not 0.25 or 0.5
    on = np.abs(np.cos(theta)) < math.sin(math.pi / 4)
    assert model.isf_weighted_density(theta, on * 1.0) == pytest.approx(0.5 + 1 / math.pi, rel=2e-3)


def test_source_on_only_at_the_peaks_does_not_count():
    theta = phases(8)
    assert model.isf_weighted_density(theta, np.array([1.0, 0, 0, 0, 1.0, 0, 0, 0])) == pytest.approx(0, abs=1e-15)


def test_groups_are_weighted_each_on_its_own():
    theta = phases(16)
    densities = np.stack([np.full(16, 2.0), np.cos(theta) ** 2, np.sin(theta) ** 2], axis=1)
    # 2 sin^2 cos^2 averages to 1/4, 2 sin^4 to 3/4
    assert model.isf_weighted_density(theta, densities) == pytest.approx([2.0, 0.25, 0.75], rel=1e-9)


def test_cycle_weighting_inputs_fail_clearly():
    with pytest.raises(ModelError, match="at least 4"):
        model.isf_weighted_density(phases(3), np.ones(3))
    with pytest.raises(ModelError, match="evenly spaced"):
        model.isf_weighted_density(np.array([0.0, 1.0, 2.0, 4.0]), np.ones(4))
    with pytest.raises(ModelError, match="evenly spaced"):
        model.isf_weighted_density(phases(8)[::-1], np.ones(8))
    with pytest.raises(ModelError, match="8 phases against 7"):
        model.isf_weighted_density(phases(8), np.ones(7))
    with pytest.raises(ModelError, match="negative"):
        model.isf_weighted_density(phases(8), -np.ones(8))
    with pytest.raises(ModelError, match="not numeric"):
        model.isf_weighted_density(phases(4), ["1", "x", "1", "1"])


# Large-signal conductance

def test_large_signal_conductance_of_a_parabola():
    # G = g0 + g2 V^2 under A cos(theta) about zero: g0 + g2 A^2 / 4 with the sin^2 weight, where the
    # cos^2 weight would read g0 + 3 g2 A^2 / 4
    curve = lambda v: 1e-3 + 0.5e-3 * v ** 2
    assert model.large_signal_conductance(curve, 0.0, 0.4) == pytest.approx(1e-3 + 0.5e-3 * 0.16 / 4, rel=1e-9)
    assert model.large_signal_conductance(curve, 0.3, 0.4) == pytest.approx(1e-3 + 0.5e-3 * (0.09 + 0.04),
                                                                           rel=1e-9)


def test_large_signal_conductance_and_capacitance_agree():
    curve = lambda v: 2e-3 + 1e-3 * np.tanh((v - 0.2) / 0.1)
    assert model.large_signal_conductance(curve, 0.25, 0.3) == \
        pytest.approx(model.large_signal_capacitance(curve, 0.25, 0.3), rel=1e-12)


# Sampling one period

@pytest.mark.parametrize("phase", [0.7, -2.4])
def test_fundamental_and_sample_times_of_a_sine(phase):
    frequency = 10.1e9
    time = np.linspace(0, 3e-9, 30001)
    signal = 0.05 + 0.4 * np.cos(2 * np.pi * frequency * time + phase) + 0.03 * np.cos(4 * np.pi * frequency * time)
    amplitude, found = measure.fundamental(time, signal, frequency, 1e-9, 3e-9)
    assert amplitude == pytest.approx(0.4, rel=1e-4)
    assert found == pytest.approx(phase, abs=1e-4)

    # The samples span the last whole period that starts on a peak, a sixteenth of a period apart
    times, theta = measure.cycle_times(frequency, found, 16, 3e-9)
    assert 3e-9 - 2 / frequency < times[0] <= 3e-9 - 1 / frequency
    assert np.cos(2 * np.pi * frequency * times + phase) == pytest.approx(np.cos(theta), abs=1e-3)
    assert theta[4] == pytest.approx(math.pi / 2)


def test_sampling_inputs_fail_clearly():
    time = np.linspace(0, 1e-9, 1001)
    signal = np.cos(2 * np.pi * 10e9 * time)
    with pytest.raises(measure.MeasureError, match="no whole period"):
        measure.fundamental(time, signal, 10e9, 0.5e-9, 0.55e-9)
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.fundamental(time, signal, 0.0, 0.0, 1e-9)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.fundamental(time, signal, 10e9, 0.5e-9, 2e-9)
    with pytest.raises(measure.MeasureError, match="at least 4"):
        measure.cycle_times(10e9, 0.0, 2, 1e-9)


def test_cycle_samples_follow_each_net(tmp_path):
    frequency = 10e9
    time = np.linspace(0, 4e-9, 40001)
    theta = 2 * np.pi * frequency * time + 0.3
    table = {"time": time, "ip": 1.2 + 0.2 * np.cos(theta), "in": 1.2 - 0.2 * np.cos(theta),
             "qp": 1.2 + 0.2 * np.sin(theta), "qn": 1.2 - 0.2 * np.sin(theta), "vdd": np.full(time.size, 1.19),
             "held0": 0.8 + 0.1 * np.cos(theta - 0.5)}
    samples = bench.cycle_samples(table, (1e-9, 4e-9), ["xdut.xcore.bsip"], count=8)
    assert samples["frequency"] == pytest.approx(frequency, rel=1e-6)
    assert samples["amplitude"] == pytest.approx(0.4, rel=1e-4)
    assert samples["levels"]["xdut.xcore.bsip"] == pytest.approx(0.8 + 0.1 * np.cos(phases(8) - 0.5), abs=1e-4)
    assert samples["tank"]["i_p"] == pytest.approx(0.01 + 0.2 * np.cos(phases(8)), abs=1e-4)
    assert samples["tank"]["q_n"] == pytest.approx(0.01 - 0.2 * np.sin(phases(8)), abs=1e-4)


def test_tail_sensitivities_from_three_windows():
    time = np.linspace(0, 9e-9, 90001)
    frequency = np.where(time < 3e-9, 10e9, np.where(time < 6e-9, 10.002e9, 9.997e9))
    phase = 2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])
    table = {"time": time, "ip": np.cos(phase), "in": -np.cos(phase)}
    windows = [(0.5e-9, 3e-9), (3.5e-9, 6e-9), (6.5e-9, 9e-9)]
    gains = bench.tail_sensitivities(table, windows, {"sw": 100e-6, "cpl": 50e-6})
    assert gains["sw"] == pytest.approx(2e6 / 100e-6, rel=2e-2)
    assert gains["cpl"] == pytest.approx(-3e6 / 50e-6, rel=2e-2)


# Netlist roles and noise groups

# Made-up core, loads and DAC
NETLIST = (ROOT / "tests/cases/test_model_core.sp").read_text()


def test_core_roles_found_by_connections():
    slices, switches = model.tuning_network(NETLIST, "quad_core", bench.TANK_NODES)
    roles = bench.core_roles(NETLIST, slices, switches)
    assert {name for name, role in roles.items() if role == "switching_hbt"} == {"xs1", "xs2", "xsq1"}
    assert {name for name, role in roles.items() if role == "coupling_hbt"} == {"xc1", "xc2"}
    assert {name for name, role in roles.items() if role == "base_resistors"} == {"xrs1", "xrs2", "xrc1", "xrc2"}
    assert {name for name, role in roles.items() if role == "lag_resistors"} == {"xrk1", "xrk2"}
    assert {"xcc1", "xrg1", "xvs1", "xvs2"} <= {name for name, role in roles.items() if role == "varactor_network"}
    assert roles["xclamp"] == "other"


def test_core_roles_need_both_pairs():
    core = NETLIST.replace("xc1 i_p bcip", "xc1 vss bcip").replace("xc2 i_n bcin", "xc2 vss bcin")
    slices, switches = model.tuning_network(core, "quad_core", bench.TANK_NODES)
    with pytest.raises(ModelError, match="cannot be told apart"):
        bench.core_roles(core, slices, switches)


def test_coupled_nets_include_the_bases_behind_the_lag():
    held = bench.coupled_nets(NETLIST, NETLIST)
    assert set(held) == {"xdut.xcore.bsip", "xdut.xcore.bsin", "xdut.xcore.bsqp", "xdut.xcore.kcip",
                         "xdut.xcore.kcin", "xdut.xcore.bcip", "xdut.xcore.bcin", "xdut.xcore.g1ip",
                         "xdut.xcore.g1in", "xdut.xbufi.base_p", "xdut.xbufq.base_p"}
    with pytest.raises(ModelError, match="no net is coupled"):
        bench.coupled_nets(NETLIST.replace("cap_cmim", "cap_other"), NETLIST)


def test_noise_sources_named_by_group():
    slices, switches = model.tuning_network(NETLIST, "quad_core", bench.TANK_NODES)
    classify = bench.noise_classifier(bench.core_roles(NETLIST, slices, switches), NETLIST)
    assert classify("q.xdut.xcore.xs1.qnpn13g2") == "switching_hbt"
    assert classify("q.xdut.xcore.xc2.qnpn13g2") == "coupling_hbt"
    assert classify("n.xdut.xcore.xrk1.nr1") == "lag_resistors"
    assert classify("n.xdut.xcore.xrc1.nr1") == "base_resistors"
    assert classify("n.xdut.xcore.xrg2.nr1") == "varactor_network"
    assert classify("m.xdut.xdac.xunit3.nsg13_lv_nmos") == "tail_and_bias"
    assert classify("r.xdut.xtanki.ra") == "tank"
    assert classify("rtune") == "vtune_source"
    assert classify("q.xdut.xbufi.xq.qnpn13g2") == "other"
    assert classify("q.xdut.xcore.xclamp.qnpn13g2") == "other"


def test_grouped_powers_add_up_and_reject_unknown_groups():
    densities = {"onoise_q.xdut.xcore.xs1.qnpn13g2": 3.0, "onoise_q.xdut.xcore.xs1.qnpn13g2_ic": 3.0,
                 "onoise_rtune": 4.0, "onoise_spectrum": 5.0}
    powers = bench.grouped_powers(densities, lambda path: "tail" if "xs1" in path else "rest", ("tail", "rest"))
    assert powers == pytest.approx({"tail": 9.0, "rest": 16.0})
    with pytest.raises(ModelError, match="not one of"):
        bench.grouped_powers(densities, lambda path: "elsewhere", ("tail", "rest"))
    with pytest.raises(ModelError, match="do not add up"):
        bench.grouped_powers(dict(densities, onoise_spectrum=6.0), lambda path: "rest", ("tail", "rest"))
