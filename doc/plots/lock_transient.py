#!/usr/bin/env python3
"""Draws the lock transient of one loop-bench run.

usage: python3 doc/plots/lock_transient.py RUN_FOLDER [OUTPUT.png]
"""
import os
import sys
import tempfile
from pathlib import Path

os.environ.setdefault("MPLCONFIGDIR", tempfile.mkdtemp(prefix="mpl-"))
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "benches"))
import deck  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402


def run_corner(errors_file):
    first = errors_file.read_text().splitlines()[0]
    if not first.startswith("#") or "corner" not in first:
        raise measure.MeasureError(f"{errors_file} does not name its corner")
    return first.split()[-1]


def read_errors(errors_file, columns=1):
    errors = np.loadtxt(errors_file, ndmin=2 if columns > 1 else 1)
    if errors.size == 0:
        raise measure.MeasureError(f"no loop errors in {errors_file}")
    if columns > 1 and errors.shape[1] != columns:
        raise measure.MeasureError(f"{errors_file} has {errors.shape[1]} columns, not {columns}")
    return errors


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder = Path(argv[1])
    settling_file = folder / "loop_errors.txt"
    transistor_file = folder / "transistor_errors.txt"
    corner = run_corner(settling_file)
    if run_corner(transistor_file) != corner:
        raise measure.MeasureError(f"{settling_file} and {transistor_file} name different corners")
    output = Path(argv[2]) if len(argv) == 3 else HERE / f"lock_transient_{corner}.png"
    settling = read_errors(settling_file)
    transistor = read_errors(transistor_file, 3)
    data = measure.read_table(folder / "settling.dat")

    static = measure.static_error(settling, loop.AVERAGED_CYCLES)
    fref = deck.reference_frequency()
    band = loop.LOCK_TOLERANCE / fref * 1e12
    figure, (top, middle, step, bottom) = plt.subplots(4, 1, figsize=(6, 8.4))
    top.axhspan(-band, band, color="tab:green", alpha=0.15, label="|e| <= T/128")
    top.axhline(0, color="black", linewidth=0.5)
    top.plot(np.arange(settling.size), settling, "o-", markersize=2.5, linewidth=1)
    top.set_xlabel("reference cycle after pump_en")
    top.set_ylabel("e = t32 - t0 (ps)")
    top.legend(loc="lower right", fontsize=8)
    top.set_title(f"Settling run, behavioural line, {fref / 1e6:g} MHz, {corner} corner, schematic", fontsize=9)

    middle.axhspan(-band, band, color="tab:green", alpha=0.15)
    middle.axhline(static, color="tab:blue", linestyle="--", linewidth=1,
                   label=f"settling run's static error, {static:.1f} ps")
    for column, (name, colour) in enumerate((("run a", "tab:red"), ("run b", "tab:orange"))):
        middle.plot(np.arange(len(transistor)), transistor[:, column], "o-", color=colour, markersize=3,
                    linewidth=1, label=f"transistors, {name}")
    middle.set_xlabel("reference cycle after pump_en")
    middle.set_ylabel("e = t32 - t0 (ps)")
    middle.set_ylim(-1.2 * band, 1.2 * band)
    middle.legend(loc="upper left", fontsize=7)
    middle.set_title("Transistor runs, the whole DLL started in lock at two phase errors", fontsize=9)

    step.axhline(0, color="black", linewidth=0.5)
    step.plot(np.arange(len(transistor)), transistor[:, 2], "o-", color="tab:red", markersize=3, linewidth=1,
              label="transistors, run a - run b")
    model = read_errors(folder / "model_errors.txt")
    step.plot(np.arange(model.size), model, "s--", color="tab:gray", markersize=2.5, linewidth=1,
              label="model, the same two steps")
    step.set_xlabel("reference cycle after pump_en")
    step.set_ylabel("difference (ps)")
    step.legend(loc="upper right", fontsize=7)
    step.set_title("The step: difference of the two runs, against the model's", fontsize=9)

    bottom.plot(data["time"] * 1e9, data["v(vctrl)"] * 1e3, linewidth=1)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_title("Settling run", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, measure.MeasureError) as failure:
        print(f"lock_transient: {failure}", file=sys.stderr)
        sys.exit(1)
