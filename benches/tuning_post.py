"""Line delay of every load code against VCTRL, from the tuning bench's waveforms."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, control_levels, control_off, crossings, read_table, signoff_supply  # noqa: E402

TABLE = "tuning.txt"
POINTS = "tuning_points.txt"
CODES = tuple(range(8))
FRACTIONS = (0.2, 0.29, 0.4, 0.5, 0.6, 0.71, 0.8, 0.9, 1.0)
WINDOW = (0.29, 0.71)
GAIN_POINTS = (0.4, 0.6)

# slope near the bottom of the window over the slope near its top
SLOPE_BOTTOM = (0.29, 0.4)
SLOPE_TOP = (0.6, 0.71)
TRACED_TAPS = (0, 8, 16, 24, 32)
AGREEMENT = 0.01
CONTROL_TOLERANCE = 1e-3


def read_points(path):
    """Rows (code, fraction, start, ready, found) in run order, one for every code and fraction."""
    table = read_table(path)
    names = ("code", "fraction", "start", "ready", "found")
    code, fraction, start, ready, found = (column(table, name, path.name) for name in names)

    rows = []
    for values in zip(code, fraction, start, ready, found):
        number, share, begin, settled, flag = values
        if number not in CODES:
            raise MeasureError(f"{path.name}: code {number} is not a load code")
        matches = [value for value in FRACTIONS if abs(share - value) < 1e-6]
        if not matches:
            raise MeasureError(f"{path.name}: VCTRL of {share} VDD is not a sweep point")
        if flag not in (0, 1):
            raise MeasureError(f"{path.name}: found must be 0 or 1, got {flag}")
        if not begin < settled:
            raise MeasureError(f"{path.name}: code {int(number)} at {share} VDD is read before its step")
        rows.append((int(number), matches[0], float(begin), float(settled), bool(flag)))

    keys = [(number, share) for number, share, *_ in rows]
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path.name} repeats a point")
    absent = sorted(set((number, share) for number in CODES for share in FRACTIONS) - set(keys))
    if absent:
        raise MeasureError(f"{path.name} has no point for {', '.join(f'code {n} at {s} VDD' for n, s in absent)}")
    if np.any(np.diff([begin for _, _, begin, _, _ in rows]) <= 0):
        raise MeasureError(f"{path.name}: the points are not in run order")
    return rows


def launch_period(rises):
    """Reference period from the tap-0 edges, which come once a period whatever the line does.

    The launch is starved as well, so tap 0 moves by up to a tenth of a period after a large
    VCTRL step at slow. Most gaps must still be within a fifth of a period of the median.
    """
    if len(rises) < 4:
        raise MeasureError(f"{len(rises)} tap-0 edges, need 4")
    gaps = np.diff(rises)
    period = float(np.median(gaps))
    if np.mean(np.abs(gaps - period) < 0.2 * period) < 0.9:
        raise MeasureError("tap 0 does not rise once a period")
    return period


def follow(rises, launch, period, end):
    """Times of one launch edge at every traced tap, or "lost" or "cut".

    From each tap the edge is the first rising edge at the next tap, and it must come within
    one period, since a pulse swallowed on the way would be paired with the next launch a
    period later. An edge that would be due after end, when VCTRL has moved on, is cut.
    """
    times = [launch]
    for edges in rises[1:]:
        later = edges[(edges > times[-1]) & (edges < end)]
        if len(later) and later[0] - times[-1] <= period:
            times.append(later[0])
        elif times[-1] + period < end:
            return "lost"
        else:
            return "cut"
    return times


def point_delay(rises, period, ready, end):
    """Line delay after one VCTRL step, or None when its edge was lost.

    Launch edges are followed one after another from ready, as the deck does, each within a
    period of ready or of half a period after the one before. The line is the last one that
    completes, and it must agree with the one before within AGREEMENT, so that the line had
    settled.
    """
    lines = []
    reference = ready
    while True:
        launches = rises[0][(rises[0] >= reference) & (rises[0] < end)]
        if len(launches) == 0 or launches[0] - reference > period:
            if reference + period < end:
                return None
            break
        times = follow(rises, launches[0], period, end)
        if times == "lost":
            return None
        if times == "cut":
            break
        lines.append(times[-1] - times[0])
        reference = launches[0] + period / 2

    if len(lines) < 2:
        raise MeasureError(f"{len(lines)} launch edges traced, need 2")
    if abs(lines[-1] - lines[-2]) > AGREEMENT * lines[-1]:
        raise MeasureError(f"the last two lines, {lines[-2]:.4g} s and {lines[-1]:.4g} s, differ by over 1 %")
    return lines[-1]


def check_controls(table, time, code, fraction, vdd, ready, end):
    off = control_off(table, TABLE, time, ready, end, control_levels(code, fraction, vdd), CONTROL_TOLERANCE)
    if off:
        raise MeasureError(f"{off[0]} is not at {off[1]:.4g} V while code {code} at {fraction} VDD is read")


def curves(folder, vdd):
    """{(code, fraction): line delay in s, or None where the edge was lost}."""
    folder = Path(folder)
    points = read_points(folder / POINTS)
    table = read_table(folder / TABLE)
    time = column(table, "time", TABLE)
    rises = [crossings(time, column(table, f"v(ph{tap})", TABLE), vdd / 2, "rise") for tap in TRACED_TAPS]
    period = launch_period(rises[0])

    delays = {}
    for index, (code, fraction, _, ready, found) in enumerate(points):
        end = points[index + 1][2] if index + 1 < len(points) else time[-1]
        check_controls(table, time, code, fraction, vdd, ready, end)
        where = f"code {code} at {fraction} VDD"
        try:
            delay = point_delay(rises, period, ready, end)
        except MeasureError as error:
            raise MeasureError(f"{where}: {error}") from error
        if found and delay is None:
            raise MeasureError(f"{where}: the deck traced the edge, but a hop takes over a period")
        if not found and delay is not None:
            raise MeasureError(f"{where}: the deck lost the edge, but it traces")
        delays[(code, fraction)] = delay
    return delays


def gains(delays, vdd):
    """Slope of the line in s/V between GAIN_POINTS, or None where a point is missing."""
    low, high = GAIN_POINTS
    result = {}
    for code in CODES:
        if delays[(code, low)] is None or delays[(code, high)] is None:
            result[code] = None
        else:
            result[code] = (delays[(code, high)] - delays[(code, low)]) / ((high - low) * vdd)
    return result


def slope_ratios(delays):
    """Slope between SLOPE_BOTTOM over slope between SLOPE_TOP, or None where a point is missing."""
    result = {}
    for code in CODES:
        points = [delays[(code, fraction)] for fraction in SLOPE_BOTTOM + SLOPE_TOP]
        if any(point is None for point in points):
            result[code] = None
            continue
        bottom = (points[1] - points[0]) / (SLOPE_BOTTOM[1] - SLOPE_BOTTOM[0])
        top = (points[3] - points[2]) / (SLOPE_TOP[1] - SLOPE_TOP[0])
        result[code] = bottom / top if top != 0 else math.inf
    return result


def overlaps(delays):
    """Overlap in percent of each code's span over the window with the next code's span."""
    low, high = WINDOW
    result = {}
    for code in CODES[:-1]:
        longest, shortest = delays[(code, low)], delays[(code + 1, high)]
        result[code] = None if longest is None or shortest is None else 100.0 * (longest / shortest - 1.0)
    return result


def report(delays, vdd):
    lines = []
    for code in CODES:
        for fraction in FRACTIONS:
            name = f"delay_c{code}_v{round(fraction * 1000):04d}_ns"
            delay = delays[(code, fraction)]
            lines.append(f"{name} missing, the edge was lost" if delay is None else f"{name} = {delay * 1e9:.4f}")
    for code, gain in gains(delays, vdd).items():
        name = f"gain_c{code}_ns_per_v"
        lines.append(f"{name} missing" if gain is None else f"{name} = {gain * 1e9:.3f}")
    for code, ratio in slope_ratios(delays).items():
        name = f"slope_ratio_c{code}"
        lines.append(f"{name} missing" if ratio is None else f"{name} = {ratio:.3f}")
    for code, overlap in overlaps(delays).items():
        name = f"overlap_c{code}_c{code + 1}_pct"
        lines.append(f"{name} missing" if overlap is None else f"{name} = {overlap:.2f}")
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = signoff_supply()
    for line in report(curves(folder, vdd), vdd):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"tuning_post: {error}", file=sys.stderr)
        sys.exit(1)
