"""Tap spacing and duty cycle from the matrix bench's settled run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, duty_pct, read_table, spacing_errors, traced_edges  # noqa: E402

TAPS = 33
TABLE = "matrix.txt"
NODES = {"iclk0": "v(xmatrix.iclk0)", "iclk1": "v(xmatrix.iclk1)", "iclk2": "v(xmatrix.iclk2)",
         "iclk3": "v(xmatrix.iclk3)", "n0_1": "v(xmatrix.n0_1)"}

# The deck's search ends with the line within 10 ps of T, and only that much is scaled away.
MAX_LINE_ERROR = 10e-12


def column(table, name):
    if name not in table:
        raise MeasureError(f"{TABLE} has no column {name}")
    return table[name]


def supply(table):
    vdd = column(table, "v(vdd)")
    if np.ptp(vdd) > 1e-3:
        raise MeasureError(f"vdd moves by {np.ptp(vdd):.3g} V during the run")
    level = float(np.mean(vdd))
    if not 0.5 < level < 2.0:
        raise MeasureError(f"vdd of {level:.3g} V is not a supply")
    return level


def reference_period(t, ref, level, fref_mhz=None):
    """Period of the reference from its rising edges, checked against fref_mhz when given."""
    rises = crossings(t, ref, level, "rise")
    if len(rises) < 4:
        raise MeasureError(f"{len(rises)} reference edges, need 4")
    intervals = np.diff(rises)
    period = float(np.median(intervals))
    if np.max(np.abs(intervals - period)) > 1e-3 * period:
        raise MeasureError("the reference period is not steady")
    if fref_mhz is not None and abs(1e-6 / period / fref_mhz - 1) > 1e-3:
        raise MeasureError(f"reference runs at {1e-6 / period:.4g} MHz, not {fref_mhz} MHz")
    return period


def last_launch_edge(t, taps, level, period):
    """Rising edges t(0)..t(32) of the last launch edge that reached tap 32, followed tap by tap."""
    rises = [crossings(t, v, level, "rise") for v in taps]
    index, edges = traced_edges(rises, period / 4)

    # A launch edge lost once the line is running is a broken tap, not a first pulse. Only
    # an edge still on its way when the record ends may be missing at the far taps.
    line = float(np.median(edges[:, -1] - edges[:, 0]))
    for launch in range(index[0], len(rises[0])):
        if launch not in index and rises[0][launch] + line + period / 32 < t[-1]:
            raise MeasureError(f"launch edge {launch} at tap 0 never reaches tap 32")
    return edges[-1]


def scaled_to_period(edges, period):
    """Edges with the line stretched to exactly one period about t(0)."""
    line = edges[-1] - edges[0]
    if abs(line - period) > MAX_LINE_ERROR:
        raise MeasureError(f"line of {line:.5g} s is more than 10 ps from the period {period:.5g} s")
    return edges[0] + (edges - edges[0]) * period / line


def mean_over(t, v):
    """Time average of a sampled signal, by the trapezoid rule."""
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (t[-1] - t[0]))


def figures(table, fref_mhz=None):
    t = column(table, "time")
    vdd = supply(table)
    level = vdd / 2
    period = reference_period(t, column(table, "v(ref_in)"), level, fref_mhz)
    taps = [column(table, f"v(ph{k})") for k in range(TAPS)]

    edges = last_launch_edge(t, taps, level, period)
    current = column(table, "i(vdd)")
    window = t >= t[-1] - period
    if t[-1] - t[0] < 2 * period or np.count_nonzero(window) < 10:
        raise MeasureError("the record is too short for the supply power")
    spacing = spacing_errors(scaled_to_period(edges, period), period)
    return {
        "supply_mw": float(-vdd * mean_over(t[window], current[window]) * 1e3),
        "spacing": spacing,
        "spacing_rms": float(np.sqrt(np.mean(np.square(spacing)))),
        "duty": [duty_pct(t, v, level, period) for v in taps[:-1]],
        "node_duty": {name: duty_pct(t, column(table, vector), level, period) for name, vector in NODES.items()},
        "line_error": edges[-1] - edges[0] - period,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fref = os.environ.get("SIGNOFF_FREF_MHZ")
    try:
        result = figures(read_table(folder / TABLE), float(fref) if fref else None)
    except (MeasureError, ValueError) as error:
        print(f"matrix_post: {error}", file=sys.stderr)
        return 1

    for value in result["spacing"]:
        print(f"spacing_err_ps = {value * 1e12:.2f}")
    print(f"spacing_worst_ps = {np.max(np.abs(result['spacing'])) * 1e12:.2f}")
    # Each sample is its own run, so the pooled sigma over the samples is taken from these.
    print(f"spacing_rms_ps = {result['spacing_rms'] * 1e12:.2f}")
    print(f"line_error_ps = {result['line_error'] * 1e12:.2f}")
    print(f"supply_mw = {result['supply_mw']:.3f}")
    for value in result["duty"]:
        print(f"duty_pct = {value:.2f}")
    for name, value in result["node_duty"].items():
        print(f"duty_{name}_pct = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
