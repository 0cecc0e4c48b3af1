#!/usr/bin/env python3
"""Merges the parallel MOS fingers of a flat Magic extraction into one instance with m copies."""

import argparse
import re
import sys
from decimal import Context, Decimal, InvalidOperation
from pathlib import Path

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
REQUIRED = ("w", "l", "ad", "as", "pd", "ps")
NUMBERS = {"w", "l", "ng", "m", "ad", "as", "pd", "ps"}
DIFFUSION = {"ad", "as", "pd", "ps"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
ZERO_AREA = Decimal("1e-50")  # the wrapper's test on as
SCALES = {"pd": ("u", Decimal("1e-6")), "ps": ("u", Decimal("1e-6")),
          "ad": ("p", Decimal("1e-12")), "as": ("p", Decimal("1e-12"))}
DIGITS = Context(prec=12)

# Longest suffix first, so that meg is not read as milli
SUFFIXES = [("meg", Decimal("1e6")), ("mil", Decimal("25.4e-6")), ("t", Decimal("1e12")),
            ("g", Decimal("1e9")), ("k", Decimal("1e3")), ("m", Decimal("1e-3")),
            ("u", Decimal("1e-6")), ("n", Decimal("1e-9")), ("p", Decimal("1e-12")),
            ("f", Decimal("1e-15")), ("a", Decimal("1e-18"))]
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")
NAME = re.compile(r"[A-Za-z0-9_.$#\[\]<>:/|-]+$")


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number such as 4u, 1.36p or 1e15, exactly, or None."""
    found = NUMBER.match(text.lower())
    if not found:
        return None
    try:
        value = Decimal(found.group(1))
    except InvalidOperation:
        return None
    suffix = found.group(2)
    if not suffix:
        return value
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    return None


def spice(value, name):
    if name == "m":
        return format(value.normalize(), "f")
    suffix, scale = SCALES[name]
    return format((value / scale).normalize(DIGITS), "f") + suffix


# READING

def statements(lines):
    """Groups each line with its '+' continuations, keeping the original text."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups and groups[-1][0].strip()[:1] not in ("*", ""):
            groups[-1].append(line)
        elif line.startswith("+"):
            raise NetlistError(f"continuation line with nothing to continue: {line.strip()}")
        else:
            groups.append([line])
    return groups


def element(text, where):
    """An X instance as (name, nodes, model, [(key, text, value)])."""
    tokens = text.split()
    positional = []
    parameters = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            parsed = number(value)
            if not key or not value:
                raise NetlistError(f"{where}: garbled parameter '{token}'")
            parameters.append((key.lower(), value, parsed))
        elif parameters:
            raise NetlistError(f"{where}: garbled parameter '{token}', with no '='")
        else:
            positional.append(token)
    if len(positional) < 3 or not parameters:
        raise NetlistError(f"{where}: too few nodes or no parameters: {text.strip()}")
    for token in positional:
        if not NAME.match(token):
            raise NetlistError(f"{where}: garbled name '{token}'")
    return tokens[0], positional[:-1], positional[-1], parameters


def transistor(text, where):
    name, nodes, model, parameters = element(text, where)
    if len(nodes) != 4:
        raise NetlistError(f"{where}: {model} {name} has {len(nodes)} nodes, not d g s b")
    values = {}
    for key, raw, parsed in parameters:
        if key in values:
            raise NetlistError(f"{where}: {name} gives {key} twice")
        if parsed is None and key in NUMBERS:
            raise NetlistError(f"{where}: {name} has {key}={raw}, not a number")
        values[key] = parsed if parsed is not None else raw
    missing = [key for key in REQUIRED if key not in values]
    if missing:
        raise NetlistError(f"{where}: {name} has no {', '.join(missing)}")
    for count in ("ng", "m"):
        values.setdefault(count, Decimal(1))
        if values[count] != values[count].to_integral_value() or values[count] < 1:
            raise NetlistError(f"{where}: {name} has {count}={values[count]}, not a whole count")
    return {"name": name, "nodes": nodes, "model": model, "order": [key for key, _, _ in parameters],
            "values": values, "texts": {key: raw for key, raw, _ in parameters}}


def check_passive(text, where):
    tokens = text.split()
    if len(tokens) < 4 or number(tokens[3]) is None:
        raise NetlistError(f"{where}: garbled element line: {text.strip()}")


# MERGING

def key(device):
    """Fingers with equal keys are copies of one device, in parallel."""
    drain, gate, source, bulk = device["nodes"]
    values = device["values"]
    others = tuple(sorted((name, value) for name, value in values.items() if name not in DIFFUSION | {"m"}))
    return device["model"], gate, bulk, frozenset((drain, source)), others


def merge(group):
    """One instance with m copies, each with the mean diffusion of the fingers."""
    # The kit's model card divides the outer fringe capacitance by ng (cfrw), so fingers
    # become copies. Summing them into ng moved the column's untrimmed offset by 0.57 mV.
    first = group[0]
    drain = first["nodes"][0]
    copies = sum(device["values"]["m"] for device in group)
    total = {name: Decimal(0) for name in DIFFUSION}
    for device in group:
        values = device["values"]
        swapped = device["nodes"][0] != drain
        for name in DIFFUSION:
            total[name] += values[SWAPPED[name] if swapped else name] * values["m"]
    merged = {name: total[name] / copies for name in DIFFUSION}
    merged["m"] = copies

    order = list(first["order"])
    if "m" not in order:
        order.insert(order.index("l") + 1, "m")
    words = [first["name"], *first["nodes"], first["model"]]
    for name in order:
        words.append(f"{name}={spice(merged[name], name) if name in merged else first['texts'][name]}")
    return " ".join(words) + "\n"


def merge_netlist(lines, where):
    groups = statements(lines)
    output = []
    devices = {}
    count = 0
    for index, group in enumerate(groups, 1):
        text = " ".join(line.strip().lstrip("+") for line in group)
        place = f"{where}, statement {index}"
        head = text.split()[0].lower() if text.split() else ""
        if head.startswith("x"):
            _, _, model, _ = element(text, place)
            if model in MODELS:
                device = transistor(text, place)
                device["lines"] = group
                count += 1
                # The kit's wrapper replaces the diffusion of a device with as=0 by its own
                # estimate for ng fingers, so such a device is kept as drawn.
                kept = device["values"]["as"] <= ZERO_AREA
                found = devices.setdefault(("kept", count) if kept else key(device), [])
                if not found:
                    output.append(found)
                found.append(device)
                continue
            if model.lower().startswith(("sg13_lv", "sg13_hv")):
                raise NetlistError(f"{place}: unknown MOS model {model}")
        elif head[:1] in ("c", "r"):
            check_passive(text, place)
        output.append(group)

    written = []
    for item in output:
        if item and isinstance(item[0], dict):
            written.extend(item[0]["lines"] if len(item) == 1 else [merge(item)])
        else:
            written.extend(item)
    return written, count, len(devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()

    try:
        lines = arguments.netlist.read_text().splitlines(keepends=True)
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"merge_fingers: can't read {arguments.netlist}: {error}")
    heads = [line.split()[0].lower() for line in lines if line.strip()]
    if ".subckt" not in heads or ".ends" not in heads:
        sys.exit(f"merge_fingers: {arguments.netlist} has no .subckt or no .ends line, so it is not whole")
    if lines and not lines[-1].endswith("\n"):
        lines[-1] += "\n"

    try:
        merged, before, after = merge_netlist(lines, arguments.netlist)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")

    header = f"* Generated by layout/merge_fingers.py from {arguments.netlist}\n"
    try:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(header + "".join(merged))
    except OSError as error:
        sys.exit(f"merge_fingers: can't write {arguments.out}: {error}")
    print(f"{arguments.netlist}: {before} MOS instances, {after} after merging fingers, in {arguments.out}")


if __name__ == "__main__":
    main()
