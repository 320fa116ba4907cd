# measurement functions

from pathlib import Path

import math
import numpy as np
import pytest

from benches.measure import (
    MeasureError,
    crossings,
    dnl,
    duty_pct,
    first_pulse,
    line_delays,
    locked_cycles,
    mean_power,
    model_error_pct,
    nonmonotonic_steps,
    read_table,
    settling_tau,
    spacing_errors,
    static_error,
    error_slope,
)

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9
PS = 1e-12


def square(period, high, cycles, delay=0.0, edge=50e-12, step=5e-12):
    """A 0 to 1.2 V clock with linear edges, high for `high` seconds from each mid-rise to mid-fall."""
    t = np.arange(0, delay + cycles * period + step / 2, step)
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    v = 1.2 * (rise - fall)
    v[t < delay - edge / 2] = 0
    return t, v


def pulse(t, start, width, edge=50e-12):
    """One 0 to 1.2 V pulse starting its rise at `start`."""
    return 1.2 * (np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1))


# read_table

def test_read_table_probe():
    table = read_table(CASES / "wrdata_probe.txt")
    assert list(table) == ["time", "v(ph0)", "v(ph32)", "i(vdd)"]
    assert len(table["time"]) == 515
    assert table["time"][-1] == pytest.approx(21e-9)
    assert table["v(ph0)"].max() == pytest.approx(1.2)


def test_read_table_probe_end_to_end():
    table = read_table(CASES / "wrdata_probe.txt")
    t = table["time"]
    t0 = crossings(t, table["v(ph0)"], 0.6, "rise")
    t32 = crossings(t, table["v(ph32)"], 0.6, "rise")
    starts, delays = line_delays([t0, t32], PERIOD)
    np.testing.assert_allclose(delays, PERIOD - 100 * PS, atol=0.01 * PS)
    np.testing.assert_allclose(starts, t0, atol=0.01 * PS)
    assert duty_pct(t, table["v(ph0)"], 0.6, PERIOD) == pytest.approx(50, abs=0.01)
    assert mean_power(t, table["i(vdd)"], 1.2, 1e-9, 17e-9) == pytest.approx(0.6e-3, rel=1e-6)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n  \n",
        " time v(a)\n",
        " time v(a)\n 0 1\n 1e-9\n",
        " time v(a)\n 0 1\n 1e-9 1 2\n",
        " time v(a)\n 0 1\n 1e-9 one\n",
        " time v(a)\n 0 1\n 1e-9 nan\n",
        " time v(a)\n 0 1\n 1e-9 inf\n",
        " time time\n 0 1\n",
    ],
    ids=["empty", "blank", "header only", "short row", "long row", "text", "nan", "inf", "repeated name"],
)
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


# crossings

def test_crossings_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.2, 0.0, 1.2, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.3, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(crossings(t, v, 0.3, "fall"), [1.75, 3.75])


def test_crossings_clock():
    t, v = square(PERIOD, 1.5e-9, 3, delay=1e-9)
    np.testing.assert_allclose(crossings(t, v, 0.6, "rise"), [1e-9, 5e-9, 9e-9], atol=0.01 * PS)
    np.testing.assert_allclose(crossings(t, v, 0.6, "fall"), [2.5e-9, 6.5e-9, 10.5e-9], atol=0.01 * PS)


def test_crossings_none():
    assert len(crossings([0, 1, 2], [0, 0.1, 0], 0.6, "rise")) == 0


@pytest.mark.parametrize(
    "t, v, edge",
    [
        ([0, 1, 2], [0, 1, 0], "rising"),
        ([0, 1, 2], [0, 1, 0], "up"),
        ([0, 1, 2], [0, 1], "rise"),
        ([0, 1], [0, 1, 0], "fall"),
        ([0, 1, 2], [0, np.nan, 0], "rise"),
        ([0, 2, 1], [0, 1, 0], "rise"),
    ],
    ids=["rising", "up", "short signal", "short time", "nan", "time backwards"],
)
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, edge)


