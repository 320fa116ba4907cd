# loop bench: code search, line fit, behavioural line, count and correction checks

import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import deck, loop

# the bench imports measure under its own name, so its errors are that module's
measure = loop.measure

NS = 1e-9
PS = 1e-12
T = 4 * NS
FREF = 1 / T
TOL = loop.LOCK_TOLERANCE * T


# behavioural line

def known_fit():
    coefficients = deck.fit_rate([0.45, 0.6], [4.2 * NS, 3.75 * NS])
    return {"coefficients": coefficients, "phase": 2.3 * NS, "rise": 100 * PS,
            "v_start": deck.fitted_vctrl(coefficients, T + loop.SETTLING_START * T, 0.1, 1.1)}


@pytest.mark.parametrize("mhz, periods", [(200, 3), (250, 3), (285, 4), (320, 4)])
def test_transistor_runs_rest_twelve_nanoseconds(mhz, periods):
    assert loop.transistor_preconditioning(1e-6 / mhz) == periods


def test_closed_loop_steps():
    assert loop.closed_loop_tran(4e-9, 56e-9, loop.SETTLING_MAX_STEP) == "tran 2.0000e-11 5.6000e-08 0 1.0000e-11"
    assert loop.closed_loop_tran(4e-9, 56e-9, loop.TRANSISTOR_MAX_STEP) == "tran 2.0000e-11 5.6000e-08 0 7.0000e-12"
    # a slow reference keeps the limit, not T/200
    assert loop.closed_loop_tran(5e-9, 1e-7, 1e-11).endswith(" 0 1.0000e-11")


def test_behavioural_line_has_its_cells_and_traced_taps():
    text = loop.behavioural_line({"vdd": 1.2, "period": T}, known_fit())
    assert text.count(" vctrl ramp_cell\n") == loop.LINE_CELLS
    assert sum(line.startswith("xphase") for line in text.splitlines()) == loop.PHASE_CELLS
    for tap in loop.TRACED_TAPS:
        assert f" ph{tap} tap_driver" in text
    # (2.3 ns less half the 80 ps reference edge) over four cells
    assert "phase_cell=5.650000e-10" in text


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_line_trim_through_two_points():
    fitted = [4.0 * NS, 5.0 * NS]
    behavioural = [1.001 * 4.0 * NS + 1 * PS, 1.001 * 5.0 * NS + 1 * PS]
    scale, offset = loop.line_trim(fitted, behavioural)
    assert scale == pytest.approx(1.001, abs=1e-9)
    assert offset == pytest.approx(1 * PS, abs=1e-6 * PS)
    scale, offset = loop.line_trim(fitted[::-1], behavioural[::-1])
    assert scale == pytest.approx(1.001, abs=1e-9) and offset == pytest.approx(1 * PS, abs=1e-6 * PS)


def test_line_trim_refuses_a_line_far_off_or_a_missing_point():
    with pytest.raises(loop.BenchError):
        loop.line_trim([4 * NS, 5 * NS], [8 * NS, 10.5 * NS])
    with pytest.raises(loop.BenchError):
        loop.line_trim([4 * NS], [4 * NS])
    with pytest.raises(measure.MeasureError):
        loop.line_trim([4 * NS, 5 * NS], [4 * NS, float("nan")])


def test_behavioural_line_carries_its_trim():
    fit = known_fit()
    plain = loop.behavioural_line({"vdd": 1.2, "period": T}, fit)
    trimmed = loop.behavioural_line({"vdd": 1.2, "period": T}, dict(fit, trim=(1.01, 2e-12)))
    assert "- (0.000000e+00))/(8*1.00000000)" in plain
    assert "- (2.000000e-12))/(8*1.01000000)" in trimmed


