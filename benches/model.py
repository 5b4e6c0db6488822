"""Oscillator model against the transistors"""

import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from qvco import measure, model
from qvco.decks import (ANALOG, BANDS, SWEEP_POINTS, TARGET_GHZ, TRIM_V, deck, held_sweep, progress, project_file,
                        simulate, trim)
from qvco.model import ModelError

BENCH = "model"

# Control points of the tuning sweep, and the model's finer steps
POINTS = SWEEP_POINTS
# Control points of the transistor sweep that the model is compared with, at tt
COMPARED_POINTS = [0.0, 0.3, 0.6, 0.9, 1.2]
FINE_POINTS = np.round(np.arange(0.0, 1.2001, 0.02), 3)
TRIM_AMPLITUDE = 0.4

# Slice MOS AC runs: copy counts, and control levels with the gate held at its own bias
COPIES = [5, 10, 20, 40]
CONTROL_LEVELS = np.round(np.arange(1.55, -0.3001, -0.05), 3)
VARACTOR_HZ = 10e9

# Tank and core AC runs
SWEEP = (8e9, 12e9, 41)
HOLD_OHMS = 0.01
MISMATCH_SIGMA = 0.1

# Phase noise
OFFSET_HZ = 1e6
OFFSETS_HZ = np.logspace(4, 7, 31)
BIAS_STEP_V = 0.01

# Solution of frequency and swing together, by count
ITERATIONS = 40
CONVERGED = 1e-10
ESTIMATE = " (estimate from .noise)"

TANK_NODES = ("i_p", "i_n", "q_p", "q_n")
MIRROR = {"i_p": "i_p", "i_n": "i_n", "q_p": "i_p", "q_n": "i_n"}
CORE = "xdut.xcore"

# Resistors whose noise the estimate depends on, each checked against 4kTR
NOISE_CHECKS = {"rppd": "w=0.5u l=20u", "rhigh": "w=0.5u l=73.6u"}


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


def analog_deck(folder, name, body, band, netlist=None, probe_tank=False):
    """The oscillator deck at a band with ammeters in the tails, and optionally a probe in series with the I tank."""
    path = deck(folder, name, body, band=band)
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


def band_levels(band, vdd):
    """Control lines that set the band inputs' sources to a band."""
    return [f"alter vband{bit} dc = {vdd if band >> bit & 1 else 0}" for bit in range(4)]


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
        raise ModelError(f"{path}: column {name} missing (has {', '.join(list(table)[:8])} ...)")
    return table[name]


def read_raw(path):
    """The vectors of a one-point ASCII raw file, as {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: raw file not found")
    text = path.read_text(errors="replace")
    match = re.search(r"(?ms)^Variables:\s*\n(.*?)^Values:\s*\n(.*)", text)
    if not match:
        raise ModelError(f"{path}: no variables or values")
    names = [line.split("\t")[2] for line in match.group(1).splitlines() if line.count("\t") >= 3]
    values = match.group(2).split()
    if len(values) != len(names) + 1:
        raise ModelError(f"{path}: {len(names)} variables against {len(values) - 1} values")
    try:
        return {name: float(value) for name, value in zip(names, values[1:])}
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None


# Netlist

def outer_net(text, parent, child, net, ports):
    """The net of a parent subcircuit that a child's port reaches through its one instance there."""
    instances = [device for device in model.devices(text, parent) if device["model"] == child]
    if len(instances) != 1:
        raise ModelError(f"{len(instances)} instances of {child} in {parent}, expected 1")
    if net not in ports:
        raise ModelError(f"{net} is not a port of {child}")
    return instances[0]["name"], instances[0]["nodes"][ports.index(net)]


def subcircuit_ports(text, name):
    return model.subcircuit_lines(text, name)[0].lower().split()[2:]


