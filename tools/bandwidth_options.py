#!/usr/bin/env python3
"""Worst model bandwidth of loop options on characterised parameter files, for doc/failures/loop-bandwidth.rst.

usage: python3 tools/bandwidth_options.py tests/cases/model_tt.json [more parameter files]
"""
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from model_bench import bandwidth_scan  # noqa: E402


def options(params):
    """(name, parameters) of each option against the drawn loop."""
    vdd = params.vdd
    yield "as built", params
    for scale in (1.5, 2.0, 2.5):
        yield f"loop capacitor x{scale}", dataclasses.replace(params, capacitance=params.capacitance * scale)
    for bottom in (0.34, 0.38):
        yield (f"under trip {bottom:.2f} VDD, vlow {bottom + 0.06:.2f} VDD",
               dataclasses.replace(params, under=bottom * vdd, vlow=(bottom + 0.06) * vdd))
    yield "bias lag a third", dataclasses.replace(params, bias_lag=params.bias_lag / 3)


def summary(params):
    rows, unlocked = bandwidth_scan(params)
    worst = max(rows, key=lambda row: row[4])
    slowest = min(rows, key=lambda row: row[3])
    line = model.Line(params)
    code = model.choose_code(params, 250e6, line)
    v = line.lock_vctrl(code, 4e-9, params.under, params.over)
    beta_250 = model.beta(params, code, v, line) if v is not None else float("nan")
    return (f"{worst[4] / 1e6:6.1f} MHz (code {worst[1]}, {worst[0]} MHz, {worst[2] / params.vdd:.2f} VDD)  "
            f"least beta {slowest[3]:.4f}  beta at 250 MHz {beta_250:.3f}  references without lock {len(unlocked)}")


def main(paths):
    if not paths:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    for path in paths:
        params = model.load_parameters(path)
        print(f"{params.corner}: {params.source}")
        for name, option in options(params):
            print(f"  {name:34s} {summary(option)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
