"""Band edges of every load code and the range figures from the range bench's waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_table  # noqa: E402

CODES = range(8)


def line_frequency(path, level):
    """1/(t32 - t0) of the second launch edge; the first one only conditions the loads."""
    table = read_table(path)
    time = table["time"]
    t0 = crossings(time, table["v(ph0)"], level, "rise")
    t32 = crossings(time, table["v(ph32)"], level, "rise")
    if len(t0) < 2 or len(t32) < 2:
        raise MeasureError(f"{path.name}: {len(t0)} tap-0 and {len(t32)} tap-32 rising edges, two of each are needed")
    line = t32[1] - t0[1]
    if line <= 0:
        raise MeasureError(f"{path.name}: tap 32's second edge comes before tap 0's")
    return 1.0 / line


def overlaps(bands):
    """Overlap in percent of each code's band with the next, slower code's band."""
    return [100.0 * (bands[code + 1][1] / bands[code][0] - 1.0) for code in range(len(bands) - 1)]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = 0.5 * float(os.environ["SIGNOFF_VDD"])

    # f_lo at the bottom of the window (longest line), f_hi at the top
    bands = []
    for code in CODES:
        low = line_frequency(run / f"range_c{code}_lo.txt", level)
        high = line_frequency(run / f"range_c{code}_hi.txt", level)
        if high <= low:
            raise MeasureError(f"code {code}: the line is not shorter at the top of the window")
        bands.append((low, high))

    for code, (low, high) in enumerate(bands):
        print(f"band_lo_c{code}_mhz = {low / 1e6:.2f}")
        print(f"band_hi_c{code}_mhz = {high / 1e6:.2f}")
    print(f"f_lo_mhz = {min(low for low, _ in bands) / 1e6:.2f}")
    print(f"f_hi_mhz = {max(high for _, high in bands) / 1e6:.2f}")
    print(f"overlap_min_pct = {min(overlaps(bands)):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"range_post: {error}", file=sys.stderr)
        sys.exit(1)
