"""Band edges of every load code and the range figures from the range bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, line_delays, read_table  # noqa: E402

CODES = range(8)
TRACED_TAPS = (0, 8, 16, 24, 32)
PRECONDITION_CYCLES = 3


def line_frequency(path, level):
    """1/(t32 - t0) of the last launch edge traced from tap 0 to tap 32.

    The deck clocks the line for three periods before it counts an edge, so the edge must be
    the fourth at tap 0 or later. Each hop between traced taps must come within one reference
    period, which is taken from the tap-0 edges.
    """
    table = read_table(path)
    time = table["time"]
    names = [f"v(ph{tap})" for tap in TRACED_TAPS]
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path.name} has no column {', '.join(missing)}")
    rises = [crossings(time, table[name], level, "rise") for name in names]
    if len(rises[0]) < PRECONDITION_CYCLES + 1:
        raise MeasureError(f"{path.name}: {len(rises[0])} tap-0 edges, the line was not clocked before the count")

    # the first edge out of rest is slow, so the period is read after it
    gaps = np.diff(rises[0][1:])
    period = float(np.median(gaps))
    if np.max(np.abs(gaps - period)) > 0.05 * period:
        raise MeasureError(f"{path.name}: tap 0 does not rise once a period")
    _, delays = line_delays(rises, period, start=rises[0][PRECONDITION_CYCLES])
    return 1.0 / delays[-1]


def overlaps(bands):
    """Overlap in percent of each code's band with the next, slower code's band."""
    return [100.0 * (bands[code + 1][1] / bands[code][0] - 1.0) for code in range(len(bands) - 1)]


def figures(folder, level):
    """(f_lo, f_hi) of every code, f_lo at the bottom of the window (longest line), f_hi at the top."""
    bands = []
    for code in CODES:
        low = line_frequency(folder / f"range_c{code}_lo.txt", level)
        high = line_frequency(folder / f"range_c{code}_hi.txt", level)
        if high <= low:
            raise MeasureError(f"code {code}: the line is not shorter at the top of the window")
        bands.append((low, high))
    return bands


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bands = figures(folder, 0.5 * float(os.environ["SIGNOFF_VDD"]))
    for code, (low, high) in enumerate(bands):
        print(f"band_lo_c{code}_mhz = {low / 1e6:.2f}")
        print(f"band_hi_c{code}_mhz = {high / 1e6:.2f}")
    print(f"f_lo_mhz = {min(low for low, _ in bands) / 1e6:.2f}")
    print(f"f_hi_mhz = {max(high for _, high in bands) / 1e6:.2f}")
    print(f"overlap_min_pct = {min(overlaps(bands)):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"range_post: {error}", file=sys.stderr)
        sys.exit(1)
