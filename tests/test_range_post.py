# range bench post script

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import range_post

MeasureError = range_post.MeasureError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "range_post.py"
NS = 1e-9
PS = 1e-12
VDD = 1.2
RAMP = 40 * PS
TAPS = (0, 8, 16, 24, 32)
AIM = 1.04
REST = 15 * NS
DELAY = 0.9 * NS


def known_line(code, fraction):
    """Longer for every code up and about twice as long at the bottom of the window."""
    return (2.2 + 0.28 * code) * (1.0 if fraction == 0.71 else 2.0 - 0.02 * code) * NS


def sweep():
    """Points in the deck's order: every code at the bottom of the window, then at the top."""
    return [(code, fraction) for fraction in (0.29, 0.71) for code in (0, 1, 3, 7, 2, 6, 4, 5)]


def counting_up():
    return [(code, fraction) for fraction in (0.29, 0.71) for code in range(8)]


def square(t, rises, widths):
    v = np.zeros_like(t)
    for rise, width in zip(rises, widths):
        v += np.clip((t - rise) / RAMP + 0.5, 0, 1) - np.clip((t - rise - width) / RAMP + 0.5, 0, 1)
    return VDD * v


def write_run(folder, line=known_line, order=None, period=None, reads=None, swallowed=None, dying_first=False,
              deck_scale=1.0, vctrl_error=0.0, drop_column=None, delay=lambda code: DELAY):
    """A range run as the deck makes it, with one counted launch edge a point.

    Each side starts from rest with three launches before the counted one, and a code that
    switches a load off reads its second launch. period(code, fraction, line) sets the period,
    and reads(code, fraction, index) the number of launches before the counted one. swallowed =
    (code, fraction) loses the counted pulse between taps 8 and 16, and dying_first loses the
    first pulse out of rest there. delay(code) is the time from the reference's fall to tap 0.
    """
    order = sweep() if order is None else order
    period = (lambda code, fraction, length: AIM * length) if period is None else period
    launches, changes, points = [], [], []
    last, previous = None, None
    for index, (code, fraction) in enumerate(order):
        length = line(code, fraction)
        step = period(code, fraction, length)
        lag = delay(code)
        if index == 0:
            reference, count, change = 4 * NS - lag, 3, 0.0
        else:
            arrival = last + delay(previous[0]) + line(*previous)
            if fraction != previous[1]:
                reference, count = arrival + REST + step, 3
            else:
                reference, count = last + step, 1 if previous[0] & ~code else 0
                if reference + lag < arrival + 0.05 * step:
                    # a much shorter line waits for the last one to leave
                    reference, count = arrival + 0.05 * step - lag, max(count, 1)
            change = 0.5 * (arrival + reference + lag)
        if reads is not None:
            count = reads(code, fraction, index)
        changes.append((change, code, fraction))
        for number in range(count + 1):
            fall = reference + number * step
            launches.append((fall + lag, length, step, number == count, (code, fraction), fall))
        last = reference + count * step
        points.append((index, code, fraction, last + lag, length * deck_scale, step))
        previous = (code, fraction)
    t = last + delay(previous[0]) + line(*previous)
    end = t + 2 * NS

    edges = {tap: [] for tap in TAPS}
    widths = {tap: [] for tap in TAPS}
    for number, (launch, length, step, counted, point, _) in enumerate(launches):
        for tap in TAPS:
            gone = tap >= 16 and ((counted and point == swallowed) or (dying_first and number == 0))
            if not gone:
                edges[tap].append(launch + length * tap / 32)
                # pulses widen by 10 ps a tap, so a line read on falling edges is 320 ps long
                widths[tap].append(step / 2 + tap * 10 * PS)

    falls = [(fall, step) for _, _, step, _, _, fall in launches]
    marks = [time for fall, step in falls for time in (fall - RAMP, fall + RAMP, fall + step / 2 - RAMP,
                                                       fall + step / 2 + RAMP)]
    marks += [time for tap in TAPS for rise, width in zip(edges[tap], widths[tap])
             for time in (rise - RAMP, rise, rise + RAMP, rise + width - RAMP, rise + width + RAMP)]
    marks += [time for start, _, _ in changes for time in (start, start + PS)]
    t = np.unique(np.concatenate([[0.0, end], np.array(marks)]))
    t = t[(t >= 0) & (t <= end)]

    columns = {"time": t}
    # the reference falls at each launch, its delay ahead of tap 0
    clock = VDD - square(t, [fall for *_, fall in launches], [step / 2 for _, _, step, *_ in launches])
    columns["v(clk)"] = clock
    for tap in TAPS:
        columns[f"v(ph{tap})"] = square(t, edges[tap], widths[tap])
    vctrl = np.zeros_like(t)
    bits = [np.zeros_like(t) for _ in range(3)]
    for start, code, fraction in changes:
        after = t > start
        vctrl[after] = fraction * VDD + vctrl_error
        for bit in range(3):
            bits[bit][after] = VDD * ((code >> bit) & 1)
    columns["v(vctrl)"] = vctrl
    for bit in range(3):
        columns[f"v(c{bit})"] = bits[bit]
    if drop_column:
        del columns[drop_column]

    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "range.txt").write_text("\n".join(text) + "\n")
    text = ["point code fraction launch line gap"]
    text += [f"{index} {code} {fraction} {launch:.9e} {length:.6e} {step:.6e}"
             for index, code, fraction, launch, length, step in points]
    (folder / "range_points.txt").write_text("\n".join(text) + "\n")


