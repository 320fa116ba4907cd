"""Edge, loop-error, spacing, duty, DNL, settling and power measurements on ngspice waveforms."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or edge list that cannot give the figure."""


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return array


def _pair(t, v):
    t = _vector(t, "time")
    v = _vector(v, "signal")
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} points and signal {len(v)}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def _period(period):
    period = float(period)
    if not math.isfinite(period) or period <= 0:
        raise MeasureError(f"period must be positive, got {period}")
    return period


def _edge_list(edges, count, period):
    edges = _vector(edges, "edges")
    if len(edges) != count:
        raise MeasureError(f"expected {count} edges, got {len(edges)}")
    return edges, _period(period)


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    lines = [line.split() for line in text.splitlines() if line.strip()]
    # a recorded case starts with comment lines saying where it came from
    while lines and lines[0][0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path} is empty")
    names, rows = lines[0], lines[1:]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name")
    if not rows:
        raise MeasureError(f"{path} has a header and no data")

    data = np.empty((len(rows), len(names)))
    for index, row in enumerate(rows):
        if len(row) != len(names):
            raise MeasureError(f"{path} row {index + 2} has {len(row)} fields, header has {len(names)}")
        try:
            data[index] = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path} row {index + 2}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinity")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name, source):
    """A named column of a table that read_table gave, or a MeasureError naming the file."""
    if name not in table:
        raise MeasureError(f"{source} has no column {name}")
    return table[name]


def control_levels(code, fraction, vdd):
    """VCTRL and the code bits c0 to c2 as a line bench forces them, by column name."""
    levels = {"v(vctrl)": fraction * vdd}
    levels.update({f"v(c{bit})": vdd * ((code >> bit) & 1) for bit in range(3)})
    return levels


def control_off(table, source, time, start, stop, levels, tolerance):
    """(name, level) of the first control that leaves its level between start and stop, or None.

    A window that holds no sample counts as off.
    """
    inside = (time >= start) & (time <= stop)
    for name, level in levels.items():
        values = column(table, name, source)[inside]
        if len(values) == 0 or np.max(np.abs(values - level)) > tolerance:
            return name, level
    return None


