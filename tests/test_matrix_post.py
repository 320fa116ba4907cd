# matrix bench post script: edge matching, scaling to T, duty and failures

import numpy as np
import pytest

from benches import matrix_post

PS = 1e-12
PERIOD = 4e-9
VDD = 1.14
RAMP = 40 * PS


def wave(t, rises, falls, high_first):
    """Trapezoid through the given mid-swing edge times."""
    points = [(0.0, VDD if high_first else 0.0)]
    for time, start, stop in sorted([(x, VDD, 0.0) for x in falls] + [(x, 0.0, VDD) for x in rises]):
        points += [(time - RAMP / 2, start), (time + RAMP / 2, stop)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def table(line=PERIOD, offsets=None, duty=None, launches=6, ref_period=PERIOD, vdd_ripple=0.0, stuck=None,
          swallowed=33, node_duty=0.5):
    """Taps of a line started at rest behind a 50 % reference.

    The reference rests high, falls at 0.1 ns + n T and rises T/2 after each fall.
    Each fall launches a rising edge that reaches tap 0 0.9 ns later and tap k
    k line/32 plus offsets[k] after that, and tap k then stays high for 0.6 T on
    the first edge and duty[k] T on later ones. Tap `stuck` misses the last launch
    edge, and the first pulse dies before tap `swallowed`. The launch and column
    nodes rise 0.5 ns after each fall and stay high for node_duty T.
    """
    offsets = np.zeros(33) if offsets is None else np.asarray(offsets)
    duty = np.full(33, 0.5) if duty is None else np.asarray(duty)
    falls = 0.1e-9 + np.arange(launches) * ref_period
    stop = falls[-1] + 0.9e-9 + line + 0.2e-9
    t = np.arange(0, stop, 1 * PS)

    columns = {"time": t, "v(vdd)": VDD + vdd_ripple * np.sin(t / PERIOD)}
    # 2 mA drawn from the supply, with a 1 mA spike in the last period's first half
    columns["i(vdd)"] = -2e-3 - 1e-3 * ((t > stop - PERIOD) & (t < stop - PERIOD / 2))
    columns["v(ref_in)"] = wave(t, falls + 0.5 * ref_period, falls, high_first=True)
    for node in ("iclk0", "iclk1", "iclk2", "iclk3", "n0_1"):
        columns[f"v(xmatrix.{node})"] = wave(t, falls + 0.5e-9, falls + 0.5e-9 + node_duty * PERIOD, high_first=False)
    for k in range(33):
        rises = falls + 0.9e-9 + k * line / 32 + offsets[k]
        tap_falls = rises + np.where(np.arange(launches) == 0, 0.6 * PERIOD, duty[k] * PERIOD)
        if k == stuck:
            rises, tap_falls = rises[:-1], tap_falls[:-1]
        if k >= swallowed:
            rises, tap_falls = rises[1:], tap_falls[1:]
        columns[f"v(ph{k})"] = wave(t, rises[rises < stop], tap_falls[tap_falls < stop], high_first=False)
    return columns


def test_uniform_line_at_t_has_no_spacing_error():
    result = matrix_post.figures(table())
    assert np.max(np.abs(result["spacing"])) < 0.05 * PS
    assert result["line_error"] == pytest.approx(0, abs=0.05 * PS)


def test_late_tap_shows_as_plus_then_minus():
    offsets = np.zeros(33)
    offsets[5] = 10 * PS
    spacing = matrix_post.figures(table(offsets=offsets))["spacing"]
    assert spacing[4] == pytest.approx(10 * PS, abs=0.05 * PS)
    assert spacing[5] == pytest.approx(-10 * PS, abs=0.05 * PS)
    assert np.max(np.abs(np.delete(spacing, [4, 5]))) < 0.05 * PS


def test_rms_spacing_of_one_late_tap():
    # +10 and -10 ps among 32 spacings
    offsets = np.zeros(33)
    offsets[12] = 10 * PS
    result = matrix_post.figures(table(offsets=offsets))
    assert result["spacing_rms"] == pytest.approx(2.5 * PS, abs=0.01 * PS)


def test_rms_spacing_of_a_uniform_line_is_zero():
    assert matrix_post.figures(table())["spacing_rms"] < 0.05 * PS


def test_swallowed_first_pulse_does_not_shift_the_pairing():
    offsets = np.zeros(33)
    offsets[28] = 5 * PS
    spacing = matrix_post.figures(table(offsets=offsets, swallowed=25))["spacing"]
    assert spacing[27] == pytest.approx(5 * PS, abs=0.05 * PS)
    assert spacing[28] == pytest.approx(-5 * PS, abs=0.05 * PS)
    assert np.max(np.abs(np.delete(spacing, [27, 28]))) < 0.05 * PS


def test_line_within_ten_picoseconds_is_scaled_to_the_period():
    # 9.5 ps long with a 6 ps bump at tap 20: unscaled, every spacing would carry 0.3 ps
    offsets = np.zeros(33)
    offsets[20] = 6 * PS
    result = matrix_post.figures(table(line=PERIOD + 9.5 * PS, offsets=offsets))
    assert result["line_error"] == pytest.approx(9.5 * PS, abs=0.005 * PS)
    # the bump shrinks with the line, by T/line
    bump = 6 * PS * PERIOD / (PERIOD + 9.5 * PS)
    assert result["spacing"][19] == pytest.approx(bump, abs=0.002 * PS)
    assert result["spacing"][20] == pytest.approx(-bump, abs=0.002 * PS)
    assert np.max(np.abs(np.delete(result["spacing"], [19, 20]))) < 0.005 * PS


def test_short_line_within_ten_picoseconds_is_scaled_too():
    offsets = np.zeros(33)
    offsets[7] = -4 * PS
    result = matrix_post.figures(table(line=PERIOD - 9.8 * PS, offsets=offsets))
    assert result["line_error"] == pytest.approx(-9.8 * PS, abs=0.005 * PS)
    dip = -4 * PS * PERIOD / (PERIOD - 9.8 * PS)
    assert result["spacing"][6] == pytest.approx(dip, abs=0.002 * PS)
    assert result["spacing"][7] == pytest.approx(-dip, abs=0.002 * PS)
    assert np.max(np.abs(np.delete(result["spacing"], [6, 7]))) < 0.005 * PS


@pytest.mark.parametrize("error", [10.5 * PS, -10.5 * PS, 0.03 * PERIOD])
def test_line_more_than_ten_picoseconds_off_fails(error):
    with pytest.raises(matrix_post.MeasureError):
        matrix_post.figures(table(line=PERIOD + error))


def test_duty_at_launch_and_column_nodes():
    result = matrix_post.figures(table(node_duty=0.54))
    assert set(result["node_duty"]) == {"iclk0", "iclk1", "iclk2", "iclk3", "n0_1"}
    assert result["node_duty"]["iclk2"] == pytest.approx(54, abs=0.05)
    assert result["node_duty"]["n0_1"] == pytest.approx(54, abs=0.05)


def test_supply_power_over_the_last_period():
    result = matrix_post.figures(table())
    assert result["supply_mw"] == pytest.approx(VDD * 2.5, rel=2e-3)


def test_missing_supply_current_fails():
    columns = table()
    del columns["i(vdd)"]
    with pytest.raises(matrix_post.MeasureError):
        matrix_post.figures(columns)


def test_missing_node_fails():
    columns = table()
    del columns["v(xmatrix.iclk1)"]
    with pytest.raises(matrix_post.MeasureError):
        matrix_post.figures(columns)


def test_duty_per_tap():
    duty = np.full(33, 0.5)
    duty[3] = 0.46
    duty[30] = 0.53
    result = matrix_post.figures(table(duty=duty))
    assert len(result["duty"]) == 32
    assert result["duty"][3] == pytest.approx(46, abs=0.05)
    assert result["duty"][30] == pytest.approx(53, abs=0.05)
    assert result["duty"][0] == pytest.approx(50, abs=0.05)


@pytest.mark.parametrize("first, second", [(12, -15), (-12, 15)])
def test_worst_spacing_is_the_largest_magnitude(first, second, tmp_path, monkeypatch, capsys):
    offsets = np.zeros(33)
    offsets[8] = first * PS
    offsets[24] = second * PS
    write(tmp_path, table(offsets=offsets))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FREF_MHZ", "250")
    assert matrix_post.main() == 0
    printed = figures_printed(capsys.readouterr().out)
    assert printed["spacing_worst_ps"] == [pytest.approx(15, abs=0.05)]
    # spacings of +12, -12, -15 and +15 ps among 32
    assert printed["spacing_rms_ps"] == [pytest.approx(np.sqrt((2 * 144 + 2 * 225) / 32), abs=0.01)]
    assert len(printed["spacing_err_ps"]) == 32
    assert len(printed["duty_pct"]) == 32


def test_reference_at_another_frequency_fails(tmp_path, monkeypatch):
    write(tmp_path, table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FREF_MHZ", "320")
    assert matrix_post.main() == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert matrix_post.main() == 1


def test_missing_tap_fails():
    columns = table()
    del columns["v(ph17)"]
    with pytest.raises(matrix_post.MeasureError):
        matrix_post.figures(columns)


def test_edge_in_flight_at_the_end_of_the_record_is_not_a_lost_edge():
    # a line 8 ps long: the next launch has left tap 0 when the record ends
    line = PERIOD + 8 * PS
    columns = table(line=line)
    end = 0.1e-9 + 4 * PERIOD + 0.9e-9 + line + 0.1e-9
    keep = columns["time"] < end
    result = matrix_post.figures({name: values[keep] for name, values in columns.items()})
    assert result["line_error"] == pytest.approx(8 * PS, abs=0.005 * PS)


def test_tap_with_a_missing_edge_fails():
    columns = table(stuck=9)
    with pytest.raises(matrix_post.MeasureError):
        matrix_post.figures(columns)


def test_unsteady_reference_fails():
    columns = table()
    t = columns["time"]
    # one reference cycle 10 % long in the middle of the record
    columns["v(ref_in)"] = np.interp(t, t + np.where(t > 12e-9, 0.1 * PERIOD, 0.0), columns["v(ref_in)"])
    with pytest.raises(matrix_post.MeasureError):
        matrix_post.figures(columns)


def test_moving_supply_fails():
    with pytest.raises(matrix_post.MeasureError):
        matrix_post.figures(table(vdd_ripple=0.01))


def test_garbled_file_fails(tmp_path, monkeypatch):
    write(tmp_path, table())
    path = tmp_path / "matrix.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert matrix_post.main() == 1


def write(folder, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "matrix.txt", data, header=" ".join(names), comments="", fmt="%.9e")


def figures_printed(text):
    printed = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        printed.setdefault(name, []).append(float(value))
    return printed
