"""Oscillator model against the transistors"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from qvco import measure, model
from qvco.decks import ANALOG, SWEEP_POINTS, TRIM_V, deck, progress, simulate, tuning_sweep
from qvco.model import ModelError

BENCH = "model"

# Control points of the tuning sweep, and the model's finer steps
POINTS = SWEEP_POINTS
FINE_POINTS = np.round(np.arange(0.0, 1.2001, 0.02), 3)
TRIM_AMPLITUDE = 0.4

# Varactor AC runs: finger counts and channel (vtune) levels, gate at vdd
FINGERS = [16, 32, 64]
CHANNEL_LEVELS = np.round(np.arange(1.55, -0.3001, -0.05), 3)
VARACTOR_HZ = 10e9

# Tank and core AC runs
BAND = (8e9, 12e9, 41)
HOLD_OHMS = 0.01
MISMATCH_SIGMA = 0.1

OFFSETS_HZ = np.logspace(4, 7, 31)
TANK_NODES = ("i_p", "i_n", "q_p", "q_n")


def point_name(level):
    return f"{level:.1f}".replace(".", "v")


# Deck plumbing

def plain_deck(folder, name, body):
    """A deck of kit devices alone, with the sign-off header."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    path = folder / f"{name}.sp"
    path.write_text("\n".join([f"* {name}", header, body, ".end"]) + "\n")
    return path


def replace_once(text, pattern, replacement, what):
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    if count != 1:
        raise ModelError(f"cannot find {what} in the deck")
    return changed


def analog_deck(folder, name, body, netlist=None, probe_tank=False):
    """The oscillator deck with ammeters in the tails, and optionally a probe in series with the I tank."""
    path = deck(folder, name, body)
    text = path.read_text()

    # Measure each tail current
    text = replace_once(
        text, r"^(xdac\s+b0 b1 b2 b3 b4 nbias)\s+ti_sw ti_cpl tq_sw tq_cpl(\s+vss\s+tail_dac)\s*$",
        r"\1 meter_isw meter_icpl meter_qsw meter_qcpl\2\n"
        "vmeterisw ti_sw meter_isw 0\nvmetericpl ti_cpl meter_icpl 0\n"
        "vmeterqsw tq_sw meter_qsw 0\nvmeterqcpl tq_cpl meter_qcpl 0", "the tail DAC instance")

    # Break the I tank loop with half the drive in each leg, so that the common mode stays quiet
    if probe_tank:
        text = replace_once(
            text, r"^xtanki\s+i_p\s+i_n\s+vdd\s+tank_inductor\s*$",
            "xtanki loop_a loop_b vdd tank_inductor\n"
            "vloopa i_p loop_a dc 0 ac 0.5\nvloopb loop_b i_n dc 0 ac 0.5", "the I tank instance")

    # Swap in a trimmed netlist
    if netlist is not None:
        original = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        text = replace_once(text, rf'^\.include "{re.escape(str(original))}"\s*$', f'.include "{netlist}"',
                            "the netlist include")
    path.write_text(text)
    return path


def static_code(code):
    """DAC bits held at a code from time zero, for operating points."""
    lines = ["vbiton bit_on 0 {vdd}"]
    for bit in range(5):
        lines.append(f"vbit{bit} b{bit} {'bit_on' if code >> bit & 1 else '0'} 0")
    return "\n".join(lines) + "\n" + ANALOG


def control(lines):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc"])


