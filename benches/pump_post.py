"""Pump match over the VCTRL window, its switching figures with the PFD driving it, and how its
replica and vbuf follow VCTRL."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_table, worst  # noqa: E402

WINDOW = (0.29, 0.50, 0.71)

# bias generator's input for the output sweeps: least and most reference current
REFERENCE_EDGES = ("ref29", "ref71")

PERIOD = 4e-9

# VCTRL points of the in-phase runs, in percent of VDD, each with its own reference current
CHARGE_POINTS = (29, 33, 50, 71)

# whole cycles of each in-phase run, boundaries between pulses: the charge is read in the last
# window, and its change from the window before shows the settling
CHARGE_WINDOWS = ((28e-9, 36e-9), (36e-9, 44e-9))

# switching run: ripple early and late, each ten cycles
EARLY = (32e-9, 72e-9)
LATE = (200e-9, 240e-9)

# follow run: 30 mV steps at 0.5, 0.29 and 0.71 VDD and 2 mV/ns ramps at 0.5 VDD, each followed
# by a hold
STEPS = {"up": (100e-9, 500e-9), "down": (500e-9, 900e-9),
         "up_29": (2400e-9, 2800e-9), "down_29": (2800e-9, 3200e-9),
         "down_71": (3900e-9, 4300e-9), "up_71": (4300e-9, 4700e-9)}
RAMPS = {"up": (900e-9, 950e-9, 1350e-9), "down": (1350e-9, 1400e-9, 1800e-9)}
SETTLED = 10e-9
FOLLOW_BAND = 1e-3
STILL = 0.2e-3


def column(table, name):
    for key, values in table.items():
        if key.lower() == name:
            return values
    raise MeasureError(f"no column {name}")


def sweep(table):
    names = list(table)
    if not names or "sweep" not in names[0].lower():
        raise MeasureError("the first column is not the DC sweep")
    x = table[names[0]]
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("the DC sweep does not increase")
    return x


def value_at(x, y, point):
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"{point:.4f} V lies outside the sweep")
    return float(np.interp(point, x, y))


def window_currents(tables, vdd):
    """Up and down currents at each window point, in A, positive as they act on VCTRL."""
    points = []
    for fraction in WINDOW:
        point = fraction * vdd
        # the meter's current runs into vctrl, so up current reads negative
        i_up = -value_at(sweep(tables["up"]), column(tables["up"], "i(vmeter)"), point)
        i_dn = value_at(sweep(tables["dn"]), column(tables["dn"], "i(vmeter)"), point)
        if i_up <= 0 or i_dn <= 0:
            raise MeasureError(f"pump current has the wrong sign at {point:.3f} V")
        both = -value_at(sweep(tables["both"]), column(tables["both"], "i(vmeter)"), point)
        off = -value_at(sweep(tables["off"]), column(tables["off"], "i(vmeter)"), point)
        points.append({"fraction": fraction, "up": i_up, "dn": i_dn, "both": both, "off": off})
    return points


def output_slopes(tables, vdd, step=0.02):
    """Relative change of the up and dn currents, in % per 100 mV, at both window edges.

    The slope is taken over +-step around each edge. A pump whose source or sink has left
    saturation there shows a slope several times that at mid-window.
    """
    slopes = []
    for name, sign in (("up", -1), ("dn", 1)):
        x = sweep(tables[name])
        current = sign * column(tables[name], "i(vmeter)")
        for fraction in (WINDOW[0], WINDOW[-1]):
            point = fraction * vdd
            low = value_at(x, current, point - step)
            high = value_at(x, current, point + step)
            middle = value_at(x, current, point)
            if middle <= 0:
                raise MeasureError(f"{name} current has the wrong sign at {point:.3f} V")
            slopes.append(abs(high - low) / (2 * step) / middle * 10)
    return slopes


def mismatch_pct(i_up, i_dn):
    return 100 * (i_up - i_dn) / (0.5 * (i_up + i_dn))


def pulses_both(t, up, dn, level):
    """(start, width) of every interval where up and dn are both above level."""
    both = np.minimum(up, dn)
    high = both > level
    edges = np.diff(high.astype(int))
    rises = np.nonzero(edges == 1)[0]
    falls = np.nonzero(edges == -1)[0]
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            continue
        fall = later[0]
        t_rise = np.interp(level, [both[rise], both[rise + 1]], [t[rise], t[rise + 1]])
        t_fall = np.interp(level, [both[fall + 1], both[fall]], [t[fall + 1], t[fall]])
        result.append((float(t_rise), float(t_fall - t_rise)))
    return result


def overlap(t, up, dn, level, start, stop):
    """Mean width of the up-and-dn overlaps that start inside [start, stop]."""
    widths = [width for begin, width in pulses_both(t, up, dn, level) if start <= begin < stop]
    if not widths:
        raise MeasureError("no overlap of up and dn in the measured cycles")
    return float(np.mean(widths))


def charge_per_cycle(t, current, start, stop):
    """Net charge into VCTRL a cycle over [start, stop], from the holding source's current."""
    cycles = (stop - start) / PERIOD
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError("the charge window is not a whole number of cycles")
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the charge window leaves the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    # the holding source's current runs into vctrl, so charge the pump adds reads negative
    return float(-np.trapezoid(values, times) / round(cycles))


