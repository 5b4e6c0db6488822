"""Oscillator model against the transistors"""

import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from qvco import measure, model
from qvco.decks import (ANALOG, BANDS, EDGE_NS, SWEEP_POINTS, TARGET_GHZ, TRIM_V, deck, held_code, held_sweep, progress,
                        project_file, run_and_write, simulate, trim)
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
# One-sigma mismatch from the kit's own parameters. The cap_cmim and MOS figures are for one square
# micron and fall with the square root of the device's area (copies included), as in the kit's
# mismatch library; the HBT's 10 % is per instance.
HBT_AREA_SIGMA = 0.1
CAP_AREA_SIGMA = 0.01
MOS_SIGMAS = {"sg13_lv_nmos": (0.0039, 0.005), "sg13_lv_pmos": (0.0022, 0.0033)}

# Phase noise
OFFSET_HZ = 1e6
OFFSETS_HZ = np.logspace(4, 7, 31)
BIAS_STEP_V = 0.01

# Phase noise along the cycle
# Twenty-four samples a period, since the pairs are linear for only about 20 degrees around each
# crossing. The estimate from every second sample is printed beside it as a check.
CYCLE_SAMPLES = 24
FEED_HENRY = 1.0
# The slice gates and the AC-coupled bases settle with time constants near 3 ns after the start-up and
# after each tail step, which the frequency follows. The steps are therefore read late, 20 ns after
# the start and 5.5 ns into each step, and are 10 % of the tail so that they stand above what is left.
TAIL_STEP = 0.1
CYCLE_FIRST_NS = 20.0
CYCLE_STEP_NS = 8.0
CYCLE_READ_NS = 2.5
GROUPS = ("switching_hbt", "coupling_hbt", "base_resistors", "lag_resistors", "tail_and_bias",
          "varactor_network", "vtune_source", "tank", "other")
BLOCK_GROUPS = {"tail_dac": "tail_and_bias", "bias": "tail_and_bias", "tank_inductor": "tank",
                "tank_wiring": "tank"}
TUNING_GROUPS = {"resistors": "varactor_network", "taps": "varactor_network", "vtune": "vtune_source",
                 "other": "other"}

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