def read_data(path):
    """An ngspice wrdata table as {name: array}, complex where a name fills two columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: data file not found")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path}: no data rows")
    names = lines[0]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ModelError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise ModelError(f"{path}: a row holds something that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")

    # Pair the real and imaginary columns of complex vectors
    table, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def column(table, name, path):
    if name not in table:
        raise ModelError(f"{path}: column {name} missing (has {', '.join(table)})")
    return table[name]


# Netlist

def core_netlist(folder):
    """The sign-off netlist without varactors and wiring on the tank nodes, and what was taken out."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = model.subcircuit_lines(netlist, "quad_core")
    kept, varactors = [], []
    for line in lines:
        fields = line.lower().split()
        if len(fields) > 5 and fields[0].startswith("x") and fields[5] == "sg13_lv_nmos" \
                and fields[2] in TANK_NODES:
            varactors.append(dict(field.split("=", 1) for field in fields[6:] if "=" in field))
            continue
        if len(fields) > 3 and fields[0].startswith("c") and set(fields[1:3]) & set(TANK_NODES):
            continue
        kept.append(line)
    if len(varactors) != 4:
        raise ModelError(f"{len(varactors)} varactors on the tank nodes, expected 4")
    sizes = {(model.spice_number(v["w"]), int(float(v["ng"])), model.spice_number(v["l"])) for v in varactors}
    if len(sizes) != 1:
        raise ModelError(f"the tank varactors differ in size: {sorted(sizes)}")
    wiring = model.wiring_capacitance(netlist, "quad_core", "i_p", "i_n")
    wiring_q = model.wiring_capacitance(netlist, "quad_core", "q_p", "q_n")

    # Swap the subcircuit for the stripped one
    joined = re.sub(r"\n\+", " ", netlist)
    start = joined.lower().index("\n".join(lines).lower())
    stripped = joined[:start] + "\n".join(kept) + joined[start + len("\n".join(lines)):]
    path = folder / "core_without_tank.spice"
    path.write_text(stripped)
    hbts = {}
    for line in kept:
        fields = line.lower().split()
        if len(fields) > 5 and fields[0].startswith("x") and fields[5] == "npn13g2":
            hbts.setdefault(tuple(fields[1:4]), []).append(fields[0])
    return path, sizes.pop(), wiring, wiring_q, hbts


# Runs

def rppd_check(folder, temperature):
    """Noise of one rppd against 4kTR."""
    body = "\n".join([
        "xresistor node 0 0 rppd w=0.5u l=3.6u",
        "idrive 0 node dc 0 ac 1",
        control(["ac lin 1 1meg 1meg", "let resistance = real(v(node))", "wrdata rppd_ac.dat resistance",
                 "noise v(node) idrive lin 1 1meg 1meg", "setplot noise1",
                 "wrdata rppd_noise.dat onoise_spectrum"]),
    ])
    simulate(BENCH, folder, plain_deck(folder, "rppd", body))
    resistance = float(column(read_data(folder / "rppd_ac.dat"), "resistance", "rppd_ac.dat")[0])
    density = float(column(read_data(folder / "rppd_noise.dat"), "onoise_spectrum", "rppd_noise.dat")[0])
    return density ** 2 / (4 * model.BOLTZMANN * model.kelvin(temperature) * resistance)


def varactor_curves(folder, size, vdd, counts):
    """Capacitance and loss against gate less channel voltage at each finger count, from AC runs."""
    width, fingers, length = size
    finger_width = width / fingers
    lines, names = [], []
    for count in counts:
        for index, level in enumerate(CHANNEL_LEVELS):
            name = f"{count}_{index}"
            lines += [f"vgate{name} gate{name} 0 dc {vdd} ac 1",
                      f"vchannel{name} channel{name} 0 dc {level}",
                      f"xvaractor{name} channel{name} gate{name} channel{name} 0 sg13_lv_nmos "
                      f"w={finger_width * count:.6g} l={length:.6g} ng={count}"]
            names.append(f"i(vgate{name})")
    lines.append(control([f"ac lin 1 {VARACTOR_HZ:g} {VARACTOR_HZ:g}",
                          "wrdata varactor.dat " + " ".join(names)]))
    simulate(BENCH, folder, plain_deck(folder, "varactor", "\n".join(lines)))

    # Turn each gate current into C and G
    table = read_data(folder / "varactor.dat")
    omega = 2 * np.pi * VARACTOR_HZ
    voltage = vdd - CHANNEL_LEVELS
    curves, losses = {}, {}
    for count in counts:
        admittance = -np.array([column(table, f"i(vgate{count}_{index})", "varactor.dat")[0]
                                for index in range(len(CHANNEL_LEVELS))])
        curves[count] = (voltage, admittance.imag / omega)
        losses[count] = (voltage, admittance.real)
    return curves, losses


