"""I/Q error under mismatch, with known answers"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from qvco import model
from qvco.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NETLIST = (ROOT / "tests/cases/test_model_core.sp").read_text()

# A tank near the trim at tt
INDUCTANCE, CAPACITANCE, CONDUCTANCE = 0.678e-9, 0.40e-12, 2.78e-3
SWITCHING, COUPLING = 1.35e-3, 0.685e-3
ALPHA, BETA = math.radians(1.2), math.radians(-61.3)


def error(capacitances=(CAPACITANCE, CAPACITANCE), conductances=(CONDUCTANCE, CONDUCTANCE),
          switching=(SWITCHING, SWITCHING), coupling=(COUPLING, COUPLING), alphas=(ALPHA, ALPHA), betas=(BETA, BETA)):
    return model.quadrature_error_deg(INDUCTANCE, capacitances, conductances, switching, coupling, alphas, betas)


# Two tanks locked in quadrature

def test_equal_tanks_lock_at_90_degrees():
    assert error() == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_capacitance_mismatch_follows_the_small_signal_sensitivity(sign):
    step = 1e-3
    frequency = model.oscillation_frequency(INDUCTANCE, CAPACITANCE, CONDUCTANCE,
                                            model.coupling_tangent(SWITCHING, COUPLING, ALPHA, BETA))
    q_loaded = 2 * math.pi * frequency * CAPACITANCE / CONDUCTANCE
    sensitivity = model.iq_sensitivity_deg(SWITCHING, COUPLING, ALPHA, BETA, q_loaded)
    found = error(capacitances=(CAPACITANCE * (1 + sign * step / 2), CAPACITANCE * (1 - sign * step / 2)))
    assert found == pytest.approx(-sign * sensitivity * step, rel=1e-3)


@pytest.mark.parametrize("tank", [0, 1])
def test_one_coupling_phase_moves_the_lag_by_half(tank):
    # Turning both tanks' coupling by half the step keeps them equal, so the lag takes the other half
    betas = [BETA, BETA]
    betas[tank] += 0.01
    assert error(betas=betas) == pytest.approx((1 - 2 * tank) * math.degrees(0.005), rel=1e-6)


def test_scaling_both_currents_of_one_tank_keeps_its_phase():
    assert error(switching=(1.1 * SWITCHING, SWITCHING), coupling=(1.1 * COUPLING, COUPLING)) == \
        pytest.approx(0, abs=1e-9)
    assert abs(error(coupling=(1.1 * COUPLING, COUPLING))) > 0.1


def test_quadrature_inputs_fail_clearly():
    with pytest.raises(ModelError, match="at least 2"):
        error(capacitances=(CAPACITANCE,))
    with pytest.raises(ModelError, match="must be positive"):
        error(conductances=(CONDUCTANCE, -CONDUCTANCE))
    with pytest.raises(ModelError, match="not numeric"):
        error(alphas=("x", ALPHA))


# Device groups and their steps

def test_groups_on_the_i_tank_found_by_connections():
    groups = bench.mismatch_groups(NETLIST, NETLIST)
    paths = {path for group in groups for path in group["paths"]}
    assert {"xdut.xcore.xs1", "xdut.xcore.xs2", "xdut.xcore.xc1", "xdut.xcore.xks1", "xdut.xcore.xrs1",
            "xdut.xcore.xrk1", "xdut.xcore.xcc1", "xdut.xcore.xrg1", "xdut.xcore.xvs1", "xdut.xcore.xclamp",
            "xdut.xbufi.xcouple", "xdut.xbufi.xq", "xdut.xbufi.xbias"} <= paths

    # Nothing of the Q tank alone, the DAC or the buffers' outputs
    assert not paths & {"xdut.xcore.xsq1", "xdut.xcore.xksq1", "xdut.xbufq.xq", "xdut.xbufi.xload",
                        "xdut.xdac.xsource_isw"}

    # Only the core's base networks can move a drive while the tanks are held
    drives = {path for group in groups if group["drive"] for path in group["paths"]}
    assert {"xdut.xcore.xs1", "xdut.xcore.xks1", "xdut.xcore.xrs1", "xdut.xcore.xrk1", "xdut.xcore.xc1"} <= drives
    assert not drives & {"xdut.xcore.xcc1", "xdut.xcore.xvs1", "xdut.xcore.xclamp", "xdut.xbufi.xq"}


def test_steps_are_one_kit_sigma():
    groups = [dict(model="npn13g2", parameters={"nx": "1"}, paths=["xdut.xcore.xs1", "xdut.xcore.xs5"]),
              dict(model="cap_cmim", parameters={"w": "7u", "l": "7u"}, paths=["xdut.xcore.xks1"]),
              dict(model="rppd", parameters={"w": "0.5u", "l": "2u"}, paths=["xdut.xbufi.xbias"]),
              dict(model="sg13_lv_nmos", parameters={"w": "4u", "l": "0.18u", "m": "16"}, paths=["xdut.xcore.xvs1"])]
    steps = bench.perturbations(groups, {("rppd", "0.5u", "2u"): 0.02})
    assert [step["kind"] for step in steps] == ["hbt", "capacitor", "loads", "mos", "mos"]
    assert steps[0]["count"] == 2
    assert steps[0]["apply"] == ["alter @q.xdut.xcore.xs1.qnpn13g2[area] = 1.1",
                                 "alter @q.xdut.xcore.xs5.qnpn13g2[area] = 1.1"]
    assert steps[0]["undo"][0].endswith("[area] = 1")
    assert float(steps[1]["apply"][0].split("=")[1]) == pytest.approx(1 + 0.01 / 7)
    assert float(steps[2]["apply"][0].split("=")[1]) == pytest.approx(1 / 1.02)
    assert steps[2]["apply"][0].startswith("alter @n.xdut.xbufi.xbias.nr1[m]")
    spread = math.sqrt(4 * 0.18 * 16)
    assert float(steps[3]["apply"][0].split("=")[1]) == pytest.approx(0.0039 / spread)
    assert float(steps[4]["apply"][0].split("=")[1]) == pytest.approx(1 + 0.005 / spread)
    assert steps[3]["apply"][0].startswith("alter @n.xdut.xcore.xvs1.nsg13_lv_nmos[delvto]")
    with pytest.raises(ModelError, match="no mismatch sigmas"):
        bench.perturbations([dict(model="sg13_hv_nmos", parameters={"w": "1u", "l": "1u"}, paths=["x"])], {})


def test_dac_steps_reach_only_the_i_tails():
    steps = bench.dac_perturbations(NETLIST, NETLIST)
    moved = {step["apply"][0].split("[")[0] for step in steps}
    assert moved == {"alter @n.xdut.xdac.xsource_isw.nsg13_lv_nmos", "alter @n.xdut.xdac.xsource_icpl.nsg13_lv_nmos"}
    assert {step["kind"] for step in steps} == {"tail_dac"}
    with pytest.raises(ModelError, match="no DAC port"):
        bench.dac_perturbations(NETLIST, NETLIST.replace("ti_sw ti_cpl tq_sw tq_cpl vss tail_dac",
                                                         "open1 open2 open3 open4 vss tail_dac"))
    with pytest.raises(ModelError, match="0 tail DACs"):
        bench.dac_perturbations(NETLIST, NETLIST.replace("vss tail_dac", "vss other_dac"))


# Shares by class

def test_shares_from_a_loop_a_drive_and_a_tail():
    omega = 2 * math.pi * 10e9
    inductor = 3.0 + 1j * omega * INDUCTANCE
    core = CONDUCTANCE + 1j * omega * CAPACITANCE

    def entry(shift=0j, beta=0.0, coupling=COUPLING):
        return dict(loop=inductor + 1 / (core + shift), switching=0.75 + 0j,
                    coupling=0.5 * np.exp(1j * (BETA + beta)), isw=SWITCHING, icpl=coupling)

    results = [entry(), entry(shift=1j * omega * 0.4e-15), entry(beta=0.002),
               dict(isw=SWITCHING, icpl=1.01 * COUPLING)]
    steps = [dict(kind="hbt", count=4), dict(kind="resistor", count=1)]
    dac_steps = [dict(kind="tail_dac", count=1)]
    tank = dict(frequency=10e9, capacitance=CAPACITANCE, conductance=CONDUCTANCE, alpha=ALPHA, beta=BETA,
                inductance=INDUCTANCE, switching_current=SWITCHING, coupling_current=COUPLING)
    shares = bench.iq_shares(results, steps, dac_steps, tank, inductor)

    # Each step counts twice, once for its mirror in the other core, over its instance count
    hbt = error(capacitances=(CAPACITANCE + 0.4e-15, CAPACITANCE))
    resistor = error(betas=(BETA, BETA + 0.002))
    dac = error(coupling=(1.01 * COUPLING, COUPLING))
    assert shares["hbt"] == pytest.approx(2 * hbt ** 2 / 4, rel=1e-6)
    assert shares["resistor"] == pytest.approx(2 * resistor ** 2, rel=1e-6)
    assert shares["tail_dac"] == pytest.approx(2 * dac ** 2, rel=1e-6)
    assert math.sqrt(2 * resistor ** 2) == pytest.approx(math.sqrt(2) * math.degrees(0.001), rel=1e-3)
