# block characterisation: line schedule and readings, pump, window, PFD, preset and bias figures

import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import characterise as ch

measure = ch.measure
NS = 1e-9
T = 4 * NS
VDD = 1.2
CASES = Path(__file__).resolve().parent / "cases"


# line schedule

def test_group_orders_cover_every_order_with_its_turn_offs():
    orders = dict((order, cost) for cost, order in ch.group_orders(range(8), None))
    assert len(orders) == 40320
    assert min(orders.values()) == 2
    assert orders[(0, 1, 3, 7, 2, 6, 4, 5)] == 2
    assert orders[tuple(range(8))] == 3
    entered = dict((order, cost) for cost, order in ch.group_orders([0, 7], 7))
    assert entered == {(0, 7): 1, (7, 0): 1}


def test_turns_off_reads_bits_not_values():
    assert ch.turns_off(1, 2)
    assert not ch.turns_off(2, 3)
    assert ch.turns_off(4, 3)
    assert not ch.turns_off(0, 7)


def test_visiting_order_groups_by_vctrl_from_the_top():
    points = [(7, 0.6), (0, 0.6), (0, 0.4), (2, 0.4), (1, 0.4), (7, 0.4)]
    steps = ch.visiting_order(points, T)
    assert [s.vctrl for s in steps] == [0.6, 0.6, 0.4, 0.4, 0.4, 0.4]
    assert sorted((s.code, s.vctrl) for s in steps) == sorted(points)


def test_visiting_order_wakes_every_step_but_the_first():
    points = [(c, 0.6) for c in range(8)] + [(0, 0.4), (7, 0.4)]
    steps = ch.visiting_order(points, T)
    assert [s.wake for s in steps] == [0] + [1] * 9
    assert all(s.counted == 1 for s in steps)


def test_visiting_order_turns_bits_off_as_seldom_as_it_can():
    points = [(c, 0.6) for c in range(8)] + [(0, 0.4), (7, 0.4)]
    codes = [s.code for s in ch.visiting_order(points, T)]
    # two turn-offs among eight codes, and one more for codes 0 and 7 at 0.4 V
    assert sum(ch.turns_off(a, b) for a, b in zip(codes, codes[1:])) == 3


def test_visiting_order_refuses_a_code_out_of_range():
    with pytest.raises(ch.BenchError):
        ch.visiting_order([(8, 0.6)], T)
    with pytest.raises(ch.BenchError):
        ch.visiting_order([(-1, 0.6)], T)


def test_timeline_rests_before_every_change():
    steps = [ch.Step(0, 0.6, T), ch.Step(4, 0.6, T, wake=1), ch.Step(0, 0.4, 2 * T, wake=1)]
    launches, changes, stop = ch.timeline(steps)
    assert [index for _, index, _ in launches] == [None] * ch.PRECONDITION_CYCLES + [0, None, 1, None, 2]
    starts = [start for start, _, _ in launches]
    lows = [low for _, _, low in launches]
    assert np.allclose(np.diff(starts[:4]), T)
    assert [(code, v) for _, code, v in changes] == [(4, 0.6), (0, 0.4)]

    # a code change waits for the line to clear, a VCTRL step also for the bias
    assert changes[0][0] == pytest.approx(starts[3] + T / 2 + ch.EDGE + ch.CLEAR_TIME)
    assert starts[4] - changes[0][0] == pytest.approx(ch.EDGE + ch.CODE_SETTLE)
    assert starts[5] - starts[4] == pytest.approx(T)
    assert starts[6] - changes[1][0] == pytest.approx(ch.VCTRL_RAMP + ch.VCTRL_SETTLE)

    # a slow-clocked step holds the reference low for a whole period
    assert starts[7] - starts[6] == pytest.approx(2 * T)
    assert lows[:6] == pytest.approx([T / 2] * 6) and lows[6:] == pytest.approx([T, T])
    assert stop == pytest.approx(starts[-1] + T + ch.EDGE + ch.CLEAR_TIME)


def test_line_sources_change_bits_and_vctrl_where_the_steps_say():
    steps = [ch.Step(1, 0.7, T), ch.Step(6, 0.5, T, wake=1)]
    launches, changes, _ = ch.timeline(steps)
    text = ch.line_sources(steps, launches, changes, VDD)

    def pairs(name):
        line = " ".join(row.lstrip("+") for row in text.splitlines()
                        if row.startswith(name) or row.startswith("+")).split(name, 1)[1]
        numbers = line.split("pwl(", 1)[1].split(")", 1)[0].split()
        values = [float(x) for x in numbers]
        return list(zip(values[0::2], values[1::2]))

    change = changes[0][0]
    for bit, (before, after) in enumerate([(1, 0), (0, 1), (0, 1)]):
        points = pairs(f"vc{bit} ")
        assert points[0] == (0, VDD * before)
        assert points[-1][1] == VDD * after
        assert points[-1][0] == pytest.approx(change + ch.EDGE)
    vctrl = pairs("vforce ")
    assert vctrl[0] == (0, 0.7) and vctrl[-1][1] == 0.5
    assert vctrl[-2][0] == pytest.approx(change)
    reference = pairs("vref ")
    falls = [t for (t, v), (_, before) in zip(reference[1:], reference) if v == 0 and before == VDD]
    rises = [t for (t, v), (_, before) in zip(reference[1:], reference) if v == VDD and before == 0]
    assert len(falls) == len(rises) == len(launches)
    lows = np.array(rises) - np.array(falls)
    assert lows == pytest.approx([T / 2] * len(launches))


