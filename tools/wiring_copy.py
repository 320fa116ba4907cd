#!/usr/bin/env python3
"""Copies the leaf cells with the column's estimated wiring raised by a number of fF a node.

usage: python3 tools/wiring_copy.py EXTRA_FF OUT_FOLDER
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WIRE = re.compile(r"^(cw[mo]\d \S+ vss )([\d.]+)f\s*$")


def raised(text, extra):
    """The column netlist with extra fF on every estimated wiring capacitor; fails if none is found."""
    lines, count = [], 0
    for line in text.splitlines():
        match = WIRE.match(line)
        if match:
            line = f"{match.group(1)}{float(match.group(2)) + extra:g}f"
            count += 1
        lines.append(line)
    if count != 8:
        raise ValueError(f"expected the eight wiring capacitors of a column, found {count}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    extra = float(argv[1])
    if not extra >= 0:
        print(f"wiring_copy: extra capacitance must be a non-negative number, not {argv[1]}", file=sys.stderr)
        return 2
    out = Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    for cell in sorted((ROOT / "cells").glob("*.spice")):
        text = cell.read_text()
        if cell.stem == "column":
            text = raised(text, extra)
        (out / cell.name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