def expected_bands(line=known_line):
    return [(1 / line(code, 0.29), 1 / line(code, 0.71)) for code in range(8)]


def test_known_bands(tmp_path):
    write_run(tmp_path)
    bands = range_post.figures(tmp_path, VDD)
    np.testing.assert_allclose(bands, expected_bands(), rtol=1e-4)
    overlaps = range_post.overlaps(bands)
    assert overlaps[0] == pytest.approx(100 * (known_line(0, 0.29) / known_line(1, 0.71) - 1), rel=1e-3)


@pytest.mark.parametrize("order", ["counting up", "top first"])
def test_bands_in_another_order(tmp_path, order):
    points = counting_up() if order == "counting up" else sweep()[8:] + sweep()[:8]
    write_run(tmp_path, order=points)
    np.testing.assert_allclose(range_post.figures(tmp_path, VDD), expected_bands(), rtol=1e-4)


def test_dying_first_pulse_out_of_rest(tmp_path):
    write_run(tmp_path, dying_first=True)
    np.testing.assert_allclose(range_post.figures(tmp_path, VDD), expected_bands(), rtol=1e-4)


def test_period_at_the_edge_of_its_range_passes(tmp_path):
    write_run(tmp_path, period=lambda code, fraction, length: 1.14 * length)
    np.testing.assert_allclose(range_post.figures(tmp_path, VDD), expected_bands(), rtol=1e-4)


def test_period_is_the_reference_period(tmp_path):
    # the launch is 0.3 ns slower for every code up, which tap 0 alone would add to the period
    write_run(tmp_path, period=lambda code, fraction, length: 1.14 * length, delay=lambda code: DELAY + 0.3 * NS * code)
    np.testing.assert_allclose(range_post.figures(tmp_path, VDD), expected_bands(), rtol=1e-4)


@pytest.mark.parametrize("ratio", [0.97, 1.17])
def test_period_off_the_line_fails(tmp_path, ratio):
    write_run(tmp_path, period=lambda code, fraction, length: (ratio if code == 5 else AIM) * length)
    with pytest.raises(MeasureError, match="code 5 .* period"):
        range_post.figures(tmp_path, VDD)


def test_swallowed_pulse_fails(tmp_path):
    # the next launch would reach tap 16 a period later and read a line one period long
    write_run(tmp_path, swallowed=(3, 0.29))
    with pytest.raises(MeasureError, match="code 3 at 0.29 VDD: .*traced tap 16"):
        range_post.figures(tmp_path, VDD)


def test_edge_too_soon_after_rest_fails(tmp_path):
    write_run(tmp_path, reads=lambda code, fraction, index: 2 if index == 8 else (3 if index == 0 else 2))
    with pytest.raises(MeasureError, match="code 0 at 0.71 VDD: .*from rest"):
        range_post.figures(tmp_path, VDD)


def test_first_edge_after_a_load_switched_off_fails(tmp_path):
    # counting up, code 4 switches the loads of c0 and c1 off
    write_run(tmp_path, order=counting_up(),
              reads=lambda code, fraction, index: 3 if index in (0, 8) else (0 if code == 4 else 2))
    with pytest.raises(MeasureError, match="code 4 at 0.29 VDD: .*switched off"):
        range_post.figures(tmp_path, VDD)


