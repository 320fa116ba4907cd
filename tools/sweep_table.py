#!/usr/bin/env python3
"""RST table of the model sweep's cold starts, from the run folders of `make sweep`.

usage: python3 tools/sweep_table.py build/sweep/spec/sweep/tt build/sweep/spec/sweep/slow build/sweep/spec/sweep/fast
"""
import re
import sys
from pathlib import Path

FIELDS = ("code", "vctrl_v", "lock_us", "locked", "periods", "cal_fail")
LIMIT_US = 3.0


def read(folder):
    """{fref_mhz: {field: value}} from one corner's command.log."""
    text = (Path(folder) / "command.log").read_text()
    rows = {}
    for f, field, value in re.findall(r"^sweep_(\d+)_(\w+?) = (\S+)$", text, re.M):
        if field in FIELDS:
            rows.setdefault(int(f), {})[field] = float(value)
    if not rows:
        raise ValueError(f"{folder}: no sweep lines")
    for f, row in rows.items():
        missing = set(FIELDS) - set(row)
        if missing:
            raise ValueError(f"{folder}: {f} MHz lacks {', '.join(sorted(missing))}")
    failures = re.search(r"^sweep_failures = (\d+)$", text, re.M)
    if not failures:
        raise ValueError(f"{folder}: no sweep_failures line")
    return rows, int(failures.group(1))


def cell(row):
    text = f"{row['code']:.0f}, {row['vctrl_v']:.3f} V, {row['lock_us']:.2f} µs"
    if not row["locked"] or row["cal_fail"] or abs(row["periods"] - 1) > 0.05 or row["lock_us"] > LIMIT_US:
        text += " (fail)"
    return text


def main(folders):
    if not folders:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    corners = [(Path(folder).name, *read(folder)) for folder in folders]
    frequencies = sorted(set().union(*(rows for _, rows, _ in corners)))
    print(".. list-table:: Code, lock VCTRL and lock time of each cold start (model, dll_ctrl in Icarus)")
    print("   :header-rows: 1\n")
    print("   * - MHz")
    for name, _, _ in corners:
        print(f"     - {name}")
    for f in frequencies:
        print(f"   * - {f}")
        for _, rows, _ in corners:
            print(f"     - {cell(rows[f]) if f in rows else 'not run'}")
    print()
    print("Failed starts: " + ", ".join(f"{name} {failures}" for name, _, failures in corners) + ".")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