def test_behavioural_line_runs_at_the_fitted_delay(tmp_path):
    # the check itself fails without ngspice; here we want the known answer
    run = {"vdd": 1.2, "period": T, "folder": tmp_path, "cpu": {}}
    fit = known_fit()
    volts = [fit["v_start"], 0.5]
    delays = loop.behavioural_check(run, fit, volts)
    for v, delay in zip(volts, delays):
        assert delay == pytest.approx(deck.fitted_delay(fit["coefficients"], v), abs=loop.FIT_CHECK)
    assert delays[0] == pytest.approx(T + loop.SETTLING_START * T, abs=loop.FIT_CHECK)
    data = measure.read_table(tmp_path / "behavioural_0.dat")
    t0 = measure.crossings(data["time"], data["v(ph0)"], 0.6, "rise")
    assert (t0[0] - loop.REF_START) % T == pytest.approx(2.3 * NS, abs=20 * PS)


# settling run

@pytest.mark.parametrize("beta, cycles", [(0.3, 40), (0.137, 59), (0.09, 80), (0.0583, 110), (0.02, 240)])
def test_loop_cycles(beta, cycles):
    assert loop.loop_cycles(beta, -T / 64) == cycles


@pytest.mark.parametrize("beta", [0.137, 0.09, 0.0583])
def test_loop_cycles_leave_half_the_settled_slope_and_no_more(beta):
    cycles = loop.loop_cycles(beta, -T / 64)
    decay = -T / 64 * (1 - beta) ** np.arange(cycles)
    slope = measure.error_slope(decay, loop.AVERAGED_CYCLES)
    assert abs(slope) <= 0.5 * loop.SETTLED_SLOPE
    assert abs(measure.error_slope(decay[:-1], loop.AVERAGED_CYCLES)) > 0.5 * loop.SETTLED_SLOPE


def test_loop_cycles_grow_with_the_start_error():
    assert loop.loop_cycles(0.1, 500 * PS) > loop.loop_cycles(0.1, 50 * PS)


@pytest.mark.parametrize("beta", [0.0, -0.1, 1.0, float("nan")])
def test_loop_cycles_refuse_a_loop_that_cannot_settle(beta):
    with pytest.raises(loop.BenchError):
        loop.loop_cycles(beta, -250 * PS)


# transistor run: count

def locked_series(errors):
    errors = np.asarray(errors, dtype=float)
    return T + errors, errors


def test_count_passes_ten_cycles_in_lock():
    lines, errors = locked_series(np.linspace(15, 3, 10) * PS)
    assert loop.count_problems(lines, errors, 10, T, TOL) == []


@pytest.mark.parametrize("where", [0, 9])
def test_count_fails_an_edge_paired_a_period_off(where):
    lines, errors = locked_series(np.full(10, 5 * PS))
    lines[where] += T
    problems = loop.count_problems(lines, errors, 10, T, TOL)
    assert len(problems) == 1 and f"launch {where} " in problems[0]


@pytest.mark.parametrize("values, worst", [([40, 10, 5], 0), ([5, 10, 40], 2), ([-40, 10, 5], 0), ([5, -10, -40], 2)])
def test_count_names_the_worst_error_in_either_order(values, worst):
    errors = np.concatenate([values, np.zeros(7)]) * PS
    problems = loop.count_problems(T + np.zeros(10), errors, 10, T, TOL)
    assert len(problems) == 1 and f"cycle {worst} " in problems[0] and f"{values[worst]:+.1f}" in problems[0]


def test_count_fails_a_short_run():
    lines, errors = locked_series(np.full(9, 5 * PS))
    assert loop.count_problems(lines, errors, 10, T, TOL)


def test_count_refuses_garbled_input():
    lines, errors = locked_series(np.full(10, 5 * PS))
    errors[3] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.count_problems(lines, errors, 10, T, TOL)


# transistor run: correction

def corrected_run(offset, e_static=2 * PS, beta=0.15, gain=-5 * NS):
    """Ten errors decaying from e_static + offset, and VCTRL moving against the line error."""
    errors = e_static + offset * (1 - beta) ** np.arange(10)
    vctrl = 0.55 + np.concatenate([[0], np.cumsum(-beta * (errors - e_static) / gain)])
    return errors, vctrl


@pytest.mark.parametrize("offset", [15 * PS, -15 * PS])
def test_correction_of_the_right_sign_passes(offset):
    errors, vctrl = corrected_run(offset)
    assert loop.correction_problems(errors, vctrl, 2 * PS) == []
    # late tap 32, long line, VCTRL rises
    assert np.sign(vctrl[-1] - vctrl[0]) == np.sign(offset)


