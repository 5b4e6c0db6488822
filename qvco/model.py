"""Oscillator model"""

import re

import numpy as np
from scipy.optimize import curve_fit, fsolve

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ModelError(Exception):
    pass


def checked(name, values, positive=False, size=None):
    """Values as a float array, or a clear error when they are missing or garbled."""
    if values is None:
        raise ModelError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric: {values!r}") from None
    if array.size == 0:
        raise ModelError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise ModelError(f"{name} must be positive, got {array.min():g}")
    if size is not None and array.size < size:
        raise ModelError(f"{name} has {array.size} values, at least {size} needed")
    return array


def kelvin(celsius):
    return float(checked("temperature", celsius)) + CELSIUS


# Varactor

def tanh_capacitance(voltage, cm0, cm1, vm0, vm1):
    """C = Cm0 + Cm1 tanh((V - Vm0) / Vm1)"""
    return cm0 + cm1 * np.tanh((np.asarray(voltage, dtype=float) - vm0) / vm1)


def fit_tanh(voltage, capacitance):
    """Cm0, Cm1, Vm0 and Vm1 of one curve, with Vm1 positive."""
    voltage = checked("varactor voltage", voltage, size=5)
    capacitance = checked("varactor capacitance", capacitance, positive=True, size=5)
    if voltage.size != capacitance.size:
        raise ModelError(f"{voltage.size} voltages against {capacitance.size} capacitances")
    if np.any(np.diff(voltage) <= 0):
        raise ModelError("varactor voltages must rise")

    # Start from the curve's own midpoint and spread
    low, high = capacitance.min(), capacitance.max()
    if high - low < 1e-3 * high:
        raise ModelError("varactor capacitance does not move with voltage")
    middle = float(np.interp(0.5 * (low + high), np.sort(capacitance), voltage[np.argsort(capacitance)]))
    guess = [0.5 * (low + high), 0.5 * (high - low), middle, 0.25 * (voltage[-1] - voltage[0])]
    if capacitance[-1] < capacitance[0]:
        guess[1] = -guess[1]

    # Weight by the capacitance itself, so that the fit holds its relative error down at the low end
    try:
        values, _ = curve_fit(tanh_capacitance, voltage, capacitance, p0=guess, sigma=capacitance,
                              maxfev=20000)
    except (RuntimeError, ValueError) as failure:
        raise ModelError(f"tanh fit failed: {failure}") from None
    cm0, cm1, vm0, vm1 = values
    if vm1 < 0:
        cm1, vm1 = -cm1, -vm1
    return np.array([cm0, cm1, vm0, vm1])


class ScalableVaractor:
    """Tanh coefficients that are each linear in the finger count."""

    def __init__(self, slopes, intercepts):
        self.slopes = checked("coefficient slopes", slopes, size=4)
        self.intercepts = checked("coefficient intercepts", intercepts, size=4)

    def coefficients(self, fingers):
        return self.slopes * float(fingers) + self.intercepts

    def capacitance(self, voltage, fingers):
        return tanh_capacitance(voltage, *self.coefficients(fingers))


def fit_varactor(curves):
    """Scalable varactor from {fingers: (voltage, capacitance)}, and its worst residual in percent."""
    if curves is None or len(curves) < 3:
        raise ModelError(f"varactor curves at {0 if curves is None else len(curves)} finger counts, "
                         "at least 3 needed")
    fingers = np.array(sorted(curves), dtype=float)
    fits = np.array([fit_tanh(*curves[count]) for count in sorted(curves)])

    # Fit each coefficient as a line in the finger count
    lines = [np.polyfit(fingers, fits[:, index], 1) for index in range(4)]
    varactor = ScalableVaractor([line[0] for line in lines], [line[1] for line in lines])

    # Compare the scaled model with every point
    residual = 0.0
    for count in sorted(curves):
        voltage, capacitance = (np.asarray(part, dtype=float) for part in curves[count])
        error = np.abs(varactor.capacitance(voltage, count) / capacitance - 1.0)
        residual = max(residual, 100.0 * float(error.max()))
    return varactor, residual


def large_signal_capacitance(curve, bias, amplitude, points=720):
    """Capacitance seen by the fundamental of a sine of the given amplitude around bias.

    C_eff = (1/pi) * integral over a period of C(bias + A cos(theta)) * sin(theta)^2
    """
    amplitude = float(checked("swing amplitude", amplitude))
    theta = 2 * np.pi * np.arange(points) / points
    return float(np.mean(2.0 * curve(bias + amplitude * np.cos(theta)) * np.sin(theta) ** 2))


