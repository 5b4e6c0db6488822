"""Parallel fingers of an extracted netlist merged into devices"""

import argparse
import re
import sys
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
HBT_MODELS = ("npn13g2",)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(Exception):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * UNITS[match.group(2)]


def parse_device(line, number_of_line):
    """Terminals, model and parameters of one MOS line: Xname d g s b model key=value ..."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"line {number_of_line}: MOS line has {len(fields)} fields")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        key, separator, value = field.partition("=")
        if not separator:
            raise NetlistError(f"line {number_of_line}: '{field}' is not key=value")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"line {number_of_line}: {name} has no {key}")
    return name, drain, gate, source, bulk, model, parameters


def rf_instances(text, cell):
    """Finger count and copies of each MOS that the schematic runs in the kit's RF mode.

    The key is that of a merged group (model, length, gate, bulk, channel nets), read from the
    subcircuit's own lines, where each RF device is one instance of a few fingers copied by m.
    """
    instances, inside, seen = {}, False, False
    lines = text.replace("\n+", " ").splitlines()
    for number_of_line, line in enumerate(lines, start=1):
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            seen = seen or inside
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, parameters = parse_device(" ".join(fields), number_of_line)
            if int(number(parameters.get("rfmode", "0"))) != 1:
                continue
            key = (model, number(parameters["l"]), gate.lower(), bulk.lower(), tuple(sorted((drain.lower(), source.lower()))))
            if key in instances:
                raise NetlistError(f"line {number_of_line}: {name} repeats the connections of another RF device")
            instances[key] = (int(number(parameters.get("ng", "1"))), int(number(parameters.get("m", "1"))))
    if not seen:
        raise NetlistError(f"no subcircuit {cell} in the schematic")
    return instances


def merge(text, rf=None):
    """Netlist text with parallel MOS fingers merged and shorted dummies dropped.

    Fingers merge when they share model, length, gate, bulk and the pair of channel nets.
    Widths, junction areas and perimeters add up and the finger count becomes ng. HBTs get
    the schematic's selft=0 back, since self-heating stalls the simulation.

    A group that the schematic runs in the RF mode (rf, from rf_instances) is written instead as
    the schematic's instance copied by m, with rfmode=1, because the RF card's gate and bulk
    resistances are fixed per instance and a single wide device would concentrate them.
    """
    rf = {} if rf is None else rf
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    groups, order, kept, dropped = {}, [], [], 0
    for number_of_line, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, parameters = parse_device(line, number_of_line)

            # Drop dummies whose every terminal sits on one net
            if drain == gate == source == bulk:
                dropped += 1
                continue
            channel = tuple(sorted((drain, source)))
            key = (model, number(parameters["l"]), gate, bulk, channel)
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                               "sums": dict.fromkeys(SUMMED, 0.0), "other": {}}
                order.append(key)
                kept.append(key)
            group = groups[key]
            if drain != group["drain"]:
                # Swap the areas with the terminals, so each sum stays on its own net
                parameters["ad"], parameters["as"] = parameters.get("as", "0"), parameters.get("ad", "0")
                parameters["pd"], parameters["ps"] = parameters.get("ps", "0"), parameters.get("pd", "0")
            group["fingers"] += int(number(parameters.get("ng", "1")))
            for key_name in SUMMED:
                group["sums"][key_name] += number(parameters.get(key_name, "0"))
            group["other"].update({k: v for k, v in parameters.items() if k not in SUMMED + ("ng",)})
        elif len(fields) >= 6 and fields[0][0] in "Xx" and fields[5].lower() in HBT_MODELS:
            # Restore the schematic's selft=0, which the extracted lines do not carry
            kept.append(line if any(f.lower().startswith("selft=") for f in fields) else line + " selft=0")
        else:
            kept.append(line)

    output, found = [], set()
    for item in kept:
        if isinstance(item, str):
            output.append(item)
            continue
        model, length, gate, bulk, channel = item
        group = groups[item]

        # Magic puts a net's whole junction on one of the devices that share it, so a device whose
        # source and drain are one net (a varactor on vtune) may carry every other's area or none.
        # Zero areas let the kit's model compute each device's own, as in the schematic.
        if channel[0] == channel[1]:
            group["sums"].update({key_name: 0.0 for key_name in SUMMED if key_name != "w"})
        rf_key = (model, length, gate.lower(), bulk.lower(), tuple(net.lower() for net in channel))
        if rf_key in rf:
            fingers, copies = rf[rf_key]
            found.add(rf_key)
            if group["fingers"] != fingers * copies:
                raise NetlistError(f"{group['name']} has {group['fingers']} fingers on gate {gate}, "
                                   f"the schematic {copies} copies of {fingers}")
            sums = " ".join(f"{k}={group['sums'][k] / copies:.6g}" for k in SUMMED)
            other = " ".join(f"{k}={v}" for k, v in group["other"].items() if k not in ("w", "m", "rfmode"))
            output.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                          f"{sums} ng={fingers} m={copies} rfmode=1 {other}".rstrip())
            continue
        sums = " ".join(f"{k}={group['sums'][k]:.6g}" for k in SUMMED)
        other = " ".join(f"{k}={v}" for k, v in group["other"].items() if k != "w")
        output.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"{sums} ng={group['fingers']} {other}".rstrip())
    missing = sorted(set(rf) - found)
    if missing:
        raise NetlistError(f"no extracted device for the RF devices on gates {', '.join(key[2] for key in missing)}")
    return "\n".join(output) + "\n", len(order), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/merge_fingers.py")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--schematic", help="the cell's schematic, whose RF-mode devices keep their instances")
    parser.add_argument("--cell", help="the subcircuit in the schematic (default: the merged file's name)")
    args = parser.parse_args(argv)
    path = Path(args.extracted)
    try:
        if not path.is_file():
            raise NetlistError(f"{path}: not found")
        rf = None
        if args.schematic:
            schematic = Path(args.schematic)
            if not schematic.is_file():
                raise NetlistError(f"{schematic}: not found")
            rf = rf_instances(schematic.read_text(), args.cell or Path(args.merged).stem)
        text, devices, dropped = merge(path.read_text(), rf)
    except NetlistError as error:
        print(f"merge_fingers: error: {path}: {error}", file=sys.stderr)
        return 1
    Path(args.merged).write_text(text)
    print(f"merge_fingers: {path} to {args.merged}, {devices} MOS devices, {dropped} dummies dropped",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
