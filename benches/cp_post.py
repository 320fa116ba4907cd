"""Pump currents, up/down mismatch and preset levels from the cp bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_table  # noqa: E402

WINDOW = (0.29, 0.50, 0.71)
PHASES = {"vdd": (0, 150e-9), "vmid": (150e-9, 350e-9), "vlow": (350e-9, 550e-9), "vdd_again": (550e-9, 750e-9)}
RELEASE = 750e-9


def column(table, name):
    for key, values in table.items():
        if key.lower() == name:
            return values
    raise MeasureError(f"no column {name}")


def value_at(x, y, point):
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"{point} lies outside the sweep")
    return float(np.interp(point, x, y))


def settle_time(t, v, start, stop, band):
    """Time after start at which v last leaves final +- band, final being v at stop."""
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    final = v[-1]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    settle = float(t[outside[-1] + 1] - start)
    # the last point is always inside its own band, so a level that is still moving
    # shows as one that settles only in the last fifth of its phase
    if settle > 0.8 * (stop - start):
        raise MeasureError("preset level still moving at the end of its phase")
    return settle


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    dc = read_table(run / "cp_dc.txt")
    sweep = dc[next(iter(dc))]
    up_only = -column(dc, "i(vm1)")
    dn_only = column(dc, "i(vm2)")
    both = -column(dc, "i(vm3)")
    neither = -column(dc, "i(vm4)")

    worst = 0.0
    for fraction in WINDOW:
        point = fraction * vdd
        i_up = value_at(sweep, up_only, point)
        i_dn = value_at(sweep, dn_only, point)
        if i_up <= 0 or i_dn <= 0:
            raise MeasureError(f"pump current has the wrong sign at {point:.3f} V")
        mismatch = 100 * (i_up - i_dn) / (0.5 * (i_up + i_dn))
        label = round(100 * fraction)
        print(f"cp_up_ua_{label} = {1e6 * i_up:.3f}")
        print(f"cp_dn_ua_{label} = {1e6 * i_dn:.3f}")
        print(f"cp_mismatch_pct_{label} = {mismatch:.3f}")
        print(f"cp_both_na_{label} = {1e9 * value_at(sweep, both, point):.2f}")
        print(f"cp_off_na_{label} = {1e9 * value_at(sweep, neither, point):.3f}")
        worst = max(worst, abs(mismatch))
    print(f"cp_mismatch_pct = {worst:.3f}")
    supply = -value_at(sweep, column(dc, "i(vdd4)"), 0.5 * vdd)
    print(f"cp_power_uw = {1e6 * supply * vdd:.2f}")
    print(f"vmid_frac = {np.mean(column(dc, 'v(vmid)')) / vdd:.4f}")
    print(f"vlow_frac = {np.mean(column(dc, 'v(vlow)')) / vdd:.4f}")

    tran = read_table(run / "cp_tran.txt")
    t = column(tran, "time")
    for node, suffix in (("v(vctrl5)", ""), ("v(vctrl6)", "_2p4")):
        v = column(tran, node)
        settle = 0.0
        for name, (start, stop) in PHASES.items():
            level = value_at(t, v, stop - 1e-9)
            if name != "vdd_again":
                print(f"preset_{name}_frac{suffix} = {level / vdd:.4f}")
            if start > 0:
                settle = max(settle, settle_time(t, v, start, stop - 1e-9, 0.01 * vdd))
        print(f"preset_settle{suffix}_ns = {1e9 * settle:.1f}")

    v = column(tran, "v(vctrl5)")
    held = value_at(t, v, RELEASE - 1e-9)
    after = value_at(t, v, RELEASE + 20e-9)
    print(f"preset_release_step_mv = {1e3 * (after - held):.2f}")
    print(f"preset_drift_mv_us = {1e3 * (v[-1] - after) / (t[-1] - RELEASE - 20e-9) * 1e-6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"cp_post: {error}", file=sys.stderr)
        sys.exit(1)