@pytest.mark.parametrize("offset", [15 * PS, -15 * PS])
def test_correction_of_the_wrong_sign_fails(offset):
    errors, vctrl = corrected_run(offset)
    problems = loop.correction_problems(errors, 2 * vctrl[0] - vctrl, 2 * PS)
    assert len(problems) == 1 and "VCTRL moved" in problems[0]


@pytest.mark.parametrize("offset", [15 * PS, -15 * PS])
def test_an_error_moving_away_fails(offset):
    errors, vctrl = corrected_run(offset)
    problems = loop.correction_problems(errors[::-1], vctrl, errors[-1] - offset)
    assert any("not towards" in problem for problem in problems)


def test_a_start_on_the_static_error_is_unreadable():
    errors, vctrl = corrected_run(1 * PS)
    assert "too close" in loop.correction_problems(errors, vctrl, 2 * PS)[0]


def test_correction_refuses_missing_or_garbled_data():
    errors, vctrl = corrected_run(15 * PS)
    assert loop.correction_problems(errors, vctrl[:-1], 2 * PS)
    assert loop.correction_problems(errors[:3], vctrl[:4], 2 * PS)
    vctrl[4] = np.inf
    with pytest.raises(measure.MeasureError):
        loop.correction_problems(errors, vctrl, 2 * PS)


@pytest.mark.parametrize("e_static", [-17.6 * PS, -5.7 * PS, 0.0, 8 * PS])
@pytest.mark.parametrize("period", [T, 5 * NS, 3.125 * NS])
def test_step_offsets_start_both_runs_early_inside_the_tolerance(e_static, period):
    offsets = loop.step_offsets(e_static, period)
    starts = [e_static + offset for offset in offsets]
    assert starts == pytest.approx([-period / 1024, -3 * period / 1024], abs=1e-18)
    # five eighths of the tolerance left for the launches out of rest, which moved the first
    # error by 15 ps at slow at 250 MHz, and for the whole DLL's own static error
    assert all(-3 / 8 * loop.LOCK_TOLERANCE * period <= start < 0 for start in starts)


def step_runs(e_static, ratio, cycles=30):
    """Two step runs with a common start transient and a known decay."""
    n = np.arange(cycles)
    offsets = loop.step_offsets(e_static, T)
    start = -7 * PS * 0.5 ** n
    runs = [e_static + start + offset * ratio ** n for offset in offsets]
    return offsets, runs


@pytest.mark.parametrize("e_static", [-17.6 * PS, 4 * PS])
def test_step_difference_is_the_decay_alone(e_static):
    offsets, (a, b) = step_runs(e_static, 0.88)
    difference = loop.step_difference(a, b)
    assert difference[0] == pytest.approx(2 * T / 1024, rel=1e-9)
    assert difference[0] > 0
    assert measure.settling_tau(difference, 0.0) == pytest.approx(-1 / np.log(0.88), rel=0.02)
    # in the other order the step changes sign, and its time constant doesn't
    swapped = loop.step_difference(b, a)
    assert np.allclose(swapped, -difference)
    assert measure.settling_tau(swapped, 0.0) == pytest.approx(measure.settling_tau(difference, 0.0), rel=1e-9)


def test_common_error_is_the_static_error_and_the_start():
    offsets, (a, b) = step_runs(-6 * PS, 0.8)
    common = loop.common_error(a, b, offsets)
    n = np.arange(len(a))
    assert np.allclose(common, -6 * PS - 7 * PS * 0.5 ** n, atol=1e-16)
    assert np.allclose(loop.common_error(b, a, offsets[::-1]), common, atol=1e-16)


def test_step_difference_refuses_unequal_runs_or_garbled_errors():
    with pytest.raises(loop.BenchError):
        loop.step_difference(np.ones(10) * PS, np.ones(9) * PS)
    with pytest.raises(measure.MeasureError):
        loop.step_difference([1 * PS, np.nan, 0.0], [0.0, 0.0, 0.0])
    with pytest.raises(loop.BenchError):
        loop.common_error(np.ones(5) * PS, np.zeros(5), (1 * PS, 1 * PS))


