"""Trip points, preset levels and supply current from the vwin bench's DC sweep."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_table  # noqa: E402


def single_crossing(x, v, level, edge):
    points = crossings(x, v, level, edge)
    if len(points) != 1:
        raise MeasureError(f"expected one {edge} crossing, found {len(points)}")
    return float(points[0])


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(run / "vwin_dc.txt")
    sweep = table[next(iter(table))]
    inside = sweep <= vdd + 1e-9
    sweep = sweep[inside]
    half = 0.5 * vdd

    under = single_crossing(sweep, table["v(under)"][inside], half, "fall")
    over = single_crossing(sweep, table["v(over)"][inside], half, "rise")
    print(f"under_trip_frac = {under / vdd:.4f}")
    print(f"over_trip_frac = {over / vdd:.4f}")
    print(f"vmid_frac = {np.mean(table['v(vmid)'][inside]) / vdd:.4f}")
    print(f"vlow_frac = {np.mean(table['v(vlow)'][inside]) / vdd:.4f}")

    # supply current with vctrl in the middle of the window
    current = -float(np.interp(half, sweep, table["i(vdd)"][inside]))
    print(f"vwin_idd_ua = {1e6 * current:.3f}")
    print(f"vwin_power_uw = {1e6 * current * vdd:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"vwin_post: {error}", file=sys.stderr)
        sys.exit(1)
