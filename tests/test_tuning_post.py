# tuning bench post script

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import tuning_post

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "tuning_post.py"
NS = 1e-9
PS = 1e-12
VDD = 1.2
PERIOD = 20 * NS
RAMP = 40 * PS
TAPS = (0, 8, 16, 24, 32)
FRACTIONS = tuning_post.FRACTIONS


def known_line(code, fraction):
    """Longer for every code up and shorter as VCTRL rises, as the real line."""
    return (1.0 + 0.4 * code) * (2.2 - 1.5 * fraction) * NS


def sweep():
    """Points in the deck's order: VCTRL down for even codes, up for odd ones."""
    order = []
    for code in range(8):
        shares = sorted(FRACTIONS, reverse=code % 2 == 0)
        order += [(code, share) for share in shares]
    return order


def width(tap):
    """Pulses widen by 10 ps a tap, so a line read from falling edges is 320 ps long."""
    return PERIOD / 2 + tap * 10 * PS


def square(t, rises, width):
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / RAMP + 0.5, 0, 1) - np.clip((t - rise - width) / RAMP + 0.5, 0, 1)
    return VDD * v


def write_run(folder, line=known_line, lost=(), swallowed=None, settle=None, found=None, vctrl_error=0.0,
              drop_column=None, order=None):
    """A tuning run of three launches a point, the first one a settling edge before ready.

    lost points lose every pulse between taps 8 and 16. swallowed = (code, fraction) loses the
    pulse of that point's first read launch there, while the deck still reports it found.
    settle scales the first read edge of every point by that factor.
    """
    order = sweep() if order is None else order
    launches, starts, readies = [], [], []
    for index, point in enumerate(order):
        first = 1 * NS + 3 * index * PERIOD
        starts.append(first - 0.3 * PERIOD)
        readies.append(first + 0.5 * PERIOD)
        for number in range(3):
            launches.append((first + number * PERIOD, index, number))

    edges = {tap: [] for tap in TAPS}
    for launch, index, number in launches:
        point = order[index]
        delay = line(*point) * (settle if settle is not None and number == 1 else 1.0)
        for tap in TAPS:
            gone = tap >= 16 and (point in lost or (point == swallowed and number == 1))
            if not gone:
                edges[tap].append(launch + delay * tap / 32)

    marks = sorted(time for tap, times in edges.items() for rise in times
                   for time in (rise - RAMP, rise + RAMP, rise + width(tap) - RAMP, rise + width(tap) + RAMP))
    end = launches[-1][0] + PERIOD
    t = np.unique(np.concatenate([[0.0, end], np.array(marks), np.array(starts), np.array(starts) + PS]))
    t = t[(t >= 0) & (t <= end)]

    columns = {"time": t}
    # VCTRL and the code move just after a point's start, as after the deck's alter
    index = np.searchsorted(starts, t, side="left") - 1
    index = np.clip(index, 0, len(order) - 1)
    codes = np.array([order[i][0] for i in index])
    columns["v(vctrl)"] = np.array([order[i][1] for i in index]) * VDD + vctrl_error
    for bit in range(3):
        columns[f"v(c{bit})"] = VDD * ((codes >> bit) & 1)
    for tap in TAPS:
        columns[f"v(ph{tap})"] = square(t, edges[tap], width(tap))
    if drop_column:
        del columns[drop_column]

    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / tuning_post.TABLE).write_text("\n".join(text) + "\n")

    found = {} if found is None else found
    text = ["code fraction start ready found"]
    for point, start, ready in zip(order, starts, readies):
        flag = found.get(point, 0 if point in lost else 1)
        text.append(f"{point[0]} {point[1]} {start:.12e} {ready:.12e} {flag}")
    (folder / tuning_post.POINTS).write_text("\n".join(text) + "\n")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    figures, missing = {}, []
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            missing.append(line.split()[0])
    return result, figures, missing


def test_known_curves(tmp_path):
    write_run(tmp_path)
    result, figures, missing = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert missing == []
    assert len([name for name in figures if name.startswith("delay_")]) == 72
    assert figures["delay_c3_v0600_ns"] == pytest.approx(known_line(3, 0.6) / NS, abs=1e-3)
    assert figures["delay_c0_v1000_ns"] == pytest.approx(0.7, abs=1e-3)
    assert figures["delay_c7_v0200_ns"] == pytest.approx(3.8 * 1.9, abs=1e-3)

    # the line shortens as VCTRL rises: 1.5 ns per unit of VDD times (1 + 0.4 code)
    assert figures["gain_c3_ns_per_v"] == pytest.approx(-2.2 * 1.5 / VDD, abs=1e-3)
    assert figures["gain_c0_ns_per_v"] == pytest.approx(-1.5 / VDD, abs=1e-3)
    overlap = 100 * (known_line(2, 0.29) / known_line(3, 0.71) - 1)
    assert figures["overlap_c2_c3_pct"] == pytest.approx(overlap, abs=0.01)