def peak_to_peak(t, v, start, stop):
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the ripple window leaves the record")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points in the ripple window")
    return float(np.ptp(v[inside]))


def edge_figures(tables, vdd, tag):
    """Window figures with the reference at one edge; prints them and returns the judged ones."""
    points = window_currents(tables, vdd)
    for point in points:
        label = f"{round(100 * point['fraction'])}_{tag}"
        print(f"up_ua_{label} = {1e6 * point['up']:.3f}")
        print(f"dn_ua_{label} = {1e6 * point['dn']:.3f}")
        print(f"mismatch_pct_{label} = {mismatch_pct(point['up'], point['dn']):.3f}")
        print(f"both_na_{label} = {1e9 * point['both']:.2f}")
        print(f"off_na_{label} = {1e9 * point['off']:.3f}")
    middle = 0.5 * (points[1]["up"] + points[1]["dn"])
    for point in (points[0], points[2]):
        edge = 0.5 * (point["up"] + point["dn"])
        print(f"droop_pct_{round(100 * point['fraction'])}_{tag} = {100 * (edge / middle - 1):.3f}")
    currents = [point[side] for point in points for side in ("up", "dn")]
    return {
        "mismatch": worst(mismatch_pct(point["up"], point["dn"]) for point in points),
        "slope": max(output_slopes(tables, vdd)),
        "low": min(currents),
        "high": max(currents),
    }


def point_current(run, vdd, percent):
    """Mean of up and dn at percent of VDD with the reference at the same level, in A."""
    tag = f"ref{percent}"
    up = read_table(run / f"pump_dc_up_{tag}.txt")
    dn = read_table(run / f"pump_dc_dn_{tag}.txt")
    point = percent / 100 * vdd
    i_up = -value_at(sweep(up), column(up, "i(vmeter)"), point)
    i_dn = value_at(sweep(dn), column(dn, "i(vmeter)"), point)
    if i_up <= 0 or i_dn <= 0:
        raise MeasureError(f"pump current has the wrong sign at {point:.3f} V")
    return 0.5 * (i_up + i_dn)


def window_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if start < t[0] or stop > t[-1] or np.count_nonzero(inside) < 10:
        raise MeasureError("the averaging window leaves the record")
    return float(np.mean(v[inside]))


def charge_point(run, vdd, percent):
    """In-phase figures at one VCTRL point, read in the last window: charge a cycle and its change
    from the window before, the charge over the point's own current, overlap and vbuf - VCTRL."""
    current = point_current(run, vdd, percent)
    tran = read_table(run / f"pump_tran_{percent}.txt")
    t = column(tran, "time")
    pumped = column(tran, "i(vcharge)")
    earlier, last = CHARGE_WINDOWS
    charge = charge_per_cycle(t, pumped, *last)
    change = charge - charge_per_cycle(t, pumped, *earlier)
    width = overlap(t, column(tran, "v(up)"), column(tran, "v(dn)"), 0.5 * vdd, *last)
    offset = window_mean(t, column(tran, "v(xsw.vbuf)") - column(tran, "v(vctrl)"), *last)
    print(f"icp_ua_{percent} = {1e6 * current:.3f}")
    print(f"charge_fc_{percent} = {1e15 * charge:.4f}")
    print(f"charge_change_fc_{percent} = {1e15 * change:.4f}")
    print(f"charge_error_ps_{percent} = {1e12 * charge / current:.3f}")
    print(f"overlap_ns_{percent} = {1e9 * width:.4f}")
    print(f"vbuf_offset_mv_{percent} = {1e3 * offset:.3f}")
    return {"error": charge / current, "offset": offset, "overlap": width}


def match(run, vdd):
    edges = {}
    for tag in REFERENCE_EDGES:
        tables = {name: read_table(run / f"pump_dc_{name}_{tag}.txt") for name in ("up", "dn", "both", "off")}
        edges[tag] = edge_figures(tables, vdd, tag)
    print(f"icp_min_ua = {1e6 * min(edge['low'] for edge in edges.values()):.3f}")
    print(f"icp_max_ua = {1e6 * max(edge['high'] for edge in edges.values()):.3f}")
    print(f"slope_pct = {max(edge['slope'] for edge in edges.values()):.3f}")
    worst_mismatch = worst(edge["mismatch"] for edge in edges.values())
    print(f"mismatch_pct = {worst_mismatch:.3f}")

    points = [charge_point(run, vdd, percent) for percent in CHARGE_POINTS]
    width = points[CHARGE_POINTS.index(50)]["overlap"]
    print(f"overlap_ns = {1e9 * width:.4f}")
    print(f"static_error_est_ps = {1e12 * width * worst_mismatch / 100:.3f}")
    print(f"charge_error_ps = {1e12 * worst(point['error'] for point in points):.3f}")
    print(f"vbuf_offset_mv = {1e3 * worst(point['offset'] for point in points):.3f}")