def test_timeline_refuses_no_steps_and_a_bad_code():
    with pytest.raises(ch.BenchError):
        ch.timeline([])
    with pytest.raises(ch.BenchError):
        ch.timeline([ch.Step(9, 0.6, T)])


# line readings

def synthetic_rises(launches, delays, phase=0.6 * NS, lost=()):
    """Tap edges of each launch for the given line delays, spread evenly over the traced taps."""
    rises = [[] for _ in ch.deck.TRACED_TAPS]
    for number, ((start, *_), delay) in enumerate(zip(launches, delays)):
        for position, tap in enumerate(ch.deck.TRACED_TAPS):
            if number in lost and tap > 16:
                continue
            rises[position].append(start + phase + delay * tap / 32)
    return [np.array(edges) for edges in rises]


def test_step_delays_read_each_counted_launch():
    steps = [ch.Step(0, 0.6, T), ch.Step(7, 0.6, T, counted=2, wake=1)]
    launches, _, _ = ch.timeline(steps)
    delays = [2.0 * NS] * 4 + [3.1 * NS, 3.0 * NS, 3.5 * NS]
    result = ch.step_delays(synthetic_rises(launches, delays), launches, steps, T)
    assert result[0] == [pytest.approx(2.0 * NS)]
    assert result[1] == [pytest.approx(3.0 * NS), pytest.approx(3.5 * NS)]


def test_step_delays_pair_a_tap_0_edge_later_than_a_period():
    steps = [ch.Step(7, 0.3, T, counted=3)]
    launches, _, _ = ch.timeline(steps)
    delays = [7 * NS] * 6
    result = ch.step_delays(synthetic_rises(launches, delays, phase=1.1 * T), launches, steps, T)
    assert result[0] == [pytest.approx(7 * NS)] * 3


def test_step_delays_give_nan_for_a_lost_edge():
    steps = [ch.Step(0, 0.6, T), ch.Step(3, 0.6, T, wake=1)]
    launches, _, _ = ch.timeline(steps)
    result = ch.step_delays(synthetic_rises(launches, [2 * NS] * 6, lost=(5,)), launches, steps, T)
    assert result[0] == [pytest.approx(2 * NS)]
    assert math.isnan(result[1][0])


def test_step_delays_ignore_a_wake_up_pulse_dying_past_tap_24():
    steps = [ch.Step(0, 0.6, T), ch.Step(0, 0.5, T, wake=1)]
    launches, _, _ = ch.timeline(steps)
    delays = [2 * NS] * 4 + [5.0 * NS, 3.0 * NS]
    rises = synthetic_rises(launches, delays)
    # the slow wake-up launch (index 4) dies past tap 24, and the counted launch reaches
    # tap 32 3.25 ns after the wake-up's tap-24 edge
    wake = launches[4][0] + 0.6 * NS + 5.0 * NS
    rises[-1] = rises[-1][~np.isclose(rises[-1], wake, rtol=0, atol=1e-13)]
    result = ch.step_delays(rises, launches, steps, T)
    assert result[1] == [pytest.approx(3.0 * NS)]


def test_step_delays_refuse_a_trace_with_one_long_hop():
    steps = [ch.Step(0, 0.6, T), ch.Step(0, 0.5, T, wake=1)]
    launches, _, _ = ch.timeline(steps)
    rises = synthetic_rises(launches, [2 * NS] * 6)
    late = rises[-1].copy()
    late[-1] += 1.5 * NS
    rises[-1] = late
    result = ch.step_delays(rises, launches, steps, T)
    assert result[0] == [pytest.approx(2 * NS)]
    assert math.isnan(result[1][0])


def test_launch_edges_fail_on_a_missing_or_early_edge():
    steps = [ch.Step(0, 0.6, T)]
    launches, _, _ = ch.timeline(steps)
    rises = synthetic_rises(launches, [2 * NS] * 4)
    with pytest.raises(measure.MeasureError):
        ch.launch_edges(rises[0][:-1], launches, T)
    early = rises[0].copy()
    early[1] = launches[1][0] - 0.1 * NS
    with pytest.raises(measure.MeasureError):
        ch.launch_edges(early, launches, T)


def test_line_read_from_the_recorded_run():
    """tt line at code 4 and 0.72 V: tap 0 rises at 69.3041 ns and tap 32 at 72.6700 ns."""
    data = measure.read_table(CASES / "line_points_tt_c4.txt")
    steps = [ch.Step(4, 0.72, T)]
    launches = [(67.26 * NS, 0, T / 2), (71.26 * NS, None, T / 2)]
    result = ch.step_delays(ch.deck.rising_edges(data, VDD), launches, steps, T)
    assert result[0][0] == pytest.approx(3.3659 * NS, abs=0.2e-12)