def large_signal_conductance(curve, bias, amplitude, points=720):
    """Conductance seen by the fundamental, (1/pi) * integral of G(bias + A cos(theta)) * sin(theta)^2.

    G is an incremental conductance, dI/dV, so it weighs the swing's slope as the capacitance does.
    """
    amplitude = float(checked("swing amplitude", amplitude))
    theta = 2 * np.pi * np.arange(points) / points
    return float(np.mean(2.0 * curve(bias + amplitude * np.cos(theta)) * np.sin(theta) ** 2))


# Tank from imag(Z) of the series loop, Z = R + j(omega L - 1/(omega C))

def loop_impedance(omega, impedance):
    omega = checked("angular frequency", omega, positive=True, size=3)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != omega.shape:
        raise ModelError(f"{impedance.size} impedances against {omega.size} frequencies")
    if not np.all(np.isfinite(impedance)):
        raise ModelError("loop impedance holds a value that is not finite")
    return omega, impedance


def series_inductance(omega, impedance):
    """Slope of imag(Z) * omega against omega squared."""
    omega, impedance = loop_impedance(omega, impedance)
    slope = np.polyfit(omega ** 2, impedance.imag * omega, 1)[0]
    if slope <= 0:
        raise ModelError(f"loop inductance is not positive ({slope:g} H)")
    return float(slope)


def series_capacitance(omega, impedance):
    """Minus the inverse slope of imag(Z) / omega against 1 / omega squared."""
    omega, impedance = loop_impedance(omega, impedance)
    slope = np.polyfit(1.0 / omega ** 2, impedance.imag / omega, 1)[0]
    if slope >= 0:
        raise ModelError(f"loop capacitance is not positive (slope {slope:g})")
    return float(-1.0 / slope)


def lossless_loop(omega, loop, inductor):
    """The loop with the real part of the core's admittance taken out.

    The core (the loop less the inductor) is the tank's capacitance shunted by every parallel loss,
    which bends imag(Z) away from omega L - 1/(omega C). Keeping the core's susceptance and the
    inductor's reactance alone leaves a loop whose slopes give L and C without that bend.
    """
    omega, loop = loop_impedance(omega, loop)
    _, inductor = loop_impedance(omega, inductor)
    core = loop - inductor
    if np.any(np.abs(core) == 0):
        raise ModelError("the loop equals the inductor, so the core has no impedance")
    susceptance = np.imag(1.0 / core)
    if np.any(susceptance <= 0):
        raise ModelError("the core is not capacitive over the whole sweep")
    return 1j * inductor.imag - 1j / susceptance


def tank_conductance(omega, loop, inductor, at):
    """Parallel loss of the tank at the angular frequency at, from the loop and the inductor alone.

    The inductor's own loss is Re(1/Z_L), and the rest of the loop, Z - Z_L, is what the core
    puts across it.
    """
    omega, loop = loop_impedance(omega, loop)
    _, inductor = loop_impedance(omega, inductor)
    if not omega[0] <= at <= omega[-1]:
        raise ModelError(f"{at / 2 / np.pi:.4g} Hz lies outside the tank sweep")
    total = np.real(1.0 / inductor) + np.real(1.0 / (loop - inductor))
    return float(np.interp(at, omega, total))


# Varactor slices

def gate_divider(coupling, gate):
    """Fraction of a tank node's swing that reaches a slice's gate through the coupling impedance."""
    return 1.0 / (1.0 + coupling * gate)


def slice_admittance(coupling, gate):
    """Admittance of a slice at its tank node, the coupling impedance in series with the gate's admittance."""
    return gate / (1.0 + coupling * gate)


def differential_admittance(positive, negative):
    """Admittance between two tank nodes whose own admittances return to AC ground."""
    total = positive + negative
    if np.any(total == 0):
        raise ModelError("a tank node has no admittance")
    return positive * negative / total


