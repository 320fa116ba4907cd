"""Reset overlap, first pulse after arming, quiet time and power from the pfd bench's waveforms."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, first_pulse, mean_power, pulse_widths, post_main  # noqa: E402

TABLE = "pfd_tran.txt"
PERIOD = 4e-9
ENABLE = 10.5e-9
DISABLE = 40.5e-9
QUIET_AFTER = DISABLE + 2e-9
POWER_START = 40e-9
POWER_CYCLES = 6

FORMATS = {
    "reset_overlap_ns": ".4f",
    "reset_overlap_spread_ps": ".2f",
    "up_cross_frac": ".3f",
    "dn_cross_frac": ".3f",
    "pump_charge_fc": ".3f",
    "first_pulse_dn": "d",
    "pulses_while_disabled": "d",
    "pfd_power_uw": ".2f",
}


def column(table, name):
    if name not in table:
        raise MeasureError(f"{TABLE} has no column {name}")
    return table[name]


def overlaps(t, up, dn, level):
    """Widths of the intervals where both up and dn are above level."""
    widths = [width for _, width in pulse_widths(t, np.minimum(up, dn), level)]
    if not widths:
        raise MeasureError("no overlap pulse")
    return np.array(widths)


def pulses(t, v, level, start, stop):
    """Pulses of v inside (start, stop), counting one already high at start."""
    edges = crossings(t, v, level, "rise")
    count = int(np.count_nonzero((edges > start) & (edges < stop)))
    if np.interp(start, t, v) > level:
        count += 1
    return count


def cross_fraction(t, v, v_bar, level, vdd):
    """Level, over vdd, where v_bar meets v around the last falling edge of v."""
    falls = crossings(t, v, level, "fall")
    if len(falls) == 0:
        raise MeasureError("output never falls")
    window = (t > falls[-1] - 0.3e-9) & (t < falls[-1] + 0.3e-9)
    index = np.argmin(np.abs(v[window] - v_bar[window]))
    return float(v[window][index] / vdd)


def figures(table, vdd):
    t = column(table, "time")
    half = 0.5 * vdd
    up1, dn1 = column(table, "v(up1)"), column(table, "v(dn1)")
    up2, dn2 = column(table, "v(up2)"), column(table, "v(dn2)")
    result = {}

    width = overlaps(t, up1, dn1, half)
    result["reset_overlap_ns"] = 1e9 * np.mean(width[-5:])
    result["reset_overlap_spread_ps"] = 1e12 * (width.max() - width.min())

    # the complements must cross the outputs near mid-swing, or both pump switches conduct at once
    result["up_cross_frac"] = cross_fraction(t, up1, column(table, "v(upb1)"), half, vdd)
    result["dn_cross_frac"] = cross_fraction(t, dn1, column(table, "v(dnb1)"), half, vdd)

    # net pump charge a cycle with in-phase inputs; the source takes in what the pump puts out
    stop = POWER_START + POWER_CYCLES * PERIOD
    if t[0] > POWER_START or t[-1] < stop:
        raise MeasureError(f"record [{t[0]:.4g}, {t[-1]:.4g}] s does not hold the pump window")
    inside = (t >= POWER_START) & (t <= stop)
    charge = np.trapezoid(column(table, "i(vctrl1)")[inside], t[inside]) / POWER_CYCLES
    result["pump_charge_fc"] = 1e15 * charge

    armed = t > ENABLE
    kind = first_pulse(t[armed], up2[armed], dn2[armed], half)
    result["first_pulse_dn"] = 1 if kind == "dn" else 0

    quiet = 0
    for v in (up1, dn1, up2, dn2):
        quiet += pulses(t, v, half, 0.0, ENABLE)
    for v in (up2, dn2):
        quiet += pulses(t, v, half, QUIET_AFTER, t[-1])
    result["pulses_while_disabled"] = quiet

    power = mean_power(t, column(table, "i(vdd1)"), vdd, POWER_START, stop)
    result["pfd_power_uw"] = 1e6 * power
    return result


def main():
    return post_main("pfd_post", TABLE, figures, FORMATS)


if __name__ == "__main__":
    sys.exit(main())