def test_empty_at_changes_finds_a_pulse_in_flight():
    t = np.linspace(0, 20 * NS, 201)
    high = ((t > 5 * NS) & (t < 7 * NS)) * VDD
    data = {"time": t}
    for tap in ch.deck.TRACED_TAPS:
        data[f"v(ph{tap})"] = high if tap == 32 else np.zeros_like(t)
    assert ch.empty_at_changes(data, [(10 * NS, 1, 0.6)], VDD) == []
    assert len(ch.empty_at_changes(data, [(6 * NS, 1, 0.6)], VDD)) == 1


# pump and window comparators

def dc_table(vdd=VDD, up=-20e-6, dn=21e-6):
    x = np.linspace(0, vdd, 1201)
    return {
        "v-sweep": x,
        "i(vmup)": np.full_like(x, up) * (1 + 0.1 * x),
        "i(vmdn)": np.full_like(x, dn) * (1 - 0.1 * x),
        "v(under)": np.where(x < 0.31, vdd, 0.0),
        "v(over)": np.where(x > 0.89, vdd, 0.0),
        "v(vmid)": np.full_like(x, 0.6),
        "v(vlow)": np.full_like(x, 0.396),
        "i(vdd)": np.full_like(x, -1e-6),
    }


def test_pump_currents_sign_and_size():
    volts, up, dn = ch.pump_currents(dc_table(), VDD, fractions=(0.25, 0.5))
    assert volts == pytest.approx([0.3, 0.6])
    assert up == pytest.approx([20e-6 * 1.03, 20e-6 * 1.06])
    assert dn == pytest.approx([21e-6 * 0.97, 21e-6 * 0.94])


def test_pump_currents_refuse_a_swapped_sign_or_missing_column():
    with pytest.raises(measure.MeasureError):
        ch.pump_currents(dc_table(up=20e-6), VDD)
    with pytest.raises(measure.MeasureError):
        ch.pump_currents(dc_table(dn=-21e-6), VDD)
    table = dc_table()
    del table["i(vmdn)"]
    with pytest.raises(measure.MeasureError):
        ch.pump_currents(table, VDD)
    with pytest.raises(measure.MeasureError):
        ch.pump_currents(dc_table(), VDD, fractions=(0.5, 1.1))


def test_window_levels():
    levels = ch.window_levels(dc_table(), VDD)
    assert levels["under_v"] == pytest.approx(0.3095, abs=1e-4)
    assert levels["over_v"] == pytest.approx(0.8905, abs=1e-4)
    assert levels["vmid_v"] == pytest.approx(0.6)
    assert levels["vlow_v"] == pytest.approx(0.396)


def test_window_levels_refuse_swapped_outputs_and_missing_column():
    table = dc_table()
    table["v(under)"], table["v(over)"] = table["v(over)"], table["v(under)"]
    with pytest.raises(measure.MeasureError):
        ch.window_levels(table, VDD)
    table = dc_table()
    table["v(vmid)"], table["v(vlow)"] = table["v(vlow)"], table["v(vmid)"]
    with pytest.raises(measure.MeasureError):
        ch.window_levels(table, VDD)
    table = dc_table()
    del table["v(over)"]
    with pytest.raises(measure.MeasureError):
        ch.window_levels(table, VDD)


# phase detector

def pulse_train(t, starts, width):
    return np.where(np.any([(t >= s) & (t < s + width) for s in starts], axis=0), VDD, 0.0)


def test_reset_overlap_is_the_shorter_pulse():
    t = np.arange(0, 20 * NS, 1e-12)
    starts = [6 * NS, 10 * NS, 14 * NS]
    up = pulse_train(t, starts, 0.45 * NS)
    dn = pulse_train(t, [s + 0.05 * NS for s in starts], 0.45 * NS)
    table = {"time": t, "v(up)": up, "v(dn)": dn}
    assert ch.reset_overlap(table, VDD) == pytest.approx(0.40 * NS, abs=2e-12)
    table = {"time": t, "v(up)": dn, "v(dn)": up}
    assert ch.reset_overlap(table, VDD) == pytest.approx(0.40 * NS, abs=2e-12)


def test_reset_overlap_needs_pulses_and_columns():
    t = np.arange(0, 20 * NS, 1e-12)
    up = pulse_train(t, [6 * NS, 10 * NS], 0.4 * NS)
    with pytest.raises(measure.MeasureError):
        ch.reset_overlap({"time": t, "v(up)": up, "v(dn)": np.zeros_like(t)}, VDD)
    with pytest.raises(measure.MeasureError):
        ch.reset_overlap({"time": t, "v(up)": up}, VDD)


# first-order steps

@pytest.mark.parametrize("start, final", [(0.0, 0.6), (1.2, 0.4)])
def test_step_tau_of_an_exponential(start, final):
    t = np.arange(0, 100 * NS, 0.1 * NS)
    tau = 8 * NS
    v = np.where(t < NS, start, final + (start - final) * np.exp(-(t - NS) / tau))
    assert ch.step_tau(t, v, NS, final) == pytest.approx(tau, rel=0.01)


