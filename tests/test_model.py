import json
import math

import numpy as np
import pytest

from model import Line, Loop, bandwidth_hz, beta, load_parameters, lock_points, loop_transfer, peaking_db
from model.parameters import Parameters, to_dict

FREF = 250e6
PERIOD = 1 / FREF


def synthetic(lag=1e-13, overlap=0.4e-9, up=20e-6, dn=20e-6, measured_codes=range(8)):
    """1/L straight in VCTRL, and each code 12 % slower than the one before."""
    vctrl = np.linspace(0.3, 1.2, 10)
    delay = np.array([[(1 + 0.12 * code) / ((0.15 + 0.25 * v) * 1e9) for v in vctrl] for code in range(8)])
    for code in set(range(8)) - set(measured_codes):
        delay[code, 1:] = np.nan
    return Parameters("syn", 1.2, "synthetic", vctrl, delay, np.array([0.0, 1.2]), np.array([up, up]),
                      np.array([dn, dn]), 1e-12, overlap, 0.312, 0.888, 0.6, 0.396, 1e-9, lag)


def settle(params, code, offset, cycles, fref=FREF):
    v = Line(params).lock_vctrl(code, 1 / fref, params.under, params.over)
    loop = Loop(params, fref, vctrl=v + offset)
    loop.run_cycles(3, code, 0, False)
    return np.array(loop.run_cycles(cycles, code, 0, True)[2:]), v


def test_step_decays_as_one_minus_beta():
    params = synthetic()
    errors, v = settle(params, 1, 0.002, 30)
    b = beta(params, 1, v)
    assert 0.03 < b < 0.1
    ratios = errors[1:10] / errors[:9]
    assert np.allclose(ratios, 1 - b, atol=0.002)


def test_bandwidth_of_a_known_beta():
    params = synthetic()
    code, v = lock_points(params, FREF)[2]
    b = beta(params, code, v)
    # |beta / (z - 1 + beta)| = 1/sqrt(2) on the unit circle
    w = math.acos((1 + (1 - b) ** 2 - 2 * b ** 2) / (2 * (1 - b)))
    assert bandwidth_hz(params, code, FREF) == pytest.approx(w * FREF / (2 * math.pi), rel=2e-3)
    assert loop_transfer(params, code, FREF)(1e3) == pytest.approx(1, abs=1e-3)
    assert abs(loop_transfer(params, code, FREF)(FREF / 2)) < 0.1


def test_first_order_loop_does_not_peak():
    params = synthetic()
    code, _ = lock_points(params, FREF)[2]
    assert peaking_db(params, code, FREF) == pytest.approx(0.0, abs=0.01)


def test_lag_makes_the_loop_peak():
    params = synthetic(lag=8e-9, up=150e-6, dn=150e-6)
    code, v = lock_points(params, FREF)[1]
    transfer = loop_transfer(params, code, FREF, v)
    f = np.linspace(FREF / 2000, FREF / 2, 2000)
    expected = 20 * math.log10(np.max(np.abs(transfer(f))))
    assert expected > 3
    assert peaking_db(params, code, FREF, v) == pytest.approx(expected, abs=1e-9)
    assert peaking_db(params, code, FREF, v) > peaking_db(synthetic(lag=4e-9, up=150e-6, dn=150e-6), code, FREF, v) + 1


def test_lag_raises_the_bandwidth():
    quick, lagging = synthetic(), synthetic(lag=4.6e-9)
    code, _ = lock_points(quick, FREF)[1]
    assert bandwidth_hz(lagging, code, FREF) > bandwidth_hz(quick, code, FREF)


