"""Step response of the bias generator at both ends of the VCTRL window."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, post_main, worst  # noqa: E402

# step times of benches/bias.sp, each followed by a 300 ns hold
EDGES = {"low_up": 300e-9, "low_down": 600e-9, "high_up": 1300e-9, "high_down": 1600e-9}
HOLD = 300e-9
STEP = 0.03

# A level is the mean over the last 20 ns of its hold, and its drift the change from the 20 ns
# before. Settling is the time until an output stays within 2 % of its step of that level.
SETTLED = 20e-9
BAND = 0.02
STILL = 0.005

OUTPUTS = {"vcn": "v(vcn)", "vcp": "v(vcp)", "ipump": "i(vmeter)"}
TABLE = "bias.txt"


def level(t, v, stop):
    """Mean of v over the last SETTLED before stop, and its change from the SETTLED before."""
    last = (t >= stop - SETTLED) & (t < stop)
    before = (t >= stop - 2 * SETTLED) & (t < stop - SETTLED)
    if np.count_nonzero(last) < 10 or np.count_nonzero(before) < 10:
        raise MeasureError(f"too few points to read a settled level before {1e9 * stop:.0f} ns")
    value = float(np.mean(v[last]))
    return value, value - float(np.mean(v[before]))


def step_response(t, v, start, stop):
    """Overshoot in % of the step, settling time in s and drift in % of the step, for one edge.

    The level before the step is read at start and the final level at stop. The overshoot is
    the largest excursion past the final level in the step's own direction, zero if none.
    """
    initial, _ = level(t, v, start)
    final, drift = level(t, v, stop)
    step = final - initial
    if abs(step) <= 1e-12 or not np.isfinite(step):
        raise MeasureError(f"no step at {1e9 * start:.0f} ns")
    inside = (t >= start) & (t < stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"the record holds too little after {1e9 * start:.0f} ns")
    along = (v[inside] - final) / step
    overshoot = max(0.0, float(np.max(along))) * 100
    away = np.nonzero(np.abs(along) > BAND)[0]
    if len(away) == 0:
        raise MeasureError(f"the step at {1e9 * start:.0f} ns is already settled at its start")
    if away[-1] + 1 >= len(along):
        raise MeasureError(f"not within {BAND:.0%} by {1e9 * stop:.0f} ns")
    settle = float(t[inside][away[-1] + 1] - start)
    return overshoot, settle, 100 * drift / abs(step)


def figures(table, vdd):
    """Every figure of the run, in print order."""
    t = column(table, "time", TABLE)
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    last = max(EDGES.values()) + HOLD
    if t[-1] < last - 1e-12:
        raise MeasureError("the record ends early")
    vctrl = column(table, "v(vctrl)", TABLE)
    error = column(table, "v(xbias.vf)", TABLE) - vctrl
    supply = column(table, "i(vddb)", TABLE)

    result, overshoots, settles, drifts, offsets, moving = {}, [], [], [], [], []
    for edge, start in EDGES.items():
        stop = start + HOLD
        moved = level(t, vctrl, stop)[0] - level(t, vctrl, start)[0]
        if abs(abs(moved) - STEP) > 0.1 * STEP or (moved > 0) != edge.endswith("up"):
            raise MeasureError(f"VCTRL moves {1e3 * moved:.1f} mV at the {edge} edge")
        for name, vector in OUTPUTS.items():
            overshoot, settle, drift = step_response(t, column(table, vector, TABLE), start, stop)
            result[f"overshoot_{name}_{edge}_pct"] = overshoot
            result[f"settle_{name}_{edge}_ns"] = settle * 1e9
            result[f"drift_{name}_{edge}_pct"] = drift
            overshoots.append(overshoot)
            settles.append(settle * 1e9)
            drifts.append(drift)
        offset, drift = level(t, error, stop)
        result[f"vf_error_{edge}_mv"] = offset * 1e3
        result[f"vf_drift_{edge}_mv"] = drift * 1e3
        offsets.append(offset * 1e3)
        moving.append(drift * 1e3)

    for point in ("low", "high"):
        current, _ = level(t, supply, EDGES[f"{point}_up"])
        # the source's current flows out of its positive node, so the supply reads negative
        result[f"power_{point}_uw"] = -current * vdd * 1e6

    result["overshoot_pct"] = max(overshoots)
    result["vf_error_mv"] = worst(offsets)
    result["settle_ns"] = max(settles)
    result["drift_pct"] = worst(drifts)
    result["vf_drift_mv"] = worst(moving)
    if abs(result["drift_pct"]) > 100 * STILL:
        raise MeasureError(f"an output still moves by {result['drift_pct']:.2f} % of its step at the end of a hold")
    return result


def main():
    return post_main("bias_post", TABLE, figures, ".4f")


if __name__ == "__main__":
    sys.exit(main())
