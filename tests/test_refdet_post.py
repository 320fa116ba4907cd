# missing-reference detector post script: ref_ok timing, drops, power-up, hold level and power

import numpy as np
import pytest

from benches import refdet_post

VDD = 1.2
NS = 1e-9
EDGE = 0.1 * NS
STOP = 1600 * NS

# unit 1 at 25 MHz stopping low, unit 2 at 31.25 MHz stopping high, both from 100 ns
RISES_1 = (100 + 40 * np.arange(25)) * NS
RISES_2 = (100 + 32 * np.arange(32)) * NS


def level(t, rises, falls, high_first=False):
    """0 to VDD with linear edges crossing mid-swing at the given times."""
    v = np.full_like(t, 1.0 if high_first else 0.0)
    for time in rises:
        v += np.clip((t - time) / EDGE + 0.5, 0, 1)
    for time in falls:
        v -= np.clip((t - time) / EDGE + 0.5, 0, 1)
    return VDD * v


def table(rise=(20, 12), fall=(300, 250), glitches=((), ()), ok_high_first=(False, False), stop=STOP):
    """Both units on a 50 ps grid, with ref_ok rising rise[k] ns after the first clk_div edge
    and falling fall[k] ns after the last one, plus a 2 ns drop at each glitch time."""
    t = np.linspace(0, stop, int(round(stop / (0.05 * NS))) + 1)
    columns = {"time": t}
    for index, (unit, clock, high) in enumerate(((1, RISES_1, 20 * NS), (2, RISES_2, 16 * NS))):
        clock_falls = clock + high
        if unit == 2:
            clock_falls = clock_falls[:-1]
        columns[f"v(clk{unit})"] = level(t, clock, clock_falls)
        drops = np.array(glitches[index], dtype=float) * NS
        ok_rises = np.concatenate(([clock[0] + rise[index] * NS], drops + 2 * NS))
        ok_falls = np.concatenate((drops, [clock[-1] + fall[index] * NS]))
        if ok_high_first[index]:
            ok_falls = np.append(ok_falls, 30 * NS)
        columns[f"v(ok{unit})"] = level(t, ok_rises, ok_falls, ok_high_first[index])

    # hold dips to 0.5 V at 800 ns inside the last ten cycles, lower outside them
    hold = np.full_like(t, 1.0)
    hold -= 0.5 * np.clip(1 - np.abs(t - 800 * NS) / (5 * NS), 0, 1)
    hold -= 0.7 * np.clip(1 - np.abs(t - 500 * NS) / (5 * NS), 0, 1)
    hold[t > 1070 * NS] = 0.0
    columns["v(x1.hold)"] = hold

    # unit 2 draws a current rising with time, 10 uA on average from 452 to 1092 ns
    columns["i(vdd2)"] = np.where((t > 440 * NS) & (t < 1100 * NS), -10e-6 * t / (772 * NS), -1e-3)
    return columns


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def nominal():
    return refdet_post.figures(table(), VDD)


def test_rise_and_fall_from_the_right_clock_edges(nominal):
    assert nominal["ref_ok_rise_ns"] == pytest.approx(20.0, abs=0.01)
    assert nominal["ref_ok_fall_ns"] == pytest.approx(300.0, abs=0.01)
    assert nominal["ref_ok_drops_while_running"] == 0
    assert nominal["ref_ok_low_at_start"] == 1


@pytest.mark.parametrize("rise, fall", [((20, 12), (250, 300)), ((12, 20), (300, 250)), ((12, 20), (250, 300))])
def test_worst_unit_wins_in_either_order(rise, fall):
    result = refdet_post.figures(table(rise=rise, fall=fall), VDD)
    assert result["ref_ok_rise_ns"] == pytest.approx(20.0, abs=0.01)
    assert result["ref_ok_fall_ns"] == pytest.approx(300.0, abs=0.01)


