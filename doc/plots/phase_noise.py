#!/usr/bin/env python3
"""Phase noise of the worst channel tap by block, from the jitter bench's record (an estimate).

usage: python3 doc/plots/phase_noise.py RUN_FOLDER [OUTPUT.png]
"""
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FREF = 250e6
LABELS = {"refbuf": "reference buffer", "launch": "launch", "matrix": "matrix cells",
          "tapbuf": "tap buffers", "pump_bias": "pump and bias"}


def phase_noise_dbc(psd):
    """Single-sideband phase noise of a one-sided edge-time density at FREF."""
    return 10 * np.log10(np.maximum((2 * math.pi * FREF) ** 2 * np.asarray(psd) / 2, 1e-300))


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder = Path(argv[1])
    record = json.loads((folder / "jitter.json").read_text())
    output = Path(argv[2]) if len(argv) == 3 else Path(__file__).with_name(f"phase_noise_{record['corner']}.png")
    freqs = np.asarray(record["freqs"])
    figures = record["figures"]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = np.zeros_like(freqs)
    for block, psd in sorted(record["worst_tap_psd"].items()):
        psd = np.asarray(psd)
        total += psd
        rms = figures.get(f"jitter_{block}_ps", float("nan"))
        axes.semilogx(freqs, phase_noise_dbc(psd), label=f"{LABELS.get(block, block)}, {rms:.2f} ps")
    axes.semilogx(freqs, phase_noise_dbc(total), "k", linewidth=2, label=f"all, {figures['jitter_rms_ps']:.2f} ps")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Tap {figures['jitter_worst_tap']} at 250 MHz, {record['corner']} corner: "
                   "schematic, estimate", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    # the run's folder from build/ on, so the footer names no folder of one machine
    parts = folder.resolve().parts
    shown = Path(*parts[len(parts) - 1 - parts[::-1].index("build"):]) if "build" in parts else folder
    figure.text(0.01, 0.01, f"run {shown}", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
