#!/usr/bin/env python3
"""Run the control's self-checking benches in Icarus and Verilator and sum their results."""
import os
import re
import subprocess
import sys

FIGURES = ("failures", "unknown_outputs")


def parse(text):
    """Return the figures that a bench printed; a missing one is an error."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{name} printed {len(values)} times")
        found[name] = int(values[0])
    return found


def command(image):
    """Icarus images run under vvp, Verilator's are executables of their own."""
    if image.endswith(".vvp"):
        return ["vvp", "-n", image]
    return [os.path.abspath(image)]


def main(images):
    if not images:
        print("logic_bench: no bench given", file=sys.stderr)
        return 2
    totals = dict.fromkeys(FIGURES, 0)
    for image in images:
        try:
            run = subprocess.run(command(image), capture_output=True, text=True, timeout=600)
        except OSError as error:
            print(f"logic_bench: {image} does not run: {error}", file=sys.stderr)
            return 1
        for line in run.stdout.splitlines():
            if line.startswith(("FAIL", "row ")):
                print(f"{image}: {line}")
        if run.returncode != 0:
            print(f"logic_bench: {image} exited {run.returncode}", file=sys.stderr)
            return 1
        for name, value in parse(run.stdout).items():
            totals[name] += value
    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
