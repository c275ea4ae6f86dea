#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one device each, keeping every capacitor.

Magic gives each gate region a device of its own, which roughly triples the op-amp's transistor
count and the time of the whole-filter runs. Fingers with the same model, gate, bulk, length and
width, whose source and drain join the same two nets, become one device with ng fingers and the
summed width, junction areas and perimeters.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTION = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_device(line):
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"device line too short: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"parameter without a value in {line!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in parameters:
            raise MergeError(f"{name} has no {key}")
    return name, drain, gate, source, bulk, model, parameters


def rename(lines, name, ports):
    """The .subckt line with the schematic's name and port order, which Magic does not keep."""
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise MergeError(f"{len(heads)} .subckt lines in the netlist, not one")
    found = lines[heads[0]].split()[2:]
    if sorted(found) != sorted(ports):
        raise MergeError(f"the extracted ports {' '.join(sorted(found))} are not {' '.join(sorted(ports))}")
    lines[heads[0]] = " ".join([".subckt", name] + ports)
    return [".ends " + name if line.lower().startswith(".ends") else line for line in lines]


def merge(text, name=None, ports=None):
    """Returns the merged netlist and the number of devices before and after."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    if name is not None:
        lines = rename(lines, name, ports)
    groups = {}
    order = []
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) >= 6 and words[5] in MOS:
            name, drain, gate, source, bulk, model, parameters = parse_device(line)
            if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
                raise MergeError(f"{name} already has ng or m; merge the fingers of a flat extraction only")
            ends = tuple(sorted((drain, source)))
            key = (model, gate, bulk, ends, parameters["l"], parameters["w"])
            if key not in groups:
                groups[key] = []
                order.append(key)
                kept.append(key)
            # areas follow the sorted ends, so a finger drawn the other way round adds its source to the drain
            flipped = (drain, source) != ends
            values = {k: number(parameters[k]) for k in JUNCTION}
            if flipped:
                values = {"as": values["ad"], "ad": values["as"], "ps": values["pd"], "pd": values["ps"]}
            groups[key].append((values, parameters))
        else:
            kept.append(line)

    out = []
    count = 0
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, bulk, (first, second), length, width = item
        fingers = groups[item]
        total = {k: sum(values[k] for values, _ in fingers) for k in JUNCTION}
        others = {k: v for k, v in fingers[0][1].items() if k not in ("w", "l", "ng") + JUNCTION}
        count += 1
        words = [f"Xm{count}", first, gate, second, bulk, model,
                 f"w={number(width) * len(fingers) * 1e6:.6g}u", f"l={length}", f"ng={len(fingers)}",
                 f"as={total['as'] * 1e12:.6g}p", f"ad={total['ad'] * 1e12:.6g}p",
                 f"ps={total['ps'] * 1e6:.6g}u", f"pd={total['pd'] * 1e6:.6g}u"]
        words += [f"{k}={v}" for k, v in others.items()]
        out.append(" ".join(words))
    out = tie_floating(fixed_order(out))
    before = sum(len(fingers) for fingers in groups.values())
    return "\n".join(out) + "\n", before, count


def fixed_order(lines):
    """Capacitors sorted by their nodes and value, and numbered in that order.

    Magic writes the extracted capacitors in another order on each build, and a new matrix order
    moved the corner by 0.2 kHz at reltol 1e-3, so the same layout must give the same file.
    """
    places = [k for k, line in enumerate(lines) if line[:1] in ("C", "c")]
    capacitors = []
    for k in places:
        words = lines[k].split()
        if len(words) < 4:
            raise MergeError(f"capacitor line too short: {lines[k]!r}")
        first, second = sorted(words[1:3])
        capacitors.append((first, second, number(words[3]), words[3:]))
    capacitors.sort(key=lambda item: item[:3])
    out = list(lines)
    for count, (k, (first, second, _, rest)) in enumerate(zip(places, capacitors)):
        out[k] = " ".join([f"C{count}", first, second] + rest)
    return out


def tie_floating(lines):
    """A node that only capacitors reach gets 1e15 Ohm to ground, or the operating point fails."""
    on_devices, on_capacitors = set(), []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "XxCcRr":
            continue
        if words[0][0] in "Cc":
            on_capacitors += words[1:3]
        elif words[0][0] in "Rr":
            on_devices.update(words[1:3])
        elif len(words) > 5 and words[5] in MOS:
            on_devices.update(words[1:5])
        else:
            on_devices.update(word for word in words[1:] if "=" not in word)
    floating = sorted(set(on_capacitors) - on_devices)
    ties = [f"Rfloat{k} {node} 0 1e15" for k, node in enumerate(floating)]
    end = next((k for k, line in enumerate(lines) if line.lower().startswith(".ends")), len(lines))
    return lines[:end] + ties + lines[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--subckt", help="name of the subcircuit as the schematic has it")
    parser.add_argument("--ports", help="the schematic's ports in order, with spaces between them")
    args = parser.parse_args(argv)
    if (args.subckt is None) != (args.ports is None):
        sys.exit("merge_fingers: --subckt and --ports go together")

    source = Path(args.extracted)
    if not source.is_file():
        sys.exit(f"merge_fingers: {source} does not exist")
    ports = args.ports.split() if args.ports else None
    try:
        text, before, after = merge(source.read_text(), args.subckt, ports)
    except MergeError as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    Path(args.merged).write_text(f"* merged by layout/merge_fingers.py from {source.name}\n" + text)
    print(f"merge_fingers: {before} transistors in {after} devices")


if __name__ == "__main__":
    main()
