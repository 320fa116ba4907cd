#!/usr/bin/env python3
"""Run the behavioural loop deck and print its lock figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import (
    MeasureError,
    crossings,
    first_pulse,
    locked_cycles,
    loop_errors,
    read_table,
    settling_tau,
    static_error,
)

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop_behavioural.sp"
PERIOD = 4e-9
LEVEL = 0.6


def run(run_dir, steps):
    run_dir.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    text, count = re.subn(r"^\.csparam steps_per_cycle=\d+$", f".csparam steps_per_cycle={steps}", text, flags=re.M)
    if count != 1:
        raise SystemExit("loop_behavioural.sp has no steps_per_cycle line")
    deck = run_dir / DECK.name
    deck.write_text(text)

    result = run_dir / "loop_behavioural.txt"
    result.unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(run_dir / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise SystemExit(f"ngspice exited with {status.returncode}, see {run_dir / 'ngspice.log'}")
    return result


def figures(path):
    table = read_table(path)
    t = table["time"]
    # taps 0, 8, 16, 24 and 32 are the line's input and every second cell's output
    rises = [crossings(t, table[f"v({node})"], LEVEL, "rise") for node in ("ph0", "n2", "n4", "n6", "ph32")]
    errors = loop_errors(rises, PERIOD)
    error_static = static_error(errors)

    last = t >= t[-1] - 20 * PERIOD
    return {
        "cycles": len(errors),
        "initial_error_ps": errors[0] * 1e12,
        "locked_cycles": locked_cycles(errors, PERIOD / 128),
        "static_error_ps": error_static * 1e12,
        "first_pulse": first_pulse(t, table["v(up)"], table["v(dn)"], LEVEL),
        "settling_tau_cycles": settling_tau(errors, error_static),
        "vctrl_lock_v": float(np.mean(table["v(vctrl)"][last])),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "loop_behavioural")
    parser.add_argument("--steps", type=int, default=200, help="time steps a reference cycle")
    args = parser.parse_args()

    try:
        values = figures(run(args.run_dir, args.steps))
    except MeasureError as error:
        raise SystemExit(f"measurement failed: {error}")

    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    # the static error needs 20 locked cycles, and the arm flop must let ph32 in first
    if values["locked_cycles"] < 20 or values["first_pulse"] != "dn":
        sys.exit(1)


if __name__ == "__main__":
    main()