def analog_deck(folder, name, body, band, netlist=None, probe_tank=False, tail_lines=(), quiet=False):
    """The oscillator deck at a band with ammeters in the tails, and optionally a probe in series with the I tank.

    tail_lines go into the oscillator's subcircuit beside the ammeters, and a quiet deck has no tank
    noise sources.
    """
    path = deck(folder, name, body, band=band)
    text = path.read_text()

    # Measure each tail current
    text = replace_once(
        text, r"^(xdac\s+b0 b1 b2 b3 b4 nbias)\s+ti_sw ti_cpl tq_sw tq_cpl(\s+vss\s+tail_dac)\s*$",
        r"\1 meter_isw meter_icpl meter_qsw meter_qcpl\2\n"
        "vmeterisw ti_sw meter_isw 0\nvmetericpl ti_cpl meter_icpl 0\n"
        "vmeterqsw tq_sw meter_qsw 0\nvmeterqcpl tq_cpl meter_qcpl 0" + "".join(f"\n{line}" for line in tail_lines),
        "the tail DAC instance")

    # Drop the tank noise sources
    if quiet:
        text, count = re.subn(r"(?m)^inoise\S*\s.*trrandom.*\n", "", text)
        if count == 0:
            raise ModelError("no tank noise source found to take out of the deck")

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

    return dict(path=path, slices=slices, switches=switches, control=control_net,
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


def mismatch_groups(netlist, analog):
    """Kit devices that load the I tank or drive its pairs, grouped by connections and size, with their deck paths.

    A group is every instance of one model with the same nodes and parameters in one block, so
    its instances have the same effect and independent draws.
    """
    prefix = ANALOG.replace("\n+", " ").split()[0]
    groups = {}
    for device in model.devices(analog, "qvco_analog"):
        if not set(device["nodes"]) & {"i_p", "i_n"}:
            continue
        try:
            ports = subcircuit_ports(netlist, device["model"])
        except ModelError:
            continue
        outer = dict(zip(ports, device["nodes"]))
        tank = {port for port, net in outer.items() if net in ("i_p", "i_n")}
        elements = model.devices(netlist, device["model"])

        # Gather the nets that carry the I tank's signal or set its pairs' drive
        coupled = set()
        for element in elements:
            if element["model"] in model.CAPACITOR_MODELS and len(element["nodes"]) == 2:
                coupled |= {far for near, far in (element["nodes"], element["nodes"][::-1])
                            if near in tank and far not in ports}
        hbts = [element for element in elements if element["model"] == "npn13g2"]
        bases = {hbt["nodes"][1] for hbt in hbts if hbt["nodes"][0] in tank}
        for element in elements:
            ends = set(element["nodes"][:2])
            if element["model"] in model.RESISTOR_MODELS and ends & coupled:
                bases |= (ends - coupled) & {hbt["nodes"][1] for hbt in hbts}
        nets = tank | coupled | bases

        # Mark the core's base networks, the only devices that can move a drive while the tanks are held
        drives = set()
        if f"{prefix}.{device['name']}" == CORE:
            drives = {hbt["nodes"][1] for hbt in hbts if hbt["nodes"][1] != hbt["nodes"][0]}
            for element in elements:
                ends = set(element["nodes"][:2])
                if element["model"] in model.RESISTOR_MODELS and ends & drives:
                    drives |= ends - set(ports)

        for element in elements:
            kind = kit_kind(element["model"])
            if kind is None or not set(element["nodes"]) & nets:
                continue
            key = (device["name"], element["model"], tuple(element["nodes"]),
                   tuple(sorted(element["parameters"].items())), bool(set(element["nodes"]) & drives))
            groups.setdefault(key, []).append(f"{prefix}.{device['name']}.{element['name']}")
    if not groups:
        raise ModelError("no kit device loads the I tank")
    return [dict(model=key[1], parameters=dict(key[3]), paths=paths, drive=key[4])
            for key, paths in sorted(groups.items())]


def kit_kind(name):
    if name == "npn13g2":
        return "hbt"
    if name in model.CAPACITOR_MODELS:
        return "capacitor"
    if name in model.RESISTOR_MODELS:
        return "resistor"
    return "mos" if model.MOS_MODEL.fullmatch(name) else None


def device_area(parameters):
    """Gate or plate area of a kit device in square microns, copies included."""
    return model.spice_number(parameters["w"]) * model.spice_number(parameters["l"]) * 1e12 \
        * float(parameters.get("m", "1"))


def resistor_sigmas(folder, groups):
    """Relative one-sigma spread of each resistor size, from the kit's own sheet, width and length terms.

    Each term is switched on alone in an operating point of the bare resistor, and the three add as powers.
    """
    sizes = sorted({(group["model"], group["parameters"]["w"], group["parameters"]["l"]) for group in groups
                    if kit_kind(group["model"]) == "resistor"})
    if not sizes:
        return {}
    currents = " ".join(f"i(vsize{number})" for number in range(len(sizes)))
    lines, steps = [], ["op", f"wrdata resistors_nominal.dat {currents}"]
    for number, (kind, width, length) in enumerate(sizes):
        lines += [f"vsize{number} end{number} 0 dc 0.1", f"vreturn{number} mid{number} 0 0",
                  f"xsize{number} end{number} mid{number} 0 {kind} w={width} l={length}"]

    # Switch on one of the kit's terms at a time
    terms = ("nsmm_rsh", "nsmm_w", "nsmm_l")
    for term in terms:
        for number in range(len(sizes)):
            steps += [f"alter @n.xsize{number}.nr1[sw_mman] = 1"]
            steps += [f"alter @n.xsize{number}.nr1[{other}] = {int(other == term)}" for other in terms]
        steps += ["op", f"wrdata resistors_{term}.dat {currents}"]
    simulate(BENCH, folder, plain_deck(folder, "resistors", "\n".join(lines + [control(steps)])))
    nominal = read_data(folder / "resistors_nominal.dat")
    shifts = [read_data(folder / f"resistors_{term}.dat") for term in terms]
    sigmas = {}
    for number, size in enumerate(sizes):
        name = f"i(vsize{number})"
        base = float(np.real(column(nominal, name, "resistors_nominal.dat")[0]))
        parts = [float(np.real(column(table, name, "resistor terms")[0])) / base - 1 for table in shifts]
        sigmas[size] = math.sqrt(sum(part ** 2 for part in parts))
        if sigmas[size] == 0:
            raise ModelError(f"the kit's mismatch terms do not move {size[0]} w={size[1]} l={size[2]}")
    return sigmas


def perturbations(groups, resistors):
    """Alter lines that move each group one sigma, the lines that undo them, and the group's class."""
    steps = []
    for group in groups:
        kind, parameters = kit_kind(group["model"]), group["parameters"]
        if kind == "hbt":
            moves = [("area", 1 + HBT_AREA_SIGMA, 1)]
        elif kind == "capacitor":
            moves = [("scale", 1 + CAP_AREA_SIGMA / math.sqrt(device_area(parameters)), 1)]
        elif kind == "resistor":
            sigma = resistors[(group["model"], parameters["w"], parameters["l"])]
            moves = [("m", 1 / (1 + sigma), float(parameters.get("m", "1")))]
        else:
            if group["model"] not in MOS_SIGMAS:
                raise ModelError(f"no mismatch sigmas for {group['model']}")
            threshold, gain = (sigma / math.sqrt(device_area(parameters)) for sigma in MOS_SIGMAS[group["model"]])
            moves = [("delvto", threshold, 0), ("factuo", 1 + gain, 1)]
        primitive = {"hbt": "q{}.qnpn13g2", "capacitor": "c{}.c1", "resistor": "n{}.nr1",
                     "mos": "n{}.n" + group["model"]}[kind]
        for name, value, nominal in moves:
            paths = [f"@{primitive.format('.' + path)}[{name}]" for path in group["paths"]]
            block = kind if all(path.startswith(f"{CORE}.") for path in group["paths"]) else "loads"
            steps.append(dict(kind=block, model=group["model"], count=len(paths), drive=group.get("drive", False),
                              apply=[f"alter {path} = {value:.9g}" for path in paths],
                              undo=[f"alter {path} = {nominal:.9g}" for path in paths]))
    return steps


def dac_perturbations(netlist, analog):
    """Threshold and gain steps of every DAC current source that feeds an I tail."""
    prefix = ANALOG.replace("\n+", " ").split()[0]
    dacs = [device for device in model.devices(analog, "qvco_analog") if device["model"] == "tail_dac"]
    if len(dacs) != 1:
        raise ModelError(f"{len(dacs)} tail DACs in qvco_analog, expected 1")
    ports = subcircuit_ports(netlist, "tail_dac")
    outer = dict(zip(ports, dacs[0]["nodes"]))
    core = [device for device in model.devices(analog, "qvco_analog") if device["model"] == "quad_core"][0]
    core_outer = dict(zip(subcircuit_ports(netlist, "quad_core"), core["nodes"]))
    emitters = {core_outer[element["nodes"][2]] for element in model.devices(netlist, "quad_core")
                if element["model"] == "npn13g2" and element["nodes"][0] in ("i_p", "i_n")
                and element["nodes"][2] in core_outer}
    tails = {port for port, net in outer.items() if net in emitters}
    if not tails:
        raise ModelError("no DAC port feeds the I pairs")
    mos = [element for element in model.devices(netlist, "tail_dac") if kit_kind(element["model"]) == "mos"]
    feeds = {net for element in mos for net in (element["nodes"][0], element["nodes"][2])
             if {element["nodes"][0], element["nodes"][2]} & tails} - tails
    groups = [dict(model=element["model"], parameters=element["parameters"],
                   paths=[f"{prefix}.{dacs[0]['name']}.{element['name']}"])
              for element in mos if {element["nodes"][0], element["nodes"][2]} & feeds
              and not {element["nodes"][0], element["nodes"][2]} & tails]
    if not groups:
        raise ModelError("no DAC current source found behind the I tails")
    steps = perturbations(groups, {})
    for step in steps:
        step["kind"] = "tail_dac"
    return steps


def mismatch_runs(folder, code, band, frequency, steps, dac_steps):
    """Each step's I tank loop with the tails off, and its drive phases and tail currents with the tails on.

    The tank is read with the tails off, as in the tank runs, because the pairs' small-signal gain would
    otherwise fold into it. What the tails change, the base charge behind each drive and the DAC's
    currents, comes from the second deck, where every tank node is held and the I tank is driven. Only
    the steps in the core's base networks go into that deck, since the held tanks isolate the rest.
    """
    point = f"ac lin 1 {frequency:.6e} {frequency:.6e}"
    loop_lines, drive_lines = [], []
    meters = ["isw", "icpl"]
    for number, step in enumerate([None] + steps):
        apply, undo = (step["apply"], step["undo"]) if step else ([], [])
        loop_lines += apply + [point, "let loop = v.xdut.vloopa#branch", f"wrdata loop{number}.dat loop"] + undo
        if step is None:
            drive_lines += ["op"] + [f"let tail_{meter} = v.xdut.vmeter{meter}#branch" for meter in meters]
            drive_lines += ["wrdata tails0.dat " + " ".join(f"tail_{meter}" for meter in meters)]
        if step is None or step["drive"]:
            drive_lines += apply + [point, "let tank = v(i_p) - v(i_n)",
                                    f"let switching = (v({CORE}.bsin) - v({CORE}.bsip)) / tank",
                                    f"let coupling = (v({CORE}.bcqp) - v({CORE}.bcqn)) / (-tank)",
                                    f"wrdata drives{number}.dat switching coupling"] + undo
    for number, step in enumerate(dac_steps, start=len(steps) + 1):
        drive_lines += step["apply"] + ["op"] + [f"let tail_{meter} = v.xdut.vmeter{meter}#branch" for meter in meters]
        drive_lines += [f"wrdata tails{number}.dat " + " ".join(f"tail_{meter}" for meter in meters)] + step["undo"]
    loop_body = "\n".join([static_code(0), control(loop_lines)])
    simulate(BENCH, folder, analog_deck(folder, "mismatch_tank", loop_body, band=band, probe_tank=True))
    drive_body = "\n".join([static_code(code), hold_sources(), control(drive_lines)])
    simulate(BENCH, folder, analog_deck(folder, "mismatch_drive", drive_body, band=band))

    # Read each step's loop and drives, and the tails where the DAC moved
    # The other steps keep the nominal tails, since the DAC's output sets them.
    results = []
    for number in range(len(steps) + len(dac_steps) + 1):
        tails = read_data(folder / f"tails{0 if 0 < number <= len(steps) else number}.dat")
        entry = {meter: abs(float(np.real(column(tails, f"tail_{meter}", "tails")[0]))) for meter in meters}
        if number <= len(steps):
            loop = -1.0 / column(read_data(folder / f"loop{number}.dat"), "loop", f"loop{number}.dat")[0]
            drives = read_data(folder / f"drives{number if number == 0 or steps[number - 1]['drive'] else 0}.dat")
            entry.update(loop=complex(loop), switching=complex(column(drives, "switching", "drives")[0]),
                         coupling=complex(column(drives, "coupling", "drives")[0]))
        results.append(entry)
    return results


def iq_shares(results, steps, dac_steps, tank, inductor):
    """I/Q error variance of each device class in square degrees, from each step's shift of the tank and drives.

    Each step moves the I tank, the I switching drive, the drive of Q's coupling pair from I, or the I
    tails. The mirror device in the other core does the same to the other tank, so each variance counts twice.
    """
    omega = 2 * math.pi * tank["frequency"]
    nominal = results[0]
    admittance = 1 / (nominal["loop"] - inductor)
    variances = {}
    for step, entry in zip(steps + dac_steps, results[1:]):
        shift = 1 / (entry["loop"] - inductor) - admittance if "loop" in entry else 0j
        capacitance = tank["capacitance"] + shift.imag / omega
        conductance = tank["conductance"] + shift.real
        alpha = tank["alpha"] + (np.angle(entry["switching"] / nominal["switching"]) if "loop" in entry else 0)
        beta = tank["beta"] + (np.angle(entry["coupling"] / nominal["coupling"]) if "loop" in entry else 0)
        switching = tank["switching_current"] * entry["isw"] / nominal["isw"]
        coupling = tank["coupling_current"] * entry["icpl"] / nominal["icpl"]
        error = model.quadrature_error_deg(
            tank["inductance"], [capacitance, tank["capacitance"]], [conductance, tank["conductance"]],
            [switching, tank["switching_current"]], [coupling, tank["coupling_current"]],
            [alpha, tank["alpha"]], [tank["beta"], beta])
        variances[step["kind"]] = variances.get(step["kind"], 0.0) + 2 * error ** 2 / step["count"]
    return variances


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


def tuning_noise_run(folder, code, band, gains, control_net, levels=POINTS):
    """Frequency noise at each control level, from a noiseless sum of every slice's gain times its bias.

    gains holds, for each level, {gate net: gain in GHz/V}. A chain of voltage-controlled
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
    for index, (level, output) in enumerate(zip(levels, outputs)):
        steps += [f"alter vtunesource dc = {level}",
                  f"noise v({output}) vreference dec 10 {OFFSETS_HZ[0]:g} {OFFSETS_HZ[-1]:g}",
                  f"wrdata tuning{index}.dat noise{3 * index + 1}.onoise_spectrum",
                  f"noise v({output}) vreference lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g} 1",
                  f"setplot noise{3 * index + 3}", f"write tuning_sources{index}.raw"]
    body = "\n".join([static_code(code), *lines, control(steps)])
    simulate(BENCH, folder, analog_deck(folder, "tuning_noise", body, band=band))

    # Read the densities in Hz/rtHz, since the gains are in GHz/V
    densities, sources = [], []
    for index in range(len(levels)):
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
    def classify(path):
        if any(f"{CORE}.{resistor}." in path for resistor in resistors):
            return "resistors"
        if any(feeder in path for feeder in feeders):
            return "taps"
        return "vtune" if path == vtune_resistor else "other"
    return grouped_powers(densities, classify, ("resistors", "taps", "vtune", "other"))


def grouped_powers(densities, classify, groups):
    """Noise power of each group in a source summary, from each device's total; the groups must add up to the total.

    ngspice lists each device's total and its parts, and the parts are left out.
    """
    names = {name for name in densities if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = [name for name in names
              if not any(name[:index] in names for index in range(len(name)) if name[index] == "_")]
    powers = dict.fromkeys(groups, 0.0)
    for name in totals:
        group = classify(name[len("onoise_"):])
        if group not in powers:
            raise ModelError(f"noise group {group} is not one of {', '.join(groups)}")
        powers[group] += densities[name] ** 2
    total = densities.get("onoise_spectrum")
    if total is None or not math.isclose(sum(powers.values()), total ** 2, rel_tol=0.02):
        raise ModelError("the noise sources do not add up to the total")
    return powers


# Noise along the cycle

def coupled_nets(netlist, analog):
    """Nets inside each block on the tanks that a capacitor couples to a tank net, as deck paths.

    Such a net takes its DC level from a resistor and the carrier from its capacitor, so it has
    its own waveform over the cycle.
    """
    prefix = ANALOG.replace("\n+", " ").split()[0]
    held = []
    for device in model.devices(analog, "qvco_analog"):
        if not set(device["nodes"]) & set(TANK_NODES):
            continue
        try:
            ports = subcircuit_ports(netlist, device["model"])
        except ModelError:
            continue
        if len(ports) != len(device["nodes"]):
            raise ModelError(f"{device['name']} has {len(device['nodes'])} nodes, {device['model']} {len(ports)} ports")
        outer = dict(zip(ports, device["nodes"]))
        elements = model.devices(netlist, device["model"])
        coupled = []
        for element in elements:
            if element["model"] in model.CAPACITOR_MODELS and len(element["nodes"]) == 2:
                coupled += [far for near, far in (element["nodes"], element["nodes"][::-1])
                            if outer.get(near) in TANK_NODES and far not in ports and far not in coupled]

        # Add the HBT bases that a resistor feeds from a coupled net, such as the coupling pairs' bases behind their lag
        bases = {element["nodes"][1] for element in elements if element["model"] == "npn13g2"}
        for element in elements:
            ends = element["nodes"][:2]
            if element["model"] in model.RESISTOR_MODELS and set(ends) & set(coupled):
                coupled += [net for net in ends if net in bases and net not in coupled and net not in ports]
        held += [f"{prefix}.{device['name']}.{net}" for net in coupled]
    if not held:
        raise ModelError("no net is coupled to the tanks through a capacitor")
    return held


def core_roles(netlist, slices, switches):
    """Noise group of each element of the core, found by its connections."""
    elements = model.devices(netlist, "quad_core")
    coupled = set()
    for element in elements:
        if element["model"] in model.CAPACITOR_MODELS and len(element["nodes"]) == 2:
            coupled |= {far for near, far in (element["nodes"], element["nodes"][::-1])
                        if near in TANK_NODES and far not in TANK_NODES}

    # Sort the HBTs by their base drive; the clamps join the rest
    roles, bases = {}, set()
    for element in elements:
        if element["model"] != "npn13g2":
            continue
        collector, base = element["nodes"][:2]
        if collector == base or collector not in TANK_NODES:
            roles[element["name"]] = "other"
            continue
        roles[element["name"]] = "switching_hbt" if base in coupled else "coupling_hbt"
        bases.add(base)

    # Sort the resistors on the bases, and the tuning network
    tuning = {piece[role]["name"] for piece in slices for role in ("mos", "coupling", "resistor")}
    tuning |= {switch["mos"]["name"] for switch in switches}
    switch_nets = {net for switch in switches for net in switch["mos"]["nodes"][:3]}
    for element in elements:
        ends = set(element["nodes"][:2])
        if element["name"] in tuning:
            roles[element["name"]] = "varactor_network"
        elif element["model"] in model.RESISTOR_MODELS and ends & bases:
            roles[element["name"]] = "lag_resistors" if (ends - bases) & coupled else "base_resistors"
        elif element["model"] in model.RESISTOR_MODELS + model.CAPACITOR_MODELS and ends & switch_nets:
            roles[element["name"]] = "varactor_network"
    if not {"switching_hbt", "coupling_hbt"} <= set(roles.values()):
        raise ModelError("the core's switching and coupling HBTs cannot be told apart")
    return roles


def noise_classifier(roles, analog, vtune_resistor="rtune"):
    """A function that names the group of a noise source from its device path in the deck."""
    prefix = ANALOG.replace("\n+", " ").split()[0]
    blocks = {f"{prefix}.{device['name']}.": BLOCK_GROUPS[device["model"]]
              for device in model.devices(analog, "qvco_analog") if device["model"] in BLOCK_GROUPS}

    def classify(path):
        if f"{CORE}." in path:
            return roles.get(path.split(f"{CORE}.", 1)[1].split(".")[0], "other")
        for block, group in blocks.items():
            if block in path:
                return group
        return "vtune_source" if path == vtune_resistor else "other"
    return classify


def cycle_run(folder, code, band, held, currents):
    """Transient at the trim with the code held: the steady state, then a step on both switching tails, then both coupling tails.

    The tank noise sources are left out, so that the waveform and the frequency steps are those of
    the quiet oscillator. Returns the table, the three windows and the two steps in amperes.
    """
    steps = {"sw": TAIL_STEP * currents["isw"], "cpl": TAIL_STEP * currents["icpl"]}
    ends = [CYCLE_FIRST_NS + index * CYCLE_STEP_NS for index in range(3)]

    def pulse(index, amperes):
        start, stop = ends[index - 1], ends[index]
        return (f"pwl(0 0 {start:g}n 0 {start + EDGE_NS:g}n {amperes:.6e} {stop:g}n {amperes:.6e} "
                f"{stop + EDGE_NS:g}n 0)")

    # Pull each step out of the tails, on top of the DAC's current
    sources = [f"istep{core}{pair} xdut.t{core}_{pair} 0 {pulse(index, steps[pair])}"
               for index, pair in ((1, "sw"), (2, "cpl")) for core in ("i", "q")]
    saved = {"ip": "v(i_p)", "in": "v(i_n)", "qp": "v(q_p)", "qn": "v(q_n)", "vdd": "v(vdd)"}
    saved |= {f"held{number}": f"v({path})" for number, path in enumerate(held)}
    body = held_code(code) + "\n".join(sources) + run_and_write(ends[-1], saved, "cycle.dat")
    simulate(BENCH, folder, analog_deck(folder, "cycle", body, band=band, quiet=True))
    table = measure.load_table(folder / "cycle.dat", ["time", *saved])
    windows = [(1e-9 * (end - CYCLE_READ_NS), 1e-9 * end) for end in ends]
    return table, windows, steps


def cycle_samples(table, window, held, count=CYCLE_SAMPLES):
    """Frequency, amplitude, phases and the level of every held net and tank node at each sample of one period."""
    time, difference = table["time"], table["ip"] - table["in"]
    frequency = measure.frequency(time, difference, *window)
    amplitude, phase = measure.fundamental(time, difference, frequency, *window)
    times, phases = measure.cycle_times(frequency, phase, count, window[1])
    if times[0] < window[0]:
        raise ModelError("the sampled period starts before the reading window")
    levels = {path: np.interp(times, time, table[f"held{number}"]) for number, path in enumerate(held)}
    vdd = np.interp(times, time, table["vdd"])
    tank = {node: np.interp(times, time, table[node.replace("_", "")]) - vdd for node in TANK_NODES}
    return dict(frequency=frequency, amplitude=amplitude, phases=phases, levels=levels, tank=tank)


def cycle_noise_run(folder, code, band, held, samples, tail_gains):
    """Noise current into the I tank at each sample of the cycle, and the tail currents' frequency noise.

    Each tank node is held at its sampled level through 10 mohm, as at the balanced point, against
    vdd so that the inductors' current circulates there and not through the supply's resistance.
    Each held net is fed its sampled level through 1 H, a DC hold that is open at the carrier and at
    the offsets. The tails' frequency noise is the sum of each tail's current times its measured
    sensitivity, at the cycle's mean levels. Returns each sample's source summary, the tail term's
    density in Hz/rtHz at each offset, and its source summary at 1 MHz.
    """
    lines = []
    for node in TANK_NODES:
        drive = {"i_p": " ac 0.5", "i_n": " ac 0.5 180"}.get(node, "")
        lines += [f"vhold{node} hold_{node} vdd dc {samples['tank'][node][0]:.6f}{drive}",
                  f"rhold{node} {node} hold_{node} {HOLD_OHMS} noisy=0"]
    for number, path in enumerate(held):
        lines += [f"vheld{number} held{number} 0 dc {samples['levels'][path][0]:.6f}",
                  f"lheld{number} {path} held{number} {FEED_HENRY}"]

    # Sum the tails, each at half the step's sensitivity since each step moved two tails
    chain = ["htailisw tail_sum1 0 vmeterisw {:.9e}", "htailqsw tail_sum2 tail_sum1 vmeterqsw {:.9e}",
             "htailicpl tail_sum3 tail_sum2 vmetericpl {:.9e}", "htailqcpl tail_frequency tail_sum3 vmeterqcpl {:.9e}"]
    gains = [tail_gains["sw"] / 2] * 2 + [tail_gains["cpl"] / 2] * 2
    tail_lines = [line.format(gain) for line, gain in zip(chain, gains)]

    # Step the holds through the samples, then set them to the cycle's mean
    def hold(values):
        return [f"alter vhold{node} dc = {values['tank'][node]:.6f}" for node in TANK_NODES] + \
               [f"alter vheld{number} dc = {values['levels'][path]:.6f}" for number, path in enumerate(held)]

    count = samples["phases"].size
    steps = ["set filetype=ascii"]
    for index in range(count):
        steps += hold({key: {name: values[index] for name, values in samples[key].items()}
                       for key in ("tank", "levels")})
        steps += [f"noise v(i_p, i_n) vholdi_p lin 1 {samples['frequency']:.6e} {samples['frequency']:.6e} 1",
                  f"setplot noise{index + 1}", f"write cycle_noise{index}.raw"]
    steps += hold({key: {name: float(np.mean(values)) for name, values in samples[key].items()}
                   for key in ("tank", "levels")})
    steps += [f"noise v(xdut.tail_frequency) vholdi_p dec 10 {OFFSETS_HZ[0]:g} {OFFSETS_HZ[-1]:g}",
              f"wrdata tail_noise.dat noise{count + 1}.onoise_spectrum",
              f"noise v(xdut.tail_frequency) vholdi_p lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g} 1",
              f"setplot noise{count + 3}", "write tail_sources.raw"]
    body = "\n".join([static_code(code), *lines, control(steps)])
    simulate(BENCH, folder, analog_deck(folder, "cycle_noise", body, band=band, tail_lines=tail_lines))

    summaries = [read_raw(folder / f"cycle_noise{index}.raw") for index in range(count)]
    table = read_data(folder / "tail_noise.dat")
    offsets = column(table, "frequency", "tail_noise.dat").real
    if offsets.size != OFFSETS_HZ.size or not np.allclose(offsets, OFFSETS_HZ, rtol=1e-6):
        raise ModelError("tail_noise.dat: offsets differ from the model's")
    density = np.real(column(table, f"noise{count + 1}.onoise_spectrum", "tail_noise.dat"))
    return summaries, density, read_raw(folder / "tail_sources.raw")


def tail_sensitivities(table, windows, steps):
    """Frequency change per ampere of a step on both switching tails and on both coupling tails."""
    time, difference = table["time"], table["ip"] - table["in"]
    base, switching, coupling = (measure.frequency(time, difference, *window) for window in windows)
    return dict(sw=(switching - base) / steps["sw"], cpl=(coupling - base) / steps["cpl"])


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
        report("f_model_trim_ghz", trim["frequency"] * 1e-9)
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

        # Estimate phase noise at each control point from the balanced point, and keep the worst
        # This Leeson term takes its noise factor from .noise at the DC operating point, with every pair
        # at full gain, and is kept for comparison. Ps is A^2 G / 2 and QL is omega C / G with the same
        # parallel loss G. The tuning term is the frequency noise that the slices' bias network and
        # vtune's source put on the slices, through each slice's gain.
        progress(BENCH, "phase noise below is an estimate from .noise, not a simulated spectrum")
        tuning, sources = tuning_noise_run(folder, code, band, gains + [trim_gains], network["control"],
                                           POINTS + [TRIM_V])
        worst = None
        for index, (level, point, density) in enumerate(zip(POINTS, predictions, noise)):
            current = float(np.interp(2 * math.pi * point["frequency"], drive_omega, density))
            factor = model.noise_factor(current, point["conductance"], temperature)
            power = model.signal_power(point["amplitude"], point["conductance"])
            leeson = model.leeson_dbc(OFFSET_HZ, point["frequency"], point["q_loaded"], power, factor, temperature)
            upconverted = model.frequency_noise_dbc(float(np.interp(OFFSET_HZ, OFFSETS_HZ, tuning[index])),
                                                    OFFSET_HZ)
            total = model.power_sum_dbc(leeson, upconverted)
            report(f"balanced_noise_factor_{point_name(level)}", factor)
            report(f"pn_balanced_leeson_1mhz_{point_name(level)}_dbc", leeson)
            report(f"pn_tuning_1mhz_{point_name(level)}_dbc", upconverted)
            if worst is None or total > worst["total"]:
                worst = dict(index=index, level=level, point=point, power=power, factor=factor, leeson=leeson,
                             upconverted=upconverted, total=total)
        point = worst["point"]
        report("pn_balanced_vtune_v", worst["level"])
        report("balanced_noise_factor", worst["factor"])
        report("balanced_signal_power_mw", worst["power"] * 1e3)
        report("pn_balanced_leeson_1mhz_dbc", worst["leeson"], ESTIMATE)
        report("pn_balanced_tuning_1mhz_dbc", worst["upconverted"], ESTIMATE)
        report("pn_balanced_1mhz_dbc", worst["total"], ESTIMATE)
        leeson_curve = model.leeson_dbc(OFFSETS_HZ, point["frequency"], point["q_loaded"], worst["power"],
                                        worst["factor"], temperature)
        tuning_curve = model.frequency_noise_dbc(tuning[worst["index"]], OFFSETS_HZ)
        balanced_curve = 10 * np.log10(10 ** (leeson_curve / 10) + 10 ** (tuning_curve / 10))

        # Run the oscillator at the trim and sample one period of its steady state
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        analog = project_file("circuits/qvco.sp")
        held = coupled_nets(netlist, analog)
        classify = noise_classifier(core_roles(netlist, slices, network["switches"]), analog)
        progress(BENCH, f"{len(held)} AC-coupled nets held along the cycle")
        table, windows, steps = cycle_run(folder, code, band, held, currents)
        samples = cycle_samples(table, windows[0], held)
        sensitivity = tail_sensitivities(table, windows, steps)
        report("f_cycle_ghz", samples["frequency"] * 1e-9)
        report("amp_cycle_v", samples["amplitude"])
        report("tail_sw_mhz_per_ma", sensitivity["sw"] * 1e-9)
        report("tail_cpl_mhz_per_ma", sensitivity["cpl"] * 1e-9)

        # Weight each group's noise along the cycle by the impulse sensitivity
        # Q, G, Ps and the carrier are the model's at the trim, so the Leeson term follows from the
        # printed noise factor. Every second sample alone gives the check on the sample count.
        summaries, tail_density, tail_sources = cycle_noise_run(folder, code, band, held, samples, sensitivity)
        thermal = 4 * model.BOLTZMANN * model.kelvin(temperature) * trim["conductance"]
        densities = np.array([[grouped_powers(summary, classify, GROUPS)[group] for group in GROUPS]
                              for summary in summaries]) / (2 * HOLD_OHMS) ** 2
        factors = model.isf_weighted_density(samples["phases"], densities) / thermal
        factor = float(np.sum(factors))
        power = model.signal_power(trim["amplitude"], trim["conductance"])
        leeson = model.leeson_dbc(OFFSET_HZ, trim["frequency"], trim["q_loaded"], power, factor, temperature)
        half = float(np.sum(model.isf_weighted_density(samples["phases"][::2], densities[::2]))) / thermal
        report("noise_factor", factor)
        report("noise_factor_half_samples", half)
        report("noise_factor_unweighted", float(np.mean(np.sum(densities, axis=1))) / thermal)
        report("signal_power_mw", power * 1e3)
        report("pn_leeson_1mhz_dbc", leeson, ESTIMATE)

        # Add the upconverted terms at the trim
        trim_index = len(POINTS)
        upconverted = model.frequency_noise_dbc(float(np.interp(OFFSET_HZ, OFFSETS_HZ, tuning[trim_index])),
                                                OFFSET_HZ)
        tail = model.frequency_noise_dbc(float(np.interp(OFFSET_HZ, OFFSETS_HZ, tail_density)), OFFSET_HZ)
        report("pn_tuning_1mhz_dbc", upconverted, ESTIMATE)
        tuning_powers = source_groups(sources[trim_index], [piece["resistor"]["name"] for piece in slices],
                                      network["feeders"])
        for group, share in tuning_powers.items():
            report(f"pn_tuning_{group}_1mhz_dbc", model.frequency_noise_dbc(math.sqrt(share), OFFSET_HZ),
                   ESTIMATE)
        report("pn_tail_1mhz_dbc", tail, ESTIMATE)
        total = model.power_sum_dbc(leeson, upconverted, tail)

        # Split the estimate by device group, as phase noise power at 1 MHz
        contributions = dict.fromkeys(GROUPS, 0.0)
        for group, share in zip(GROUPS, factors):
            contributions[group] += 10 ** (leeson / 10) * share / factor
        for group, share in tuning_powers.items():
            contributions[TUNING_GROUPS[group]] += share / (2 * OFFSET_HZ ** 2)
        for group, share in grouped_powers(tail_sources, classify, GROUPS).items():
            contributions[group] += share / (2 * OFFSET_HZ ** 2)
        if not math.isclose(10 * math.log10(sum(contributions.values())), total, abs_tol=0.1):
            raise ModelError("the device groups do not add up to the phase noise")
        for group, share in contributions.items():
            if share > 0:
                report(f"pn_from_{group}_1mhz_dbc", 10 * math.log10(share), ESTIMATE)
        report("pn_1mhz_dbc", total, ESTIMATE)
        cycle_curve = model.leeson_dbc(OFFSETS_HZ, trim["frequency"], trim["q_loaded"], power, factor, temperature)
        trim_tuning_curve = model.frequency_noise_dbc(tuning[trim_index], OFFSETS_HZ)
        tail_curve = model.frequency_noise_dbc(tail_density, OFFSETS_HZ)
        total_curve = 10 * np.log10(sum(10 ** (curve / 10) for curve in (cycle_curve, trim_tuning_curve, tail_curve)))

        # Predict the I/Q error from one-sigma steps of every device class on the I tank
        groups = mismatch_groups(netlist, analog)
        steps = perturbations(groups, resistor_sigmas(folder, groups))
        dac_steps = dac_perturbations(netlist, analog)
        progress(BENCH, f"{len(steps)} mismatch steps on {len(groups)} device groups, {len(dac_steps)} on the DAC")
        results = mismatch_runs(folder, code, band, trim["frequency"], steps, dac_steps)
        at = 2 * math.pi * trim["frequency"]
        lone = complex(np.interp(at, omega, inductor.real), np.interp(at, omega, inductor.imag))
        variances = iq_shares(results, steps, dac_steps, dict(
            trim, inductance=inductances[band], switching_current=currents["isw"],
            coupling_current=currents["icpl"]), lone)
        for kind, variance in sorted(variances.items()):
            report(f"iq_{kind}_3sigma_deg", 3 * math.sqrt(variance))
        report("iq_error_3sigma_deg", 3 * math.sqrt(sum(variances.values())))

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
            "pn_cycle_dbc_vs_offset_hz": list(zip(OFFSETS_HZ, cycle_curve)),
            "pn_tuning_dbc_vs_offset_hz": list(zip(OFFSETS_HZ, trim_tuning_curve)),
            "pn_tail_dbc_vs_offset_hz": list(zip(OFFSETS_HZ, tail_curve)),
            "pn_balanced_dbc_vs_offset_hz": list(zip(OFFSETS_HZ, balanced_curve)),
        })
    except (ModelError, measure.MeasureError) as failure:
        print(f"{BENCH}: error: {failure}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(measure.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