@pytest.mark.parametrize("cycles, left", [(12, 0.8 ** 11), (25, 0.8 ** 24)])
def test_step_left_of_a_known_decay(cycles, left):
    errors = 3 * PS - 20 * PS * 0.8 ** np.arange(cycles)
    assert loop.step_left(errors, 3 * PS) == pytest.approx(left, rel=1e-9)
    assert loop.step_left(errors, 3 * PS) == pytest.approx(loop.step_left(-errors, -3 * PS), rel=1e-9)


def test_step_left_refuses_missing_or_garbled_errors():
    with pytest.raises(loop.BenchError):
        loop.step_left([1 * PS], 0.0)
    with pytest.raises(loop.BenchError):
        loop.step_left(np.zeros(5), 0.0)
    with pytest.raises(measure.MeasureError):
        loop.step_left([1 * PS, np.nan, 0.0], 0.0)


def model_parameters(lag):
    from model.parameters import Parameters
    grid = np.linspace(0.3, 1.2, 10)
    delay = np.array([[(1 + 0.12 * code) / ((0.15 + 0.25 * v) * 1e9) for v in grid] for code in range(8)])
    return Parameters("syn", 1.2, "synthetic", grid, delay, np.array([0.0, 1.2]), np.full(2, 50e-6),
                      np.full(2, 50e-6), 1e-12, 0.4e-9, 0.312, 0.888, 0.6, 0.396, 1e-9, lag)


def test_model_step_decays_with_the_models_beta():
    import model
    params = model_parameters(1e-13)
    v = model.Line(params).lock_vctrl(2, T, 0.1, 1.2)
    beta = model.beta(params, 2, v)
    errors = loop.model_step(params, 2, -T / 256, FREF)
    static = measure.static_error(errors, loop.AVERAGED_CYCLES)
    tau = measure.settling_tau(errors, static)
    assert errors[0] == pytest.approx(-T / 256, rel=0.02)
    assert abs(static) < 0.1 * PS
    assert tau == pytest.approx(-1 / np.log(1 - beta), rel=0.03)
    # without the lag the loop is first order, and its one pole is 1 - beta
    assert loop.model_beta(params, 2, v, FREF) == pytest.approx(beta, rel=1e-4)


def test_model_step_sees_the_bias_lag():
    quick = measure.settling_tau(loop.model_step(model_parameters(1e-13), 2, -T / 256, FREF), 0.0)
    lagging = measure.settling_tau(loop.model_step(model_parameters(4.6e-9), 2, -T / 256, FREF), 0.0)
    assert lagging < 0.9 * quick


def test_model_difference_decays_with_the_models_beta_towards_zero():
    import dataclasses

    import model
    # three times the capacitance of the synthetic loop, for a decay of several cycles
    params = dataclasses.replace(model_parameters(1e-13), capacitance=3e-12)
    v = model.Line(params).lock_vctrl(2, T, 0.1, 1.2)
    beta = model.beta(params, 2, v)
    difference, tau = loop.model_difference(params, 2, FREF)
    assert difference[0] == pytest.approx(2 * T / 1024, rel=0.03)
    assert abs(difference[-1]) < 0.01 * PS
    assert tau == pytest.approx(-1 / np.log(1 - beta), rel=0.03)


def test_the_model_is_fitted_over_the_transistor_runs_cycles():
    import dataclasses
    params = dataclasses.replace(model_parameters(4.6e-9), capacitance=3e-12)
    difference, whole = loop.model_difference(params, 2, FREF)
    short = loop.step_tau(difference, 10)
    assert short == pytest.approx(measure.settling_tau(difference[:10], 0.0), rel=1e-12)
    assert short != pytest.approx(whole, rel=1e-3)
    for cycles in (2, len(difference) + 1):
        with pytest.raises(loop.BenchError):
            loop.step_tau(difference, cycles)