def crossings(t, v, level, edge):
    """Times where v crosses level on the given edge ("rise" or "fall"), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _pair(t, v)
    before, after = v[:-1], v[1:]
    if edge == "rise":
        hits = np.nonzero((before < level) & (after >= level))[0]
    else:
        hits = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def traced_edges(rises, bound, start=None):
    """Follow every launch edge from the first traced tap to the last.

    rises holds the rising-edge times at each traced tap, in line order. From an edge at
    one tap, the edge at the next tap is the first rising edge there after it, and it must
    come within bound. A pulse swallowed on the way would be paired with the next launch
    a period later, so bound must be shorter than a period and longer than one hop.
    Only launch edges at or after start at the first tap are followed.

    Returns (index, edges): the index of each completed launch edge among the first tap's
    edges, and its times at every traced tap, one row a launch edge.
    """
    if len(rises) < 2:
        raise MeasureError("need edges at two taps or more")
    rises = [_vector(edges, f"edges at traced tap {number}") for number, edges in enumerate(rises)]
    for number, edges in enumerate(rises):
        if np.any(np.diff(edges) <= 0):
            raise MeasureError(f"edge times at traced tap {number} must increase")
    bound = float(bound)
    if not math.isfinite(bound) or bound <= 0:
        raise MeasureError(f"bound must be positive, got {bound}")

    first = np.arange(len(rises[0]))
    if start is not None:
        first = first[rises[0] >= start]
    index, rows = [], []
    for launch in first:
        row = [rises[0][launch]]
        for edges in rises[1:]:
            later = edges[edges > row[-1]]
            if len(later) == 0 or later[0] - row[-1] > bound:
                break
            row.append(later[0])
        if len(row) == len(rises):
            index.append(launch)
            rows.append(row)
    if not rows:
        raise MeasureError("no launch edge reaches the last traced tap")

    edges = np.array(rows)
    for number in range(1, len(rises)):
        if len(np.unique(edges[:, number])) != len(edges):
            raise MeasureError(f"two launch edges trace to one edge at traced tap {number}")
    return np.array(index), edges


def line_delays(rises, bound, start=None):
    """(t0, t32 - t0) of every launch edge that reaches the last traced tap, open loop."""
    _, edges = traced_edges(rises, bound, start)
    return edges[:, 0], edges[:, -1] - edges[:, 0]


def loop_errors(rises, period, start=None):
    """e[n] = t32[n] - t0[n+1] for every traced launch edge n, in the running loop.

    Each hop between traced taps must come within half a period. Every launch edge from
    the first one followed must complete, and the last one is dropped when the record
    holds no later tap-0 edge.
    """
    period = _period(period)
    index, edges = traced_edges(rises, period / 2, start)
    t0 = _vector(rises[0], "tap-0 edges")
    first = 0 if start is None else int(np.searchsorted(t0, start))
    if index[0] != first or np.any(np.diff(index) != 1):
        lost = sorted(set(range(first, index[-1] + 1)) - set(index.tolist()))
        raise MeasureError(f"launch edges {lost} died in the running line")
    keep = index + 1 < len(t0)
    if not np.any(keep):
        raise MeasureError("no tap-0 edge after the last traced launch edge")

    errors = edges[keep, -1] - t0[index[keep] + 1]
    worst = np.max(np.abs(errors))
    if worst >= period / 2:
        raise MeasureError(f"loop error {worst:.4g} s is half a period or more")
    return errors


def locked_cycles(e, tol):
    """Number of trailing errors with |e| <= tol."""
    e = _vector(e, "errors")
    outside = np.nonzero(np.abs(e) > tol)[0]
    return int(len(e) if len(outside) == 0 else len(e) - 1 - outside[-1])


def static_error(e, count=20):
    """Mean of the last count errors."""
    e = _vector(e, "errors")
    if count < 1 or len(e) < count:
        raise MeasureError(f"need {count} errors, have {len(e)}")
    return float(np.mean(e[-count:]))


def error_slope(e, count=20):
    """Least-squares slope of the last count errors, in seconds a cycle."""
    e = _vector(e, "errors")
    if count < 3 or len(e) < count:
        raise MeasureError(f"need {max(count, 3)} errors for a slope, have {len(e)}")
    return float(np.polyfit(np.arange(count, dtype=float), e[-count:], 1)[0])


def first_pulse(t, up, dn, level):
    """"up" or "dn", whichever first rises through level."""
    t, up = _pair(t, up)
    _, dn = _pair(t, dn)
    up_edges = crossings(t, up, level, "rise")
    dn_edges = crossings(t, dn, level, "rise")
    if len(up_edges) == 0 and len(dn_edges) == 0:
        raise MeasureError("neither up nor dn rises through the level")
    if len(dn_edges) == 0:
        return "up"
    if len(up_edges) == 0:
        return "dn"
    if up_edges[0] == dn_edges[0]:
        raise MeasureError("up and dn rise together")
    return "up" if up_edges[0] < dn_edges[0] else "dn"


def spacing_errors(edges, period):
    """t(k+1) - t(k) - period/32 for the 33 tap edges t(0)..t(32) of one launch edge."""
    edges, period = _edge_list(edges, 33, period)
    return np.diff(edges) - period / 32


def duty_pct(t, v, level, period):
    """High time of the last complete rise-to-rise cycle over the period, in percent.

    The cycle must last the period within 10 %, so that a missing or extra edge fails.
    """
    t, v = _pair(t, v)
    period = _period(period)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) < 2:
        raise MeasureError("no complete cycle")

    start, stop = rises[-2], rises[-1]
    inside = falls[(falls > start) & (falls < stop)]
    if len(inside) != 1:
        raise MeasureError(f"last cycle has {len(inside)} falling edges")
    if abs(stop - start - period) > 0.1 * period:
        raise MeasureError(f"last cycle lasts {stop - start:.4g} s against a period of {period:.4g} s")
    return float(100 * (inside[0] - start) / period)


def dnl(edges, period):
    """t(p+1) - t(p) - period/64 for the 64 phase-generator edges, with t(64) = t(0) + period."""
    edges, period = _edge_list(edges, 64, period)
    return np.diff(np.append(edges, edges[0] + period)) - period / 64


def nonmonotonic_steps(edges, period):
    """Count of the 64 steps, wrapping as in dnl, that do not move forward."""
    edges, period = _edge_list(edges, 64, period)
    return int(np.count_nonzero(np.diff(np.append(edges, edges[0] + period)) <= 0))


def settling_tau(e, e_s):
    """Time constant in cycles of the decay of e[n] towards e_s.

    The step is the largest |e[n] - e_s|, which is e[0] unless the loop first runs away
    from e_s (a lagging bias does that for a cycle or two). The fit takes ln|e[n] - e_s|
    from the first sample after the step at or below 80 % of it up to the last one before
    it first falls under 10 %.
    """
    e = _vector(e, "errors")
    if len(e) == 0:
        raise MeasureError("no errors")
    distance = np.abs(e - float(e_s))
    peak = int(np.argmax(distance))
    start = distance[peak]
    if start == 0:
        raise MeasureError("e[0] already equals e_s")

    after = np.arange(len(e)) >= peak
    below_high = np.nonzero(after & (distance <= 0.8 * start))[0]
    below_low = np.nonzero(after & (distance < 0.1 * start))[0]
    first = below_high[0] if len(below_high) else len(e)
    last = below_low[0] if len(below_low) else len(e)
    cycles = np.arange(first, last)
    if len(cycles) < 3:
        raise MeasureError(f"{len(cycles)} samples between 80 % and 10 % of the step, need 3")

    slope = np.polyfit(cycles, np.log(distance[cycles]), 1)[0]
    if slope >= 0:
        raise MeasureError("error does not decay")
    return float(-1 / slope)


def decay_fit(e, skip=1):
    """(e_s, amplitude, ratio) of e[n] = e_s + amplitude * ratio**n fitted to e[skip:].

    For each ratio the fit is linear in e_s and the amplitude, so the ratio alone is searched.
    A run that stops before it settles still gives its own static error this way.
    """
    e = _vector(e, "errors")
    n = np.arange(len(e))[skip:]
    e = e[skip:]
    if len(e) < 5:
        raise MeasureError(f"{len(e)} errors are too few for a decay fit, need 5")

    def solve(ratio):
        basis = np.column_stack([np.ones_like(n, dtype=float), ratio ** n])
        coefficients, *_ = np.linalg.lstsq(basis, e, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - e) ** 2))

    ratios = np.linspace(0.02, 0.995, 400)
    costs = [solve(r)[1] for r in ratios]
    best = int(np.argmin(costs))
    low, high = ratios[max(best - 1, 0)], ratios[min(best + 1, len(ratios) - 1)]
    for _ in range(40):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        if solve(a)[1] < solve(b)[1]:
            high = b
        else:
            low = a
    ratio = 0.5 * (low + high)
    (e_s, amplitude), _ = solve(ratio)
    if ratio >= 0.99:
        raise MeasureError("errors do not decay within the run")
    return float(e_s), float(amplitude), float(ratio)


def model_error_pct(tau_model, tau_transistor):
    """100 * |tau_model / tau_transistor - 1|."""
    tau_model = float(tau_model)
    tau_transistor = float(tau_transistor)
    if not (math.isfinite(tau_model) and math.isfinite(tau_transistor)) or tau_transistor <= 0 or tau_model <= 0:
        raise MeasureError(f"time constants must be positive, got {tau_model} and {tau_transistor}")
    return 100 * abs(tau_model / tau_transistor - 1)


def mean_power(t, i, vdd, t_start, t_stop):
    """Mean of -vdd * i over [t_start, t_stop] in watts, for i the current of an ngspice voltage source."""
    t, i = _pair(t, i)
    if not t_start < t_stop:
        raise MeasureError(f"window [{t_start}, {t_stop}] is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window [{t_start}, {t_stop}] leaves the record [{t[0]}, {t[-1]}]")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    currents = np.concatenate(([np.interp(t_start, t, i)], i[inside], [np.interp(t_stop, t, i)]))
    charge = np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))
    return float(-vdd * charge / (t_stop - t_start))


def pulse_widths(t, v, level):
    """(start, width) of every complete high pulse of v through level."""
    t, v = _pair(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    pulses = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            pulses.append((float(start), float(later[0] - start)))
    return pulses


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick the worst of")
    return max(values, key=abs)


def signoff_supply():
    """The corner's supply from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    vdd = float(text)
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"SIGNOFF_VDD of {vdd} V is not a supply")
    return vdd


def post_main(name, table, figures, formats):
    """Figures of one run folder, printed as signoff reads them; 1 when they can't be made.

    formats maps each figure to its format, or is one format for every figure.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(read_table(folder / table), signoff_supply())
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for figure, value in result.items():
        spec = formats if isinstance(formats, str) else formats[figure]
        print(f"{figure} = {value:{spec}}")
    return 0
