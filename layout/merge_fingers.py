#!/usr/bin/env python3
"""Merges the fingers of Magic's extracted MOS devices into multi-finger devices, keeping every parasitic."""

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)$", re.IGNORECASE)


class NetlistError(Exception):
    """A line of the extracted netlist that this script does not read."""


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found[1]) * SCALE[found[2].lower()]


def merge(lines):
    """The netlist lines with every set of MOS fingers on the same gate, bulk, length and pair of source and drain
    nets written as one device with ng fingers. With capacitance alone extracted, such fingers share every node, so
    the merged device is the same circuit; it costs one model evaluation instead of one a finger."""
    merged, order, kept = {}, [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MOS:
            kept.append((len(order), line))
            continue
        name, drain, gate, source, bulk, model = words[:6]
        try:
            fields = dict(word.split("=", 1) for word in words[6:])
            finger = {key: value(fields[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
            finger["ng"] = value(fields.get("ng", "1"))
        except (KeyError, ValueError, NetlistError) as error:
            raise NetlistError(f"line {number}: {line.strip()!r}: {error}") from None
        key = (model, gate, bulk, f"{finger['l']:.4g}", frozenset((drain, source)))
        if key not in merged:
            merged[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "ng": 0.0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "l": finger["l"]}
            order.append(key)
        device = merged[key]
        flipped = drain != device["drain"]
        device["w"] += finger["w"]
        device["ng"] += finger["ng"]
        device["ad"] += finger["as" if flipped else "ad"]
        device["as"] += finger["ad" if flipped else "as"]
        device["pd"] += finger["ps" if flipped else "pd"]
        device["ps"] += finger["pd" if flipped else "ps"]

    written = []
    for index, key in enumerate(order):
        written += [line for position, line in kept if position == index]
        model, gate, bulk = key[:3]
        device = merged[key]
        written.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} "
                       f"ad={device['ad']:.6g} pd={device['pd']:.6g} as={device['as']:.6g} ps={device['ps']:.6g} "
                       f"w={device['w']:.6g} l={device['l']:.6g} ng={device['ng']:.0f} pre_layout=0\n")
    written += [line for position, line in kept if position == len(order)]
    return written


def main(source, target):
    lines = Path(source).read_text().splitlines(keepends=True)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source}: no subcircuit")
    written = merge(lines)
    written.insert(1, "* MOS fingers merged by layout/merge_fingers.py\n")
    Path(target).write_text("".join(written))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