def test_fall_after_a_clock_stopped_high_counts_from_its_last_rise():
    result = refdet_post.figures(table(fall=(10, 150)), VDD)
    assert result["ref_ok_fall_ns"] == pytest.approx(150.0, abs=0.01)


def test_hold_minimum_over_the_last_ten_cycles(nominal):
    assert nominal["hold_min_frac"] == pytest.approx(0.5 / 1.2, abs=1e-3)


def test_power_over_the_last_twenty_cycles_of_unit_2(nominal):
    assert nominal["refdet_power_uw"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("glitches, expected", [(((500,), ()), 1), (((), (300, 700)), 2), (((400,), (900,)), 2)])
def test_drops_while_running_are_counted_in_both_units(glitches, expected):
    assert refdet_post.figures(table(glitches=glitches), VDD)["ref_ok_drops_while_running"] == expected


@pytest.mark.parametrize("high_first", [(True, False), (False, True)])
def test_ref_ok_high_at_power_up(high_first):
    assert refdet_post.figures(table(ok_high_first=high_first), VDD)["ref_ok_low_at_start"] == 0


@pytest.mark.parametrize("rise", [(-40, 12), (12, -40)])
def test_ref_ok_rising_before_clk_div_starts(rise):
    result = refdet_post.figures(table(rise=rise), VDD)
    assert result["ref_ok_low_at_start"] == 0
    assert result["ref_ok_rise_ns"] == pytest.approx(12.0, abs=0.01)


def test_rise_is_negative_when_both_units_rise_early():
    result = refdet_post.figures(table(rise=(-40, -30)), VDD)
    assert result["ref_ok_rise_ns"] == pytest.approx(-30.0, abs=0.01)
    assert result["ref_ok_low_at_start"] == 0


def test_ref_ok_staying_high_after_the_clock_stops_fails():
    columns = table()
    t = columns["time"]
    columns["v(ok2)"] = np.where(t > 200 * NS, VDD, columns["v(ok2)"])
    with pytest.raises(refdet_post.MeasureError, match="stays high"):
        refdet_post.figures(columns, VDD)


def test_ref_ok_never_rising_fails():
    columns = table()
    columns["v(ok1)"] = np.zeros_like(columns["time"])
    with pytest.raises(refdet_post.MeasureError, match="never rises"):
        refdet_post.figures(columns, VDD)


@pytest.mark.parametrize("name", ["v(clk1)", "v(clk2)"])
def test_dead_clock_fails(name):
    columns = table()
    columns[name] = np.zeros_like(columns["time"])
    with pytest.raises(refdet_post.MeasureError):
        refdet_post.figures(columns, VDD)


def test_too_few_clock_cycles_fails():
    columns = table()
    t = columns["time"]
    columns["v(clk2)"] = np.where(t > 700 * NS, 0.0, columns["v(clk2)"])
    with pytest.raises(refdet_post.MeasureError):
        refdet_post.figures(columns, VDD)


@pytest.mark.parametrize("name", ["time", "v(clk1)", "v(ok1)", "v(clk2)", "v(ok2)", "i(vdd2)", "v(x1.hold)"])
def test_missing_column_fails(name):
    columns = table()
    del columns[name]
    with pytest.raises(refdet_post.MeasureError, match="no column"):
        refdet_post.figures(columns, VDD)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "refdet_tran.txt", table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert refdet_post.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "ref_ok_fall_ns = 300.0",
        "ref_ok_rise_ns = 20.0",
        "ref_ok_drops_while_running = 0",
        "ref_ok_low_at_start = 1",
        "hold_min_frac = 0.417",
        "refdet_power_uw = 12.00",
    ]


@pytest.mark.parametrize(
    "text",
    ["", " time v(clk1)\n", " time v(clk1)\n 0 0\n 1e-9 0 0\n"],
    ids=["empty", "header only", "long row"],
)
def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch, text):
    (tmp_path / "refdet_tran.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert refdet_post.main() == 1


def test_main_fails_without_the_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert refdet_post.main() == 1