def large_signal_slice(omega, capacitance, loss, bias, swing, coupling, passive, iterations=20, tolerance=1e-9):
    """Admittance of a slice at its tank node under a node swing of the given peak, and its gate's swing.

    capacitance and loss are the MOS law against gate-to-channel voltage, and passive is the rest of
    the gate's admittance (its bias resistor and wiring). The gate's swing sets the MOS's large-signal
    capacitance, which in turn sets the coupling divider, so the two are iterated from the node's swing.
    """
    swing = float(checked("slice swing", swing))
    if swing < 0:
        raise ModelError(f"slice swing must not be negative, got {swing:g}")
    gate_swing = swing
    for _ in range(iterations):
        gate = passive + large_signal_conductance(loss, bias, gate_swing) \
            + 1j * omega * large_signal_capacitance(capacitance, bias, gate_swing)
        previous, gate_swing = gate_swing, swing * abs(gate_divider(coupling, gate))
        if abs(gate_swing - previous) <= tolerance * swing:
            break
    else:
        raise ModelError(f"the gate swing of a slice did not settle at bias {bias:g} V")
    return complex(slice_admittance(coupling, gate)), gate_swing


# Netlist

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos")
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
CAPACITOR_MODELS = ("cap_cmim",)


def strip_comment(line):
    return re.split(r"[;$]", line, maxsplit=1)[0].strip()


def devices(netlist, name):
    """Elements of one subcircuit as dicts of name, nodes, model and parameters (lower case).

    A kit device is an instance line whose last field before the parameters is the model. A plain
    element (c, r, l) keeps its value as the parameter value.
    """
    found = []
    for line in subcircuit_lines(netlist, name)[1:-1]:
        line = strip_comment(line).lower()
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0].startswith("x"):
            plain = [field for field in fields[1:] if "=" not in field]
            if len(plain) < 2:
                raise ModelError(f"instance line '{line}' has no nodes")
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            found.append(dict(name=fields[0], nodes=plain[:-1], model=plain[-1], parameters=parameters))
        elif fields[0][0] in "crl":
            if len(fields) < 4:
                raise ModelError(f"element line '{line}' is short")
            found.append(dict(name=fields[0], nodes=fields[1:3], model=fields[0][0], parameters={"value": fields[3]}))
    return found


def tuning_network(netlist, subckt, tank_nodes):
    """Varactor slices and band switches of a subcircuit, found by their connections.

    A slice is a MOS with drain and source on one net (the control) whose gate is reached from a
    tank node through a capacitor and biased through one resistor from a tap. A band switch is a
    MOS whose drain and source each reach a tank node through a capacitor.
    """
    elements = devices(netlist, subckt)
    tank_nodes = [node.lower() for node in tank_nodes]

    # Capacitors from a tank node to another net
    coupled = {}
    for device in elements:
        if device["model"] in CAPACITOR_MODELS and len(device["nodes"]) == 2:
            first, second = device["nodes"]
            if first in tank_nodes and second not in tank_nodes:
                coupled.setdefault(second, []).append((first, device))
            elif second in tank_nodes and first not in tank_nodes:
                coupled.setdefault(first, []).append((second, device))

    # Resistors on each net
    resistors = {}
    for device in elements:
        if device["model"] in RESISTOR_MODELS:
            for node in device["nodes"][:2]:
                resistors.setdefault(node, []).append(device)

    slices, switches = [], []
    for device in elements:
        if not MOS_MODEL.fullmatch(device["model"]) or len(device["nodes"]) != 4:
            continue
        drain, gate, source, _ = device["nodes"]
        if drain == source and gate in coupled and drain not in tank_nodes:
            if len(coupled[gate]) != 1:
                raise ModelError(f"gate {gate} of {device['name']} is reached through {len(coupled[gate])} capacitors")
            node, coupling = coupled[gate][0]
            found = [resistor for resistor in resistors.get(gate, []) if resistor["nodes"][:2].count(gate) == 1]
            if len(found) != 1:
                raise ModelError(f"gate {gate} of {device['name']} has {len(found)} bias resistors, expected 1")
            resistor = found[0]
            tap = resistor["nodes"][1] if resistor["nodes"][0] == gate else resistor["nodes"][0]
            slices.append(dict(mos=device, node=node, gate=gate, control=drain, coupling=coupling,
                               resistor=resistor, tap=tap))
        elif drain != source and drain in coupled and source in coupled:
            ends = sorted({coupled[drain][0][0], coupled[source][0][0]})
            switches.append(dict(mos=device, nodes=ends, gate=gate))
    if not slices:
        raise ModelError(f"no varactor slice on the tank nodes of {subckt}")
    controls = {piece["control"] for piece in slices}
    if len(controls) != 1:
        raise ModelError(f"slices sit on several control nets: {sorted(controls)}")
    return slices, switches


# Extracted wiring

def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def subcircuit_lines(netlist, name):
    """Lines of one subcircuit, continuations joined."""
    joined = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", joined)
    if not match:
        raise ModelError(f"subcircuit {name} not found in the netlist")
    return match.group(0).splitlines()