@pytest.mark.parametrize("ratio, first", [(0.9, 3), (0.97, 8), (0.99, 23)])
def test_step_cycles_leave_enough_of_the_decay_to_fit(ratio, first):
    # a decay by ratio a cycle is at or below 80 % from cycle first on
    difference = T / 512 * ratio ** np.arange(300)
    assert np.nonzero(difference <= 0.8 * difference[0])[0][0] == first
    cycles = loop.step_cycles(difference)
    assert cycles == max(loop.STEP_CYCLES, first + loop.FIT_CYCLES)
    assert loop.step_cycles(-difference) == cycles
    # the fit then has FIT_CYCLES samples, at least three
    measure.settling_tau(difference[:cycles], 0.0)


def test_step_cycles_start_from_the_largest_difference():
    # a lagging bias lets the difference grow for a cycle before it decays
    difference = T / 512 * np.concatenate([[0.9, 1.0], 0.95 ** np.arange(1, 40)])
    assert loop.step_cycles(difference) == max(loop.STEP_CYCLES, 1 + 5 + loop.FIT_CYCLES)


def test_step_cycles_refuse_a_step_too_slow_or_missing():
    with pytest.raises(loop.BenchError):
        loop.step_cycles(T / 512 * 0.995 ** np.arange(300))
    with pytest.raises(loop.BenchError):
        loop.step_cycles(np.zeros(20))
    with pytest.raises(measure.MeasureError):
        loop.step_cycles([1 * PS, np.nan, 0.5 * PS])


# pump alone at the lock point

def test_charge_per_cycle_of_a_known_current():
    t = np.linspace(0, 6 * T, 6001)
    # 20 uA into VCTRL for 0.5 ns of every cycle reads -20 uA through the holding source
    current = np.where((t % T) < 0.5 * NS, -20e-6, 0.0)
    assert loop.charge_per_cycle(t, current, 3 * T, 5 * T, T) == pytest.approx(10e-15, rel=1e-3)
    assert loop.charge_per_cycle(t, -current, 2 * T, 5 * T, T) == pytest.approx(-10e-15, rel=1e-3)


def test_charge_per_cycle_refuses_a_broken_window_or_record():
    t = np.linspace(0, 6 * T, 601)
    current = np.zeros_like(t)
    for start, stop in ((3 * T, 4.5 * T), (3 * T, 3 * T), (5 * T, 7 * T), (-T, T)):
        with pytest.raises(loop.BenchError):
            loop.charge_per_cycle(t, current, start, stop, T)
    current[10] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.charge_per_cycle(t, current, 3 * T, 5 * T, T)


def test_seed_static_errors_move_against_the_extra_charge():
    # 0.3 fC more than nominal a cycle at 15 uA needs tap 32 20 ps earlier to cancel
    seeds = np.array([0.3e-15, -0.15e-15, 0.0])
    estimates = loop.seed_static_errors(-6 * PS, 0.0, seeds, 15e-6)
    assert estimates == pytest.approx([-26 * PS, 4 * PS, -6 * PS], abs=1e-15)
    # only the difference from the nominal charge counts
    shifted = loop.seed_static_errors(-6 * PS, 0.1e-15, seeds + 0.1e-15, 15e-6)
    assert shifted == pytest.approx(estimates, abs=1e-15)


def test_seed_static_errors_refuse_missing_or_garbled_input():
    for e_static, nominal, seeds, i_cp in ((-6 * PS, 0.0, [], 15e-6), (np.nan, 0.0, [0.1e-15], 15e-6),
                                           (-6 * PS, 0.0, [0.1e-15], 0.0), (-6 * PS, np.inf, [0.1e-15], 15e-6)):
        with pytest.raises(loop.BenchError):
            loop.seed_static_errors(e_static, nominal, seeds, i_cp)
    with pytest.raises(measure.MeasureError):
        loop.seed_static_errors(-6 * PS, 0.0, [np.nan], 15e-6)


def test_the_seeds_are_the_pump_benchs_six_samples():
    assert loop.SEEDS == (1, 2, 3, 4, 5, 6)


# decks

