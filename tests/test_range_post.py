# range bench post script

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import range_post

MeasureError = range_post.MeasureError

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
PS = 1e-12
LEVEL = 0.6
TAPS = (0, 8, 16, 24, 32)


def write_point(path, line, period=None, edges=6, lost_first_at=None, shift_first=0.0, columns=TAPS, step=10 * PS,
                skipped=None):
    """A range waveform: the line clocked at `period` from rest, its launch edges a fixed line apart.

    lost_first_at is the first traced tap that the first pulse no longer reaches. shift_first
    delays the first edge at every later tap by that much a hop, as the slow first edge out of rest.
    skipped is a launch left out everywhere, as a reference edge that never came.
    """
    period = line if period is None else period
    t = np.arange(0, 0.2 * NS + (edges + 1.5) * period, step)
    launches = 0.2 * NS + 0.3 * NS + period * np.arange(edges)
    names = ["time"] + [f"v(ph{tap})" for tap in columns]
    table = [t]
    for number, tap in enumerate(TAPS):
        if tap not in columns:
            continue
        v = np.zeros_like(t)
        for n, start in enumerate(launches):
            if n == 0 and lost_first_at is not None and number >= lost_first_at:
                continue
            if n == skipped:
                continue
            rise = start + line * tap / 32 + (shift_first * number if n == 0 else 0.0)
            v += 1.2 * (np.clip((t - rise) / (60 * PS) + 0.5, 0, 1)
                        - np.clip((t - rise - period / 2) / (60 * PS) + 0.5, 0, 1))
        table.append(v)
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in np.array(table).T]
    path.write_text("\n".join(lines) + "\n")


def write_bands(folder, bands):
    for code, (low, high) in enumerate(bands):
        write_point(folder / f"range_c{code}_lo.txt", 1 / low)
        write_point(folder / f"range_c{code}_hi.txt", 1 / high)


# rising band edges, each code about 25 % slower than the one before
BANDS = [(f / 2.2, f) for f in 1e6 * np.array([560.0, 440.0, 350.0, 280.0, 225.0, 180.0, 145.0, 118.0])]


def test_line_frequency_known(tmp_path):
    write_point(tmp_path / "p.txt", 3.2 * NS)
    assert range_post.line_frequency(tmp_path / "p.txt", LEVEL) == pytest.approx(312.5e6, rel=1e-5)


def test_line_frequency_line_longer_than_the_period(tmp_path):
    # a line of 1.3 periods: pairing with the nearest tap-0 edge would read 0.3 periods
    write_point(tmp_path / "p.txt", 5.2 * NS, period=4 * NS)
    assert range_post.line_frequency(tmp_path / "p.txt", LEVEL) == pytest.approx(1 / 5.2e-9, rel=1e-5)


def test_line_frequency_with_a_dying_first_pulse(tmp_path):
    # the first pulse dies after tap 16; the k-th edge at tap 32 then belongs to launch k+1
    write_point(tmp_path / "p.txt", 3.0 * NS, lost_first_at=3)
    assert range_post.line_frequency(tmp_path / "p.txt", LEVEL) == pytest.approx(1 / 3.0e-9, rel=1e-5)


def test_line_frequency_skips_the_slow_first_edge(tmp_path):
    write_point(tmp_path / "p.txt", 3.0 * NS, shift_first=0.2 * NS)
    assert range_post.line_frequency(tmp_path / "p.txt", LEVEL) == pytest.approx(1 / 3.0e-9, rel=1e-5)


def test_bands_and_figures(tmp_path):
    write_bands(tmp_path, BANDS)
    bands = range_post.figures(tmp_path, LEVEL)
    np.testing.assert_allclose(bands, BANDS, rtol=1e-4)
    overlaps = range_post.overlaps(bands)
    np.testing.assert_allclose(overlaps[0], 100 * (440 / (560 / 2.2) - 1), rtol=1e-3)


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, str(ROOT / "benches/range_post.py")], env=env,
                          capture_output=True, text=True)


def printed(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


@pytest.mark.parametrize("order", ["as listed", "one code out of line"])
def test_main_picks_the_worst(tmp_path, order):
    bands = list(BANDS)
    if order == "one code out of line":
        # the lowest f_lo and the smallest overlap come from the middle codes instead of the ends
        bands[3] = (50e6, 280e6)
        bands[6] = (145e6 / 2.2, 600e6)
    write_bands(tmp_path, bands)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["f_lo_mhz"] == pytest.approx(min(low for low, _ in bands) / 1e6, abs=0.02)
    assert figures["f_hi_mhz"] == pytest.approx(max(high for _, high in bands) / 1e6, abs=0.02)
    expected = min(100 * (bands[c + 1][1] / bands[c][0] - 1) for c in range(7))
    assert figures["overlap_min_pct"] == pytest.approx(expected, abs=0.05)
    assert figures["band_lo_c3_mhz"] == pytest.approx(bands[3][0] / 1e6, abs=0.02)


def test_main_fails_on_a_missing_point(tmp_path):
    write_bands(tmp_path, BANDS)
    (tmp_path / "range_c5_lo.txt").unlink()
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "range_c5_lo" in result.stderr


def test_main_fails_when_the_top_is_slower(tmp_path):
    bands = list(BANDS)
    bands[2] = (bands[2][1], bands[2][0])
    write_bands(tmp_path, bands)
    assert run_main(tmp_path).returncode != 0


def test_main_fails_without_vdd(tmp_path):
    write_bands(tmp_path, BANDS)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches/range_post.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize(
    "case",
    ["missing tap", "too few edges", "uneven clock", "pulse dies every time", "garbled", "empty"],
)
def test_line_frequency_bad_input(tmp_path, case):
    path = tmp_path / "p.txt"
    if case == "missing tap":
        write_point(path, 3.0 * NS, columns=(0, 8, 24, 32))
    elif case == "too few edges":
        write_point(path, 3.0 * NS, edges=3)
    elif case == "uneven clock":
        write_point(path, 3.0 * NS, edges=8, skipped=2)
    elif case == "pulse dies every time":
        write_point(path, 3.0 * NS, columns=(0, 8, 16, 24))
        text = path.read_text().splitlines()
        path.write_text(text[0] + " v(ph32)\n" + "\n".join(row + " 0.0" for row in text[1:]) + "\n")
    elif case == "garbled":
        write_point(path, 3.0 * NS)
        text = path.read_text().splitlines()
        text[40] = text[40].replace("e", "x", 1)
        path.write_text("\n".join(text) + "\n")
    else:
        path.write_text("")
    with pytest.raises(MeasureError):
        range_post.line_frequency(path, LEVEL)
