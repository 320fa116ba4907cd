# cp bench post script: window currents, mismatch, preset levels and timing

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cp_post.py"
VDD = 1.2
LOW, HIGH = 0.29 * VDD, 0.71 * VDD


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def dc_columns(slope=0.0):
    """Up at 20 uA, dn 20 uA * (1 + slope * (v - 0.6)), both 50 nA, off 0.1 nA, supply 100 uA."""
    v = np.round(np.arange(0, 1.2601, 0.01), 6)
    return {
        "v-sweep": v,
        "i(vm1)": np.full_like(v, -20e-6),
        "i(vm2)": 20e-6 * (1 + slope * (v - 0.6)),
        "i(vm3)": np.full_like(v, -50e-9),
        "i(vm4)": np.full_like(v, -0.1e-9),
        "v(vmid)": np.full_like(v, 0.6),
        "v(vlow)": np.full_like(v, 0.396),
        "i(vdd4)": np.full_like(v, -100e-6),
    }


def preset_wave(t, tau):
    """VDD, vmid, vlow and VDD again, each an exponential with tau; then released at 750 ns
    with a 2 mV step at 751 ns and a -1 mV/us drift."""
    levels = [(0.0, VDD), (150e-9, 0.6), (350e-9, 0.396), (550e-9, VDD)]
    v = np.full_like(t, VDD)
    for (start, level), (_, previous) in zip(levels[1:], levels[:-1]):
        after = t >= start
        v[after] = level + (previous - level) * np.exp(-(t[after] - start) / tau)
    released = t >= 751e-9
    v[released] = VDD - 2e-3 - 1e3 * (t[released] - 751e-9)
    return v


def tran_columns():
    t = np.round(np.arange(0, 950.0001e-9, 0.2e-9), 15)
    return {
        "time": t,
        "v(vctrl5)": preset_wave(t, 10e-9),
        "v(vctrl6)": preset_wave(t, 20e-9),
        "v(vmid)": np.full_like(t, 0.6),
        "v(vlow)": np.full_like(t, 0.396),
    }


def run(folder, dc=None, tran=None):
    if dc is not None:
        write_table(folder / "cp_dc.txt", dc)
    if tran is not None:
        write_table(folder / "cp_tran.txt", tran)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def expected_mismatch(slope, point):
    dn = 1 + slope * (point - 0.6)
    return 100 * (1 - dn) / (0.5 * (1 + dn))


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_window_currents_and_worst_mismatch(tmp_path, slope):
    result, figures = run(tmp_path, dc_columns(slope), tran_columns())
    assert result.returncode == 0, result.stderr
    assert figures["cp_up_ua_29"] == pytest.approx(20.0, abs=1e-3)
    assert figures["cp_dn_ua_29"] == pytest.approx(20 * (1 + slope * (LOW - 0.6)), abs=1e-3)
    low, high = expected_mismatch(slope, LOW), expected_mismatch(slope, HIGH)
    assert figures["cp_mismatch_pct_29"] == pytest.approx(low, abs=1e-3)
    assert figures["cp_mismatch_pct_71"] == pytest.approx(high, abs=1e-3)
    assert figures["cp_mismatch_pct_50"] == pytest.approx(0, abs=1e-3)
    # the positive slope has its worst at the low edge, the negative one at the high edge
    assert abs(low) != pytest.approx(abs(high), abs=1e-3)
    assert figures["cp_mismatch_pct"] == pytest.approx(max(abs(low), abs(high)), abs=1e-3)
    assert figures["cp_both_na_50"] == pytest.approx(50.0, abs=0.01)
    assert figures["cp_off_na_71"] == pytest.approx(0.1, abs=1e-3)
    assert figures["cp_power_uw"] == pytest.approx(120.0, abs=0.01)
    assert figures["vmid_frac"] == pytest.approx(0.5, abs=1e-4)
    assert figures["vlow_frac"] == pytest.approx(0.33, abs=1e-4)


def test_preset_levels_and_times(tmp_path):
    result, figures = run(tmp_path, dc_columns(), tran_columns())
    assert result.returncode == 0, result.stderr
    assert figures["preset_vdd_frac"] == pytest.approx(1.0, abs=1e-4)
    assert figures["preset_vmid_frac"] == pytest.approx(0.5, abs=1e-4)
    assert figures["preset_vlow_frac"] == pytest.approx(0.33, abs=1e-4)
    # the slowest step is vlow back to VDD, 0.804 V, into a band of 1 % of VDD
    assert figures["preset_settle_ns"] == pytest.approx(10 * np.log(0.804 / 0.012), abs=0.3)
    assert figures["preset_settle_2p4_ns"] == pytest.approx(20 * np.log(0.804 / 0.012), abs=0.3)
    assert figures["preset_release_step_mv"] == pytest.approx(-2.019, abs=1e-3)
    assert figures["preset_drift_mv_us"] == pytest.approx(-1.0, abs=1e-3)


def test_up_current_of_the_wrong_sign_fails(tmp_path):
    dc = dc_columns()
    dc["i(vm1)"] = -dc["i(vm1)"]
    result, _ = run(tmp_path, dc, tran_columns())
    assert result.returncode == 1
    assert "wrong sign" in result.stderr


def test_missing_column_fails(tmp_path):
    dc = dc_columns()
    del dc["i(vm3)"]
    result, _ = run(tmp_path, dc, tran_columns())
    assert result.returncode == 1
    assert "i(vm3)" in result.stderr


def test_garbled_row_fails(tmp_path):
    run(tmp_path, dc_columns(), tran_columns())
    path = tmp_path / "cp_tran.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(tmp_path)
    assert result.returncode == 1


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path, dc_columns())
    assert result.returncode == 1
    assert "cp_tran.txt" in result.stderr


def test_preset_still_moving_fails(tmp_path):
    tran = tran_columns()
    tran["v(vctrl5)"] = preset_wave(tran["time"], 100e-9)
    result, _ = run(tmp_path, dc_columns(), tran)
    assert result.returncode == 1
    assert "still moving" in result.stderr
