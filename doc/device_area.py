#!/usr/bin/env python3
"""Device area of the blocks in SPICE subcircuit files: MOS gates, MIM plates and resistor bodies."""

import argparse
import re
import sys
from pathlib import Path

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MIM = ("sky130_fd_pr__cap_mim_m3_1",)
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po(_\dp\d\d)?$")
KINDS = ("mos", "mim", "resistor")


class AreaError(ValueError):
    pass


def lines(text, source):
    """Logical lines with their first line number, comments dropped and continuations joined."""
    joined = []
    for number, line in enumerate(text.split("\n"), start=1):
        line = line.split(" $", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise AreaError(f"{source}:{number}: a continuation with no line before it")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line.strip()])
    return joined


def parameters(words, where):
    values = {}
    for word in words:
        if "=" not in word:
            raise AreaError(f"{where}: '{word}' is not a parameter")
        key, value = word.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise AreaError(f"{where}: {key} = {value} is not a number") from None
    return values


def device_area(words, where):
    """(kind, um2) of one kit device instance."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise AreaError(f"{where}: no model")
    model = words[split - 1]
    values = parameters(words[split:], where)

    def size(*keys):
        missing = [key for key in keys if key not in values]
        if missing:
            raise AreaError(f"{where}: {model} has no {', '.join(missing)}")
        if any(values[key] <= 0 for key in keys):
            raise AreaError(f"{where}: {model} has a size that is not positive")
        return [values[key] for key in keys]

    multiplier = values.get("m", 1.0) * values.get("mf", 1.0)
    if multiplier <= 0 or multiplier != int(multiplier):
        raise AreaError(f"{where}: the multiplier is not a whole number")

    # BSIM4 takes W as the width of all fingers together, so nf does not multiply
    if model in MOS:
        width, length = size("w", "l")
        return "mos", width * length * multiplier
    if model in MIM:
        width, length = size("w", "l")
        return "mim", width * length * multiplier
    if RESISTOR.match(model):
        width, length = size("w", "l")
        return "resistor", width * length * multiplier
    raise AreaError(f"{where}: unknown device {model}")


def areas(text, source="netlist"):
    """{subcircuit: {"mos", "mim", "resistor": um2}} in order of appearance."""
    blocks = {}
    current = None
    for number, line in lines(text, source):
        where = f"{source}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside {current}")
            if len(words) < 2:
                raise AreaError(f"{where}: .subckt with no name")
            current = words[1]
            if current in blocks:
                raise AreaError(f"{where}: {current} is defined twice")
            blocks[current] = dict.fromkeys(KINDS, 0.0)
        elif keyword == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends with no .subckt")
            current = None
        elif keyword == ".end":
            break
        elif current is None:
            raise AreaError(f"{where}: a line outside any subcircuit")
        elif keyword[0] == "x":
            kind, area = device_area(words, where)
            blocks[current][kind] += area
        elif keyword[0] == "c":
            # estimated wire loads, not devices
            continue
        else:
            raise AreaError(f"{where}: unexpected line '{words[0]}'")
    if current is not None:
        raise AreaError(f"{source}: {current} has no .ends")
    if not blocks:
        raise AreaError(f"{source}: no subcircuit")
    return blocks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+")
    arguments = parser.parse_args()
    try:
        for name in arguments.netlists:
            path = Path(name)
            if not path.is_file():
                raise AreaError(f"{path}: no such file")
            for block, values in areas(path.read_text(), str(path)).items():
                for kind in KINDS:
                    print(f"{block}.{kind}_um2 = {values[kind]:.1f}")
                print(f"{block}.total_um2 = {sum(values.values()):.1f}")
    except AreaError as error:
        sys.exit(f"device_area: {error}")


if __name__ == "__main__":
    main()
