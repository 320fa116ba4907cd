# phase detector post script: overlap, complements, pump charge, first pulse, quiet time, power

import numpy as np
import pytest

from benches import pfd_post

VDD = 1.2
NS = 1e-9
PS = 1e-12
EDGE = 50 * PS
STOP = 64 * NS

# unit 1 fires every cycle from 14 ns, and unit 2 while enabled up to 40.5 ns
STARTS_1 = (14 + 4 * np.arange(12)) * NS
STARTS_2 = (14 + 4 * np.arange(7)) * NS
UP_WIDTHS = np.array([500, 500, 500, 500, 500, 500, 500, 450, 460, 470, 480, 490]) * PS
DN_DELAY = 100 * PS


def pulses(t, starts, widths):
    """0 to VDD pulses with linear edges, crossing mid-swing at each start and start + width."""
    v = np.zeros_like(t)
    for start, width in zip(starts, np.broadcast_to(widths, np.shape(starts))):
        v += np.clip((t - start) / EDGE + 0.5, 0, 1) - np.clip((t - start - width) / EDGE + 0.5, 0, 1)
    return VDD * v


def table(up_first=False, stop=STOP):
    """Both units' outputs on a 5 ps grid.

    In unit 1, dn rises 100 ps after up and falls 50 ps after it, so each overlap is
    the up width less 100 ps. upb lags up by 20 ps and dnb leads dn by 20 ps.
    """
    t = np.linspace(0, stop, int(round(stop / (5 * PS))) + 1)
    up1 = pulses(t, STARTS_1, UP_WIDTHS)
    dn1 = pulses(t, STARTS_1 + DN_DELAY, UP_WIDTHS - DN_DELAY + 50 * PS)
    leader = pulses(t, STARTS_2, 500 * PS)
    follower = pulses(t, STARTS_2 + 250 * PS, 250 * PS)
    return {
        "time": t,
        "v(up1)": up1,
        "v(upb1)": VDD - pulses(t, STARTS_1 + 20 * PS, UP_WIDTHS),
        "v(dn1)": dn1,
        "v(dnb1)": VDD - pulses(t, STARTS_1 + DN_DELAY - 20 * PS, UP_WIDTHS - DN_DELAY + 50 * PS),
        "v(up2)": leader if up_first else follower,
        "v(dn2)": follower if up_first else leader,
        "i(vdd1)": np.where(t < 39 * NS, -1e-3, -50e-6),
        "i(vctrl1)": np.where(t < 39 * NS, 100e-6, 2e-6),
    }


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_overlap_is_the_mean_of_the_last_five():
    result = pfd_post.figures(table(), VDD)
    assert result["reset_overlap_ns"] == pytest.approx(0.370, abs=1e-4)
    assert result["reset_overlap_spread_ps"] == pytest.approx(50.0, abs=0.05)


def test_overlaps_are_where_both_are_high():
    columns = table()
    widths = pfd_post.overlaps(columns["time"], columns["v(up1)"], columns["v(dn1)"], VDD / 2)
    np.testing.assert_allclose(widths, UP_WIDTHS - DN_DELAY, atol=0.01 * PS)


def test_complement_crossings_have_the_sign_of_the_skew():
    result = pfd_post.figures(table(), VDD)
    assert result["up_cross_frac"] == pytest.approx(0.300, abs=1e-3)
    assert result["dn_cross_frac"] == pytest.approx(0.700, abs=1e-3)


def test_pump_charge_is_per_cycle_inside_the_window():
    assert pfd_post.figures(table(), VDD)["pump_charge_fc"] == pytest.approx(8.0, abs=1e-3)
    columns = table()
    columns["i(vctrl1)"] = -columns["i(vctrl1)"]
    assert pfd_post.figures(columns, VDD)["pump_charge_fc"] == pytest.approx(-8.0, abs=1e-3)


def test_power_is_taken_after_disable():
    assert pfd_post.figures(table(), VDD)["pfd_power_uw"] == pytest.approx(60.0, abs=1e-3)


@pytest.mark.parametrize("up_first, expected", [(False, 1), (True, 0)])
def test_first_pulse_after_arming(up_first, expected):
    assert pfd_post.figures(table(up_first=up_first), VDD)["first_pulse_dn"] == expected