def test_line_not_the_decks_fails(tmp_path):
    write_run(tmp_path, deck_scale=1.01)
    with pytest.raises(MeasureError, match="the deck read"):
        range_post.figures(tmp_path, VDD)


def test_vctrl_off_its_point_fails(tmp_path):
    write_run(tmp_path, vctrl_error=0.01)
    with pytest.raises(MeasureError, match="v\\(vctrl\\)"):
        range_post.figures(tmp_path, VDD)


def test_code_off_its_point_fails(tmp_path):
    write_run(tmp_path)
    points = tmp_path / "range_points.txt"
    rows = [row.split() for row in points.read_text().splitlines()]
    first, second = (next(number for number, row in enumerate(rows) if row[1:3] == [code, "0.29"]) for code in "37")
    rows[first][1], rows[second][1] = "7", "3"
    points.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="v\\(c"):
        range_post.figures(tmp_path, VDD)


@pytest.mark.parametrize("name", ["range.txt", "range_points.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=name):
        range_post.figures(tmp_path, VDD)


@pytest.mark.parametrize("name", ["v(ph24)", "v(vctrl)", "v(c2)"])
def test_missing_column_fails(tmp_path, name):
    write_run(tmp_path, drop_column=name)
    with pytest.raises(MeasureError, match=re.escape(f"no column {name}")):
        range_post.figures(tmp_path, VDD)


def test_missing_point_fails(tmp_path):
    write_run(tmp_path, order=sweep()[:-1])
    with pytest.raises(MeasureError, match="code 5 at 0.71 VDD"):
        range_post.figures(tmp_path, VDD)


def test_repeated_point_fails(tmp_path):
    write_run(tmp_path, order=sweep() + [(5, 0.71)])
    with pytest.raises(MeasureError, match="repeats"):
        range_post.figures(tmp_path, VDD)


def test_point_off_the_window_fails(tmp_path):
    write_run(tmp_path)
    points = tmp_path / "range_points.txt"
    points.write_text(points.read_text().replace(" 0.29 ", " 0.3 ", 1))
    with pytest.raises(MeasureError, match="not a window edge"):
        range_post.figures(tmp_path, VDD)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    table = tmp_path / "range.txt"
    rows = table.read_text().splitlines()
    rows[40] = rows[40].replace("e", "x", 1)
    table.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        range_post.figures(tmp_path, VDD)


def run_main(folder, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def printed(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


@pytest.mark.parametrize("order", ["as listed", "one code out of line"])
def test_main_picks_the_worst(tmp_path, order):
    def line(code, fraction):
        if order == "one code out of line":
            # the lowest f_lo, the highest f_hi and the smallest overlap come from middle codes
            if (code, fraction) == (3, 0.29):
                return 7.8 * NS
            if (code, fraction) == (6, 0.71):
                return 2.1 * NS
            if (code, fraction) == (5, 0.29):
                return 4.1 * NS
        return known_line(code, fraction)

    write_run(tmp_path, line=line)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    bands = expected_bands(line)
    assert figures["f_lo_mhz"] == pytest.approx(min(low for low, _ in bands) / 1e6, abs=0.01)
    assert figures["f_hi_mhz"] == pytest.approx(max(high for _, high in bands) / 1e6, abs=0.01)
    expected = min(100 * (bands[code + 1][1] / bands[code][0] - 1) for code in range(7))
    assert figures["overlap_min_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["band_lo_c3_mhz"] == pytest.approx(bands[3][0] / 1e6, abs=0.01)
    assert figures["band_hi_c6_mhz"] == pytest.approx(bands[6][1] / 1e6, abs=0.01)


def test_main_fails_when_the_top_is_slower(tmp_path):
    def line(code, fraction):
        if (code, fraction) == (2, 0.71):
            return 1.1 * known_line(2, 0.29)
        return known_line(code, fraction)

    write_run(tmp_path, line=line)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "code 2" in result.stderr


def test_main_fails_without_vdd(tmp_path):
    write_run(tmp_path)
    assert run_main(tmp_path, vdd=None).returncode != 0


def test_main_fails_on_an_empty_folder(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "range" in result.stderr
