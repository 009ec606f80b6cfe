"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic writes each finger of a drawn transistor as a device of its own. Fingers
with the same terminals (drain and source either way round), model, length and
finger width become one device with ng fingers, the summed width and summed
junction areas and perimeters, so that the simulator evaluates one PSP
instance where the schematic has one. A dummy transistor with all four
terminals on one net, or a dummy rppd with both ends and its body there, is
dropped, because it carries no current and the simulator would still evaluate
it at every step. Every other line, the wiring capacitance included, is copied
unchanged.

Usage: python3 -m akarel.merge_fingers EXTRACTED MERGED
"""

import re
import sys
from collections import OrderedDict

from akarel.measure import spice_number

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.IGNORECASE)
RESISTOR = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise ValueError(f"unexpected device parameter {item!r}")
        key, value = item.split("=", 1)
        values[key.lower()] = value
    return values


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        resistor = RESISTOR.match(line)
        if resistor and len(set(resistor.groups())) == 1:
            continue
        match = DEVICE.match(line)
        if not match:
            kept.append(line)
            continue
        drain, gate, source, bulk, model, rest = match.groups()
        if drain == gate == source == bulk:
            continue
        values = parameters(rest)
        if values.get("ng", "1") != "1" or values.get("m", "1") != "1":
            raise ValueError(f"device already has fingers or a multiplier: {line}")
        ends = tuple(sorted((drain, source)))
        key = (model.lower(), ends, gate, bulk, values["l"], values["w"])
        groups.setdefault(key, []).append((drain, source, values))
        if len(groups[key]) == 1:
            kept.append(key)

    merged = []
    for index, item in enumerate(kept):
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, _, gate, bulk, length, width = item
        fingers = groups[item]
        drain, source, _ = fingers[0]
        sums = {name: 0.0 for name in SUMMED}
        for finger_drain, finger_source, values in fingers:
            swapped = finger_drain != drain
            for name in SUMMED:
                # a finger written the other way round has its drain and source values exchanged
                own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
                sums[name] += spice_number(values[own])
        total = spice_number(width) * len(fingers)
        others = [f"{name}={value}" for name, value in fingers[0][2].items() if name not in SUMMED + ("w", "l")]
        merged.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} w={total:.6g} l={length} ng={len(fingers)} "
            + " ".join([f"{name}={sums[name]:.6g}" for name in SUMMED] + others)
        )
    return merged


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    with open(argv[1]) as source:
        lines = source.read().splitlines()
    if any(line.startswith("+") for line in lines):
        print(f"{argv[1]}: continuation lines are not read", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write("\n".join(merge(lines)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
