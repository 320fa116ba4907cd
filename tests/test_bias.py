# bias bench post script and the model's bias lag from steps about several VCTRL points

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import bias_post
from benches import characterise as ch

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "bias_post.py"
NS = 1e-9
VDD = 1.2
STEP = 0.03
RISE = 5 * NS
DECAY = 3 * NS


# bias bench record

def levels():
    """VCTRL of benches/bias.sp: 30 mV steps about 0.3 and 0.7 VDD."""
    low, high = 0.3 * VDD, 0.7 * VDD
    return [(0, low - 0.015), (300e-9, low + 0.015), (600e-9, low - 0.015), (900e-9, high - 0.015),
            (1300e-9, high + 0.015), (1600e-9, high - 0.015)]


def response(t, start, overshoot):
    """Unit step after start: a 5 ns ramp to 1 + overshoot, then back to 1 with a 3 ns time constant."""
    u = np.clip(t - start, 0, None)
    ramp = (1 + overshoot) * u / RISE
    back = 1 + overshoot * np.exp(-(u - RISE) / DECAY)
    return np.where(u < RISE, ramp, back)


def record(overshoots=None, offsets=None, stop=1900e-9):
    """A bias bench record with the given overshoot (fraction) and vf offset (V) at each edge."""
    overshoots = overshoots or {}
    offsets = offsets or {}
    t = np.arange(0, stop + 1e-12, 0.05 * NS)
    steps = levels()
    vctrl = np.full_like(t, steps[0][1])
    for time, level in steps[1:]:
        vctrl = np.where(t >= time, level, vctrl)
    table = {"time": t, "v(vctrl)": vctrl}
    for name, gain, base in (("v(vcn)", 0.2, 0.5), ("v(vcp)", -0.2, 0.6), ("i(vmeter)", 40e-6, 5e-6)):
        output = np.full_like(t, base + gain * steps[0][1])
        for (time, level), (_, before) in zip(steps[1:], steps):
            edge = next((edge for edge, start in bias_post.EDGES.items() if abs(start - time) < 1e-12), None)
            share = overshoots.get(edge, 0.0) if edge else 0.0
            output = output + gain * (level - before) * response(t, time, share)
        table[name] = output
    vf = vctrl.copy()
    for edge, start in bias_post.EDGES.items():
        vf = np.where((t >= start) & (t < start + bias_post.HOLD), vctrl + offsets.get(edge, 0.0), vf)
    table["v(xbias.vf)"] = vf
    table["i(vddb)"] = np.full_like(t, -500e-6)
    return table


def figures(table):
    return bias_post.figures(table, VDD)