def test_step_tau_refuses_a_step_that_does_not_settle():
    t = np.arange(0, 20 * NS, 0.1 * NS)
    v = 0.6 * (1 - np.exp(-t / (40 * NS)))
    with pytest.raises(measure.MeasureError):
        ch.step_tau(t, v, 0, 0.6)
    ringing = 0.6 + 0.6 * np.exp(-t / (2 * NS)) * np.cos(t / NS)
    with pytest.raises(measure.MeasureError):
        ch.step_tau(t, ringing, 0, 0.6)


def preset_table(tau_mid, tau_low):
    t = np.arange(0, ch.PRESET_STOP, 0.2 * NS)
    after = np.clip(t - ch.PRESET_START, 0, None)
    return {"time": t,
            "v(rise)": 0.6 * (1 - np.exp(-after / tau_mid)),
            "v(fall)": 0.396 + (VDD - 0.396) * np.exp(-after / tau_low),
            "v(vmidmid)": np.full_like(t, 0.6), "v(vlowlow)": np.full_like(t, 0.396)}


def test_preset_taus_both_presets():
    taus = ch.preset_taus(preset_table(6 * NS, 9 * NS), VDD)
    assert taus["vmid"] == pytest.approx(6 * NS, rel=0.01)
    assert taus["vlow"] == pytest.approx(9 * NS, rel=0.01)
    taus = ch.preset_taus(preset_table(9 * NS, 6 * NS), VDD)
    assert taus["vmid"] == pytest.approx(9 * NS, rel=0.01)
    assert taus["vlow"] == pytest.approx(6 * NS, rel=0.01)


def test_preset_taus_refuse_a_preset_that_misses_its_level():
    table = preset_table(6 * NS, 9 * NS)
    table["v(rise)"] = table["v(rise)"] * 0.9
    with pytest.raises(measure.MeasureError):
        ch.preset_taus(table, VDD)


def bias_record(tau_n, tau_p):
    """A VCTRL step from 0.72 to 0.6 V at 20 ns with the line idle, and one launch after it."""
    launches = [(1 * NS, 0), (20 * NS + ch.VCTRL_RAMP + ch.VCTRL_SETTLE, 1)]
    changes = [(20 * NS, 0, 0.6)]
    t = np.arange(0, launches[-1][0] + 5 * NS, 0.05 * NS)
    after = np.clip(t - 20 * NS - ch.VCTRL_RAMP, 0, None)
    data = {"time": t,
            "v(vctrl)": np.interp(t, [0, 20 * NS, 20 * NS + ch.VCTRL_RAMP], [0.72, 0.72, 0.6]),
            "v(vcn)": 0.70 + 0.03 * np.exp(-after / tau_n),
            "v(vcp)": 0.45 - 0.03 * np.exp(-after / tau_p)}
    return data, changes, launches


def test_bias_lag_takes_the_slower_node_in_both_orders():
    assert ch.bias_lag(*bias_record(3 * NS, 6 * NS)) == pytest.approx(6 * NS, rel=0.02)
    assert ch.bias_lag(*bias_record(6 * NS, 3 * NS)) == pytest.approx(6 * NS, rel=0.02)


def test_bias_lag_needs_a_vctrl_step():
    data, changes, launches = bias_record(3 * NS, 6 * NS)
    data["v(vctrl)"] = np.full_like(data["time"], 0.6)
    with pytest.raises(measure.MeasureError):
        ch.bias_lag(data, changes, launches)


def test_bias_lag_refuses_a_record_that_stops_at_the_step():
    data, changes, launches = bias_record(3 * NS, 6 * NS)
    keep = data["time"] <= 20.1 * NS
    cut = {name: values[keep] for name, values in data.items()}
    with pytest.raises(measure.MeasureError):
        ch.bias_lag(cut, changes, launches)


# separable form

def separable_delays(weights):
    d0 = np.array([2.0, 2.5, 3.0, 4.0])
    d7 = np.array([4.0, 5.0, 6.5, 8.0])
    rows = np.full((8, 4), np.nan)
    rows[0], rows[7] = d0, d7
    for code, w in weights.items():
        rows[code] = d0 + w * (d7 - d0)
    return rows


def test_separable_form_holds_exactly():
    rows = separable_delays({3: 0.4, 5: 0.7})
    residuals, weight = ch.separable_residuals(rows, 3)
    assert weight == pytest.approx(0.4)
    assert np.max(np.abs(residuals)) < 1e-12
    assert ch.worst_separable_residual(rows) == pytest.approx(0, abs=1e-12)


def test_worst_separable_residual_keeps_sign_in_both_orders():
    rows = separable_delays({2: 0.3, 4: 0.6})
    rows[2, 1] *= 1.02
    rows[4, 2] *= 0.95
    worst = ch.worst_separable_residual(rows)
    assert -0.06 < worst < -0.02
    swapped = rows.copy()
    swapped[[2, 4]] = rows[[4, 2]]
    assert ch.worst_separable_residual(swapped) == pytest.approx(worst)