def test_every_deck_shares_one_head():
    run = {"header": Path("/kit/header.spice"), "netlist": Path("/cells.spice"), "vdd": 1.2, "period": T}
    fit = known_fit()
    dll, line, settling = loop.dll_netlist(run), deck.line_netlist(run), loop.settling_netlist(run, fit)
    for text in (dll, line, settling):
        assert "pulse(1.2 0 " in text
        assert text.count("rref refsrc ref_in 200") == 1
    assert dll.count("sg13g2_inv_4") == 33 and line.count("sg13g2_inv_4") == 33
    assert settling.count("sg13g2_inv_4") == 2
    assert "xdll " in dll and "xdll " not in line and "xdll " not in settling
    assert line.count(" 0 bufinputs\n") == 33
    assert line.count(" 0 bufinput\n") == 1
    assert "xpfd ph32 ph0 pump_en up upb dn dnb vdd 0 pfd" in settling
    assert "xmatrix" not in settling



def test_the_loop_decks_follow_the_runs_period():
    run = {"header": Path("/kit/header.spice"), "netlist": Path("/cells.spice"), "vdd": 1.2, "period": 5 * NS}
    for text in (loop.dll_netlist(run), loop.settling_netlist(run, known_fit())):
        assert text.count("2.420000e-09 5.000000e-09)") == 1
    # a 5 ns line is one period at 200 MHz and a period off at 250 MHz
    lines, errors = np.full(10, 5 * NS), np.full(10, 2 * PS)
    assert loop.count_problems(lines, errors, 10, 5 * NS, TOL) == []
    assert len(loop.count_problems(lines, errors, 10, T, TOL)) == 1


# transistor run: figures from a synthetic record