# locked_cycles and static_error

def test_locked_cycles_trailing():
    tol = PERIOD / 128
    assert locked_cycles(np.array([-250, 10, -40, 20, -20, 5]) * PS, tol) == 3
    assert locked_cycles(np.array([10, 20, -250, 40, -20]) * PS, tol) == 1
    assert locked_cycles(np.array([10, 20, -5, 3, 40]) * PS, tol) == 0
    assert locked_cycles(np.array([10, -20, 5]) * PS, tol) == 3
    assert locked_cycles(np.array([-31.25, 31.25]) * PS, tol) == 2
    assert locked_cycles([], tol) == 0


def test_static_error_mean_of_last():
    e = np.concatenate([np.full(10, -200 * PS), np.full(20, -7 * PS)])
    assert static_error(e) == pytest.approx(-7 * PS)
    e = np.concatenate([np.full(20, 3 * PS), np.full(20, 12 * PS)])
    assert static_error(e) == pytest.approx(12 * PS)
    assert static_error(e, count=40) == pytest.approx(7.5 * PS)
    assert static_error(np.arange(25) * PS, count=4) == pytest.approx(22.5 * PS)


@pytest.mark.parametrize("count", [20, 0])
def test_static_error_too_few(count):
    with pytest.raises(MeasureError):
        static_error(np.zeros(19), count=count)


# first_pulse

def test_first_pulse_dn():
    t = np.arange(0, 10e-9, 10e-12)
    assert first_pulse(t, pulse(t, 3e-9, 0.4e-9), pulse(t, 2e-9, 0.6e-9), 0.6) == "dn"


def test_first_pulse_up():
    t = np.arange(0, 10e-9, 10e-12)
    assert first_pulse(t, pulse(t, 2e-9, 0.4e-9), pulse(t, 3e-9, 0.6e-9), 0.6) == "up"


def test_first_pulse_respects_level():
    t = np.arange(0, 10e-9, 10e-12)
    runt = 0.4 / 1.2 * pulse(t, 1e-9, 0.4e-9)
    assert first_pulse(t, pulse(t, 2e-9, 0.4e-9), runt, 0.6) == "up"
    assert first_pulse(t, runt, pulse(t, 2e-9, 0.4e-9), 0.6) == "dn"


def test_first_pulse_one_signal():
    t = np.arange(0, 10e-9, 10e-12)
    assert first_pulse(t, np.zeros_like(t), pulse(t, 5e-9, 0.4e-9), 0.6) == "dn"
    assert first_pulse(t, pulse(t, 5e-9, 0.4e-9), np.zeros_like(t), 0.6) == "up"


def test_first_pulse_bad_input():
    t = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(MeasureError):
        first_pulse(t, np.zeros_like(t), np.zeros_like(t), 0.6)
    with pytest.raises(MeasureError):
        first_pulse(t, pulse(t, 2e-9, 0.4e-9), pulse(t, 2e-9, 0.4e-9), 0.6)
    with pytest.raises(MeasureError):
        first_pulse(t, pulse(t, 2e-9, 0.4e-9), pulse(t[:-1], 3e-9, 0.4e-9), 0.6)


# spacing_errors

def test_spacing_errors_even():
    edges = 1e-9 + np.arange(33) * PERIOD / 32
    errors = spacing_errors(edges, PERIOD)
    assert len(errors) == 32
    np.testing.assert_allclose(errors, 0, atol=1e-3 * PS)
    np.testing.assert_allclose(spacing_errors(edges, 2 * PERIOD), -125 * PS, atol=1e-3 * PS)


def test_spacing_errors_one_tap_late():
    edges = 1e-9 + np.arange(33) * PERIOD / 32
    edges[7] += 10 * PS
    expected = np.zeros(32)
    expected[6], expected[7] = 10 * PS, -10 * PS
    np.testing.assert_allclose(spacing_errors(edges, PERIOD), expected, atol=1e-3 * PS)