def tank_runs(folder, netlist, hbts):
    """Series loop of the I tank with the tails off, then again with each HBT group one sigma larger.

    The tails are off because the pairs' small-signal negative conductance would otherwise
    fold into the loop's reactance. A lone inductor in the same deck gives its own loss.
    """
    start, stop, count = BAND
    sweep = f"ac lin {count} {start:g} {stop:g}"
    lines = [sweep, "let loop = v.xdut.vloopa#branch", "wrdata tank.dat loop i(vlonely)"]
    groups = sorted(hbts)
    for number, group in enumerate(groups):
        paths = [f"@q.xdut.xcore.{name}.qnpn13g2[area]" for name in hbts[group]]
        lines += [f"alter {path} = {1 + MISMATCH_SIGMA}" for path in paths]
        lines += [sweep, "let loop = v.xdut.vloopa#branch", f"wrdata tank_group{number}.dat loop"]
        lines += [f"alter {path} = 1" for path in paths]
    body = "\n".join([
        static_code(0),
        "xlonely lonely_a lonely_b 0 tank_inductor",
        "vlonely lonely_a lonely_b dc 0 ac 1",
        control(lines),
    ])
    simulate(BENCH, folder, analog_deck(folder, "tank", body, netlist=netlist, probe_tank=True))

    table = read_data(folder / "tank.dat")
    frequency = column(table, "frequency", "tank.dat").real
    loop = -1.0 / column(table, "loop", "tank.dat")
    inductor = -1.0 / column(table, "i(vlonely)", "tank.dat")
    shifted = []
    for number, group in enumerate(groups):
        name = f"tank_group{number}.dat"
        shifted.append((group, len(hbts[group]), -1.0 / column(read_data(folder / name), "loop", name)))
    return 2 * np.pi * frequency, loop, inductor, shifted


def hold_sources():
    """Every tank node held at vdd through a noiseless 10 mohm, and the I tank driven differentially."""
    lines = []
    for node in TANK_NODES:
        drive = {"i_p": " ac 0.5", "i_n": " ac 0.5 180"}.get(node, "")
        lines += [f"vhold{node} hold_{node} 0 dc {{vdd}}{drive}",
                  f"rhold{node} {node} hold_{node} {HOLD_OHMS} noisy=0"]
    return "\n".join(lines)


def core_run(folder, code, points=()):
    """Tail currents, base drives and tank noise current with the tails at a code.

    With the tails on, the closed tank loops have negative resistance, so AC and noise runs around
    that operating point describe an unstable circuit. Every tank node is therefore held at vdd
    through 10 mohm, which opens both loops and turns the noise across the holds into the
    short-circuit noise current that the noise factor needs.
    """
    start, stop, count = BAND
    meters = ["isw", "icpl", "qsw", "qcpl"]
    lines = ["op"] + [f"let tail_{meter} = v.xdut.vmeter{meter}#branch" for meter in meters]
    lines += ["wrdata core_op.dat " + " ".join(f"tail_{meter}" for meter in meters),
              f"ac lin {count} {start:g} {stop:g}",
              "let tank = v(i_p) - v(i_n)",
              "let switching = (v(xdut.xcore.bsin) - v(xdut.xcore.bsip)) / tank",
              "let coupling = (v(xdut.xcore.bcqp) - v(xdut.xcore.bcqn)) / (-tank)",
              "wrdata core_ac.dat switching coupling"]
    for index, level in enumerate(points):
        lines += [f"alter vtunesource dc = {level}",
                  f"noise v(i_p, i_n) vholdi_p lin {count} {start:g} {stop:g}",
                  f"wrdata core_noise{index}.dat noise{2 * index + 1}.onoise_spectrum"]
    body = "\n".join([static_code(code), hold_sources(), control(lines)])
    simulate(BENCH, folder, analog_deck(folder, f"core_code{code}", body))

    tails = read_data(folder / "core_op.dat")
    currents = {meter: abs(float(np.real(column(tails, f"tail_{meter}", "core_op.dat")[0]))) for meter in meters}
    drives = read_data(folder / "core_ac.dat")
    omega = 2 * np.pi * column(drives, "frequency", "core_ac.dat").real
    noise = []
    for index in range(len(points)):
        name = f"core_noise{index}.dat"
        density = column(read_data(folder / name), f"noise{2 * index + 1}.onoise_spectrum", name)
        # Differential current into the tank, half the difference of the two node currents
        noise.append(np.real(density) ** 2 / (2 * HOLD_OHMS) ** 2)
    return currents, omega, column(drives, "switching", "core_ac.dat"), \
        column(drives, "coupling", "core_ac.dat"), noise


def transistor_frequencies(folder):
    """Held code from the search at the trim, then the frequency at each control point, in GHz."""
    held, figures = tuning_sweep(BENCH, folder)
    return held, [value for name, value in figures if name == "f_ghz"]


# Model