def pulse_train(t, rises, width, vdd=1.2, edge=50 * PS):
    """Trapezoid pulses from 0 to vdd, rising through vdd/2 at each of rises."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise + edge / 2) / edge, 0, 1)
        down = np.clip((t - rise - width + edge / 2) / edge, 0, 1)
        v = np.maximum(v, up - down)
    return vdd * v


def transistor_record(errors, stop_after=0.3 * T):
    """Taps of a locked line with tap 32 late by errors[n], up and dn pulses, a VCTRL ramp and 2 mA."""
    counted = loop.REF_START + loop.PRECONDITION_CYCLES * T
    first = counted + 0.6 * NS
    t = np.arange(0, first + 10 * T + stop_after, 5 * PS)
    launches = first + T * np.arange(-3, 11)
    late = np.concatenate([np.zeros(3), errors, [0.0]])
    data = {"time": t}
    for tap in loop.TRACED_TAPS:
        data[f"v(ph{tap})"] = pulse_train(t, launches + tap / 32 * (T + late), T / 2)
    data["v(xdll.up)"] = pulse_train(t, launches[4:], 0.40 * NS)
    data["v(xdll.dn)"] = pulse_train(t, launches[4:], 0.45 * NS)
    data["v(vctrl)"] = 0.55 + 1e-3 * (t - first) / T
    data["i(vdd)"] = np.full_like(t, -2e-3)
    return data, counted


def test_transistor_figures_of_a_known_record():
    errors = np.linspace(-12, -2, 10) * PS
    data, counted = transistor_record(errors)
    figures = loop.transistor_figures(data, counted, 1.2, T)
    assert figures["errors"] == pytest.approx(errors, abs=0.05 * PS)
    assert figures["lines"][:10] == pytest.approx(T + errors, abs=0.05 * PS)
    # VCTRL a quarter period after each of the eleven tap-0 edges, rising 1 mV a period
    assert figures["vctrl"] == pytest.approx(0.55 + 1e-3 * (np.arange(11) + 0.25), abs=1e-7)
    assert figures["power"] == pytest.approx(2.4e-3, rel=1e-9)
    assert figures["up"] == pytest.approx(0.40 * NS, abs=1 * PS)
    assert figures["dn"] == pytest.approx(0.45 * NS, abs=1 * PS)
    assert loop.count_problems(figures["lines"], figures["errors"], 10, T, TOL) == []


def test_transistor_figures_refuse_a_record_that_ends_too_soon():
    data, counted = transistor_record(np.zeros(10), stop_after=0.1 * T)
    with pytest.raises(loop.BenchError):
        loop.transistor_figures(data, counted, 1.2, T)


def test_line_table_holds_the_runs_made_and_leaves_out_long_lines():
    lines = {(4, 0.396): ((5.5 * NS, 0, 0), 1), (4, 0.6): ((3.8 * NS, 0, 0), 1), (4, 0.562): ((4.0 * NS, 0, 0), 1),
             (6, 0.6): ((float("inf"), 0, 0), 1), (2, 0.6): ((3.1 * NS, 0, 0), 1)}
    table = loop.line_table(lines)
    assert table["vctrl_v"] == [0.396, 0.562, 0.6]
    assert table["delay_ns"][4] == pytest.approx([5.5, 4.0, 3.8])
    assert table["delay_ns"][2] == [None, None, pytest.approx(3.1)]
    assert table["delay_ns"][6] == [None, None, None]


def test_loop_share_unwraps_phases_read_modulo_the_period():
    # tap 0 at 0.5 ns + 0.52 of the line, read modulo T: the vlow point wraps past T
    lines = {}
    for v, delay in ((0.396, 7.0 * NS), (0.6, 3.8 * NS), (0.56, 4.0 * NS)):
        lines[(4, v)] = ((delay, (0.5 * NS + 0.52 * delay) % T, 100 * PS), 1)
    lines[(2, 0.6)] = ((3.1 * NS, 0.3 * NS, 100 * PS), 1)
    assert loop.loop_share({"lines": lines, "period": T}, 4) == pytest.approx(0.52, abs=1e-6)
    with pytest.raises(loop.BenchError):
        loop.loop_share({"lines": lines, "period": T}, 2)


# pump state from the settling run

def test_pump_state_reads_every_node():
    log = "\n".join(["noise"] + [f"pump_state {node} {0.1 * i:.4f}" for i, node in enumerate(loop.PUMP_STATE)])
    state = loop.pump_state(log)
    assert list(state) == list(loop.PUMP_STATE)
    assert state[loop.PUMP_STATE[3]] == pytest.approx(0.3)


def test_pump_state_missing_node_fails():
    log = "\n".join(f"pump_state {node} 0.5" for node in loop.PUMP_STATE[1:])
    with pytest.raises(loop.BenchError):
        loop.pump_state(log)


def test_pump_state_garbled_value_fails():
    log = "\n".join(f"pump_state {node} {'x' if i == 2 else '0.5'}" for i, node in enumerate(loop.PUMP_STATE))
    with pytest.raises(loop.BenchError):
        loop.pump_state(log)


def test_pump_state_nodes_are_in_the_pump():
    text = (Path(__file__).resolve().parents[1] / "cells" / "cp.spice").read_text()
    nodes = {word for line in text.splitlines() if line.startswith("x") for word in line.split()[1:5]}
    assert set(loop.PUMP_STATE) <= nodes


# the pump's internal nodes against VCTRL

def slopes_log(skip=None, garble=None):
    lines = ["Circuit: pump state"]
    for name, level in (("state_low", 0.49), ("state_high", 0.50)):
        for index, node in enumerate(loop.PUMP_STATE):
            if node == skip and name == "state_high":
                continue
            value = f"{level * (1 + 0.1 * index):.6f}" if node != garble else "nan?"
            lines.append(f"{name} {node} {value}")
    return "\n".join(lines)


def test_state_slopes_of_a_known_log():
    slopes = loop.state_slopes(slopes_log(), 0.01)
    # each node rose by 0.01 (1 + 0.1 index) V over the 10 mV between the two points
    for index, node in enumerate(loop.PUMP_STATE):
        assert slopes[node] == pytest.approx(1 + 0.1 * index, rel=1e-6)
    # the points swapped give the slopes with their sign turned
    swapped = slopes_log().replace("state_low", "tmp").replace("state_high", "state_low").replace("tmp", "state_high")
    assert loop.state_slopes(swapped, 0.01)["vrep"] == pytest.approx(-slopes["vrep"], rel=1e-9)


def test_state_slopes_refuse_a_missing_or_garbled_node():
    with pytest.raises(loop.BenchError):
        loop.state_slopes(slopes_log(skip="vbuf"), 0.01)
    with pytest.raises(loop.BenchError):
        loop.state_slopes(slopes_log(garble="vrep"), 0.01)