def test_spacing_errors_one_tap_early():
    edges = 1e-9 + np.arange(33) * PERIOD / 32
    edges[20] -= 6 * PS
    errors = spacing_errors(edges, PERIOD)
    assert errors[19] == pytest.approx(-6 * PS, abs=1e-3 * PS)
    assert errors[20] == pytest.approx(6 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("count", [32, 34, 0])
def test_spacing_errors_wrong_count(count):
    with pytest.raises(MeasureError):
        spacing_errors(np.arange(count) * PERIOD / 32, PERIOD)


def test_spacing_errors_nan():
    edges = np.arange(33) * PERIOD / 32
    edges[3] = np.nan
    with pytest.raises(MeasureError):
        spacing_errors(edges, PERIOD)


# duty_pct

def test_duty_pct_known():
    t, v = square(PERIOD, 1.6e-9, 4, delay=1e-9)
    assert duty_pct(t, v, 0.6, PERIOD) == pytest.approx(40, abs=0.01)
    t, v = square(PERIOD, 2.4e-9, 4, delay=1e-9)
    assert duty_pct(t, v, 0.6, PERIOD) == pytest.approx(60, abs=0.01)


def test_duty_pct_takes_last_cycle():
    t, early = square(PERIOD, 1.2e-9, 5, delay=1e-9)
    _, late = square(PERIOD, 2.8e-9, 5, delay=1e-9)
    v = np.where(t < 14e-9, early, late)
    assert duty_pct(t, v, 0.6, PERIOD) == pytest.approx(70, abs=0.01)
    v = np.where(t < 14e-9, late, early)
    assert duty_pct(t, v, 0.6, PERIOD) == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize(
    "signal",
    ["flat", "one cycle", "slow", "fast"],
)
def test_duty_pct_bad_input(signal):
    if signal == "flat":
        t = np.arange(0, 20e-9, 10e-12)
        v = np.full_like(t, 1.2)
    elif signal == "one cycle":
        t, v = square(PERIOD, 2e-9, 1, delay=1e-9)
        t, v = t[t < 4.5e-9], v[t < 4.5e-9]
    elif signal == "slow":
        t, v = square(2 * PERIOD, 4e-9, 3, delay=1e-9)
    else:
        t, v = square(PERIOD / 2, 1e-9, 6, delay=1e-9)
    with pytest.raises(MeasureError):
        duty_pct(t, v, 0.6, PERIOD)


# dnl and nonmonotonic_steps

def test_dnl_even():
    edges = 0.3e-9 + np.arange(64) * PERIOD / 64
    errors = dnl(edges, PERIOD)
    assert len(errors) == 64
    np.testing.assert_allclose(errors, 0, atol=1e-3 * PS)
    np.testing.assert_allclose(dnl(edges, 2 * PERIOD)[:63], -62.5 * PS, atol=1e-3 * PS)
    assert dnl(edges, 2 * PERIOD)[63] == pytest.approx(2 * PERIOD - 63 * PERIOD / 64 - 2 * PERIOD / 64, abs=1e-3 * PS)


def test_dnl_one_code_late():
    edges = np.arange(64) * PERIOD / 64
    edges[10] += 5 * PS
    expected = np.zeros(64)
    expected[9], expected[10] = 5 * PS, -5 * PS
    np.testing.assert_allclose(dnl(edges, PERIOD), expected, atol=1e-3 * PS)


def test_dnl_wraps():
    edges = np.arange(64) * PERIOD / 64
    edges[63] += 8 * PS
    errors = dnl(edges, PERIOD)
    assert errors[62] == pytest.approx(8 * PS, abs=1e-3 * PS)
    assert errors[63] == pytest.approx(-8 * PS, abs=1e-3 * PS)
    edges = np.arange(64) * PERIOD / 64
    edges[0] -= 4 * PS
    errors = dnl(edges, PERIOD)
    assert errors[0] == pytest.approx(4 * PS, abs=1e-3 * PS)
    assert errors[63] == pytest.approx(-4 * PS, abs=1e-3 * PS)


def test_nonmonotonic_steps():
    edges = np.arange(64) * PERIOD / 64
    assert nonmonotonic_steps(edges, PERIOD) == 0
    swapped = edges.copy()
    swapped[[20, 21]] = swapped[[21, 20]]
    assert nonmonotonic_steps(swapped, PERIOD) == 1
    stalled = edges.copy()
    stalled[31] = stalled[30]
    assert nonmonotonic_steps(stalled, PERIOD) == 1
    wrapped = edges.copy()
    wrapped[0] = edges[63] - PERIOD + 1 * PS
    assert nonmonotonic_steps(wrapped, PERIOD) == 0
    wrapped[0] = edges[63] - PERIOD
    assert nonmonotonic_steps(wrapped, PERIOD) == 1
    late = edges.copy()
    late[63] = edges[0] + PERIOD + 1 * PS
    late[62] = edges[0] + PERIOD + 2 * PS
    assert nonmonotonic_steps(late, PERIOD) == 2


@pytest.mark.parametrize("count", [63, 65, 32])
def test_dnl_wrong_count(count):
    edges = np.arange(count) * PERIOD / 64
    with pytest.raises(MeasureError):
        dnl(edges, PERIOD)
    with pytest.raises(MeasureError):
        nonmonotonic_steps(edges, PERIOD)


# settling_tau

def naive_tau(e):
    """The biased fit of ln|e| that ignores the static error."""
    distance = np.abs(e)
    window = np.nonzero((distance <= 0.8 * distance[0]) & (distance >= 0.1 * distance[0]))[0]
    return -1 / np.polyfit(window, np.log(distance[window]), 1)[0]


@pytest.mark.parametrize("tau", [2.5, 5.0, 12.0])
@pytest.mark.parametrize("e_s", [20 * PS, -20 * PS, 0.0])
def test_settling_tau_known(tau, e_s):
    n = np.arange(100)
    e = e_s - 250 * PS * np.exp(-n / tau)
    assert settling_tau(e, e_s) == pytest.approx(tau, rel=0.02)


@pytest.mark.parametrize("e_s", [20 * PS, -20 * PS])
def test_settling_tau_uses_static_error(e_s):
    n = np.arange(100)
    e = e_s - 250 * PS * np.exp(-n / 5.0)
    assert abs(naive_tau(e) / 5.0 - 1) > 0.15
    assert settling_tau(e, e_s) == pytest.approx(5.0, rel=0.02)
    assert abs(settling_tau(e, -e_s) / 5.0 - 1) > 0.15


def test_settling_tau_positive_step_and_noisy_tail():
    n = np.arange(80)
    e = 3 * PS + 180 * PS * np.exp(-n / 4.0)
    e[40:] += 15 * PS * (-1.0) ** n[40:]
    assert settling_tau(e, 3 * PS) == pytest.approx(4.0, rel=0.02)


@pytest.mark.parametrize(
    "e, e_s",
    [
        (-250 * PS * np.exp(-np.arange(20) / 0.5), 0.0),
        (-250 * PS * np.exp(-np.arange(3) / 5.0), 0.0),
        (-250 * PS * np.exp(np.arange(20) / 5.0), 0.0),
        (np.full(20, 5 * PS), 5 * PS),
        (np.array([]), 0.0),
    ],
    ids=["too fast", "too short", "growing", "no step", "empty"],
)
def test_settling_tau_bad_input(e, e_s):
    with pytest.raises(MeasureError):
        settling_tau(e, e_s)


# model_error_pct

def test_model_error_pct():
    assert model_error_pct(1.1, 1.0) == pytest.approx(10)
    assert model_error_pct(0.9, 1.0) == pytest.approx(10)
    assert model_error_pct(2.0, 1.0) == pytest.approx(100)
    assert model_error_pct(1.0, 2.0) == pytest.approx(50)
    assert model_error_pct(4.0, 4.0) == 0


@pytest.mark.parametrize("tau_model, tau_transistor", [(1.0, 0.0), (0.0, 1.0), (1.0, -2.0), (np.nan, 1.0)])
def test_model_error_pct_bad_input(tau_model, tau_transistor):
    with pytest.raises(MeasureError):
        model_error_pct(tau_model, tau_transistor)


# mean_power

def test_mean_power_source_sign():
    t = np.linspace(0, 10e-9, 11)
    assert mean_power(t, np.full_like(t, -1e-3), 1.2, 0, 10e-9) == pytest.approx(1.2e-3)
    assert mean_power(t, np.full_like(t, 1e-3), 1.2, 0, 10e-9) == pytest.approx(-1.2e-3)


def test_mean_power_window_between_samples():
    t = np.linspace(0, 10e-9, 11)
    i = -1e-3 * t / 10e-9
    assert mean_power(t, i, 1.2, 2.5e-9, 7.5e-9) == pytest.approx(0.6e-3)
    assert mean_power(t, i, 1.2, 0, 5e-9) == pytest.approx(0.3e-3)
    assert mean_power(t, i, 1.2, 5e-9, 10e-9) == pytest.approx(0.9e-3)


def test_mean_power_probe_windows():
    table = read_table(CASES / "wrdata_probe.txt")
    t, i = table["time"], table["i(vdd)"]
    assert mean_power(t, i, 1.2, 2e-9, 6e-9) == pytest.approx(0.6e-3, rel=1e-6)
    assert mean_power(t, i, 1.2, 1.05e-9, 3.05e-9) == pytest.approx(1.2e-3, rel=0.02)
    assert mean_power(t, i, 1.2, 3.05e-9, 5.05e-9) == pytest.approx(0, abs=0.03e-3)


@pytest.mark.parametrize(
    "t_start, t_stop, length",
    [(5e-9, 5e-9, 11), (6e-9, 4e-9, 11), (-1e-9, 5e-9, 11), (0, 11e-9, 11), (0, 5e-9, 10)],
    ids=["empty window", "reversed window", "before record", "after record", "length mismatch"],
)
def test_mean_power_bad_input(t_start, t_stop, length):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        mean_power(t, np.full(length, -1e-3), 1.2, t_start, t_stop)


# decay_fit

@pytest.mark.parametrize("e_s, step, ratio", [(7 * PS, -26 * PS, 0.78), (-5 * PS, 20 * PS, 0.85), (12 * PS, 15 * PS, 0.6)])
def test_decay_fit_known(e_s, step, ratio):
    from benches.measure import decay_fit
    n = np.arange(14)
    e = e_s + step * ratio ** n
    fitted_static, amplitude, fitted_ratio = decay_fit(e)
    assert fitted_static == pytest.approx(e_s, abs=0.05 * PS)
    assert amplitude == pytest.approx(step, rel=0.01)
    assert fitted_ratio == pytest.approx(ratio, abs=0.002)


def test_decay_fit_tells_the_static_error_from_the_start():
    from benches.measure import decay_fit
    n = np.arange(12)
    up = decay_fit(3 * PS + 10 * PS * 0.8 ** n)[0]
    down = decay_fit(-3 * PS - 10 * PS * 0.8 ** n)[0]
    assert up == pytest.approx(3 * PS, abs=0.05 * PS)
    assert down == pytest.approx(-3 * PS, abs=0.05 * PS)


def test_decay_fit_fails_on_too_few_or_garbled_errors():
    from benches.measure import decay_fit
    with pytest.raises(MeasureError):
        decay_fit([1e-12, 2e-12, 3e-12])
    with pytest.raises(MeasureError):
        decay_fit([1e-12] * 5 + [float("nan")] * 3)
    with pytest.raises(MeasureError):
        decay_fit(1e-12 * np.arange(10.0))


def test_settling_tau_takes_the_step_at_its_peak():
    # a loop that first runs away from e_s for two cycles, then decays with tau 3
    n = np.arange(25)
    decay = 16 * PS * np.exp(-(n - 2) / 3.0)
    e = -5 * PS + np.where(n < 2, np.array([9.5, 15.0] + [0] * 23)[: len(n)] * PS, decay)
    assert settling_tau(e, -5 * PS) == pytest.approx(3.0, rel=0.02)
    # the same from the other side
    assert settling_tau(-e, 5 * PS) == pytest.approx(3.0, rel=0.02)


# control_off

def test_control_off_names_the_first_control_away_from_its_level():
    from benches.measure import control_levels, control_off
    time = np.linspace(0, 10e-9, 11)
    levels = control_levels(5, 0.5, 1.2)
    assert levels == {"v(vctrl)": 0.6, "v(c0)": 1.2, "v(c1)": 0.0, "v(c2)": 1.2}
    table = {name: np.full_like(time, level) for name, level in levels.items()}
    assert control_off(table, "t.txt", time, 2e-9, 8e-9, levels, 1e-3) is None
    table["v(c1)"] = np.where(time > 5e-9, 1.2, 0.0)
    assert control_off(table, "t.txt", time, 2e-9, 8e-9, levels, 1e-3) == ("v(c1)", 0.0)
    assert control_off(table, "t.txt", time, 2e-9, 4e-9, levels, 1e-3) is None
    # no sample in the window, and a missing column
    assert control_off(table, "t.txt", time, 2.1e-9, 2.9e-9, levels, 1e-3) == ("v(vctrl)", 0.6)
    del table["v(c2)"]
    with pytest.raises(MeasureError):
        control_off(table, "t.txt", time, 2e-9, 4e-9, levels, 1e-3)


# error_slope

def test_error_slope_of_a_ramp_and_its_sign():
    falling = np.concatenate([np.full(30, 50 * PS), 10 * PS - 0.05 * PS * np.arange(20)])
    assert error_slope(falling) == pytest.approx(-0.05 * PS)
    assert error_slope(-falling) == pytest.approx(0.05 * PS)


def test_error_slope_reads_only_the_last_cycles():
    e = np.concatenate([np.linspace(200 * PS, 0, 40), np.full(20, 3 * PS)])
    assert error_slope(e, 20) == pytest.approx(0.0, abs=1e-18)
    assert abs(error_slope(e, 30)) > 0.1 * PS


def test_error_slope_needs_enough_finite_errors():
    with pytest.raises(MeasureError):
        error_slope(np.zeros(10), 20)
    with pytest.raises(MeasureError):
        error_slope([0.0, math.nan] * 15, 20)


# worst of several figures

@pytest.mark.parametrize("values", [[1.5, -3.0, 2.0], [-3.0, 2.0, 1.5]])
def test_worst_keeps_the_sign_of_the_largest_in_both_orders(values):
    from benches.measure import worst
    assert worst(values) == -3.0


def test_worst_of_nothing_fails():
    from benches.measure import worst
    with pytest.raises(MeasureError):
        worst([])


# printed figures

def test_post_main_prints_one_format_for_every_figure(tmp_path, monkeypatch, capsys):
    from benches.measure import post_main
    (tmp_path / "run.txt").write_text("time v(a)\n0 1\n1e-9 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    status = post_main("test", "run.txt", lambda table, vdd: {"last_v": table["v(a)"][-1] * vdd, "count": 2.0}, ".2f")
    assert status == 0
    assert capsys.readouterr().out.splitlines() == ["last_v = 2.40", "count = 2.00"]


def test_post_main_fails_on_a_missing_table(tmp_path, monkeypatch, capsys):
    from benches.measure import post_main
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post_main("test", "run.txt", lambda table, vdd: {}, ".2f") == 1
    assert capsys.readouterr().out == ""
