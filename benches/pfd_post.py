"""Reset overlap, first pulse after arming, quiet time and power from the pfd bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, first_pulse, mean_power, read_table  # noqa: E402

PERIOD = 4e-9
ENABLE = 10.5e-9
DISABLE = 40.5e-9
QUIET_AFTER = DISABLE + 2e-9
POWER_START = 40e-9


def overlaps(t, up, dn, level):
    """Widths of the intervals where both up and dn are above level."""
    both = np.minimum(up, dn)
    rises = crossings(t, both, level, "rise")
    falls = crossings(t, both, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no overlap pulse")
    return np.array(widths)


def pulses(t, v, level, start, stop):
    edges = crossings(t, v, level, "rise")
    return int(np.count_nonzero((edges > start) & (edges < stop)))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(run / "pfd_tran.txt")
    t = table["time"]
    half = 0.5 * vdd

    width = overlaps(t, table["v(up1)"], table["v(dn1)"], half)
    print(f"reset_overlap_ns = {1e9 * np.mean(width[-5:]):.4f}")
    print(f"reset_overlap_spread_ps = {1e12 * (width.max() - width.min()):.2f}")

    # upb must cross up near mid-swing: report the crossing level on the falling edge of up
    up, upb = table["v(up1)"], table["v(upb1)"]
    fall = crossings(t, up, half, "fall")[-1]
    window = (t > fall - 0.3e-9) & (t < fall + 0.3e-9)
    index = np.argmin(np.abs(up[window] - upb[window]))
    print(f"up_cross_frac = {up[window][index] / vdd:.3f}")
    dn, dnb = table["v(dn1)"], table["v(dnb1)"]
    fall = crossings(t, dn, half, "fall")[-1]
    window = (t > fall - 0.3e-9) & (t < fall + 0.3e-9)
    index = np.argmin(np.abs(dn[window] - dnb[window]))
    print(f"dn_cross_frac = {dn[window][index] / vdd:.3f}")

    # net pump charge a cycle with in-phase inputs; the source takes in what the pump puts out
    start = POWER_START
    stop = start + 6 * PERIOD
    inside = (t >= start) & (t <= stop)
    charge = np.trapezoid(table["i(vctrl1)"][inside], t[inside]) / 6
    print(f"pump_charge_fc = {1e15 * charge:.3f}")

    armed = t > ENABLE
    kind = first_pulse(t[armed], table["v(up2)"][armed], table["v(dn2)"][armed], half)
    print(f"first_pulse_dn = {1 if kind == 'dn' else 0}")

    quiet = 0
    for name in ("v(up1)", "v(dn1)", "v(up2)", "v(dn2)"):
        quiet += pulses(t, table[name], half, 0.0, ENABLE)
    for name in ("v(up2)", "v(dn2)"):
        quiet += pulses(t, table[name], half, QUIET_AFTER, t[-1])
    print(f"pulses_while_disabled = {quiet}")

    power = mean_power(t, table["i(vdd1)"], vdd, POWER_START, POWER_START + 6 * PERIOD)
    print(f"pfd_power_uw = {1e6 * power:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"pfd_post: {error}", file=sys.stderr)
        sys.exit(1)
