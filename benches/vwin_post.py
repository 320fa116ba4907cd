"""Trip points, preset levels and supply current from the vwin bench's DC sweep."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, post_main  # noqa: E402

TABLE = "vwin_dc.txt"

FORMATS = {
    "under_trip_frac": ".4f",
    "over_trip_frac": ".4f",
    "vmid_frac": ".4f",
    "vlow_frac": ".4f",
    "vwin_idd_ua": ".3f",
    "vwin_power_uw": ".2f",
}


def column(table, name):
    if name not in table:
        raise MeasureError(f"{TABLE} has no column {name}")
    return table[name]


def single_crossing(x, v, level, edge):
    points = crossings(x, v, level, edge)
    if len(points) != 1:
        raise MeasureError(f"expected one {edge} crossing, found {len(points)}")
    return float(points[0])


def figures(table, vdd):
    if not table:
        raise MeasureError(f"{TABLE} has no columns")
    sweep = table[next(iter(table))]
    inside = sweep <= vdd + 1e-9
    sweep = sweep[inside]
    if len(sweep) < 2 or np.any(np.diff(sweep) <= 0):
        raise MeasureError("the sweep must rise through at least two points up to vdd")
    half = 0.5 * vdd
    if not sweep[0] <= half <= sweep[-1]:
        raise MeasureError(f"the sweep from {sweep[0]:.4g} to {sweep[-1]:.4g} V misses mid-supply")
    result = {}

    under = single_crossing(sweep, column(table, "v(under)")[inside], half, "fall")
    over = single_crossing(sweep, column(table, "v(over)")[inside], half, "rise")
    result["under_trip_frac"] = under / vdd
    result["over_trip_frac"] = over / vdd
    result["vmid_frac"] = np.mean(column(table, "v(vmid)")[inside]) / vdd
    result["vlow_frac"] = np.mean(column(table, "v(vlow)")[inside]) / vdd

    # supply current with vctrl in the middle of the window
    current = -float(np.interp(half, sweep, column(table, "i(vdd)")[inside]))
    result["vwin_idd_ua"] = 1e6 * current
    result["vwin_power_uw"] = 1e6 * current * vdd
    return result


def main():
    return post_main("vwin_post", TABLE, figures, FORMATS)


if __name__ == "__main__":
    sys.exit(main())