def test_straight_curves_have_a_slope_ratio_of_one(tmp_path):
    write_run(tmp_path)
    _, figures, _ = run(tmp_path)
    assert figures["slope_ratio_c5"] == pytest.approx(1.0, abs=1e-3)


def bent_line(code, fraction):
    """1/L straight in VCTRL, so the line is steeper at the bottom of the window."""
    return (1.0 + 0.4 * code) * 1.2 / (0.2 + fraction) * NS


def test_slope_ratio_of_a_bent_curve(tmp_path):
    write_run(tmp_path, line=bent_line)
    _, figures, _ = run(tmp_path)
    bottom = (bent_line(2, 0.4) - bent_line(2, 0.29)) / 0.11
    top = (bent_line(2, 0.71) - bent_line(2, 0.6)) / 0.11
    assert figures["slope_ratio_c2"] == pytest.approx(bottom / top, abs=1e-3)
    assert figures["slope_ratio_c2"] > 2


def test_curves_in_another_order(tmp_path):
    # every code swept down: the points are found by their own windows, not by position
    order = [(code, share) for code in range(8) for share in sorted(FRACTIONS, reverse=True)]
    write_run(tmp_path, order=order)
    delays = tuning_post.curves(tmp_path, VDD)
    assert delays[(5, 0.29)] == pytest.approx(known_line(5, 0.29), abs=1 * PS)
    assert delays[(6, 1.0)] == pytest.approx(known_line(6, 1.0), abs=1 * PS)


def test_lost_points_are_missing_not_numbers(tmp_path):
    write_run(tmp_path, lost=[(7, 0.2), (7, 0.4)])
    result, figures, missing = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "delay_c7_v0200_ns" in missing and "delay_c7_v0400_ns" in missing
    assert "delay_c7_v0200_ns" not in figures
    assert "gain_c7_ns_per_v" in missing
    assert figures["delay_c7_v0290_ns"] == pytest.approx(known_line(7, 0.29) / NS, abs=1e-3)
    assert figures["gain_c6_ns_per_v"] < 0


def test_edge_paired_a_period_off_fails(tmp_path):
    # the first read pulse dies after tap 8, so tap 16 would pair with the next launch
    write_run(tmp_path, swallowed=(4, 0.5))
    result, _, _ = run(tmp_path)
    assert result.returncode == 1
    assert "code 4 at 0.5 VDD" in result.stderr


def test_lost_point_that_traces_fails(tmp_path):
    write_run(tmp_path, found={(2, 0.71): 0})
    result, _, _ = run(tmp_path)
    assert result.returncode == 1
    assert "lost the edge, but it traces" in result.stderr


@pytest.mark.parametrize("settle", [1.02, 0.98])
def test_unsettled_line_fails(tmp_path, settle):
    write_run(tmp_path, settle=settle)
    result, _, _ = run(tmp_path)
    assert result.returncode == 1
    assert "differ by over 1 %" in result.stderr


def test_settled_within_one_percent_passes(tmp_path):
    write_run(tmp_path, settle=1.005)
    result, figures, _ = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["delay_c1_v0500_ns"] == pytest.approx(known_line(1, 0.5) / NS, abs=1e-3)


def test_vctrl_off_its_point_fails(tmp_path):
    write_run(tmp_path, vctrl_error=5e-3)
    result, _, _ = run(tmp_path)
    assert result.returncode == 1
    assert "v(vctrl)" in result.stderr


@pytest.mark.parametrize("name", [tuning_post.TABLE, tuning_post.POINTS])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    result, figures, _ = run(tmp_path)
    assert result.returncode == 1
    assert figures == {}


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, drop_column="v(ph24)")
    result, _, _ = run(tmp_path)
    assert result.returncode == 1
    assert "v(ph24)" in result.stderr


def test_missing_point_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / tuning_post.POINTS
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    result, _, _ = run(tmp_path)
    assert result.returncode == 1
    assert "no point for code 7 at 1.0 VDD" in result.stderr


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / tuning_post.TABLE
    lines = path.read_text().splitlines()
    lines[500] = lines[500][: len(lines[500]) // 2]
    path.write_text("\n".join(lines) + "\n")
    result, _, _ = run(tmp_path)
    assert result.returncode == 1


def test_no_supply_fails(tmp_path):
    write_run(tmp_path)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode == 1