@pytest.mark.parametrize("share", [0.0, 0.5])
def test_simulation_follows_the_linear_loop(share):
    from model import state_space
    lagging = Parameters(**{**synthetic(lag=4.6e-9).__dict__, "tap0_share": share})
    code, v = lock_points(lagging, FREF)[1]
    A, B, c = state_space(lagging, code, v, FREF)
    errors, _ = settle(lagging, code, 0.003, 25)
    x = np.array([0.003, 0.003, share * Line(lagging).gain(code, v) * 0.003])
    linear = []
    for _ in range(len(errors)):
        linear.append(c @ x)
        x = A @ x
    # the simulated error follows the linear loop within 2 % of the step
    assert np.max(np.abs(errors[:-1] - np.array(linear[1:]))) < 0.02 * abs(errors[0])


def test_tap0_share_changes_the_step_response():
    plain = synthetic(lag=4.6e-9, up=60e-6, dn=60e-6)
    ahead = Parameters(**{**plain.__dict__, "tap0_share": 0.5})
    code, _ = lock_points(plain, FREF)[1]
    first = settle(plain, code, 0.003, 20)[0]
    second = settle(ahead, code, 0.003, 20)[0]
    assert np.max(np.abs(first - second)) > 0.05 * abs(first[0])


@pytest.mark.parametrize("up, dn", [(20.4e-6, 20e-6), (20e-6, 20.4e-6)])
def test_static_error_from_pump_mismatch(up, dn):
    params = synthetic(up=up, dn=dn, overlap=0.5e-9)
    errors, _ = settle(params, 1, 0.0, 200)
    expected = -params.reset_overlap * (up - dn) / dn
    assert abs(expected) > 9e-12
    assert np.mean(errors[-20:]) == pytest.approx(expected, rel=0.03)


def test_sampler_pattern_tells_the_two_sides_of_one_period():
    params = synthetic()
    line = Line(params)
    for fraction, tap28, tap32 in ((0.95, 1, 1), (1.05, 1, 0)):
        v = line.lock_vctrl(1, fraction * PERIOD, params.under, params.over)
        loop = Loop(params, FREF, vctrl=v)
        loop.run_cycles(6, 1, 0, False)
        bits = [(loop.tap_q >> k) & 1 for k in range(8)]
        assert bits[:3] == [0, 0, 0]
        assert bits[4:7] == [1, 1, 1]
        assert (bits[6], bits[7]) == (tap28, tap32)


def test_two_period_line_shows_two_boundaries():
    params = synthetic()
    line = Line(params)
    v = line.lock_vctrl(7, 1.6 * PERIOD, 0.2, 1.2)
    loop = Loop(params, FREF, vctrl=v)
    loop.run_cycles(8, 7, 0, False)
    bits = [(loop.tap_q >> k) & 1 for k in range(8)]
    rising = sum(1 for k in range(1, 8) if bits[k] and not bits[k - 1])
    assert rising == 2


def test_preset_pulls_vctrl_with_its_time_constant():
    params = synthetic()
    loop = Loop(params, FREF, vctrl=0.0)
    loop.run_cycles(1, 0, 2, False)
    loop.idle(params.preset_tau, 2, False)
    assert loop.vctrl == pytest.approx(params.vmid * (1 - math.exp(-1)), rel=0.01)


def test_held_dn_drains_vctrl_when_the_reference_stops():
    params = synthetic()
    v = Line(params).lock_vctrl(1, 0.9 * PERIOD, params.under, params.over)
    loop = Loop(params, FREF, vctrl=v)
    loop.run_cycles(5, 1, 0, True)
    loop.idle(20e-9, 0, True)
    assert loop.vctrl < v - 0.2


def test_unmeasured_codes_take_the_separable_form():
    full = Line(synthetic())
    sparse = Line(synthetic(measured_codes=(0, 7)))
    for code in range(1, 7):
        assert sparse.delay(code, 0.5) == pytest.approx(full.delay(code, 0.5), rel=0.01)
    assert full.residual.max() < 0.01


def with_release(params, time_ns=(0.0, 100.0), charge_fc=(0.0, 0.0)):
    return Parameters(**{**params.__dict__, "release_time": np.array(time_ns) * 1e-9,
                         "release_charge": np.array(charge_fc) * 1e-15})