def test_overshoot_and_settling_of_a_known_step():
    result = figures(record({"low_up": 0.10}))
    assert result["overshoot_vcn_low_up_pct"] == pytest.approx(10.0, abs=0.05)
    assert result["overshoot_vcp_low_up_pct"] == pytest.approx(10.0, abs=0.05)
    assert result["overshoot_ipump_low_up_pct"] == pytest.approx(10.0, abs=0.05)
    assert result["settle_vcn_low_up_ns"] == pytest.approx((RISE + DECAY * np.log(5)) / NS, abs=0.1)
    assert result["overshoot_vcn_low_down_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["settle_vcn_low_down_ns"] == pytest.approx(0.98 * RISE / NS, abs=0.1)
    assert result["power_low_uw"] == pytest.approx(600.0)


def test_a_down_step_overshoots_below():
    result = figures(record({"high_down": 0.04}))
    assert result["overshoot_vcn_high_down_pct"] == pytest.approx(4.0, abs=0.05)
    assert result["overshoot_vcn_high_up_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("first, second", [("low_up", "high_down"), ("high_down", "low_up")])
def test_worst_overshoot_in_both_orders(first, second):
    result = figures(record({first: 0.08, second: 0.03}))
    assert result["overshoot_pct"] == pytest.approx(8.0, abs=0.05)


@pytest.mark.parametrize("first, second", [("low_down", "high_up"), ("high_up", "low_down")])
def test_worst_vf_error_keeps_its_sign_in_both_orders(first, second):
    result = figures(record(offsets={first: 0.0015, second: -0.003}))
    assert result["vf_error_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert result[f"vf_error_{first}_mv"] == pytest.approx(1.5, abs=1e-6)
    assert result["vf_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_an_edge_in_the_wrong_direction_fails():
    table = record()
    swapped = (table["time"] >= 1300e-9) & (table["time"] < 1600e-9)
    table["v(vctrl)"] = np.where(swapped, 0.7 * VDD - 0.045, table["v(vctrl)"])
    with pytest.raises(bias_post.MeasureError):
        figures(table)


def test_an_output_still_moving_at_the_end_of_a_hold_fails():
    table = record()
    table["v(vcn)"] = table["v(vcn)"] + 5e-3 * table["time"] / 1e-6
    with pytest.raises(bias_post.MeasureError):
        figures(table)


def test_a_record_that_ends_early_fails():
    with pytest.raises(bias_post.MeasureError):
        figures(record(stop=1500e-9))


def run_post(folder, table=None, text=None):
    if table is not None:
        names = list(table)
        rows = np.column_stack([table[name] for name in names])
        lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
        (folder / "bias.txt").write_text("\n".join(lines) + "\n")
    if text is not None:
        (folder / "bias.txt").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)


def test_the_script_prints_every_figure(tmp_path):
    result = run_post(tmp_path, record({"low_up": 0.02}))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["overshoot_pct"]) == pytest.approx(2.0, abs=0.05)
    assert len(printed) == 4 * 11 + 2 + 5


def test_the_script_fails_without_its_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_the_script_fails_on_a_missing_column(tmp_path):
    table = record()
    del table["v(xbias.vf)"]
    assert run_post(tmp_path, table).returncode != 0


def test_the_script_fails_on_a_garbled_line(tmp_path):
    assert run_post(tmp_path, text="time v(vctrl)\n0 0.345\n1e-9 oops\n").returncode != 0


# bias lag about several centres

def test_rest_steps_read_only_the_small_steps():
    pairs, steps, stop = ch.rest_steps([0.36, 0.84])
    assert len(steps) == 2
    read = [change for centre in steps for change, _ in centre]
    assert [round(level, 3) for _, _, level in read] == [0.33, 0.39, 0.81, 0.87]
    times = [time for time, _ in pairs]
    assert times == sorted(times)
    assert stop == pytest.approx(4 * ch.REST_HOLD + ch.REST_MOVE + ch.REST_HOLD)
    for (time, _, _), (end,) in (item for centre in steps for item in centre):
        assert end == pytest.approx(time + ch.REST_HOLD - ch.VCTRL_RAMP)
    with pytest.raises(ch.BenchError):
        ch.rest_steps([])


def lag_record(pairs, stop, taus):
    """vcn and vcp following VCTRL, each with the time constant that taus gives for its level."""
    t = np.arange(0, stop, 0.02 * NS)
    times, values = zip(*pairs)
    vctrl = np.interp(t, times, values)
    vcn = np.empty_like(t)
    vcn[0] = 0.2 * vctrl[0]
    for index in range(1, len(t)):
        tau = taus(vctrl[index])
        step = t[index] - t[index - 1]
        vcn[index] = vcn[index - 1] + (0.2 * vctrl[index] - vcn[index - 1]) * (1 - np.exp(-step / tau))
    return {"time": t, "v(vcn)": vcn, "v(vcp)": 1.2 - vcn, "v(vctrl)": vctrl}


@pytest.mark.parametrize("slow_low", [True, False])
def test_rest_lag_takes_the_slowest_centre_in_both_orders(monkeypatch, tmp_path, slow_low):
    run = {"vdd": VDD, "period": 4 * NS, "folder": tmp_path, "cpu": {}}
    centres = [0.36, 0.6, 0.84]
    current = {"centres": centres}

    def taus(v):
        low = v < 0.48
        high = v > 0.72
        return 5 * NS if (low and slow_low) or (high and not slow_low) else 2 * NS

    def fake_ngspice(path, run):
        pairs, _, stop = ch.rest_steps(current["centres"])
        table = lag_record(pairs, stop, taus)
        names = list(table)
        rows = np.column_stack([table[name] for name in names])
        (run["folder"] / "rest_lag.dat").write_text(
            " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
        return ""

    monkeypatch.setattr(ch.deck, "line_netlist", lambda run: ch.deck.reference_source(VDD, run["period"]))
    monkeypatch.setattr(ch.deck, "ngspice", fake_ngspice)
    assert ch.rest_lag(run, 4, centres) == pytest.approx(5 * NS, rel=0.03)
    current["centres"] = [0.6]
    assert ch.rest_lag(run, 4, 0.6) == pytest.approx(2 * NS, rel=0.03)
