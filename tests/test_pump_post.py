# pump bench post script: window match, overlap, net charge, ripple and its growth

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import pump_post

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "pump_post.py"
CASES = ROOT / "tests" / "cases"
VDD = 1.14
PS = 1e-12
PERIOD = 4e-9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run(folder, mode):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(SCRIPT), mode], capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def trapezoid(t, starts, widths, ramp=40 * PS):
    """Rail-to-rail pulses whose mid-swing crossings are at start and start + width."""
    points = [(0.0, 0.0)]
    for start, width in zip(starts, widths):
        stop = start + width
        points += [(start - ramp / 2, 0.0), (start + ramp / 2, VDD), (stop - ramp / 2, VDD), (stop + ramp / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def dc_tables(folder, up_ua=20.0, dn_slope=0.0, up_sign=1.0, center=0.57, scale=None, edges=None):
    """Up current constant, dn current 20 uA * (1 + dn_slope * (v - center)), on the bench's sweep,
    times scale[tag] for each reference, with all four sweeps at the window edges and up and dn
    alone at 0.33 and 0.5 VDD."""
    scale = scale or {"ref29": 0.6, "ref33": 0.7, "ref71": 1.4}
    edges = edges or {}
    v = np.round(np.arange(0.30, 0.92001, 0.005), 6)
    for tag in ("ref29", "ref33", "ref50", "ref71"):
        factor = scale.get(tag, 1.0)
        slope, middle = edges.get(tag, (dn_slope, center))
        dn = factor * 20e-6 * (1 + slope * (v - middle))
        up = np.full_like(v, factor * up_ua * 1e-6)
        currents = {"up": -up_sign * up, "dn": dn, "both": -(up - dn), "off": np.full_like(v, -30e-12)}
        for name, current in currents.items():
            if tag in ("ref33", "ref50") and name in ("both", "off"):
                continue
            write_table(folder / f"pump_dc_{name}_{tag}.txt", {"v-sweep": v, "i(vmeter)": current})


POINTS = (29, 33, 50, 71)


def match_tran(folder, up_delay=30 * PS, up_width=420 * PS, dn_width=460 * PS, pump_current=-2e-6,
               currents=None, late=None, offsets=None):
    """In-phase runs at each VCTRL point: pulses every 4 ns from 1.96 ns, dn first. The holding
    source carries the point's current during the dn pulse (late[point] from 36 ns on), so the
    pump adds minus that current times the dn width each cycle; vbuf sits offsets[point] above
    VCTRL."""
    currents = currents or {}
    late = late or {}
    offsets = offsets or {}
    t = np.round(np.arange(0, 44.5e-9, 5 * PS), 15)
    starts = 1.96e-9 + PERIOD * np.arange(11)
    up = trapezoid(t, starts + up_delay, np.full(11, up_width))
    dn = trapezoid(t, starts, np.full(11, dn_width))
    for point in POINTS:
        vctrl = point / 100 * VDD
        early = currents.get(point, pump_current)
        held = np.where(t < 36e-9, early, late.get(point, early))
        write_table(folder / f"pump_tran_{point}.txt", {
            "time": t, "v(up)": up, "v(dn)": dn,
            "v(xsw.vbuf)": np.full_like(t, vctrl + offsets.get(point, 1e-3)),
            "v(xsw.vrep)": np.full_like(t, vctrl),
            "v(vctrl)": np.full_like(t, vctrl),
            "i(vcharge)": held * dn / VDD,
        })


def switching_tran(folder, early_mv=2.0, late_mv=2.0, rep_scale=0.25):
    """Ripple of early_mv peak to peak up to 100 ns, then a linear change to late_mv by 200 ns."""
    t = np.round(np.arange(0, 242e-9, 20 * PS), 15)
    amplitude = np.interp(t, [0, 100e-9, 200e-9, 242e-9], [early_mv, early_mv, late_mv, late_mv]) * 1e-3 / 2
    ripple = amplitude * np.sin(2 * np.pi * t / PERIOD)
    starts = 1.96e-9 + PERIOD * np.arange(1, 60)
    write_table(folder / "pump_switching.txt", {
        "time": t,
        "v(up)": trapezoid(t, starts + 30 * PS, np.full(len(starts), 420 * PS)),
        "v(dn)": trapezoid(t, starts, np.full(len(starts), 460 * PS)),
        "v(xsw.vbuf)": 0.57 + ripple,
        "v(xsw.vrep)": 0.57 + rep_scale * ripple,
        "v(xsw.vbp)": np.full_like(t, 0.6),
        "i(vcharge)": np.full_like(t, 1e-9),
    })


# ---- match bench

@pytest.mark.parametrize("slope, center, worst_label", [(0.05, 0.60, 29), (-0.05, 0.54, 71)])
def test_window_match_and_signed_worst(tmp_path, slope, center, worst_label):
    dc_tables(tmp_path, dn_slope=slope, center=center)
    match_tran(tmp_path)
    result, figures = run(tmp_path, "match")
    assert result.returncode == 0, result.stderr
    expected, currents = {}, []
    for tag, factor in (("ref29", 0.6), ("ref71", 1.4)):
        currents.append(20 * factor)
        for label in (29, 50, 71):
            dn = 1 + slope * (label / 100 * VDD - center)
            expected[label] = 100 * (1 - dn) / (0.5 * (1 + dn))
            currents.append(20 * factor * dn)
            assert figures[f"mismatch_pct_{label}_{tag}"] == pytest.approx(expected[label], abs=1e-3)
            assert figures[f"dn_ua_{label}_{tag}"] == pytest.approx(20 * factor * dn, abs=1e-3)
            assert figures[f"up_ua_{label}_{tag}"] == pytest.approx(20 * factor, abs=1e-3)
    # the edge further from center sets the worst, and its sign is kept
    assert figures["mismatch_pct"] == pytest.approx(expected[worst_label], abs=1e-3)
    assert abs(expected[worst_label]) > 1.2 * abs(expected[100 - worst_label])
    # least current from the low reference, most from the high one
    assert figures["icp_min_ua"] == pytest.approx(min(currents), abs=1e-3)
    assert figures["icp_max_ua"] == pytest.approx(max(currents), abs=1e-3)
    assert figures["icp_min_ua"] < 13 and figures["icp_max_ua"] > 27
    assert figures["off_na_50_ref29"] == pytest.approx(0.03, abs=1e-3)
    assert figures["both_na_50_ref71"] == pytest.approx(-1.4 * 20 * slope * (0.5 * VDD - center) * 1e3, abs=0.01)


@pytest.mark.parametrize("bad, good", [("ref29", "ref71"), ("ref71", "ref29")])
def test_worst_of_both_reference_edges(tmp_path, bad, good):
    # one edge mismatched by a slope, the other matched; the worst follows the bad edge in either order
    dc_tables(tmp_path, edges={bad: (0.08, 0.60), good: (0.0, 0.57)})
    match_tran(tmp_path)
    result, figures = run(tmp_path, "match")
    assert result.returncode == 0, result.stderr
    dn = 1 + 0.08 * (0.29 * VDD - 0.60)
    assert figures["mismatch_pct"] == pytest.approx(100 * (1 - dn) / (0.5 * (1 + dn)), abs=1e-3)
    assert figures[f"mismatch_pct_29_{good}"] == pytest.approx(0.0, abs=1e-6)
    low = 1 + 0.08 * (0.29 * VDD - 0.60)
    assert figures["slope_pct"] == pytest.approx(0.08 / low * 10, abs=2e-3)


def test_droop_at_the_window_edges(tmp_path):
    dc_tables(tmp_path, dn_slope=0.1)
    match_tran(tmp_path)
    _, figures = run(tmp_path, "match")
    for label in (29, 71):
        dn = 1 + 0.1 * (label / 100 * VDD - 0.57)
        mid = 0.5 * (1 + 1 + 0.1 * (0.5 * VDD - 0.57))
        for tag in ("ref29", "ref71"):
            assert figures[f"droop_pct_{label}_{tag}"] == pytest.approx(100 * ((1 + dn) / 2 / mid - 1), abs=1e-3)
    # dn rises 10 % per volt from 0.57 V and up is flat, so the steepest relative slope is
    # dn's at the low edge, in % per 100 mV, whatever the reference
    low = 1 + 0.1 * (0.29 * VDD - 0.57)
    assert figures["slope_pct"] == pytest.approx(0.1 / low * 10, abs=2e-3)


def test_overlap_charge_and_static_error(tmp_path):
    dc_tables(tmp_path, up_ua=20.2)
    match_tran(tmp_path)
    result, figures = run(tmp_path, "match")
    assert result.returncode == 0, result.stderr
    # up from 30 ps after dn starts, for 420 ps, inside the 460 ps dn pulse
    assert figures["overlap_ns"] == pytest.approx(0.420, abs=1e-3)
    assert figures["overlap_ns_29"] == pytest.approx(0.420, abs=1e-3)
    # 2 uA out of the holding source for 460 ps is 0.92 fC into VCTRL a cycle
    assert figures["charge_fc_50"] == pytest.approx(0.92, abs=0.005)
    assert figures["charge_change_fc_50"] == pytest.approx(0.0, abs=1e-4)
    mismatch = 100 * 0.2 / 20.1
    assert figures["mismatch_pct"] == pytest.approx(mismatch, abs=1e-3)
    assert figures["static_error_est_ps"] == pytest.approx(420 * mismatch / 100, abs=0.05)
    assert figures["vbuf_offset_mv_71"] == pytest.approx(1.0, abs=1e-3)


def test_charge_error_over_each_points_own_current(tmp_path):
    # the same charge everywhere, over 0.6, 0.7, 1 and 1.4 times 20.1 uA
    dc_tables(tmp_path, up_ua=20.2)
    match_tran(tmp_path)
    result, figures = run(tmp_path, "match")
    assert result.returncode == 0, result.stderr
    for point, factor in ((29, 0.6), (33, 0.7), (50, 1.0), (71, 1.4)):
        assert figures[f"icp_ua_{point}"] == pytest.approx(20.1 * factor, abs=1e-3)
        assert figures[f"charge_error_ps_{point}"] == pytest.approx(920 / (20.1 * factor), abs=0.3)
    # the least current gives the largest error
    assert figures["charge_error_ps"] == pytest.approx(920 / (20.1 * 0.6), abs=0.3)


@pytest.mark.parametrize("first, second", [(33, 71), (71, 33)])
@pytest.mark.parametrize("held", [(-2e-6, 2.2e-6), (-2.2e-6, 2e-6)])
def test_worst_charge_error_keeps_its_sign_in_both_orders(tmp_path, first, second, held):
    # +46 ps at one point against -50.6 ps at the other, and the reverse; the larger magnitude is
    # picked with its sign whichever point holds it
    dc_tables(tmp_path, scale={"ref29": 1.0, "ref33": 1.0, "ref71": 1.0})
    match_tran(tmp_path, pump_current=0.0, currents={first: held[0], second: held[1]})
    result, figures = run(tmp_path, "match")
    assert result.returncode == 0, result.stderr
    errors = [-current * 460e-12 / 20e-6 * 1e12 for current in held]
    assert figures[f"charge_error_ps_{first}"] == pytest.approx(errors[0], abs=0.3)
    assert figures[f"charge_error_ps_{second}"] == pytest.approx(errors[1], abs=0.3)
    assert figures["charge_error_ps"] == pytest.approx(max(errors, key=abs), abs=0.3)
    assert figures["charge_error_ps_29"] == pytest.approx(0.0, abs=1e-3)


def test_change_between_windows_shows_the_settling(tmp_path):
    dc_tables(tmp_path)
    match_tran(tmp_path, late={50: -2.5e-6})
    _, figures = run(tmp_path, "match")
    # read in the last window, 36 to 44 ns, and 0.23 fC a cycle above the window before
    assert figures["charge_fc_50"] == pytest.approx(1.15, abs=0.005)
    assert figures["charge_change_fc_50"] == pytest.approx(0.23, abs=0.005)
    assert figures["charge_change_fc_29"] == pytest.approx(0.0, abs=1e-4)


def test_vbuf_offset_worst_of_the_points(tmp_path):
    dc_tables(tmp_path)
    match_tran(tmp_path, offsets={29: 0.4e-3, 33: -2.5e-3, 50: 0.1e-3, 71: 1.8e-3})
    _, figures = run(tmp_path, "match")
    assert figures["vbuf_offset_mv_29"] == pytest.approx(0.4, abs=1e-3)
    assert figures["vbuf_offset_mv"] == pytest.approx(-2.5, abs=1e-3)


def test_charge_sign_follows_the_holding_source(tmp_path):
    dc_tables(tmp_path)
    match_tran(tmp_path, pump_current=+2e-6)
    _, figures = run(tmp_path, "match")
    assert figures["charge_fc_50"] == pytest.approx(-0.92, abs=0.005)
    assert figures["charge_error_ps"] < 0


def test_real_dc_sweeps_of_the_bench(tmp_path):
    # DC sweeps of the pump bench at tt, nominal devices, before the bias generator fed it
    tables = {name: pump_post.read_table(CASES / f"pump_dc_{name}.txt") for name in ("up", "dn", "both", "off")}
    points = pump_post.window_currents(tables, 1.2)
    reference = {29: (20.233, 20.236), 50: (20.718, 20.719), 71: (20.799, 20.802)}
    for point in points:
        up, dn = reference[round(100 * point["fraction"])]
        assert 1e6 * point["up"] == pytest.approx(up, abs=6e-4)
        assert 1e6 * point["dn"] == pytest.approx(dn, abs=6e-4)


def test_up_current_of_the_wrong_sign_fails(tmp_path):
    dc_tables(tmp_path, up_sign=-1.0)
    match_tran(tmp_path)
    result, _ = run(tmp_path, "match")
    assert result.returncode == 1
    assert "wrong sign" in result.stderr


def test_sweep_short_of_the_window_fails(tmp_path):
    dc_tables(tmp_path)
    v = np.round(np.arange(0.40, 0.92001, 0.005), 6)
    for name in ("up", "dn", "both", "off"):
        write_table(tmp_path / f"pump_dc_{name}_ref71.txt", {"v-sweep": v, "i(vmeter)": np.full_like(v, 20e-6)})
    match_tran(tmp_path)
    result, _ = run(tmp_path, "match")
    assert result.returncode == 1
    assert "outside the sweep" in result.stderr


def test_missing_overlap_fails(tmp_path):
    dc_tables(tmp_path)
    match_tran(tmp_path, up_delay=600 * PS)
    result, _ = run(tmp_path, "match")
    assert result.returncode == 1
    assert "no overlap" in result.stderr


@pytest.mark.parametrize("point", POINTS)
def test_missing_tran_file_fails(tmp_path, point):
    dc_tables(tmp_path)
    match_tran(tmp_path)
    (tmp_path / f"pump_tran_{point}.txt").unlink()
    result, _ = run(tmp_path, "match")
    assert result.returncode == 1
    assert f"pump_tran_{point}.txt" in result.stderr


def broken_tran(tmp_path, point, edit):
    """The match post script on a record whose transient at one point is edited."""
    dc_tables(tmp_path)
    match_tran(tmp_path)
    path = tmp_path / f"pump_tran_{point}.txt"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    result, _ = run(tmp_path, "match")
    return result


def test_tran_without_vctrl_fails(tmp_path):
    result = broken_tran(tmp_path, 33, lambda lines: [lines[0].replace("v(vctrl)", "v(vctl)")] + lines[1:])
    assert result.returncode == 1
    assert "no column v(vctrl)" in result.stderr


def test_tran_ending_early_fails(tmp_path):
    result = broken_tran(tmp_path, 71, lambda lines: lines[:8000])
    assert result.returncode == 1
    assert "leaves the record" in result.stderr


def test_garbled_tran_row_fails(tmp_path):
    def garble(lines):
        lines[300] = lines[300].replace("e", "x", 1)
        return lines

    assert broken_tran(tmp_path, 29, garble).returncode == 1


@pytest.mark.parametrize("name", ["pump_dc_up_ref29.txt", "pump_dc_off_ref71.txt", "pump_dc_dn_ref50.txt",
                                  "pump_dc_up_ref33.txt"])
def test_missing_dc_sweep_fails(tmp_path, name):
    dc_tables(tmp_path)
    match_tran(tmp_path)
    (tmp_path / name).unlink()
    result, _ = run(tmp_path, "match")
    assert result.returncode == 1
    assert name in result.stderr


def test_garbled_dc_row_fails(tmp_path):
    dc_tables(tmp_path)
    match_tran(tmp_path)
    path = tmp_path / "pump_dc_dn_ref71.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(tmp_path, "match")
    assert result.returncode == 1


def test_unknown_mode_fails(tmp_path):
    result, _ = run(tmp_path, "both")
    assert result.returncode == 1


# ---- switching bench

def test_steady_ripple_has_growth_one(tmp_path):
    switching_tran(tmp_path)
    result, figures = run(tmp_path, "switching")
    assert result.returncode == 0, result.stderr
    assert figures["vbuf_ripple_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["vrep_ripple_mv"] == pytest.approx(0.5, rel=0.01)
    assert figures["vbuf_growth"] == pytest.approx(1.0, abs=0.01)
    assert figures["overlap_ns"] == pytest.approx(0.420, abs=1e-3)
    assert figures["charge_fc"] == pytest.approx(-4e-3, abs=1e-5)


@pytest.mark.parametrize("early, late", [(2.0, 3.0), (3.0, 2.0)])
def test_growth_is_late_over_early(tmp_path, early, late):
    switching_tran(tmp_path, early_mv=early, late_mv=late)
    _, figures = run(tmp_path, "switching")
    assert figures["vbuf_ripple_mv"] == pytest.approx(late, rel=0.01)
    assert figures["vbuf_early_mv"] == pytest.approx(early, rel=0.01)
    assert figures["vbuf_growth"] == pytest.approx(late / early, rel=0.02)
    assert figures["vrep_growth"] == pytest.approx(late / early, rel=0.02)


def test_still_ripple_fails(tmp_path):
    switching_tran(tmp_path, early_mv=0.0, late_mv=0.0)
    result, _ = run(tmp_path, "switching")
    assert result.returncode == 1
    assert "does not move" in result.stderr


def test_short_switching_record_fails(tmp_path):
    switching_tran(tmp_path)
    path = tmp_path / "pump_switching.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:9000]) + "\n")
    result, _ = run(tmp_path, "switching")
    assert result.returncode == 1
    assert "leaves the record" in result.stderr


# ---- helpers

def test_worst_keeps_the_sign_in_both_orders():
    assert pump_post.worst([0.3, -0.8, 0.5]) == -0.8
    assert pump_post.worst([-0.3, 0.8, -0.5]) == 0.8
    with pytest.raises(pump_post.MeasureError):
        pump_post.worst([])


def test_charge_window_of_part_cycles_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(pump_post.MeasureError):
        pump_post.charge_per_cycle(t, np.zeros_like(t), 12e-9, 18e-9)


# ---- follow bench

def follow_tran(folder, rep_tau=10e-9, buf_tau=5e-9, step_mv=25.0, lags_mv=(-12.0, 8.0), drift=0.0, top_tau=None):
    """Errors to VCTRL that jump by step_mv at each step, build up to lags_mv during the ramps, and
    decay with their own time constant (vbuf's steps at 0.71 VDD with top_tau if given); offsets of
    1.5 mV (vrep) and -0.5 mV (vbuf)."""
    t = np.round(np.arange(0, 4700e-9 + 1e-13, 0.1e-9), 13)
    up, down = pump_post.RAMPS["up"], pump_post.RAMPS["down"]
    knots = [(0, 0.6), (100e-9, 0.6), (100.1e-9, 0.63), (500e-9, 0.63), (500.1e-9, 0.6), (up[0], 0.6),
             (up[1], 0.7), (down[0], 0.7), (down[1], 0.6), (1800e-9, 0.6), (1950e-9, 0.348), (2400e-9, 0.348),
             (2400.1e-9, 0.378), (2800e-9, 0.378), (2800.1e-9, 0.348), (3200e-9, 0.348), (3450e-9, 0.852),
             (3900e-9, 0.852), (3900.1e-9, 0.822), (4300e-9, 0.822), (4300.1e-9, 0.852), (4700e-9, 0.852)]
    vctrl = np.interp(t, *zip(*knots))
    columns = {"time": t, "v(vctrl)": vctrl}
    for node, tau, offset in (("vrep", rep_tau, 1.5e-3), ("vbuf", buf_tau, -0.5e-3)):
        error = np.full_like(t, offset)
        for name, (start, _) in pump_post.STEPS.items():
            sign = -1 if name.startswith("up") else 1
            decay = top_tau if node == "vbuf" and name.endswith("71") and top_tau else tau
            after = t >= start
            error[after] += sign * step_mv * 1e-3 * np.exp(-(t[after] - start) / decay)
        for (start, stop, _), lag in zip((up, down), lags_mv):
            during = (t >= start) & (t < stop)
            error[during] += lag * 1e-3 * (1 - np.exp(-(t[during] - start) / tau))
            after = t >= stop
            peak = lag * 1e-3 * (1 - np.exp(-(stop - start) / tau))
            error[after] += peak * np.exp(-(t[after] - stop) / tau)
        error += drift * t
        columns[f"v(xcp.{node})"] = vctrl + error
    columns["v(ipump)"] = np.full_like(t, 0.45)
    write_table(folder / "pump_follow.txt", columns)


def run_follow(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    result = subprocess.run([sys.executable, str(SCRIPT), "follow"], capture_output=True, text=True, env=env)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def test_follow_times_offsets_and_lags(tmp_path):
    follow_tran(tmp_path)
    result, figures = run_follow(tmp_path)
    assert result.returncode == 0, result.stderr
    # an exponential of 25 mV falls inside 1 mV after tau * ln 25
    assert figures["vrep_follow_up_ns"] == pytest.approx(10 * np.log(25), abs=0.15)
    assert figures["vbuf_follow_down_ns"] == pytest.approx(5 * np.log(25), abs=0.15)
    assert figures["vrep_offset_up_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["vbuf_offset_down_mv"] == pytest.approx(-0.5, abs=0.01)
    assert abs(figures["vrep_drift_up_mv"]) < 1e-3
    # ramp lags are read from the level before the ramp, with their sign
    assert figures["vrep_lag_up_mv"] == pytest.approx(-12 * (1 - np.exp(-5)), abs=0.02)
    assert figures["vrep_lag_down_mv"] == pytest.approx(8 * (1 - np.exp(-5)), abs=0.02)
    assert figures["vrep_ramp_follow_up_ns"] == pytest.approx(10 * np.log(12 * (1 - np.exp(-5))), abs=0.15)
    assert figures["follow_ns"] == pytest.approx(10 * np.log(25), abs=0.15)
    assert figures["vbuf_follow_up_29_ns"] == pytest.approx(5 * np.log(25), abs=0.15)
    assert figures["vbuf_offset_down_71_mv"] == pytest.approx(-0.5, abs=0.01)
    assert figures["vbuf_step_ns"] == pytest.approx(5 * np.log(25), abs=0.15)
    assert figures["vbuf_lag_mv"] == pytest.approx(-12 * (1 - np.exp(-10)), abs=0.02)


@pytest.mark.parametrize("lags, expected", [((-12.0, 8.0), -12.0), ((6.0, 14.0), 14.0)])
def test_ramp_lag_worst_keeps_its_sign_in_both_orders(tmp_path, lags, expected):
    follow_tran(tmp_path, lags_mv=lags)
    _, figures = run_follow(tmp_path)
    assert figures["vrep_lag_mv"] == pytest.approx(expected * (1 - np.exp(-5)), abs=0.02)


def test_slower_replica_sets_the_follow_time(tmp_path):
    follow_tran(tmp_path, rep_tau=5e-9, buf_tau=12e-9)
    _, figures = run_follow(tmp_path)
    assert figures["follow_ns"] == pytest.approx(12 * np.log(25), abs=0.15)


def test_slowest_step_sets_the_step_time(tmp_path):
    # only vbuf's steps at the top of the window are slow
    follow_tran(tmp_path, top_tau=9e-9)
    _, figures = run_follow(tmp_path)
    assert figures["vbuf_follow_down_71_ns"] == pytest.approx(9 * np.log(25), abs=0.15)
    assert figures["vbuf_follow_up_ns"] == pytest.approx(5 * np.log(25), abs=0.15)
    assert figures["vbuf_step_ns"] == pytest.approx(9 * np.log(25), abs=0.15)
    assert figures["vrep_step_ns"] == pytest.approx(10 * np.log(25), abs=0.15)


def test_follow_still_moving_fails(tmp_path):
    # 0.5 mV every 10 ns, so no hold has settled
    follow_tran(tmp_path, drift=5e4)
    result, _ = run_follow(tmp_path)
    assert result.returncode == 1
    assert "still moving" in result.stderr


def test_follow_without_a_step_fails(tmp_path):
    follow_tran(tmp_path, step_mv=0.5)
    result, _ = run_follow(tmp_path)
    assert result.returncode == 1
    assert "no step seen" in result.stderr


def test_follow_record_ending_early_fails(tmp_path):
    follow_tran(tmp_path)
    path = tmp_path / "pump_follow.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40000]) + "\n")
    result, _ = run_follow(tmp_path)
    assert result.returncode == 1
    assert "ends early" in result.stderr


def test_follow_missing_column_fails(tmp_path):
    follow_tran(tmp_path)
    path = tmp_path / "pump_follow.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xcp.vbuf)", "v(xcp.vbx)")
    path.write_text("\n".join(lines) + "\n")
    result, _ = run_follow(tmp_path)
    assert result.returncode == 1
    assert "no column v(xcp.vbuf)" in result.stderr


def test_follow_missing_file_fails(tmp_path):
    result, _ = run_follow(tmp_path)
    assert result.returncode == 1
    assert "pump_follow.txt" in result.stderr
