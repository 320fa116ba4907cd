"""Band edges of every load code and the range figures from the range bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, control_levels, control_off, crossings, read_table, signoff_supply  # noqa: E402

TABLE = "range.txt"
POINTS = "range_points.txt"
CODES = tuple(range(8))
FRACTIONS = (0.29, 0.71)
TRACED_TAPS = (0, 8, 16, 24, 32)
PRECONDITION_EDGES = 3
LONGEST_PERIOD = 1.15
REST_GAP = 2.0
DECK_AGREEMENT = 1e-3
CONTROL_TOLERANCE = 1e-3


def read_points(path):
    """Rows (code, fraction, launch, line) in run order, one for every code at both window edges."""
    table = read_table(path)
    names = ("code", "fraction", "launch", "line")
    code, fraction, launch, line = (column(table, name, path.name) for name in names)

    rows = []
    for number, share, start, length in zip(code, fraction, launch, line):
        if number not in CODES:
            raise MeasureError(f"{path.name}: code {number} is not a load code")
        matches = [value for value in FRACTIONS if abs(share - value) < 1e-6]
        if not matches:
            raise MeasureError(f"{path.name}: VCTRL of {share} VDD is not a window edge")
        if length <= 0:
            raise MeasureError(f"{path.name}: code {int(number)} at {share} VDD has no line")
        rows.append((int(number), matches[0], float(start), float(length)))

    keys = [(number, share) for number, share, _, _ in rows]
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path.name} repeats a point")
    absent = sorted(set((number, share) for number in CODES for share in FRACTIONS) - set(keys))
    if absent:
        raise MeasureError(f"{path.name} has no point for {', '.join(f'code {n} at {s} VDD' for n, s in absent)}")
    if np.any(np.diff([start for _, _, start, _ in rows]) <= 0):
        raise MeasureError(f"{path.name}: the points are not in run order")
    return rows


def follow(rises, launch, bound):
    """Times of the launch edge at every traced tap, each the first rising edge after the one before.

    Every hop must come within bound, one reference period, because a pulse swallowed on the
    way would otherwise be paired with the next launch.
    """
    times = [launch]
    for number, edges in enumerate(rises[1:], start=1):
        later = edges[edges > times[-1]]
        if len(later) == 0 or later[0] - times[-1] > bound:
            raise MeasureError(f"the edge does not reach traced tap {TRACED_TAPS[number]} within a period")
        times.append(later[0])
    return times


def launches_since_rest(references, index, gap):
    """Reference edges before references[index] since the line last rested (a gap over REST_GAP periods)."""
    count = 0
    while index - count > 0 and references[index - count] - references[index - count - 1] <= REST_GAP * gap:
        count += 1
    return count


def check_controls(table, time, code, fraction, vdd, start, stop):
    off = control_off(table, TABLE, time, start, stop, control_levels(code, fraction, vdd), CONTROL_TOLERANCE)
    if off:
        raise MeasureError(f"{off[0]} is not at {off[1]:.4g} V while the edge runs")


def edges_since_switch_off(table, time, launches, index, vdd):
    """Tap-0 edges up to launches[index] since a load was last switched off, or None if none was."""
    before = time < launches[index]
    last = -np.inf
    for bit in range(3):
        level = column(table, f"v(c{bit})", TABLE)
        falls = crossings(time[before], level[before], vdd / 2, "fall")
        if len(falls):
            last = max(last, falls[-1])
    if last == -np.inf:
        return None
    return int(np.count_nonzero((launches > last) & (launches <= launches[index])))


def point_line(table, time, references, rises, vdd, point):
    """Line of one counted launch edge, after checking how the deck got to it.

    The period is that of the reference, from its launch edge before tap 0 to the one before,
    because the launch delay moves with the code and tap 0 carries that step.
    """
    code, fraction, launch, deck_line = point
    index = int(np.argmin(np.abs(rises[0] - launch)))
    if abs(rises[0][index] - launch) > 1e-12:
        raise MeasureError("no tap-0 edge at the launch the deck gives")
    start = rises[0][index]
    reference = int(np.searchsorted(references, start)) - 1
    if reference < 1:
        raise MeasureError("the launch edge is the first one out of rest")
    gap = references[reference] - references[reference - 1]

    times = follow(rises, start, gap)
    line = times[-1] - times[0]
    if abs(line - deck_line) > DECK_AGREEMENT * line:
        raise MeasureError(f"the line is {line:.5g} s, the deck read {deck_line:.5g} s")
    if not line <= gap <= LONGEST_PERIOD * line:
        raise MeasureError(f"the period of {gap:.4g} s is not within 1 to {LONGEST_PERIOD} lines of {line:.4g} s")
    if launches_since_rest(references, reference, gap) < PRECONDITION_EDGES:
        raise MeasureError(f"the line was clocked for fewer than {PRECONDITION_EDGES} periods from rest")
    check_controls(table, time, code, fraction, vdd, times[0], times[-1])
    after_switch_off = edges_since_switch_off(table, time, rises[0], index, vdd)
    if after_switch_off is not None and after_switch_off < 2:
        raise MeasureError("the edge is the first after a load was switched off")
    return line


def figures(folder, vdd):
    """(f_lo, f_hi) of every code, f_lo at the bottom of the window (longest line), f_hi at the top."""
    folder = Path(folder)
    points = read_points(folder / POINTS)
    table = read_table(folder / TABLE)
    time = column(table, "time", TABLE)
    references = crossings(time, column(table, "v(clk)", TABLE), vdd / 2, "fall")
    rises = [crossings(time, column(table, f"v(ph{tap})", TABLE), vdd / 2, "rise") for tap in TRACED_TAPS]

    lines = {}
    for point in points:
        code, fraction = point[:2]
        try:
            lines[(code, fraction)] = point_line(table, time, references, rises, vdd, point)
        except MeasureError as error:
            raise MeasureError(f"code {code} at {fraction} VDD: {error}") from error

    bands = []
    for code in CODES:
        low, high = 1.0 / lines[(code, min(FRACTIONS))], 1.0 / lines[(code, max(FRACTIONS))]
        if high <= low:
            raise MeasureError(f"code {code}: the line is not shorter at the top of the window")
        bands.append((low, high))
    return bands


def overlaps(bands):
    """Overlap in percent of each code's band with the next, slower code's band."""
    return [100.0 * (bands[code + 1][1] / bands[code][0] - 1.0) for code in range(len(bands) - 1)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bands = figures(folder, signoff_supply())
    for code, (low, high) in enumerate(bands):
        print(f"band_lo_c{code}_mhz = {low / 1e6:.2f}")
        print(f"band_hi_c{code}_mhz = {high / 1e6:.2f}")
    print(f"f_lo_mhz = {min(low for low, _ in bands) / 1e6:.2f}")
    print(f"f_hi_mhz = {max(high for _, high in bands) / 1e6:.2f}")
    print(f"overlap_min_pct = {min(overlaps(bands)):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"range_post: {error}", file=sys.stderr)
        sys.exit(1)