def switching(run, vdd):
    tran = read_table(run / "pump_switching.txt")
    t = column(tran, "time")
    for node in ("vbuf", "vrep"):
        v = column(tran, f"v(xsw.{node})")
        early = peak_to_peak(t, v, *EARLY)
        late = peak_to_peak(t, v, *LATE)
        if early <= 0:
            raise MeasureError(f"{node} does not move in the early window")
        print(f"{node}_ripple_mv = {1e3 * late:.3f}")
        print(f"{node}_early_mv = {1e3 * early:.3f}")
        print(f"{node}_growth = {late / early:.3f}")
    width = overlap(t, column(tran, "v(up)"), column(tran, "v(dn)"), 0.5 * vdd, *LATE)
    print(f"overlap_ns = {1e9 * width:.4f}")
    print(f"charge_fc = {1e15 * charge_per_cycle(t, column(tran, 'i(vcharge)'), *LATE):.4f}")


def settled(t, error, stop):
    """Mean of error over the last SETTLED before stop, and its change from the SETTLED before."""
    last = (t >= stop - SETTLED) & (t < stop)
    before = (t >= stop - 2 * SETTLED) & (t < stop - SETTLED)
    if np.count_nonzero(last) < 10 or np.count_nonzero(before) < 10:
        raise MeasureError("too few points to read a settled level")
    level = float(np.mean(error[last]))
    return level, level - float(np.mean(error[before]))


def follow_time(t, error, start, stop):
    """Time after start at which error last leaves its settled level +- FOLLOW_BAND."""
    level, drift = settled(t, error, stop)
    if abs(drift) > STILL:
        raise MeasureError(f"still moving at {1e9 * stop:.0f} ns")
    inside = (t >= start) & (t < stop)
    away = np.nonzero(np.abs(error[inside] - level) > FOLLOW_BAND)[0]
    if len(away) == 0:
        raise MeasureError(f"no step seen at {1e9 * start:.0f} ns")
    last = away[-1]
    if last + 1 >= np.count_nonzero(inside):
        raise MeasureError(f"not back within the band by {1e9 * stop:.0f} ns")
    return float(t[inside][last + 1] - start), level, drift


def ramp_lag(t, error, start, stop):
    """Worst departure of error from its settled level before the ramp, with its sign."""
    level, drift = settled(t, error, start)
    if abs(drift) > STILL:
        raise MeasureError(f"still moving at {1e9 * start:.0f} ns")
    inside = (t >= start) & (t <= stop)
    return worst(error[inside] - level)


def follow(run):
    tran = read_table(run / "pump_follow.txt")
    t = column(tran, "time")
    vctrl = column(tran, "v(vctrl)")
    if t[-1] < max(stop for _, stop in STEPS.values()):
        raise MeasureError("the follow record ends early")
    times, lags = [], {}
    for node in ("vrep", "vbuf"):
        error = column(tran, f"v(xcp.{node})") - vctrl
        steps = []
        for name, (start, stop) in STEPS.items():
            time, level, drift = follow_time(t, error, start, stop)
            steps.append(time)
            print(f"{node}_follow_{name}_ns = {1e9 * time:.2f}")
            print(f"{node}_offset_{name}_mv = {1e3 * level:.3f}")
            print(f"{node}_drift_{name}_mv = {1e3 * drift:.4f}")
        print(f"{node}_step_ns = {1e9 * max(steps):.2f}")
        times += steps
        lags[node] = []
        for name, (start, stop, hold) in RAMPS.items():
            lag = ramp_lag(t, error, start, stop)
            lags[node].append(lag)
            print(f"{node}_lag_{name}_mv = {1e3 * lag:.3f}")
            time, _, drift = follow_time(t, error, stop, hold)
            times.append(time)
            print(f"{node}_ramp_follow_{name}_ns = {1e9 * time:.2f}")
            print(f"{node}_drift_ramp_{name}_mv = {1e3 * drift:.4f}")
    print(f"follow_ns = {1e9 * max(times):.2f}")
    print(f"vrep_lag_mv = {1e3 * worst(lags['vrep']):.3f}")
    print(f"vbuf_lag_mv = {1e3 * worst(lags['vbuf']):.3f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("match", "switching", "follow"):
        raise MeasureError("usage: pump_post.py match|switching|follow")
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    if argv[1] == "follow":
        follow(run)
        return
    vdd = float(os.environ["SIGNOFF_VDD"])
    if argv[1] == "match":
        match(run, vdd)
    else:
        switching(run, vdd)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"pump_post: {error}", file=sys.stderr)
        sys.exit(1)