def wiring_capacitance(netlist, subckt, positive, negative):
    """Differential capacitance of the plain capacitors on two nodes of a subcircuit.

    Capacitors between the nodes count whole, and those from each node to any other net count
    as two node capacitances in series.
    """
    between = node_positive = node_negative = 0.0
    for line in subcircuit_lines(netlist, subckt)[1:-1]:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise ModelError(f"capacitor line '{line}' is short")
        ends = {fields[1].lower(), fields[2].lower()}
        value = spice_number(fields[3])
        if ends == {positive, negative}:
            between += value
        elif positive in ends:
            node_positive += value
        elif negative in ends:
            node_negative += value
    if node_positive + node_negative == 0:
        return between
    return between + node_positive * node_negative / (node_positive + node_negative)


# Frequency, amplitude and quadrature

def drive(switching_current, coupling_current, switching_phase, coupling_phase):
    """Fundamental drive of one tank, the switching pair in phase and the coupling pair 90 degrees on."""
    return (switching_current * np.exp(1j * switching_phase)
            + 1j * coupling_current * np.exp(1j * coupling_phase))


def coupling_tangent(switching_current, coupling_current, switching_phase, coupling_phase):
    """tan(psi), the tank's phase away from resonance that the coupling forces."""
    total = drive(switching_current, coupling_current, switching_phase, coupling_phase)
    if total.real <= 0:
        raise ModelError("the pairs give no negative conductance in the wanted mode")
    return float(total.imag / total.real)


def oscillation_frequency(inductance, capacitance, conductance, tangent=0.0):
    """Root of omega C - 1/(omega L) = G tan(psi), in Hz."""
    inductance, capacitance = (float(checked(name, value, positive=True)) for name, value in
                               (("inductance", inductance), ("capacitance", capacitance)))
    offset = inductance * float(checked("conductance", conductance)) * tangent
    omega = (offset + np.sqrt(offset ** 2 + 4 * inductance * capacitance)) / (2 * inductance * capacitance)
    return omega / (2 * np.pi)


def amplitude(switching_current, coupling_current, switching_phase, coupling_phase, conductance):
    """Differential peak amplitude of hard-switched pairs, (2/pi) Re(drive) / G."""
    conductance = float(checked("tank conductance", conductance, positive=True))
    total = drive(switching_current, coupling_current, switching_phase, coupling_phase)
    return 2.0 / np.pi * total.real / conductance


def iq_sensitivity_deg(switching_current, coupling_current, switching_phase, coupling_phase, q_loaded):
    """I/Q phase error in degrees for each unit of relative capacitance mismatch between the tanks.

    The coupling current is hard-switched, so its amplitude does not follow the other tank's
    swing and only its phase carries the error back. With no lag this gives Q/(2 m^2).
    """
    q_loaded = float(checked("loaded Q", q_loaded, positive=True))
    total = drive(switching_current, coupling_current, switching_phase, coupling_phase)
    turning = np.imag(-coupling_current * np.exp(1j * coupling_phase) / total)
    if turning <= 0:
        raise ModelError("the coupling does not hold the quadrature")
    return float(np.degrees(np.cos(np.angle(total)) ** 2 * q_loaded / (2 * turning)))


def quadrature_error_deg(inductance, capacitances, conductances, switching_currents, coupling_currents,
                         switching_phases, coupling_phases):
    """Departure from 90 degrees of the lag of Q behind I, for two tanks that may differ.

    Each argument but the inductance is a pair (I, Q). Each tank's admittance must take the phase
    of its drive: the switching pair in phase with its own tank, and the coupling pair following
    the other tank, straight into Q and crossed into I. The lag and the common frequency are solved
    together from the ideal quadrature.
    """
    inductance = float(checked("inductance", inductance, positive=True))
    values = [checked(name, pair, size=2)[:2] for name, pair in (
        ("tank capacitances", capacitances), ("tank conductances", conductances),
        ("switching currents", switching_currents), ("coupling currents", coupling_currents),
        ("switching phases", switching_phases), ("coupling phases", coupling_phases))]
    capacitance, conductance, switching, coupling, alpha, beta = values
    if np.any(capacitance <= 0) or np.any(conductance <= 0):
        raise ModelError("tank capacitances and conductances must be positive")

    def mismatch(unknowns):
        omega, lag = unknowns[0] * 1e10, unknowns[1]
        tanks = conductance + 1j * (omega * capacitance - 1 / (omega * inductance))
        drives = switching * np.exp(1j * alpha) + coupling * np.exp(1j * beta) * np.array(
            [-np.exp(-1j * lag), np.exp(1j * lag)])
        return np.angle(tanks / drives)

    tangent = coupling_tangent(switching.mean(), coupling.mean(), alpha.mean(), beta.mean())
    start = oscillation_frequency(inductance, capacitance.mean(), conductance.mean(), tangent)
    # Judge by the residual, since fsolve reports slow progress when it starts next to the answer
    solution, _, _, message = fsolve(mismatch, [2 * np.pi * start / 1e10, np.pi / 2], full_output=True,
                                     xtol=1e-12)
    if np.max(np.abs(mismatch(solution))) > 1e-9:
        raise ModelError(f"the quadrature did not settle: {message}")
    return float(np.degrees(solution[1]) - 90.0)