def test_pulse_before_arming_does_not_pick_the_first_pulse():
    columns = table()
    columns["v(up2)"] = columns["v(up2)"] + pulses(columns["time"], [6 * NS], 300 * PS)
    result = pfd_post.figures(columns, VDD)
    assert result["first_pulse_dn"] == 1
    assert result["pulses_while_disabled"] == 1


def test_quiet_bench_counts_no_pulse():
    assert pfd_post.figures(table(), VDD)["pulses_while_disabled"] == 0


@pytest.mark.parametrize(
    "name, starts, width, expected",
    [
        ("v(dn1)", [3 * NS, 7 * NS], 300 * PS, 2),
        ("v(up2)", [50 * NS], 300 * PS, 1),
        ("v(dn2)", [44 * NS, 52 * NS, 60 * NS], 300 * PS, 3),
        ("v(up1)", [44 * NS], 300 * PS, 0),
        ("v(up2)", [41.5 * NS], 300 * PS, 0),
    ],
    ids=["unit 1 before enable", "unit 2 after disable", "three after disable", "unit 1 stays enabled",
         "inside the grace time"],
)
def test_pulses_while_disabled(name, starts, width, expected):
    columns = table()
    columns[name] = columns[name] + pulses(columns["time"], starts, width)
    assert pfd_post.figures(columns, VDD)["pulses_while_disabled"] == expected


@pytest.mark.parametrize(
    "name, start, width",
    [("v(up1)", -1 * NS, 3 * NS), ("v(dn2)", 41 * NS, 2 * NS)],
    ids=["high from the start", "still high after the grace time"],
)
def test_output_already_high_counts_as_a_pulse(name, start, width):
    columns = table()
    columns[name] = columns[name] + pulses(columns["time"], [start], width)
    assert pfd_post.figures(columns, VDD)["pulses_while_disabled"] == 1


@pytest.mark.parametrize("name", ["time", "v(up1)", "v(upb1)", "v(dn1)", "v(dnb1)", "v(up2)", "v(dn2)",
                                  "i(vdd1)", "i(vctrl1)"])
def test_missing_column_fails(name):
    columns = table()
    del columns[name]
    with pytest.raises(pfd_post.MeasureError, match="no column"):
        pfd_post.figures(columns, VDD)


@pytest.mark.parametrize(
    "change",
    [
        lambda c: c.update({"v(dn1)": np.zeros_like(c["time"])}),
        lambda c: c.update({"v(up1)": np.full_like(c["time"], VDD)}),
        lambda c: c.update({"v(up2)": np.zeros_like(c["time"]), "v(dn2)": np.zeros_like(c["time"])}),
        lambda c: c.update({"v(up2)": c["v(dn2)"]}),
    ],
    ids=["no overlap", "up never falls", "unit 2 silent", "up and dn together"],
)
def test_broken_detector_fails(change):
    columns = table()
    change(columns)
    with pytest.raises(pfd_post.MeasureError):
        pfd_post.figures(columns, VDD)


def test_short_record_fails():
    with pytest.raises(pfd_post.MeasureError):
        pfd_post.figures(table(stop=60 * NS), VDD)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "pfd_tran.txt", table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pfd_post.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "reset_overlap_ns = 0.3700",
        "reset_overlap_spread_ps = 50.00",
        "up_cross_frac = 0.300",
        "dn_cross_frac = 0.700",
        "pump_charge_fc = 8.000",
        "first_pulse_dn = 1",
        "pulses_while_disabled = 0",
        "pfd_power_uw = 60.00",
    ]


@pytest.mark.parametrize(
    "text",
    ["", " time v(up1)\n", " time v(up1) v(dn1)\n 0 0 0\n 1e-9 x 0\n"],
    ids=["empty", "header only", "non-numeric"],
)
def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch, text):
    (tmp_path / "pfd_tran.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pfd_post.main() == 1


def test_main_fails_without_the_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pfd_post.main() == 1


def test_main_fails_without_a_supply(tmp_path, monkeypatch):
    write(tmp_path / "pfd_tran.txt", table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pfd_post.main() == 1
