#!/usr/bin/env python3
"""Plots the lock transient of one loop-bench run.

usage: python3 doc/plots/lock_transient.py RUN_FOLDER OUTPUT.png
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

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402

PERIOD = 4e-9


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder, output = Path(argv[1]), Path(argv[2])
    data = measure.read_table(folder / "loop.dat")
    errors = np.loadtxt(folder / "loop_errors.txt")
    if errors.size == 0:
        raise measure.MeasureError("no loop errors in " + str(folder))
    corner = (folder / "loop_errors.txt").read_text().splitlines()[0].split()[-1]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=False)
    cycles = np.arange(errors.size)
    top.plot(cycles, errors, "o-", markersize=3)
    band = PERIOD / 128 * 1e12
    top.axhspan(-band, band, color="tab:green", alpha=0.15, label="|e| <= T/128")
    top.axhline(0, color="black", linewidth=0.5)
    top.set_xlabel("reference cycle")
    top.set_ylabel("e = t32 - t0 (ps)")
    top.legend(loc="lower right")
    top.set_title(f"Closed loop on transistors, 250 MHz, corner {corner} (schematic)")

    bottom.plot(data["time"] * 1e9, data["v(vctrl)"] * 1e3)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("VCTRL (mV)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