def test_separable_form_refuses_code_7_shorter_than_code_0():
    rows = separable_delays({3: 0.4})
    rows[[0, 7]] = rows[[7, 0]]
    with pytest.raises(measure.MeasureError):
        ch.separable_residuals(rows, 3)


# parameter file

def test_line_table_fills_nulls_and_needs_codes_0_and_7():
    volts = [0.4, 0.6]
    results = {(0, 0.4): 4e-9, (0, 0.6): 3e-9, (7, 0.4): 8e-9, (7, 0.6): 6e-9, (3, 0.6): 4.5e-9}
    rows = ch.line_table(volts, results)
    assert rows[0] == [4.0, 3.0] and rows[7] == [8.0, 6.0]
    assert rows[3] == [None, 4.5] and rows[1] == [None, None]
    results[(7, 0.4)] = math.nan
    with pytest.raises(ch.BenchError):
        ch.line_table(volts, results)


def test_line_volts_put_the_window_levels_in():
    volts = ch.line_volts(1.2, {"vmid_v": 0.6013, "vlow_v": 0.3964})
    assert volts == sorted(volts) and len(volts) == len(ch.LINE_FRACTIONS)
    assert 0.6013 in volts and 0.3964 in volts and 0.6 not in volts


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ch.BenchError):
        ch.main(["characterise.py"])


@pytest.mark.parametrize("corner, vdd", [("tt", 1.2), ("slow", 1.14), ("fast", 1.26)])
def test_recorded_parameter_file(corner, vdd):
    data = json.loads((CASES / f"model_{corner}.json").read_text())
    assert data["corner"] == corner and data["vdd_v"] == vdd
    assert "benches/characterise.py" in data["source"]
    volts = data["line"]["vctrl_v"]
    assert volts == sorted(volts) and len(set(volts)) == len(volts)
    rows = data["line"]["delay_ns"]
    assert len(rows) == 8 and all(len(row) == len(volts) for row in rows)
    for code in (0, 7):
        assert all(isinstance(x, float) for x in rows[code])
    window = data["window"]
    for code in range(8):
        for v in (window["vmid_v"], window["vlow_v"]):
            assert rows[code][volts.index(round(v, 5))] is not None
    # longer for a larger code and shorter for a higher VCTRL
    for column in range(len(volts)):
        assert rows[7][column] > rows[0][column]
    for v in (window["vmid_v"], window["vlow_v"]):
        column = [row[volts.index(round(v, 5))] for row in rows]
        assert all(np.diff(column) > 0)
    assert all(np.diff(rows[0]) < 0) and all(np.diff(rows[7]) < 0)
    assert window["under_v"] < window["vlow_v"] < window["vmid_v"] < window["over_v"] < data["vdd_v"]
    pump = data["pump"]
    assert len(pump["up_ua"]) == len(pump["dn_ua"]) == len(pump["vctrl_v"])
    for key in ("vctrl_capacitance_pf", "reset_overlap_ns", "preset_tau_ns", "bias_lag_ns"):
        assert data[key] > 0
    release = data["release"]
    assert "benches/characterise.py" in release["source"] and f"corner {corner}," in release["source"]
    assert len(release["time_ns"]) == len(release["charge_error_fc"]) >= 2
    assert release["time_ns"][0] >= 0 and all(np.diff(release["time_ns"]) > 0)
    assert release["time_ns"][-1] > release["recovery_ns"]


def test_tuning_check_reads_the_tuning_figures(tmp_path):
    rows = separable_delays({c: c / 7 for c in range(1, 7)})
    fractions = [200, 290, 500, 1000]
    lines = [f"delay_c{code}_v{milli:04d}_ns = {rows[code][column]:.6f}"
             for code in range(8) for column, milli in enumerate(fractions)]
    log = tmp_path / "post.log"
    log.write_text("\n".join(lines) + "\n")
    fitted, everywhere, columns = ch.tuning_check(log)
    assert columns == [0.29, 0.5]
    assert abs(fitted) < 1e-6 and abs(everywhere) < 1e-6

    lines[3 * 4 + 3] = f"delay_c3_v1000_ns = {rows[3][3] * 1.03:.6f}"
    log.write_text("\n".join(lines) + "\n")
    fitted, _, _ = ch.tuning_check(log)
    assert 0.02 < fitted < 0.04


def test_tuning_check_refuses_a_log_without_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("tuning_post: no such column\n")
    with pytest.raises(measure.MeasureError):
        ch.tuning_check(log)
    with pytest.raises(OSError):
        ch.tuning_check(tmp_path / "missing.log")


# whole characterisation on recorded-shape tables

def lagging(t, target, tau):
    """target followed through a first-order lag of tau."""
    out = np.empty_like(target)
    out[0] = target[0]
    for i in range(1, len(t)):
        out[i] = target[i] + (out[i - 1] - target[i]) * math.exp(-(t[i] - t[i - 1]) / tau)
    return out