# Phase noise

def noise_factor(noise_current, conductance, temperature):
    """Noise current density into the tank (A^2/Hz) over 4kTG of its own loss."""
    noise_current = float(checked("noise current density", noise_current, positive=True))
    conductance = float(checked("tank conductance", conductance, positive=True))
    return noise_current / (4 * BOLTZMANN * kelvin(temperature) * conductance)


def isf_weighted_density(phases, densities):
    """Stationary noise density that moves the phase as much as one that follows the cycle.

    phases are evenly spaced samples of theta over one period of the tank voltage A cos(theta), and
    densities the noise current density at each. The tank's impulse sensitivity is -sin(theta), so
    each sample is weighted by 2 sin^2(theta), and a density constant over the cycle comes back unchanged.
    """
    phases = checked("cycle phases", phases, size=4)
    densities = checked("cycle noise densities", densities)
    if densities.shape[0] != phases.size:
        raise ModelError(f"{phases.size} phases against {densities.shape[0]} noise densities")
    if np.any(densities < 0):
        raise ModelError("a cycle noise density is negative")
    steps = np.diff(np.unwrap(phases))
    if np.any(steps <= 0) or not np.allclose(steps, 2 * np.pi / phases.size, rtol=1e-3):
        raise ModelError("cycle phases must be evenly spaced over one period")
    result = np.tensordot(2 * np.sin(phases) ** 2, densities, axes=(0, 0)) / phases.size
    return float(result) if np.ndim(result) == 0 else result


def signal_power(peak, conductance):
    """Power that a differential peak amplitude drives into the tank's loss."""
    peak = float(checked("amplitude", peak, positive=True))
    return 0.5 * peak ** 2 * float(checked("tank conductance", conductance, positive=True))


def leeson_dbc(offset, frequency, q_loaded, power, factor, temperature):
    """Leeson estimate L = 10 log10[(2 F k T / Ps) (1 + (f0 / (2 QL df))^2)], flicker corner left out."""
    offset = checked("offset frequency", offset, positive=True)
    frequency = float(checked("carrier frequency", frequency, positive=True))
    q_loaded = float(checked("loaded Q", q_loaded, positive=True))
    power = float(checked("signal power", power, positive=True))
    factor = float(checked("noise factor", factor, positive=True))
    floor = 2 * factor * BOLTZMANN * kelvin(temperature) / power
    result = 10 * np.log10(floor * (1 + (frequency / (2 * q_loaded * offset)) ** 2))
    return float(result) if result.ndim == 0 else result


def frequency_noise_dbc(density, offset):
    """Phase noise L = S_f / (2 offset^2) of a frequency noise density S_f^0.5 in Hz/rtHz."""
    density = checked("frequency noise density", density)
    offset = checked("offset frequency", offset, positive=True)
    if np.any(density < 0):
        raise ModelError("frequency noise density is negative")
    with np.errstate(divide="ignore"):
        result = 10 * np.log10(density ** 2 / (2 * offset ** 2))
    return float(result) if result.ndim == 0 else result


def power_sum_dbc(*terms):
    """Sum of uncorrelated noise terms given in dB."""
    terms = checked("noise terms", terms)
    return float(10 * np.log10(np.sum(10 ** (terms / 10))))


def frequency_error_pct(predicted, measured):
    """Largest difference of the model from the transistors, in percent of the transistors."""
    predicted = checked("model frequencies", predicted, positive=True)
    measured = checked("transistor frequencies", measured, positive=True)
    if predicted.shape != measured.shape:
        raise ModelError(f"{predicted.size} model points against {measured.size} transistor points")
    return float(100 * np.max(np.abs(predicted / measured - 1)))
