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


def dc_tables(folder, up_ua=20.0, dn_slope=0.0, up_sign=1.0, center=0.57):
    """Up current constant, dn current 20 uA * (1 + dn_slope * (v - center)), on the bench's sweep."""
    v = np.round(np.arange(0.30, 0.92001, 0.005), 6)
    dn = 20e-6 * (1 + dn_slope * (v - center))
    up = np.full_like(v, up_ua * 1e-6)
    currents = {"up": -up_sign * up, "dn": dn, "both": -(up - dn), "off": np.full_like(v, -30e-12)}
    for name, current in currents.items():
        write_table(folder / f"pump_dc_{name}.txt", {"v-sweep": v, "i(vmeter)": current})


def match_tran(folder, up_delay=30 * PS, up_width=420 * PS, dn_width=460 * PS, pump_current=-2e-6):
    """Pulses every 4 ns from 1.96 ns, dn first; the holding source carries pump_current
    during the dn pulse, so the pump adds -pump_current times its width each cycle."""
    t = np.round(np.arange(0, 20.5e-9, 5 * PS), 15)
    starts = 1.96e-9 + PERIOD * np.arange(5)
    up = trapezoid(t, starts + up_delay, np.full(5, up_width))
    dn = trapezoid(t, starts, np.full(5, dn_width))
    current = pump_current * dn / VDD
    write_table(folder / "pump_tran.txt", {"time": t, "v(up)": up, "v(dn)": dn,
                                           "v(xsw.vbuf)": np.full_like(t, 0.5 * VDD + 1e-3),
                                           "v(xsw.vrep)": np.full_like(t, 0.5 * VDD),
                                           "i(vcharge)": current})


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
    expected, currents = {}, [20.0]
    for label in (29, 50, 71):
        dn = 1 + slope * (label / 100 * VDD - center)
        expected[label] = 100 * (1 - dn) / (0.5 * (1 + dn))
        currents.append(20 * dn)
        assert figures[f"mismatch_pct_{label}"] == pytest.approx(expected[label], abs=1e-3)
        assert figures[f"dn_ua_{label}"] == pytest.approx(20 * dn, abs=1e-3)
        assert figures[f"up_ua_{label}"] == pytest.approx(20.0, abs=1e-3)
    # the edge further from center sets the worst, and its sign is kept
    assert figures["mismatch_pct"] == pytest.approx(expected[worst_label], abs=1e-3)
    assert abs(expected[worst_label]) > 1.2 * abs(expected[100 - worst_label])
    assert figures["icp_min_ua"] == pytest.approx(min(currents), abs=1e-3)
    assert figures["icp_max_ua"] == pytest.approx(max(currents), abs=1e-3)
    assert figures["off_na_50"] == pytest.approx(0.03, abs=1e-3)
    assert figures["both_na_50"] == pytest.approx(-20 * slope * (0.5 * VDD - center) * 1e3, abs=0.01)


def test_droop_at_the_window_edges(tmp_path):
    dc_tables(tmp_path, dn_slope=0.1)
    match_tran(tmp_path)
    _, figures = run(tmp_path, "match")
    for label in (29, 71):
        dn = 1 + 0.1 * (label / 100 * VDD - 0.57)
        mid = 0.5 * (1 + 1 + 0.1 * (0.5 * VDD - 0.57))
        assert figures[f"droop_pct_{label}"] == pytest.approx(100 * ((1 + dn) / 2 / mid - 1), abs=1e-3)
    # dn rises 10 % per volt from 0.57 V and up is flat, so the steepest relative slope is
    # dn's at the low edge, in % per 100 mV
    low = 1 + 0.1 * (0.29 * VDD - 0.57)
    assert figures["slope_pct"] == pytest.approx(0.1 / low * 10, abs=2e-3)


def test_overlap_charge_and_static_error(tmp_path):
    dc_tables(tmp_path, up_ua=20.2)
    match_tran(tmp_path)
    result, figures = run(tmp_path, "match")
    assert result.returncode == 0, result.stderr
    # up from 30 ps after dn starts, for 420 ps, inside the 460 ps dn pulse
    assert figures["overlap_ns"] == pytest.approx(0.420, abs=1e-3)
    # 2 uA out of the holding source for 460 ps is 0.92 fC into VCTRL a cycle
    assert figures["charge_fc"] == pytest.approx(0.92, abs=0.005)
    assert figures["charge_error_ps"] == pytest.approx(0.92e-15 / 20.1e-6 * 1e12, abs=0.3)
    mismatch = 100 * 0.2 / 20.1
    assert figures["mismatch_pct"] == pytest.approx(mismatch, abs=1e-3)
    assert figures["static_error_est_ps"] == pytest.approx(420 * mismatch / 100, abs=0.05)
    assert figures["vbuf_offset_mv"] == pytest.approx(1.0, abs=1e-3)


def test_charge_sign_follows_the_holding_source(tmp_path):
    dc_tables(tmp_path)
    match_tran(tmp_path, pump_current=+2e-6)
    _, figures = run(tmp_path, "match")
    assert figures["charge_fc"] == pytest.approx(-0.92, abs=0.005)


def test_real_dc_sweeps_of_the_bench(tmp_path):
    # DC sweeps of the pump bench at tt, nominal devices: the figures it printed then
    for name in ("up", "dn", "both", "off"):
        (tmp_path / f"pump_dc_{name}.txt").write_text((CASES / f"pump_dc_{name}.txt").read_text())
    tables = {name: pump_post.read_table(tmp_path / f"pump_dc_{name}.txt") for name in ("up", "dn", "both", "off")}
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
    v = np.round(np.arange(0.40, 0.92001, 0.005), 6)
    for name in ("up", "dn", "both", "off"):
        write_table(tmp_path / f"pump_dc_{name}.txt", {"v-sweep": v, "i(vmeter)": np.full_like(v, 20e-6)})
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


def test_missing_tran_file_fails(tmp_path):
    dc_tables(tmp_path)
    result, _ = run(tmp_path, "match")
    assert result.returncode == 1
    assert "pump_tran.txt" in result.stderr


def test_garbled_dc_row_fails(tmp_path):
    dc_tables(tmp_path)
    match_tran(tmp_path)
    path = tmp_path / "pump_dc_dn.txt"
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