def fake_line(monkeypatch, asked):
    """Line runs replaced by a line of (2 + code / 3) 1.2 V / VCTRL ns, and a bias lagging by 3 and 6 ns."""
    def line_run(run, steps, stem):
        asked.extend(steps)
        delays = [[(2 + step.code / 3) * 1.2 / step.vctrl * NS] for step in steps]
        _, changes, stop = ch.timeline(steps)
        t = np.arange(0, stop, 0.05 * NS)
        times = [0] + [time + ch.VCTRL_RAMP for time, _, _ in changes]
        levels = [steps[0].vctrl] + [v for _, _, v in changes]
        vctrl = np.array([levels[np.searchsorted(times, x, side="right") - 1] for x in t])
        data = {"time": t, "v(vctrl)": vctrl,
                "v(vcn)": lagging(t, 0.3 + 0.5 * vctrl, 3 * NS), "v(vcp)": lagging(t, 0.9 - 0.5 * vctrl, 6 * NS)}
        return delays, data
    monkeypatch.setattr(ch, "line_run", line_run)


def test_line_points_slow_clock_at_vlow_and_below(monkeypatch):
    asked = []
    fake_line(monkeypatch, asked)
    results = ch.line_points({"vdd": VDD, "period": T}, [(0, 0.6), (7, 0.6), (3, 0.40), (3, 0.43)])
    assert results[(3, 0.4)] == pytest.approx(3 * 3 * NS)
    assert results[(7, 0.6)] == pytest.approx((2 + 7 / 3) * 2 * NS)
    periods = {(s.code, s.vctrl): s.period for s in asked}
    assert periods == {(0, 0.6): T, (7, 0.6): T, (3, 0.43): T, (3, 0.4): 2 * T}


def test_characterise_writes_every_key(monkeypatch):
    asked = []
    fake_line(monkeypatch, asked)
    monkeypatch.setattr(ch, "pump_window_run", lambda run: dc_table())
    monkeypatch.setattr(ch.deck, "loop_capacitance", lambda run: 0.683e-12)
    monkeypatch.setattr(ch.deck, "vctrl_capacitance", lambda run: 0.758e-12)
    t = np.arange(0, 20 * NS, 1e-12)
    starts = [6 * NS, 10 * NS, 14 * NS]
    pfd = {"time": t, "v(up)": pulse_train(t, starts, 0.43 * NS), "v(dn)": pulse_train(t, starts, 0.5 * NS)}
    monkeypatch.setattr(ch, "pfd_run", lambda run: pfd)
    monkeypatch.setattr(ch, "preset_run", lambda run: preset_table(6 * NS, 9 * NS))
    monkeypatch.setattr(ch, "line_phases", lambda run: {
        (step.code, step.vctrl): 1 * NS + 0.45 * (2 + step.code / 3) * 1.2 / step.vctrl * NS for step in asked})
    monkeypatch.setattr(ch, "rest_lag", lambda run, code, centre: 6 * NS)
    released = []

    def release_run(run, vctrl):
        released.append(vctrl)
        _, release, _, _ = ch.release_timing(T)
        edges = ch.release_edges(T)
        t, current = charge_pulses(edges, 0.1e-15 - 2e-15 * np.exp(-(edges - release) / (40 * NS)))
        return {"time": t, "i(vcharge)": current}
    monkeypatch.setattr(ch, "release_run", release_run)
    data = ch.characterise({"vdd": VDD, "period": T, "fref": 1 / T, "folder": Path("."), "cpu": {}}, "tt")

    assert data["line"]["vctrl_v"] == [0.312, 0.396, 0.6, 0.852]
    rows = data["line"]["delay_ns"]
    assert rows[4][2] == pytest.approx((2 + 4 / 3) * 1.2 / 0.6, abs=1e-4)
    assert rows[0][1] == pytest.approx(2 * 1.2 / 0.396, abs=1e-4)
    assert rows[4][0] is None and rows[4][1] is None and rows[0][0] is not None
    assert data["window"]["vmid_v"] == 0.6 and data["window"]["vlow_v"] == 0.396
    assert data["reset_overlap_ns"] == pytest.approx(0.43, abs=0.002)
    assert data["preset_tau_ns"] == pytest.approx(9, rel=0.01)
    assert data["bias_lag_ns"] == pytest.approx(6, rel=0.02)
    assert data["vctrl_capacitance_pf"] == pytest.approx(0.758)
    assert data["tap0_share"] == pytest.approx(0.45, abs=1e-4)
    assert len(data["pump"]["up_ua"]) == len(ch.PUMP_FRACTIONS)
    assert json.loads(json.dumps(data)) == data
    assert "corner tt" in data["source"]

    # released at the lock point of the searched code on the model's line
    params = ch.model.parameters.from_dict(data)
    line = ch.model.Line(params)
    code = ch.model.choose_code(params, 1 / T, line)
    assert released == [pytest.approx(line.lock_vctrl(code, T, params.under, params.over), abs=1e-9)]
    release = data["release"]
    assert release["vctrl_v"] == pytest.approx(released[0], abs=1e-5)
    assert release["settled_fc"] == pytest.approx(0.1, abs=1e-4)
    # 2 fC falls to the band, 1 ps of the pump's current at the lock point, in ln(2 fC / band) time constants
    band = 1e-12 * float(np.mean([np.interp(released[0], params.pump_vctrl, current)
                                  for current in (params.pump_up, params.pump_dn)]))
    expected = 40 * math.log(2e-15 / band)
    assert expected <= release["recovery_ns"] < expected + 4
    assert release["time_ns"][-1] == pytest.approx(release["recovery_ns"] + 4, abs=1e-3)
    assert release["charge_error_fc"][0] == pytest.approx(-2 * math.exp(-release["time_ns"][0] / 40), abs=1e-4)