class Tank:
    """Everything the frequency and noise predictions need at one corner and code."""

    def __init__(self, varactor, fingers, loss_curve, inductance, capacitance, wiring, omega, loop, inductor,
                 currents, drive_omega, switching, coupling, vdd):
        self.varactor, self.fingers, self.loss_curve = varactor, fingers, loss_curve
        self.inductance, self.capacitance, self.wiring = inductance, capacitance, wiring
        self.omega, self.loop, self.inductor = omega, loop, inductor
        self.switching_current, self.coupling_current = currents
        self.drive_omega, self.switching, self.coupling = drive_omega, switching, coupling
        self.vdd = vdd

    def phases(self, omega):
        """Phase of the switching and coupling base drives at omega."""
        def angle(values):
            return float(np.interp(omega, self.drive_omega, np.unwrap(np.angle(values))))
        return angle(self.switching), angle(self.coupling)

    def at(self, vtune, peak=None):
        """Frequency, capacitance, conductance, amplitude and loaded Q at a control voltage.

        The swing sets the varactor's large-signal capacitance and the pairs' drive sets the
        swing, so both are iterated from the trim amplitude.
        """
        bias = self.vdd - vtune
        swing = TRIM_AMPLITUDE if peak is None else peak
        frequency = None
        for _ in range(8):
            varactor = model.large_signal_capacitance(
                lambda v: self.varactor.capacitance(v, self.fingers), bias, swing / 2)
            loss = model.large_signal_conductance(
                lambda v: np.interp(v, *self.loss_curve), bias, swing / 2)
            capacitance = self.capacitance + self.wiring + varactor / 2
            omega = 1 / math.sqrt(self.inductance * capacitance) if frequency is None else 2 * math.pi * frequency
            conductance = model.tank_conductance(self.omega, self.loop, self.inductor, omega) + loss / 2
            alpha, beta = self.phases(omega)
            tangent = model.coupling_tangent(self.switching_current, self.coupling_current, alpha, beta)
            frequency = model.oscillation_frequency(self.inductance, capacitance, conductance, tangent)
            if peak is None:
                swing = model.amplitude(self.switching_current, self.coupling_current, alpha, beta, conductance)
        q_loaded = 2 * math.pi * frequency * capacitance / conductance
        return dict(frequency=frequency, capacitance=capacitance, conductance=conductance, amplitude=swing,
                    q_loaded=q_loaded, alpha=alpha, beta=beta)


def model_code(tank):
    """Lowest code whose hard-switched amplitude at the trim point reaches the trim amplitude.

    The DAC is binary weighted, so the amplitude at full scale is scaled down by the code.
    """
    full = tank.at(TRIM_V, peak=TRIM_AMPLITUDE)
    per_code = model.amplitude(tank.switching_current, tank.coupling_current, full["alpha"], full["beta"],
                               full["conductance"]) / 31
    return min(31, max(1, math.ceil(TRIM_AMPLITUDE / per_code - 1e-9)))