def good_file(tmp_path):
    data = to_dict(with_release(synthetic(), (27.0, 31.0, 35.0), (1.7, -0.34, -0.93)))
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    return path, data


def test_parameter_file_round_trip(tmp_path):
    path, _ = good_file(tmp_path)
    params = load_parameters(path)
    assert params.capacitance == pytest.approx(1e-12)
    assert params.line_delay.shape == (8, 10)
    assert params.release_time == pytest.approx([27e-9, 31e-9, 35e-9])
    assert params.release_charge == pytest.approx([1.7e-15, -0.34e-15, -0.93e-15])


@pytest.mark.parametrize("garble", [
    lambda d: d.pop("pump"),
    lambda d: d["line"]["delay_ns"].pop(),
    lambda d: d["line"]["vctrl_v"].reverse(),
    lambda d: d.__setitem__("vctrl_capacitance_pf", "one"),
    lambda d: d.__setitem__("bias_lag_ns", -1),
    lambda d: d["line"].__setitem__("delay_ns", [[None] * 10] * 8),
    lambda d: d["window"].__setitem__("under_v", 0.7),
    lambda d: d.__setitem__("tap0_share", 1.2),
    lambda d: d.pop("release"),
    lambda d: d["release"].pop("charge_error_fc"),
    lambda d: d["release"]["time_ns"].reverse(),
    lambda d: d["release"]["charge_error_fc"].pop(),
    lambda d: d["release"]["charge_error_fc"].__setitem__(1, "low"),
    lambda d: d["release"].__setitem__("time_ns", [-4.0, 31.0, 35.0]),
    lambda d: d.__setitem__("release", [[27.0, 1.7], [31.0, -0.34]]),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path, data = good_file(tmp_path)
    garble(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        load_parameters(path)


def test_parameter_file_without_release_loads_only_when_asked(tmp_path):
    path, data = good_file(tmp_path)
    data.pop("release")
    path.write_text(json.dumps(data))
    params = load_parameters(path, release=False)
    assert params.release_time is None and params.release_charge is None
    assert params.capacitance == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        load_parameters(path)


def test_truncated_parameter_file_fails(tmp_path):
    path, _ = good_file(tmp_path)
    path.write_text(path.read_text()[:100])
    with pytest.raises(ValueError):
        load_parameters(path)


def test_partly_measured_code_keeps_its_own_points():
    params = synthetic(measured_codes=(0, 7))
    delay = params.line_delay.copy()
    delay[3, 4] = 1.02 * synthetic().line_delay[3, 4]
    params = Parameters(**{**params.__dict__, "line_delay": delay})
    line = Line(params)
    assert line.delay(3, params.line_vctrl[4]) == pytest.approx(delay[3, 4], rel=1e-9)
    assert line.residual[3] > 0.005


def test_search_takes_the_largest_short_code_then_one_up_at_vlow():
    from model import choose_code
    params = synthetic()
    line = Line(params)
    # a period between codes 2 and 3 at vmid
    period = 0.5 * (line.delay(2, params.vmid) + line.delay(3, params.vmid))
    code = choose_code(params, 1 / period)
    assert line.delay(code, params.vmid) < period or code == 0
    short_at_vlow = line.delay(2, params.vlow) < period
    assert code == (3 if short_at_vlow else 2)
    # every code short at vmid and at vlow: code 7 stays
    assert choose_code(params, 1 / (2 * line.delay(7, params.vlow))) == 7


def test_codes_measured_at_a_few_points_keep_their_own_curve():
    full = synthetic()
    delay = np.full_like(full.line_delay, np.nan)
    delay[:, [1, 3]] = full.line_delay[:, [1, 3]]
    delay[4, 2] = full.line_delay[4, 2]
    sparse = Parameters(**{**full.__dict__, "line_delay": delay})
    line = Line(sparse)
    for code in range(8):
        for column in (1, 3):
            assert line.delay(code, full.line_vctrl[column]) == pytest.approx(full.line_delay[code, column], rel=1e-9)
    assert line.delay(4, full.line_vctrl[2]) == pytest.approx(full.line_delay[4, 2], rel=1e-9)
    # 1/L is straight in VCTRL here, so the three points of code 4 give its slope exactly
    assert line.gain(4, 0.55) == pytest.approx(Line(full).gain(4, 0.55), rel=0.02)


def test_a_code_with_one_point_fails_when_it_is_used():
    full = synthetic()
    delay = np.full_like(full.line_delay, np.nan)
    delay[:, [1, 3]] = full.line_delay[:, [1, 3]]
    delay[5, 3] = np.nan
    delay[7, 3] = np.nan
    line = Line(Parameters(**{**full.__dict__, "line_delay": delay}))
    assert not line.usable(5) and line.usable(4)
    with pytest.raises(ValueError):
        line.delay(5, 0.5)
    with pytest.raises(ValueError):
        Line(Parameters(**{**full.__dict__, "line_delay": np.where(np.isnan(delay), np.nan, np.nan)}))


def test_codes_0_and_7_never_measured_together_leave_each_code_its_own_points():
    full = synthetic()
    delay = np.full_like(full.line_delay, np.nan)
    delay[0, [1, 3]] = full.line_delay[0, [1, 3]]
    delay[4, [4, 5, 6]] = full.line_delay[4, [4, 5, 6]]
    line = Line(Parameters(**{**full.__dict__, "line_delay": delay}))
    assert line.delay(4, full.line_vctrl[5]) == pytest.approx(full.line_delay[4, 5], rel=1e-9)
    assert line.usable(0) and not line.usable(7)


# release from the VDD preset

def cold_start(params, fref=FREF, preset=1, code=3):
    """Preset held with the pump off, then released with the pump on, as dll_ctrl does it."""
    loop = Loop(params, fref, vctrl=params.vdd)
    loop.run_cycles(16, code, preset, False)
    errors = loop.run_cycles(600, code, 0, True)
    return loop, np.array(errors)


def test_zero_recovery_table_locks_as_without_one():
    plain = synthetic(overlap=0.4e-9, up=20.4e-6, dn=20e-6)
    loop, errors = cold_start(plain)
    zero, zero_errors = cold_start(with_release(plain))
    assert np.array_equal(errors, zero_errors)
    assert zero.vctrl == loop.vctrl
    assert abs(errors[-1]) < PERIOD / 128
    _, moved = cold_start(with_release(plain, (0.0, 200.0), (-1.0, -1.0)))
    assert not np.array_equal(errors, moved)


def test_recovery_charge_adds_to_each_comparison_after_the_release():
    # no pump current, so each comparison moves VCTRL by the table's charge alone
    params = with_release(synthetic(up=0.0, dn=0.0), (0.0, 40.0, 40.001), (-1.0, -1.0, 0.0))
    loop = Loop(params, FREF, vctrl=0.6)
    loop.run_cycles(16, 3, 1, False)
    held = loop.vctrl
    loop.run_cycles(40, 3, 0, True)
    counted = [time for time, *_ in loop.charge_log if time - loop.released_at <= 40e-9]
    assert 8 <= len(counted) <= 10
    assert loop.vctrl - held == pytest.approx(-1e-3 * len(counted), rel=1e-6)


def test_recovery_charge_follows_only_the_vdd_preset():
    params = with_release(synthetic(up=0.0, dn=0.0), (0.0, 200.0), (-1.0, -1.0))
    loop = Loop(params, FREF, vctrl=0.6)
    loop.run_cycles(16, 3, 2, False)
    held = loop.vctrl
    loop.run_cycles(20, 3, 0, True)
    assert loop.released_at is None
    assert loop.vctrl == held


def test_start_plan_refuses_a_parameter_file_without_the_release_table(tmp_path):
    from tb.closed_loop import run_starts
    path, data = good_file(tmp_path)
    data.pop("release")
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="release"):
        run_starts(path, [{"fref_mhz": 250, "seed": 1, "kind": "cold"}], tmp_path / "starts")