def test_line_lag_of_a_first_order_line():
    step = 30 * NS
    times = step + np.arange(0.5, 18) * T
    delays = 4.38 * NS - 1.0 * NS * np.exp(-(times - step) / (6 * NS))
    assert ch.line_lag(times, delays, step) == pytest.approx(6 * NS, rel=0.01)
    falling = 2 * 4.38 * NS - delays
    assert ch.line_lag(times, falling, step) == pytest.approx(6 * NS, rel=0.01)


def test_line_lag_refuses_too_few_or_early_delays():
    step = 30 * NS
    times = step + np.arange(0.5, 3) * T
    with pytest.raises(measure.MeasureError):
        ch.line_lag(times, 4 * NS - NS * np.exp(-(times - step) / (6 * NS)), step)
    times = step + np.arange(-1.5, 10) * T
    with pytest.raises(measure.MeasureError):
        ch.line_lag(times, 4 * NS - NS * np.exp(-np.abs(times - step) / (6 * NS)), step)


def test_tap0_share_is_the_slope_of_phase_against_line():
    delays = np.array([3.0, 4.0, 5.5]) * NS
    assert ch.tap0_share(delays, 0.8 * NS + 0.52 * delays) == pytest.approx(0.52, abs=1e-9)
    assert ch.tap0_share(delays[::-1], (0.8 * NS + 0.52 * delays)[::-1]) == pytest.approx(0.52, abs=1e-9)


@pytest.mark.parametrize("delays, phases", [
    ([3 * NS], [2 * NS]),
    ([3 * NS, 3.01 * NS], [2 * NS, 2.01 * NS]),
    ([3 * NS, 4 * NS], [2 * NS, 1 * NS]),
    ([3 * NS, 4 * NS], [2 * NS, float("nan")]),
])
def test_tap0_share_refuses_too_little_or_a_wrong_slope(delays, phases):
    with pytest.raises(measure.MeasureError):
        ch.tap0_share(delays, phases)


# release from the VDD preset

def charge_pulses(edges, charges, period=T, step=5e-12):
    """Holding-source current with each cycle's charge as a 0.5 ns square pulse just after its edge."""
    t = np.arange(edges[0] - period, edges[-1] + period, step)
    current = np.zeros_like(t)
    for edge, charge in zip(edges, charges):
        inside = (t >= edge + 0.1 * NS) & (t < edge + 0.6 * NS)
        # the pump's charge runs out of the holding source
        current[inside] = -charge / (0.5 * NS)
    return t, current


def test_cycle_charges_read_each_cycle_with_its_sign():
    edges = 10 * NS + T * np.arange(4)
    charges = np.array([1.5e-15, -0.5e-15, 0.2e-15, -2.0e-15])
    t, current = charge_pulses(edges, charges)
    read = ch.cycle_charges(t, current, edges, T)
    assert read == pytest.approx(charges, abs=0.02e-15)


def test_cycle_charges_refuse_a_cycle_off_the_record_or_garbled_input():
    edges = 10 * NS + T * np.arange(4)
    t, current = charge_pulses(edges, np.full(4, 1e-15))
    with pytest.raises(measure.MeasureError):
        ch.cycle_charges(t, current, np.append(edges, edges[-1] + 3 * T), T)
    with pytest.raises(measure.MeasureError):
        ch.cycle_charges(t, current[:-1], edges, T)
    with pytest.raises(measure.MeasureError):
        ch.cycle_charges(t, np.where(t > 12 * NS, np.nan, current), edges, T)
    with pytest.raises(measure.MeasureError):
        ch.cycle_charges(t, current, [], T)


def recovering(release=2 * NS, settled=0.1e-15, dip=-2e-15, tau=60 * NS, cycles=150):
    times = release + 28 * NS + T * np.arange(cycles)
    return times, settled + dip * np.exp(-(times - release) / tau)


def test_release_recovery_of_an_exponential():
    release, band = 2 * NS, 0.013e-15
    times, charges = recovering(release)
    found = ch.release_recovery(times, charges, release, band)
    assert found["settled"] == pytest.approx(0.1e-15, abs=0.001e-15)
    # 2 fC falls to 13 aC after ln(2 / 0.013) time constants, the next cycle edge after that
    expected = 60 * NS * math.log(2 / 0.013)
    assert expected <= found["recovery"] < expected + T
    assert times[found["index"]] - release == pytest.approx(found["recovery"])
    assert abs(found["slope"]) * 80 * NS < band / 2


