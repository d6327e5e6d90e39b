#!/usr/bin/env python3
"""Compile a testbench with Icarus, run it, and print its one figure."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FINISH = re.compile(r"\$finish called at \d+")


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The value of the one line 'name = N' (a count) that a finished run printed."""
    pattern = re.compile(r"^" + re.escape(name) + r"\s*=\s*(\S*)\s*$")
    values = []
    for line in text.splitlines():
        found = pattern.match(line.strip())
        if found:
            values.append(found.group(1))
    if not values:
        raise BenchError(f"no '{name} = N' line in the simulator output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines give {name}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} is not a count: {values[0]!r}")
    if not FINISH.search(text):
        raise BenchError("the simulation did not reach $finish")
    return int(values[0])


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", required=True)
    parser.add_argument("--figure", required=True)
    parser.add_argument("sources", nargs="+")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{args.top}.vvp"
    log_path = work / f"{args.top}.log"
    if image.exists():
        image.unlink()

    with open(log_path, "w") as log:
        try:
            for tool in ("iverilog", "vvp"):
                if shutil.which(tool) is None:
                    raise BenchError(f"{tool} is not on PATH")
            sources = [ROOT / source for source in args.sources]
            for source in sources:
                if not source.is_file():
                    raise BenchError(f"missing source {source}")
            compiled = run(["iverilog", "-g2012", "-Wall", "-s", args.top, "-o", str(image)]
                           + [str(source) for source in sources], log)
            if compiled.returncode != 0 or not image.is_file():
                raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
            simulated = run(["vvp", "-n", str(image)], log)
            output = simulated.stdout + simulated.stderr
            if simulated.returncode != 0:
                raise BenchError(f"vvp exited with {simulated.returncode}:\n{output}")
            value = read_figure(output, args.figure)
        except BenchError as error:
            log.write(f"{error}\n")
            print(f"{args.top}: {error}")
            print(f"{args.top}: no figure, see {log_path}")
            return 1

    for line in simulated.stdout.splitlines():
        if not line.strip().startswith(args.figure):
            print(line, file=sys.stderr)
    print(f"{args.figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