def read_netlist(folder):
    """The tuning network, wiring and HBT groups of the core, and the core without its slices and wiring."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    slices, switches = model.tuning_network(netlist, "quad_core", TANK_NODES)
    elements = model.devices(netlist, "quad_core")

    # Check that every MOS on the tank's signal runs the kit's RF mode
    for device in [piece["mos"] for piece in slices] + [switch["mos"] for switch in switches]:
        if float(device["parameters"].get("rfmode", "0")) != 1:
            raise ModelError(f"{device['name']} carries the tank's signal without rfmode=1")

    # Add each gate's own wiring to its slice
    for piece in slices:
        piece["wiring"] = sum(model.spice_number(element["parameters"]["value"]) for element in elements
                              if element["model"] == "c" and piece["gate"] in element["nodes"]
                              and not set(element["nodes"]) & set(TANK_NODES))

    # Take the slices and the tank nodes' wiring out of the core
    # The slices' bias resistors stay, so that no gate node is left floating.
    removed = {piece["mos"]["name"] for piece in slices} | {piece["coupling"]["name"] for piece in slices}
    lines = model.subcircuit_lines(netlist, "quad_core")
    kept = []
    for line in lines:
        fields = model.strip_comment(line).lower().split()
        if fields and fields[0] in removed:
            continue
        if len(fields) > 3 and fields[0].startswith("c") and set(fields[1:3]) & set(TANK_NODES):
            continue
        kept.append(line)
    joined = re.sub(r"\n\+", " ", netlist)
    start = joined.lower().index("\n".join(lines).lower())
    stripped = joined[:start] + "\n".join(kept) + joined[start + len("\n".join(lines)):]
    path = folder / "core_without_slices.spice"
    path.write_text(stripped)

    # Group the HBTs by their connections
    hbts = {}
    for element in elements:
        if element["model"] == "npn13g2":
            hbts.setdefault(tuple(element["nodes"][:3]), []).append(element["name"])

    # Follow the control and tap nets up to the deck
    analog = project_file("circuits/qvco.sp")
    core_ports = subcircuit_ports(netlist, "quad_core")
    analog_ports = subcircuit_ports(analog, "qvco_analog")
    top = ANALOG.replace("\n+", " ").split()
    instance, inner = outer_net(analog, "qvco_analog", "quad_core", slices[0]["control"], core_ports)
    if f"{top[0]}.{instance}" != CORE:
        raise ModelError(f"the core sits at {top[0]}.{instance}, not {CORE}")
    if inner not in analog_ports:
        raise ModelError(f"the control net {inner} is not a port of qvco_analog")
    control_net = top[1:-1][analog_ports.index(inner)]
    taps = {outer_net(analog, "qvco_analog", "quad_core", piece["tap"], core_ports)[1] for piece in slices}
    feeders = {device["name"] for device in model.devices(analog, "qvco_analog")
               if set(device["nodes"]) & taps and device["model"] != "quad_core"}

    return dict(path=path, slices=slices, switches=switches, hbts=hbts, control=control_net,
                feeders=[f"{top[0]}.{name}." for name in sorted(feeders)],
                wiring=model.wiring_capacitance(netlist, "quad_core", "i_p", "i_n"),
                wiring_q=model.wiring_capacitance(netlist, "quad_core", "q_p", "q_n"))


def slice_groups(slices):
    """Slices that share a tap and a per-copy MOS, each fitted as one law, labelled by the tap."""
    groups = {}
    for piece in slices:
        parameters = tuple(sorted((key, value) for key, value in piece["mos"]["parameters"].items() if key != "m"))
        groups.setdefault((piece["tap"], piece["mos"]["model"], parameters), []).append(piece)
    labels = {}
    for key in sorted(groups):
        same_tap = [other for other in sorted(groups) if other[0] == key[0]]
        label = key[0] if len(same_tap) == 1 else f"{key[0]}_{same_tap.index(key) + 1}"
        labels[label] = groups[key]
        for piece in groups[key]:
            piece["group"] = label
    return labels


def copies(piece):
    return int(round(float(piece["mos"]["parameters"].get("m", "1"))))


def fingers(piece):
    return copies(piece) * int(round(float(piece["mos"]["parameters"].get("ng", "1"))))


# Runs

def resistor_noise_ratio(folder, temperature, kind, size):
    """Noise of one kit resistor against 4kTR."""
    body = "\n".join([
        f"xresistor node 0 0 {kind} {size}",
        "idrive 0 node dc 0 ac 1",
        control(["ac lin 1 1meg 1meg", "let resistance = real(v(node))", f"wrdata {kind}_ac.dat resistance",
                 "noise v(node) idrive lin 1 1meg 1meg", "setplot noise1",
                 f"wrdata {kind}_noise.dat onoise_spectrum"]),
    ])
    simulate(BENCH, folder, plain_deck(folder, kind, body))
    resistance = float(column(read_data(folder / f"{kind}_ac.dat"), "resistance", f"{kind}_ac.dat")[0])
    density = float(column(read_data(folder / f"{kind}_noise.dat"), "onoise_spectrum", f"{kind}_noise.dat")[0])
    return density ** 2 / (4 * model.BOLTZMANN * model.kelvin(temperature) * resistance)


def gate_biases(folder, slices):
    """DC level of every slice gate at each control point, from operating points of the oscillator."""
    gates = sorted({piece["gate"] for piece in slices})
    lines = []
    for index, level in enumerate(POINTS):
        lines += [f"alter vtunesource dc = {level}", "op",
                  f"wrdata gates{index}.dat " + " ".join(f"v({CORE}.{gate})" for gate in gates)]
    simulate(BENCH, folder, analog_deck(folder, "gates", static_code(0) + "\n" + control(lines), band=0))
    biases = {gate: [] for gate in gates}
    for index in range(len(POINTS)):
        name = f"gates{index}.dat"
        table = read_data(folder / name)
        for gate in gates:
            biases[gate].append(float(np.real(column(table, f"v({CORE}.{gate})", name)[0])))
    return {gate: np.array(levels) for gate, levels in biases.items()}


def trim_bias(biases, piece):
    """A slice's gate level at the trim's control voltage, which need not be a control point."""
    return float(np.interp(TRIM_V, POINTS, biases[piece["gate"]]))


def slice_curves(folder, groups, biases):
    """Capacitance and loss of each group's bare MOS against gate-to-channel voltage, by finger count.

    Each MOS has its gate at the group's bias at the trim with an AC drive, and drain, source and bulk
    held, so that the channel level sets the bias as vtune does in the circuit.
    """
    lines, names, plan = [], [], {}
    for number, (label, pieces) in enumerate(groups.items()):
        gate = float(np.mean([trim_bias(biases, piece) for piece in pieces]))
        counts = sorted(set(COPIES) | {copies(piece) for piece in pieces})
        template = pieces[0]["mos"]
        parameters = " ".join(f"{key}={value}" for key, value in template["parameters"].items() if key != "m")
        plan[label] = (gate, counts, number)
        lines.append(f"vchannel{number} channel{number} 0 dc 0")
        for count in counts:
            name = f"{number}_{count}"
            lines += [f"vgate{name} gate{name} 0 dc {gate:.6f} ac 1",
                      f"xslice{name} channel{number} gate{name} channel{number} 0 {template['model']} "
                      f"{parameters} m={count}"]
            names.append(f"i(vgate{name})")

    # Step the channels together, one AC point at each level
    steps = []
    for index, level in enumerate(CONTROL_LEVELS):
        steps += [f"alter vchannel{number} dc = {level}" for _, _, number in plan.values()]
        steps += [f"ac lin 1 {VARACTOR_HZ:g} {VARACTOR_HZ:g}", f"wrdata slices{index}.dat " + " ".join(names)]
    lines.append(control(steps))
    simulate(BENCH, folder, plain_deck(folder, "slices", "\n".join(lines)))
    tables = [read_data(folder / f"slices{index}.dat") for index in range(len(CONTROL_LEVELS))]

    # Turn each gate current into C and G
    omega = 2 * np.pi * VARACTOR_HZ
    curves = {}
    for label, (gate, counts, number) in plan.items():
        voltage = gate - CONTROL_LEVELS
        per_copy = fingers(groups[label][0]) // copies(groups[label][0])
        capacitance, loss = {}, {}
        for count in counts:
            admittance = -np.array([column(table, f"i(vgate{number}_{count})", f"slices{index}.dat")[0]
                                    for index, table in enumerate(tables)])
            capacitance[count * per_copy] = (voltage, admittance.imag / omega)
            loss[count * per_copy] = (voltage, admittance.real)
        curves[label] = (capacitance, loss)
    return curves


def passive_runs(folder, slices):
    """Impedance of each coupling capacitor and admittance of each gate resistor over the tank sweep."""
    start, stop, count = SWEEP
    kinds = {}
    for piece in slices:
        for role in ("coupling", "resistor"):
            device = piece[role]
            parameters = " ".join(f"{key}={value}" for key, value in sorted(device["parameters"].items()))
            key = (role, device["model"], parameters)
            kinds.setdefault(key, f"{role}{len(kinds)}")
            piece[f"{role}_kind"] = kinds[key]
    lines, names = [], []
    for (role, kind, parameters), name in kinds.items():
        ends = f"end{name} 0" + (" 0" if role == "resistor" else "")
        lines += [f"vdrive{name} end{name} 0 dc 0 ac 1", f"x{name} {ends} {kind} {parameters}"]
        names.append(f"i(vdrive{name})")
    lines.append(control([f"ac lin {count} {start:g} {stop:g}", "wrdata passives.dat " + " ".join(names)]))
    simulate(BENCH, folder, plain_deck(folder, "passives", "\n".join(lines)))
    table = read_data(folder / "passives.dat")
    omega = 2 * np.pi * column(table, "frequency", "passives.dat").real
    return omega, {name: -column(table, f"i(vdrive{name})", "passives.dat") for name in kinds.values()}


def tank_runs(folder, netlist, vdd):
    """Series loop of the I tank at every band with the tails off, and a lone inductor for its own loss.

    The tails are off because the pairs' small-signal negative conductance would otherwise fold into
    the loop's reactance. The band inputs are set by altering their sources between sweeps.
    """
    start, stop, count = SWEEP
    lines = []
    for band in range(BANDS):
        lines += band_levels(band, vdd) + [f"ac lin {count} {start:g} {stop:g}", "let loop = v.xdut.vloopa#branch",
                                           f"wrdata tank{band}.dat loop i(vlonely)"]
    body = "\n".join([static_code(0), "xlonely lonely_a lonely_b 0 tank_inductor",
                      "vlonely lonely_a lonely_b dc 0 ac 1", control(lines)])
    simulate(BENCH, folder, analog_deck(folder, "tank", body, band=0, netlist=netlist, probe_tank=True))

    loops = []
    for band in range(BANDS):
        table = read_data(folder / f"tank{band}.dat")
        loops.append(-1.0 / column(table, "loop", f"tank{band}.dat"))
    omega = 2 * np.pi * column(table, "frequency", f"tank{band}.dat").real
    inductor = -1.0 / column(table, "i(vlonely)", f"tank{band}.dat")
    return omega, loops, inductor


def mismatch_runs(folder, netlist, hbts, band):
    """Series loop of the I tank at a band with each HBT group one sigma larger in turn."""
    start, stop, count = SWEEP
    sweep = f"ac lin {count} {start:g} {stop:g}"
    lines = []
    groups = sorted(hbts)
    for number, group in enumerate(groups):
        paths = [f"@q.{CORE}.{name}.qnpn13g2[area]" for name in hbts[group]]
        lines += [f"alter {path} = {1 + MISMATCH_SIGMA}" for path in paths]
        lines += [sweep, "let loop = v.xdut.vloopa#branch", f"wrdata mismatch{number}.dat loop"]
        lines += [f"alter {path} = 1" for path in paths]
    body = "\n".join([static_code(0), control(lines)])
    simulate(BENCH, folder, analog_deck(folder, "mismatch", body, band=band, netlist=netlist, probe_tank=True))
    shifted = []
    for number, group in enumerate(groups):
        name = f"mismatch{number}.dat"
        shifted.append((group, len(hbts[group]), -1.0 / column(read_data(folder / name), "loop", name)))
    return shifted


def hold_sources():
    """Every tank node held at vdd through a noiseless 10 mohm, and the I tank driven differentially."""
    lines = []
    for node in TANK_NODES:
        drive = {"i_p": " ac 0.5", "i_n": " ac 0.5 180"}.get(node, "")
        lines += [f"vhold{node} hold_{node} 0 dc {{vdd}}{drive}",
                  f"rhold{node} {node} hold_{node} {HOLD_OHMS} noisy=0"]
    return "\n".join(lines)


def core_run(folder, code, band, points=()):
    """Tail currents, base drives and tank noise current with the tails at a code.

    With the tails on, the closed tank loops have negative resistance, so AC and noise runs around
    that operating point describe an unstable circuit. Every tank node is therefore held at vdd
    through 10 mohm, which opens both loops and turns the noise across the holds into the
    short-circuit noise current that the noise factor needs.
    """
    start, stop, count = SWEEP
    meters = ["isw", "icpl", "qsw", "qcpl"]
    lines = ["op"] + [f"let tail_{meter} = v.xdut.vmeter{meter}#branch" for meter in meters]
    lines += ["wrdata core_op.dat " + " ".join(f"tail_{meter}" for meter in meters),
              f"ac lin {count} {start:g} {stop:g}",
              "let tank = v(i_p) - v(i_n)",
              f"let switching = (v({CORE}.bsin) - v({CORE}.bsip)) / tank",
              f"let coupling = (v({CORE}.bcqp) - v({CORE}.bcqn)) / (-tank)",
              "wrdata core_ac.dat switching coupling"]
    for index, level in enumerate(points):
        lines += [f"alter vtunesource dc = {level}",
                  f"noise v(i_p, i_n) vholdi_p lin {count} {start:g} {stop:g}",
                  f"wrdata core_noise{index}.dat noise{2 * index + 1}.onoise_spectrum"]
    body = "\n".join([static_code(code), hold_sources(), control(lines)])
    simulate(BENCH, folder, analog_deck(folder, f"core_code{code}", body, band=band))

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


def tuning_noise_run(folder, code, band, gains, control_net):
    """Frequency noise at each control point, from a noiseless sum of every slice's gain times its bias.

    gains holds, for each control point, {gate net: gain in GHz/V}. A chain of voltage-controlled
    sources adds K * (v(gate) - v(control)) over all slices, so that .noise adds each source's
    transfer to every slice that it feeds as amplitudes before squaring. The sum lives in this deck
    alone. Returns the density in Hz/rtHz at each offset for each point, and each noise source's
    density at 1 MHz for each point.
    """
    # Chain one source a slice for each control point
    lines, outputs = [], []
    for index, point in enumerate(gains):
        previous = "0"
        for number, (gate, gain) in enumerate(sorted(point.items())):
            node = f"sum{index}_{number}"
            lines.append(f"esum{index}_{number} {node} {previous} {CORE}.{gate} {control_net} {gain:.9e}")
            previous = node
        outputs.append(previous)

    # Give .noise an input source with an AC value, which the sum does not use
    lines += ["vreference reference 0 dc 0 ac 1", "rreference reference 0 1 noisy=0"]

    # Run a noise sweep and a source summary at each point
    # A noise sweep makes two plots and a run with a source summary one, hence the plot numbers.
    steps = ["set filetype=ascii"]
    for index, (level, output) in enumerate(zip(POINTS, outputs)):
        steps += [f"alter vtunesource dc = {level}",
                  f"noise v({output}) vreference dec 10 {OFFSETS_HZ[0]:g} {OFFSETS_HZ[-1]:g}",
                  f"wrdata tuning{index}.dat noise{3 * index + 1}.onoise_spectrum",
                  f"noise v({output}) vreference lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g} 1",
                  f"setplot noise{3 * index + 3}", f"write tuning_sources{index}.raw"]
    body = "\n".join([static_code(code), *lines, control(steps)])
    simulate(BENCH, folder, analog_deck(folder, "tuning_noise", body, band=band))

    # Read the densities in Hz/rtHz, since the gains are in GHz/V
    densities, sources = [], []
    for index in range(len(POINTS)):
        name = f"tuning{index}.dat"
        table = read_data(folder / name)
        offsets = column(table, "frequency", name).real
        if offsets.size != OFFSETS_HZ.size or not np.allclose(offsets, OFFSETS_HZ, rtol=1e-6):
            raise ModelError(f"{name}: offsets differ from the model's")
        densities.append(1e9 * np.real(column(table, f"noise{3 * index + 1}.onoise_spectrum", name)))
        sources.append({name: 1e9 * value for name, value in read_raw(folder / f"tuning_sources{index}.raw").items()})
    return densities, sources


def source_groups(densities, resistors, feeders, vtune_resistor="rtune"):
    """Noise power of each group of sources (slice resistors, tap network, vtune's source, the rest).

    ngspice lists each device's total and its parts, and the parts are left out. The groups must add
    up to the total.
    """
    names = {name for name in densities if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = [name for name in names
              if not any(name[:index] in names for index in range(len(name)) if name[index] == "_")]
    powers = dict.fromkeys(("resistors", "taps", "vtune", "other"), 0.0)
    for name in totals:
        path = name[len("onoise_"):]
        if any(f"{CORE}.{resistor}." in path for resistor in resistors):
            group = "resistors"
        elif any(feeder in path for feeder in feeders):
            group = "taps"
        elif path == vtune_resistor:
            group = "vtune"
        else:
            group = "other"
        powers[group] += densities[name] ** 2
    total = densities.get("onoise_spectrum")
    if total is None or not math.isclose(sum(powers.values()), total ** 2, rel_tol=0.02):
        raise ModelError("the noise sources do not add up to the total")
    return powers


def transistor_frequencies(folder):
    """Band and held code from the searches at the trim, then the vtune node's level and the frequency at each compared point."""
    band, _, _, held = trim(BENCH, folder)
    table, windows = held_sweep(BENCH, folder, band, held, COMPARED_POINTS)
    levels, frequencies = [], []
    for t0, t1 in windows:
        levels.append(float(table["vt"][measure.window_mask(table["time"], t0, t1)].mean()))
        frequencies.append(measure.frequency(table["time"], table["oip"] - table["oin"], t0, t1) * 1e-9)
    return band, held, levels, frequencies


# Model

class Slice:
    """One slice at a tank node: its MOS law, coupling impedance, gate admittance and bias."""

    def __init__(self, node, capacitance, loss, bias, coupling, passive):
        self.node, self.capacitance, self.loss = node, capacitance, loss
        self.bias, self.coupling, self.passive = bias, coupling, passive


class Tank:
    """Everything the frequency and noise predictions need at one corner, band and code."""

    def __init__(self, slices, inductance, capacitance, wiring, omega, loop, inductor,
                 currents, drive_omega, switching, coupling):
        self.slices = slices
        self.inductance, self.capacitance, self.wiring = inductance, capacitance, wiring
        self.omega, self.loop, self.inductor = omega, loop, inductor
        self.switching_current, self.coupling_current = currents
        self.drive_omega, self.switching, self.coupling = drive_omega, switching, coupling

    def phases(self, omega):
        """Phase of the switching and coupling base drives at omega."""
        def angle(values):
            return float(np.interp(omega, self.drive_omega, np.unwrap(np.angle(values))))
        return angle(self.switching), angle(self.coupling)

    def varactor(self, omega, vtune, swing, offsets):
        """Differential admittance of the slices under a differential peak swing."""
        nodes = {}
        for index, piece in enumerate(self.slices):
            bias = piece.bias(vtune) - vtune + offsets.get(index, 0.0)
            admittance, _ = model.large_signal_slice(omega, piece.capacitance, piece.loss, bias, swing / 2,
                                                     piece.coupling(omega), piece.passive(omega))
            nodes[piece.node] = nodes.get(piece.node, 0.0) + admittance
        if len(nodes) != 2:
            raise ModelError(f"slices on {len(nodes)} nodes of the tank, expected 2")
        return model.differential_admittance(*nodes.values())

    def at(self, vtune, peak=None, offsets=None, start=None):
        """Frequency, capacitance, conductance, amplitude and loaded Q at a control voltage.

        The swing sets the slices' large-signal admittance and the pairs' drive sets the swing, so
        both are iterated until neither moves, from the trim amplitude or from a nearby solution.
        """
        offsets = offsets or {}
        swing = TRIM_AMPLITUDE if peak is None else peak
        frequency = TARGET_GHZ * 1e9
        if start is not None:
            frequency = start["frequency"]
            swing = start["amplitude"] if peak is None else peak
        for _ in range(ITERATIONS):
            omega = 2 * math.pi * frequency
            varactor = self.varactor(omega, vtune, swing, offsets)
            capacitance = self.capacitance + self.wiring + varactor.imag / omega
            conductance = model.tank_conductance(self.omega, self.loop, self.inductor, omega) + varactor.real
            alpha, beta = self.phases(omega)
            tangent = model.coupling_tangent(self.switching_current, self.coupling_current, alpha, beta)
            updated = model.oscillation_frequency(self.inductance, capacitance, conductance, tangent)
            previous_swing = swing
            if peak is None:
                swing = model.amplitude(self.switching_current, self.coupling_current, alpha, beta, conductance)
            settled = abs(updated / frequency - 1) < CONVERGED and abs(swing - previous_swing) < CONVERGED
            frequency = updated
            if settled:
                break
        else:
            raise ModelError(f"frequency and swing did not settle at vtune {vtune:g} V")
        q_loaded = 2 * math.pi * frequency * capacitance / conductance
        return dict(frequency=frequency, capacitance=capacitance, conductance=conductance, amplitude=swing,
                    q_loaded=q_loaded, alpha=alpha, beta=beta)

    def gains(self, vtune):
        """Frequency change per volt of each slice's own bias, in Hz/V, with the swing free to follow."""
        centre = self.at(vtune)
        result = []
        for index in range(len(self.slices)):
            high = self.at(vtune, offsets={index: BIAS_STEP_V}, start=centre)["frequency"]
            low = self.at(vtune, offsets={index: -BIAS_STEP_V}, start=centre)["frequency"]
            result.append((high - low) / (2 * BIAS_STEP_V))
        return result


def interpolated(x, y):
    """A function of one value that interpolates a sampled curve, real or complex."""
    if np.iscomplexobj(y):
        return lambda value: complex(np.interp(value, x, y.real), np.interp(value, x, y.imag))
    return lambda value: np.interp(value, x, y)


def build_slices(network, curves, fits, biases, passive_omega, passives, law):
    """Slices of the I tank with the tanh law of their group, or with its raw AC curve interpolated."""
    built = []
    for piece in network["slices"]:
        if MIRROR[piece["node"]] != piece["node"]:
            continue
        capacitance_curves, loss_curves = curves[piece["group"]]
        count = fingers(piece)
        if law == "tanh":
            capacitance = functools.partial(fits[piece["group"]].capacitance, fingers=count)
        else:
            capacitance = interpolated(*capacitance_curves[count])
        resistor = interpolated(passive_omega, passives[piece["resistor_kind"]])
        built.append(Slice(
            piece["node"], capacitance, interpolated(*loss_curves[count]),
            interpolated(POINTS, biases[piece["gate"]]),
            interpolated(passive_omega, 1.0 / passives[piece["coupling_kind"]]),
            lambda omega, resistor=resistor, wiring=piece["wiring"]: resistor(omega) + 1j * omega * wiring))
    return built


def pair_twins(slices):
    """Pair every Q slice with an I slice of the same kind, since the model is built from the I tank."""
    def signature(piece):
        return (MIRROR[piece["node"]], piece["tap"], piece["mos"]["model"],
                tuple(sorted(piece["mos"]["parameters"].items())), piece["coupling_kind"], piece["resistor_kind"])
    in_i = [piece for piece in slices if MIRROR[piece["node"]] == piece["node"]]
    in_q = sorted((piece for piece in slices if MIRROR[piece["node"]] != piece["node"]), key=signature)
    order = sorted(range(len(in_i)), key=lambda index: signature(in_i[index]))
    if [signature(in_i[index]) for index in order] != [signature(piece) for piece in in_q]:
        raise ModelError("the Q tank's slices differ from the I tank's")
    for index, piece in enumerate(in_i):
        piece["twin"] = index
    for index, piece in zip(order, in_q):
        piece["twin"] = index


def model_code(tank):
    """Lowest code whose hard-switched amplitude at the trim point reaches the trim amplitude.

    The DAC is binary weighted, so the amplitude at full scale is scaled down by the code.
    """
    full = tank.at(TRIM_V, peak=TRIM_AMPLITUDE)
    per_code = model.amplitude(tank.switching_current, tank.coupling_current, full["alpha"], full["beta"],
                               full["conductance"]) / 31
    return min(31, max(1, math.ceil(TRIM_AMPLITUDE / per_code - 1e-9)))


def write_curves(path, curves):
    lines = ["curve,x,y"]
    for name, points in curves.items():
        lines += [f"{name},{x:.6g},{y:.6g}" for x, y in points]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    figures = []

    def report(name, value, note=""):
        figures.append((name, value))
        progress(BENCH, measure.format_figure(name, value) + note)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])

        # Check that the poly resistors make noise
        for kind, size in NOISE_CHECKS.items():
            ratio = resistor_noise_ratio(folder, temperature, kind, size)
            report(f"{kind}_noise_ratio", ratio)
            if not 0.8 <= ratio <= 1.25:
                raise ModelError(f"{kind} noise is {ratio:.3g} of 4kTR, so .noise cannot be trusted")

        # Read the tuning network and the wiring from the netlist
        network = read_netlist(folder)
        slices = network["slices"]
        groups = slice_groups(slices)
        progress(BENCH, f"{len(slices)} slices in {len(groups)} groups, {len(network['switches'])} band switches, "
                        f"control net {network['control']}")
        report("wiring_c_ff", network["wiring"] * 1e15)
        report("wiring_q_c_ff", network["wiring_q"] * 1e15)

        # Run the transistors first at the typical corner, since they choose the band
        transistor = None
        if corner == "tt":
            band, held, levels, measured = transistor_frequencies(folder)
            transistor = dict(band=band, held=held, levels=levels, measured=measured)

        # Fit each group's MOS law at its own bias
        biases = gate_biases(folder, slices)
        curves = slice_curves(folder, groups, biases)
        fits, residual = {}, 0.0
        for label, pieces in groups.items():
            fits[label], worst = model.fit_varactor(curves[label][0])
            residual = max(residual, worst)
        report("varactor_fit_residual_pct", residual)
        for label, pieces in groups.items():
            report(f"slice_{label}_bias_v", trim_bias(biases, pieces[0]))
            sizes = sorted({fingers(piece) for piece in pieces})
            for count in sizes:
                name = label if len(sizes) == 1 else f"{label}_f{count}"
                cm0, cm1, vm0, vm1 = fits[label].coefficients(count)
                report(f"slice_{name}_fingers", count)
                report(f"slice_{name}_cm0_ff", cm0 * 1e15)
                report(f"slice_{name}_cm1_ff", cm1 * 1e15)
                report(f"slice_{name}_vm0_v", vm0)
                report(f"slice_{name}_vm1_v", vm1)

                # Q of the bare MOS at 10 GHz over the gate-to-channel range, and at its knee
                voltage, capacitance = curves[label][0][count]
                loss = curves[label][1][count][1]
                q = 2 * np.pi * VARACTOR_HZ * capacitance / loss
                report(f"slice_{name}_q_min", float(np.min(q)))
                report(f"slice_{name}_q_knee", float(np.interp(vm0, voltage, q)))

        # Measure the coupling capacitors and gate resistors
        passive_omega, passives = passive_runs(folder, slices)
        pair_twins(slices)
        laws = {law: build_slices(network, curves, fits, biases, passive_omega, passives, law)
                for law in ("tanh", "raw")}

        # Extract L and C of the rest of the tank at every band, with the real admittance taken out
        # The band bank stays in the core at each band's switch states, so its capacitance comes from
        # the same extraction.
        omega, loops, inductor = tank_runs(folder, network["path"], vdd)
        reactive = [model.lossless_loop(omega, loop, inductor) for loop in loops]
        inductances = [model.series_inductance(omega, loop) for loop in reactive]
        capacitances = [model.series_capacitance(omega, loop) for loop in reactive]

        def tank_at(band, law, core):
            currents, drive_omega, switching, coupling = core[:4]
            return Tank(laws[law], inductances[band], capacitances[band], network["wiring"], omega, loops[band],
                        inductor, (currents["isw"], currents["icpl"]), drive_omega, switching, coupling)

        # Choose the band nearest the target at the trim, with the pairs at full scale
        # A band whose frequency leaves the tank sweep is far from the target, so it is passed over.
        full = core_run(folder, 31, 0)
        predicted = []
        for band in range(BANDS):
            try:
                predicted.append(tank_at(band, "tanh", full).at(TRIM_V, peak=TRIM_AMPLITUDE)["frequency"] * 1e-9)
            except ModelError as failure:
                progress(BENCH, f"band {band} passed over: {failure}")
                predicted.append(math.inf)
        own_band = measure.nearest_band(predicted, TARGET_GHZ)
        report("model_band", own_band)
        band = own_band if transistor is None else transistor["band"]
        report("band", band)
        report("tank_l_nh", inductances[band] * 1e9)
        report("tank_c_ff", capacitances[band] * 1e15)
        # Report the bank over band 0, where every bit is off
        report("bank_c_ff", (capacitances[band] - capacitances[0]) * 1e15)
        report("bank_step_c_ff", (capacitances[-1] - capacitances[0]) / (BANDS - 1) * 1e15)

        # Find the model's own code at that band, then bias the core there and predict
        code = model_code(tank_at(band, "tanh", full))
        report("code", code)
        core = core_run(folder, code, band, POINTS)
        currents, drive_omega, noise = core[0], core[1], core[4]
        tank = tank_at(band, "tanh", core)
        raw = tank_at(band, "raw", core)
        report("coupling_ratio", currents["icpl"] / currents["isw"])
        fine = [tank.at(level)["frequency"] * 1e-9 for level in FINE_POINTS]
        fine_raw = [raw.at(level)["frequency"] * 1e-9 for level in FINE_POINTS]
        predictions = [tank.at(level) for level in POINTS]
        trim = tank.at(TRIM_V)
        report("amp_model_v", trim["amplitude"])
        report("switching_drive_deg", math.degrees(trim["alpha"]))
        report("coupling_drive_deg", math.degrees(trim["beta"]))
        report("tank_conductance_ms", trim["conductance"] * 1e3)
        report("loaded_q", trim["q_loaded"])
        for level, point in zip(POINTS, predictions):
            report(f"f_model_{point_name(level)}_ghz", point["frequency"] * 1e-9)
        report("tanh_freq_error_pct", model.frequency_error_pct(fine, fine_raw))

        # Find each slice's gain from the tanh law at each control point
        # The I and Q tanks lock to one frequency, the mean of their own to first order, so a slice
        # moves the pair by half of what it moves its own tank. Q slices take the gain of their I twin.
        gains = []
        for level in POINTS:
            own = tank.gains(level)
            gains.append({piece["gate"]: 0.5e-9 * own[piece["twin"]] for piece in slices})
        own = tank.gains(TRIM_V)
        trim_gains = {piece["gate"]: 0.5e-9 * own[piece["twin"]] for piece in slices}
        for label, pieces in groups.items():
            report(f"slice_{label}_gain_ghz_per_v", sum(trim_gains[piece["gate"]] for piece in pieces))
        report("gain_model_ghz_per_v", sum(trim_gains.values()))

        # Estimate phase noise at each control point, and keep the worst
        # The Leeson term takes its noise factor from .noise at the DC operating point, not from a
        # periodic noise analysis, and leaves the flicker corner out. Ps is A^2 G / 2 and QL is
        # omega C / G with the same parallel loss G. The tuning term is the frequency noise at 1 MHz
        # that the slices' bias network and vtune's source put on the slices, through each slice's gain.
        progress(BENCH, "phase noise below is an estimate from .noise, not a simulated spectrum")
        tuning, sources = tuning_noise_run(folder, code, band, gains, network["control"])
        worst = None
        for index, (level, point, density) in enumerate(zip(POINTS, predictions, noise)):
            current = float(np.interp(2 * math.pi * point["frequency"], drive_omega, density))
            factor = model.noise_factor(current, point["conductance"], temperature)
            power = model.signal_power(point["amplitude"], point["conductance"])
            leeson = model.leeson_dbc(OFFSET_HZ, point["frequency"], point["q_loaded"], power, factor, temperature)
            upconverted = model.frequency_noise_dbc(float(np.interp(OFFSET_HZ, OFFSETS_HZ, tuning[index])),
                                                    OFFSET_HZ)
            total = model.power_sum_dbc(leeson, upconverted)
            report(f"noise_factor_{point_name(level)}", factor)
            report(f"pn_leeson_1mhz_{point_name(level)}_dbc", leeson)
            report(f"pn_tuning_1mhz_{point_name(level)}_dbc", upconverted)
            if worst is None or total > worst["total"]:
                worst = dict(index=index, level=level, point=point, power=power, factor=factor, leeson=leeson,
                             upconverted=upconverted, total=total)
        point = worst["point"]
        report("pn_vtune_v", worst["level"])
        report("noise_factor", worst["factor"])
        report("signal_power_mw", worst["power"] * 1e3)
        report("pn_leeson_1mhz_dbc", worst["leeson"], ESTIMATE)
        report("pn_tuning_1mhz_dbc", worst["upconverted"], ESTIMATE)
        powers = source_groups(sources[worst["index"]], [piece["resistor"]["name"] for piece in slices],
                               network["feeders"])
        for group, power in powers.items():
            report(f"pn_tuning_{group}_1mhz_dbc", model.frequency_noise_dbc(math.sqrt(power), OFFSET_HZ),
                   ESTIMATE)
        report("pn_1mhz_dbc", worst["total"], ESTIMATE)
        leeson_curve = model.leeson_dbc(OFFSETS_HZ, point["frequency"], point["q_loaded"], worst["power"],
                                        worst["factor"], temperature)
        tuning_curve = model.frequency_noise_dbc(tuning[worst["index"]], OFFSETS_HZ)
        total_curve = 10 * np.log10(10 ** (leeson_curve / 10) + 10 ** (tuning_curve / 10))

        # Predict the I/Q error from the HBT area mismatch
        shifted = mismatch_runs(folder, network["path"], network["hbts"], band)
        variance = sum((model.series_capacitance(omega, model.lossless_loop(omega, loop, inductor))
                        - capacitances[band]) ** 2 / count for _, count, loop in shifted)
        mismatch = math.sqrt(2 * variance) / trim["capacitance"]
        sensitivity = model.iq_sensitivity_deg(currents["isw"], currents["icpl"], trim["alpha"], trim["beta"],
                                               trim["q_loaded"])
        report("tank_mismatch_sigma_pct", 100 * mismatch)
        report("iq_error_3sigma_deg", 3 * sensitivity * mismatch)

        # Compare with the transistors at the typical corner
        # Each point is compared at the vtune node's own level, which lags the source through 1 kohm.
        compared = []
        if transistor is not None:
            report("held_code", transistor["held"])
            for point, level, frequency in zip(COMPARED_POINTS, transistor["levels"], transistor["measured"]):
                report(f"vtune_transistor_{point_name(point)}_v", level)
                report(f"f_transistor_{point_name(point)}_ghz", frequency)
            compared = list(zip(transistor["levels"], transistor["measured"]))
            for name, law in (("raw_freq_error_pct", raw), ("freq_error_pct", tank)):
                report(name, model.frequency_error_pct([law.at(level)["frequency"] * 1e-9
                                                        for level in transistor["levels"]], transistor["measured"]))

        write_curves(folder / "model_curves.csv", {
            "f_model_ghz_vs_vtune_v": list(zip(FINE_POINTS, fine)),
            "f_raw_ghz_vs_vtune_v": list(zip(FINE_POINTS, fine_raw)),
            "f_transistor_ghz_vs_vtune_v": compared,
            "pn_estimate_dbc_vs_offset_hz": list(zip(OFFSETS_HZ, total_curve)),
            "pn_leeson_dbc_vs_offset_hz": list(zip(OFFSETS_HZ, leeson_curve)),
            "pn_tuning_dbc_vs_offset_hz": list(zip(OFFSETS_HZ, tuning_curve)),
        })
    except (ModelError, measure.MeasureError) as failure:
        print(f"{BENCH}: error: {failure}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(measure.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