def test_release_recovery_takes_the_last_excursion_of_either_sign():
    release, band = 2 * NS, 0.013e-15
    times, charges = recovering(release)
    late = charges.copy()
    late[100] += 0.05e-15
    assert ch.release_recovery(times, late, release, band)["index"] == 101
    late[100] -= 0.1e-15
    assert ch.release_recovery(times, late, release, band)["index"] == 101
    early = recovering(release, dip=+2e-15)[1]
    assert ch.release_recovery(times, early, release, band)["recovery"] == pytest.approx(
        ch.release_recovery(times, charges, release, band)["recovery"])


def test_release_table_is_the_error_against_time_since_release():
    release = 2 * NS
    times, charges = recovering(release)
    found = ch.release_recovery(times, charges, release, 0.013e-15)
    table = ch.release_table(times, charges, release, found["settled"], found["index"])
    assert len(table["time_ns"]) == found["index"] + 2
    assert table["time_ns"][0] == pytest.approx(28.0)
    assert table["charge_error_fc"][0] == pytest.approx(-2 * math.exp(-28 / 60), abs=2e-4)
    assert abs(table["charge_error_fc"][-1]) <= 0.013


def test_release_recovery_refuses_a_record_that_never_settles():
    release, band = 2 * NS, 0.013e-15
    times, charges = recovering(release, tau=300 * NS)
    with pytest.raises(measure.MeasureError, match="not settled"):
        ch.release_recovery(times, charges, release, band)
    times, charges = recovering(release)
    ringing = charges + 0.02e-15 * np.where(np.arange(len(charges)) % 2, 1, -1)
    with pytest.raises(measure.MeasureError, match="not settled"):
        ch.release_recovery(times, ringing, release, band)


def test_release_recovery_refuses_missing_or_garbled_input():
    release, band = 2 * NS, 0.013e-15
    times, charges = recovering(release)
    with pytest.raises(measure.MeasureError):
        ch.release_recovery(times[:3], charges[:3], release, band)
    with pytest.raises(measure.MeasureError):
        ch.release_recovery(times, charges[:-1], release, band)
    with pytest.raises(measure.MeasureError):
        ch.release_recovery(times, np.where(times > 100 * NS, np.nan, charges), release, band)
    with pytest.raises(measure.MeasureError):
        ch.release_recovery(times, charges, times[5], band)
    with pytest.raises(measure.MeasureError):
        ch.release_recovery(times, charges, release, 0.0)


def test_release_edges_skip_the_arming_edge_and_stay_in_the_record():
    first, release, enable, stop = ch.release_timing(T)
    edges = ch.release_edges(T)
    assert first < release < release + ch.RELEASE_RAMP <= enable < edges[0] - T
    assert edges[0] - enable < 2 * T
    assert edges[-1] + 0.75 * T <= stop < edges[-1] + 1.75 * T
    assert np.allclose(np.diff(edges), T)
    # pump_en a quarter period after an edge
    assert (enable - first) % T == pytest.approx(T / 4)


def sparse_parameters(codes_at_vmid, chosen, stepped_up=False):
    """A parameter file's contents as the loop bench writes them: the search's trial codes at
    vmid alone, the code below the chosen one at vlow too when the search stepped up, and the
    chosen code at three points."""
    volts = [0.396, 0.5, 0.6]
    rows = [[None] * 3 for _ in range(8)]
    for code in codes_at_vmid:
        rows[code][2] = round((2 + code / 3) * 1.2 / 0.6, 5)
    if stepped_up:
        rows[chosen - 1][0] = round((2 + (chosen - 1) / 3) * 1.2 / 0.396, 5)
    rows[chosen] = [round((2 + chosen / 3) * 1.2 / v, 5) for v in volts]
    return {"corner": "tt", "vdd_v": VDD, "source": "", "line": {"vctrl_v": volts, "delay_ns": rows},
            "pump": {"vctrl_v": [0.0, 1.2], "up_ua": [20.0, 20.0], "dn_ua": [20.0, 20.0]},
            "vctrl_capacitance_pf": 0.9, "reset_overlap_ns": 0.43,
            "window": {"under_v": 0.312, "over_v": 0.852, "vmid_v": 0.6, "vlow_v": 0.396},
            "preset_tau_ns": 9.0, "bias_lag_ns": 6.0, "tap0_share": 0.4}


def test_release_point_of_the_loop_bench_table_is_its_one_lock_point():
    code, vctrl, _ = ch.release_point(sparse_parameters((4, 2, 1), 1), 1 / T)
    assert code == 1
    assert vctrl == pytest.approx((2 + 1 / 3) * 1.2 / 4, abs=1e-5)
    # code 2 has two points and a lock point too, but code 3 was fitted
    code, vctrl, params = ch.release_point(sparse_parameters((4, 2, 3), 3, stepped_up=True), 0.7 / (3.6 * NS))
    assert code == 3
    assert vctrl == pytest.approx(0.7, abs=1e-5)
    assert [code for code, _ in ch.model.lock_points(params, 0.7 / (3.6 * NS))] == [2, 3]


def test_release_point_fails_without_a_lock_point_in_the_window():
    with pytest.raises(ch.BenchError):
        ch.release_point(sparse_parameters((4, 2, 1), 1), 1 / (12 * NS))
