#!/usr/bin/env python3
"""Parallel finger merge"""

# Magic's extraction lists every finger of a drawn device as its own MOS, 251
# of them in the pass array alone. Fingers on the same four nets with the same
# model, width and length are merged here into one device with m, its junction
# areas and perimeters averaged, so the total is kept. With a capacitance-only
# extraction the fingers share their nodes, so the merge is exact for DC, AC
# and transient. The kit scales each device's mismatch by 1/sqrt(w*l*mult), where
# mult is a parameter of its own that m does not set, so the merged device is
# given mult as well. One draw of it then has the spread of its fingers' sum.

import re
import sys

JUNCTION_KEYS = ("ad", "as", "pd", "ps")


def parse_mos(line):
    """Split an extracted MOS line into nets, model and parameters."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X"):
        return None
    model = fields[5]
    if "fet" not in model:
        return None
    parameters = {}
    for item in fields[6:]:
        match = re.fullmatch(r"([a-z]+)=([-+0-9.eE]+)", item)
        if not match:
            raise ValueError(f"unreadable parameter '{item}' in: {line}")
        parameters[match.group(1)] = float(match.group(2))
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"MOS without {key}: {line}")
    drain, gate, source, body = fields[1:5]
    return {"drain": drain, "gate": gate, "source": source, "body": body,
            "model": model, "parameters": parameters}


def merge_key(device):
    """Fingers merge when nets, model and size agree, drain and source either way."""
    ends = tuple(sorted((device["drain"], device["source"])))
    size = (device["parameters"]["w"], device["parameters"]["l"],
            device["parameters"].get("m", 1.0))
    return ends + (device["gate"], device["body"], device["model"]) + size


def format_number(value):
    return f"{value:.6g}"


def merge_netlist(text):
    """Return the netlist with parallel fingers merged, and the device counts."""
    output = []
    groups = {}
    order = []
    inside = False
    before = 0
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise ValueError("nested .subckt")
            inside = True
            groups, order = {}, []
            output.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise ValueError(".ends without .subckt")
            for index, key in enumerate(order):
                output.append(merged_line(index, groups[key]))
            inside = False
            output.append(line)
            continue
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in an extracted netlist")
        device = parse_mos(line) if inside else None
        if device is None:
            output.append(line)
            continue
        before += 1
        key = merge_key(device)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    if inside:
        raise ValueError("netlist ends inside a .subckt")
    after = sum(1 for line in output if line.startswith("XMERGED"))
    return "\n".join(output) + "\n", before, after


def oriented(finger, drain):
    """Junction values of a finger, swapped when it is drawn the other way round."""
    parameters = finger["parameters"]
    if finger["drain"] == drain:
        return parameters
    swapped = dict(parameters)
    for near, far in (("ad", "as"), ("pd", "ps")):
        swapped[near], swapped[far] = parameters.get(far, 0.0), parameters.get(near, 0.0)
    return swapped


def merged_line(index, fingers):
    """One MOS line for a group of parallel fingers."""
    first = fingers[0]
    count = len(fingers)
    parameters = dict(first["parameters"])
    multiplier = parameters.pop("m", 1.0) * count
    parameters.pop("mult", None)
    for key in JUNCTION_KEYS:
        if key in parameters:
            total = sum(oriented(f, first["drain"]).get(key, 0.0) for f in fingers)
            parameters[key] = total / count
    text = " ".join(f"{key}={format_number(value)}" for key, value in parameters.items())
    return (f"XMERGED{index} {first['drain']} {first['gate']} {first['source']} "
            f"{first['body']} {first['model']} {text} "
            f"mult={format_number(multiplier)} m={format_number(multiplier)}")


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    source, target = arguments
    with open(source) as handle:
        text = handle.read()
    if ".subckt" not in text.lower():
        sys.exit(f"{source}: no .subckt, not an extracted netlist")
    merged, before, after = merge_netlist(text)
    with open(target, "w") as handle:
        handle.write(f"* generated by scripts/merge_parallel.py from {source}\n")
        handle.write(merged)
    print(f"merge_parallel: {source}, {before} MOS fingers into {after} devices, {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
