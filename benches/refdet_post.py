"""ref_ok at power-up, while clk_div runs and after it stops, from the refdet bench's waveforms."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, mean_power, post_main  # noqa: E402

TABLE = "refdet_tran.txt"
UNITS = ("1", "2")
HOLD_CYCLES = 10
POWER_CYCLES = 20

FORMATS = {
    "ref_ok_fall_ns": ".1f",
    "ref_ok_rise_ns": ".1f",
    "ref_ok_drops_while_running": "d",
    "ref_ok_low_at_start": "d",
    "hold_min_frac": ".3f",
    "refdet_power_uw": ".2f",
}


def column(table, name):
    if name not in table:
        raise MeasureError(f"{TABLE} has no column {name}")
    return table[name]


def clock_edges(t, clock, level, count, unit):
    edges = crossings(t, clock, level, "rise")
    if len(edges) < count:
        raise MeasureError(f"clk_div of unit {unit} has {len(edges)} rising edges, need {count}")
    return edges


def ref_ok_timing(t, clock, ok, level, unit):
    """(rise, fall, drops) of one unit's ref_ok against its clk_div.

    rise runs from the first clk_div edge to the first ref_ok rise, fall from the
    last clk_div edge to the first ref_ok fall after it, and drops counts the falls
    in between.
    """
    edges = clock_edges(t, clock, level, 2, unit)
    rises = crossings(t, ok, level, "rise")
    falls = crossings(t, ok, level, "fall")
    if len(rises) == 0:
        raise MeasureError(f"ref_ok of unit {unit} never rises")
    late = falls[falls > edges[-1]]
    if len(late) == 0:
        raise MeasureError(f"ref_ok of unit {unit} stays high after clk_div stops")
    drops = int(np.count_nonzero((falls > rises[0]) & (falls < edges[-1])))
    return rises[0] - edges[0], late[0] - edges[-1], drops


def figures(table, vdd):
    t = column(table, "time")
    half = 0.5 * vdd
    result = {}

    timings = [ref_ok_timing(t, column(table, f"v(clk{unit})"), column(table, f"v(ok{unit})"), half, unit)
               for unit in UNITS]
    result["ref_ok_fall_ns"] = 1e9 * max(fall for _, fall, _ in timings)
    result["ref_ok_rise_ns"] = 1e9 * max(rise for rise, _, _ in timings)
    result["ref_ok_drops_while_running"] = sum(drops for _, _, drops in timings)

    # ref_ok must stay low from power-up to the first clk_div edge, not just at the first sample
    low = 1
    for unit in UNITS:
        first = crossings(t, column(table, f"v(clk{unit})"), half, "rise")[0]
        if np.max(column(table, f"v(ok{unit})")[t <= first]) > half:
            low = 0
    result["ref_ok_low_at_start"] = low

    # lowest hold voltage of the 25 MHz unit over its last ten cycles, against the inverter trip
    edges = clock_edges(t, column(table, "v(clk1)"), half, HOLD_CYCLES + 1, "1")
    running = (t > edges[-HOLD_CYCLES - 1]) & (t < edges[-1])
    result["hold_min_frac"] = np.min(column(table, "v(x1.hold)")[running]) / vdd

    # 31.25 MHz unit over its last 20 running cycles
    edges = clock_edges(t, column(table, "v(clk2)"), half, POWER_CYCLES + 1, "2")
    power = mean_power(t, column(table, "i(vdd2)"), vdd, edges[-POWER_CYCLES - 1], edges[-1])
    result["refdet_power_uw"] = 1e6 * power
    return result


def main():
    return post_main("refdet_post", TABLE, figures, FORMATS)


if __name__ == "__main__":
    sys.exit(main())
