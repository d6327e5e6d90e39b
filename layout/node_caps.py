#!/usr/bin/env python3
"""Total extracted capacitance on named nets of a SPICE netlist, in fF."""

import argparse
import re
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnuma])?f?$", re.IGNORECASE)


class CapacitanceError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise CapacitanceError(f"not a capacitance: {text}")
    number, suffix = match.groups()
    scale = 1e6 if suffix and suffix.lower() == "meg" else SUFFIXES.get((suffix or "").lower(), 1.0)
    return float(number) * scale


def lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CapacitanceError("continuation line with nothing before it")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def totals(text, nets):
    """Sum of every capacitor with one terminal on each net. A net that is not in the netlist is an error."""
    wanted = {net.lower(): net for net in nets}
    total = {net: 0.0 for net in nets}
    seen = set()
    for line in lines(text):
        fields = line.split()
        seen.update(field.lower() for field in fields[1:])
        if not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise CapacitanceError(f"capacitor line without two nodes and a value: {line}")
        first, second = fields[1].lower(), fields[2].lower()
        farads = value(fields[3])
        for node in {first, second}:
            if node in wanted and first != second:
                total[wanted[node]] += farads * 1e15
    missing = [net for net in nets if net.lower() not in seen]
    if missing:
        raise CapacitanceError(f"not in the netlist: {' '.join(missing)}")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as handle:
            result = totals(handle.read(), arguments.nets)
    except (OSError, CapacitanceError) as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    for net, femtofarads in result.items():
        print(f"{net.lower()}_ff = {femtofarads:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