def write_curves(path, model_points, transistor_points, noise_points):
    lines = ["curve,x,y"]
    lines += [f"f_model_ghz_vs_vtune_v,{x:.4g},{y:.6g}" for x, y in model_points]
    lines += [f"f_transistor_ghz_vs_vtune_v,{x:.4g},{y:.6g}" for x, y in transistor_points]
    lines += [f"pn_estimate_dbc_vs_offset_hz,{x:.6g},{y:.4f}" for x, y in noise_points]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    figures = []

    def report(name, value):
        figures.append((name, value))
        progress(BENCH, measure.format_figure(name, value))

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])

        # Check that poly resistors make noise
        ratio = rppd_check(folder, temperature)
        report("rppd_noise_ratio", ratio)
        if not 0.8 <= ratio <= 1.25:
            raise ModelError(f"rppd noise is {ratio:.3g} of 4kTR, so .noise cannot be trusted")

        # Read the tank's varactors and wiring from the netlist
        netlist, size, wiring, wiring_q, hbts = core_netlist(folder)
        width, fingers, length = size
        report("wiring_c_ff", wiring * 1e15)
        report("wiring_q_c_ff", wiring_q * 1e15)

        # Fit the varactor at several finger counts
        counts = sorted(set(FINGERS) | {fingers})
        curves, losses = varactor_curves(folder, size, vdd, counts)
        varactor, residual = model.fit_varactor(curves)
        report("varactor_fit_residual_pct", residual)
        cm0, cm1, vm0, vm1 = varactor.coefficients(fingers)
        report("varactor_cm0_ff", cm0 * 1e15)
        report("varactor_cm1_ff", cm1 * 1e15)
        report("varactor_vm0_v", vm0)
        report("varactor_vm1_v", vm1)

        # Extract L and C from the series loop
        omega, loop, inductor, shifted = tank_runs(folder, netlist, hbts)
        inductance = model.series_inductance(omega, loop)
        capacitance = model.series_capacitance(omega, loop)
        report("tank_l_nh", inductance * 1e9)
        report("tank_c_ff", capacitance * 1e15)

        # Find the model's own code with the pairs at full scale
        currents, drive_omega, switching, coupling, _ = core_run(folder, 31)
        tank = Tank(varactor, fingers, losses[fingers], inductance, capacitance, wiring, omega, loop, inductor,
                    (currents["isw"], currents["icpl"]), drive_omega, switching, coupling, vdd)
        code = model_code(tank)
        report("code", code)

        # Bias the core at that code, and predict
        currents, drive_omega, switching, coupling, noise = core_run(folder, code, POINTS)
        tank = Tank(varactor, fingers, losses[fingers], inductance, capacitance, wiring, omega, loop, inductor,
                    (currents["isw"], currents["icpl"]), drive_omega, switching, coupling, vdd)
        report("coupling_ratio", currents["icpl"] / currents["isw"])
        fine = [(level, tank.at(level)) for level in FINE_POINTS]
        predictions = [tank.at(level) for level in POINTS]
        trim = tank.at(TRIM_V)
        report("amp_model_v", trim["amplitude"])
        report("switching_drive_deg", math.degrees(trim["alpha"]))
        report("coupling_drive_deg", math.degrees(trim["beta"]))
        report("tank_conductance_ms", trim["conductance"] * 1e3)
        report("loaded_q", trim["q_loaded"])
        for level, point in zip(POINTS, predictions):
            report(f"f_model_{point_name(level)}_ghz", point["frequency"] * 1e-9)

        # Estimate phase noise at each control point, and keep the worst
        # The estimate is Leeson's formula with the noise factor from .noise at the DC operating point,
        # not a periodic noise analysis, and the flicker corner is left out because none is measured.
        # Ps is A^2 G / 2, the power that the model amplitude drives into the tank's parallel loss G,
        # and QL is omega C / G with the same G, so the three terms share one loss.
        progress(BENCH, "phase noise below is a Leeson estimate, not a simulated spectrum")
        worst = None
        for level, point, density in zip(POINTS, predictions, noise):
            current = float(np.interp(2 * math.pi * point["frequency"], drive_omega, density))
            factor = model.noise_factor(current, point["conductance"], temperature)
            power = model.signal_power(point["amplitude"], point["conductance"])
            estimate = model.leeson_dbc(1e6, point["frequency"], point["q_loaded"], power, factor, temperature)
            report(f"noise_factor_{point_name(level)}", factor)
            report(f"pn_estimate_1mhz_{point_name(level)}_dbc", estimate)
            if worst is None or estimate > worst[0]:
                worst = (estimate, level, point, power, factor)
        estimate, level, point, power, factor = worst
        report("noise_factor", factor)
        report("signal_power_mw", power * 1e3)
        report("pn_1mhz_dbc", estimate)
        curve = model.leeson_dbc(OFFSETS_HZ, point["frequency"], point["q_loaded"], power, factor, temperature)

        # Predict the I/Q error from the HBT area mismatch
        variance = sum((model.series_capacitance(omega, shifted_loop) - capacitance) ** 2 / count
                       for _, count, shifted_loop in shifted)
        mismatch = math.sqrt(2 * variance) / trim["capacitance"]
        sensitivity = model.iq_sensitivity_deg(currents["isw"], currents["icpl"], trim["alpha"], trim["beta"],
                                               trim["q_loaded"])
        report("tank_mismatch_sigma_pct", 100 * mismatch)
        report("iq_error_3sigma_deg", 3 * sensitivity * mismatch)

        # Compare with the transistors at the typical corner
        transistor = []
        if corner == "tt":
            held, measured = transistor_frequencies(folder)
            report("held_code", held)
            for level, frequency in zip(POINTS, measured):
                report(f"f_transistor_{point_name(level)}_ghz", frequency)
            transistor = list(zip(POINTS, measured))
            report("freq_error_pct", model.frequency_error_pct(
                [point["frequency"] * 1e-9 for point in predictions], measured))

        write_curves(folder / "model_curves.csv", [(level, point["frequency"] * 1e-9) for level, point in fine],
                     transistor, list(zip(OFFSETS_HZ, curve)))
    except (ModelError, measure.MeasureError) as failure:
        print(f"{BENCH}: error: {failure}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(measure.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
