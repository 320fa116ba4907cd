# traced launch edges, open-loop line delays and pump pulse widths

from pathlib import Path

import numpy as np
import pytest

from benches.measure import MeasureError, crossings, line_delays, loop_errors, pulse_widths, read_table, traced_edges

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
PS = 1e-12
PERIOD = 4 * NS


def launch_edges(t0, hops, lost=None):
    """Rising edges at taps 0, 8, 16, 24 and 32 for launch edges t0 with the given hop delays.

    lost maps a launch index to the first traced tap its pulse no longer reaches.
    """
    lost = lost or {}
    times = np.array(t0)[:, None] + np.concatenate(([0.0], np.cumsum(hops)))[None, :]
    return [np.array([times[n, tap] for n in range(len(t0)) if tap < lost.get(n, 5)]) for tap in range(5)]


def waveform(t, edges, width, edge=60 * PS):
    """Pulses of the given widths rising at the given edges, 0 to 1.2 V."""
    v = np.zeros_like(t)
    for start, high in zip(edges, width):
        v += 1.2 * (np.clip((t - start) / edge + 0.5, 0, 1) - np.clip((t - start - high) / edge + 0.5, 0, 1))
    return v


# traced_edges and line_delays

def test_line_longer_than_a_period():
    # 4.8 ns from tap 0 to tap 32 at a 4 ns period: pairing with the nearest tap-0 edge would read 0.8 ns
    t0 = 1 * NS + PERIOD * np.arange(6)
    starts, delays = line_delays(launch_edges(t0, [1.2 * NS] * 4), PERIOD)
    np.testing.assert_allclose(delays, 4.8 * NS, atol=0.01 * PS)
    np.testing.assert_allclose(starts, t0, atol=0.01 * PS)


def test_line_shorter_than_a_period():
    t0 = 1 * NS + PERIOD * np.arange(5)
    _, delays = line_delays(launch_edges(t0, [0.7 * NS, 0.9 * NS, 0.9 * NS, 1.1 * NS]), PERIOD)
    np.testing.assert_allclose(delays, 3.6 * NS, atol=0.01 * PS)


def test_swallowed_first_pulse_is_dropped():
    # the first launch dies between taps 16 and 24; counting edges from rest would add a period
    t0 = 1 * NS + PERIOD * np.arange(5)
    rises = launch_edges(t0, [1.0 * NS] * 4, lost={0: 3})
    index, edges = traced_edges(rises, PERIOD)
    assert list(index) == [1, 2, 3, 4]
    np.testing.assert_allclose(edges[:, -1] - edges[:, 0], 4.0 * NS, atol=0.01 * PS)
    counted = rises[4] - rises[0][:len(rises[4])]
    assert np.all(counted > 7.9 * NS)


def test_swallowed_pulse_in_the_middle_is_dropped():
    t0 = 1 * NS + PERIOD * np.arange(5)
    index, edges = traced_edges(launch_edges(t0, [0.9 * NS] * 4, lost={2: 1}), PERIOD)
    assert list(index) == [0, 1, 3, 4]
    np.testing.assert_allclose(edges[:, -1] - edges[:, 0], 3.6 * NS, atol=0.01 * PS)


def test_start_skips_the_first_edges():
    t0 = 1 * NS + PERIOD * np.arange(6)
    hops = [1.0 * NS] * 4
    rises = launch_edges(t0, hops)
    rises = [edges + np.where(np.arange(len(edges)) == 0, 0.3 * NS * tap, 0) for tap, edges in enumerate(rises)]
    _, delays = line_delays(rises, PERIOD)
    assert delays[0] == pytest.approx(5.2 * NS, abs=0.01 * PS)
    starts, delays = line_delays(rises, PERIOD, start=t0[2])
    np.testing.assert_allclose(starts, t0[2:], atol=0.01 * PS)
    np.testing.assert_allclose(delays, 4.0 * NS, atol=0.01 * PS)


def test_hop_bound_rejects_one_period_late():
    t0 = 1 * NS + PERIOD * np.arange(4)
    rises = launch_edges(t0, [1.0 * NS] * 4, lost={0: 2})
    # with a bound over one period, launch 0 runs on into launch 1 at tap 16, and both claim its edges
    with pytest.raises(MeasureError):
        traced_edges(rises, 1.5 * PERIOD)
    index, _ = traced_edges(rises, PERIOD)
    assert index[0] == 1


def test_line_of_unequal_launches_in_order():
    t0 = 1 * NS + PERIOD * np.arange(3)
    rises = [t0, t0 + 1 * NS, t0 + 2 * NS, t0 + 3 * NS, t0 + np.array([3.9, 4.0, 4.1]) * NS]
    _, delays = line_delays(rises, PERIOD)
    np.testing.assert_allclose(delays, np.array([3.9, 4.0, 4.1]) * NS, atol=0.01 * PS)
    rises[4] = t0 + np.array([4.1, 4.0, 3.9]) * NS
    _, delays = line_delays(rises, PERIOD)
    np.testing.assert_allclose(delays, np.array([4.1, 4.0, 3.9]) * NS, atol=0.01 * PS)


def test_traced_waveform_with_a_dying_first_pulse():
    # the first pulse narrows by 0.3 ns a hop and is gone before tap 24
    t = np.arange(0, 30 * NS, 5 * PS)
    t0 = 1 * NS + PERIOD * np.arange(7)
    taps = []
    for tap in range(5):
        width = np.full(len(t0), PERIOD / 2)
        width[0] = 0.8 * NS - 0.3 * NS * tap
        keep = width > 0.05 * NS
        taps.append(waveform(t, (t0 + 1.05 * NS * tap)[keep], width[keep]))
    rises = [crossings(t, v, 0.6, "rise") for v in taps]
    assert len(rises[4]) == len(rises[0]) - 1
    index, edges = traced_edges(rises, PERIOD)
    assert index[0] == 1
    np.testing.assert_allclose(edges[:, -1] - edges[:, 0], 4.2 * NS, atol=0.1 * PS)


def recorded_rises():
    table = read_table(CASES / "slow_line_dying_first_pulse.txt")
    return [crossings(table["time"], table[f"v(ph{tap})"], 0.57, "rise") for tap in (0, 8, 16, 24, 32)]


def test_recorded_slow_line_with_a_dying_first_pulse():
    # slow corner, code 1, VCTRL 0.376 V: the first pulse is 0.54 ns wide at tap 24 and never reaches tap 32
    rises = recorded_rises()
    assert [len(edges) for edges in rises] == [6, 6, 5, 5, 4]
    index, edges = traced_edges(rises, PERIOD)
    assert list(index) == [1, 2, 3, 4]
    np.testing.assert_allclose(edges[:, -1] - edges[:, 0], np.array([4537.63, 4372.66, 4399.30, 4407.71]) * PS,
                               atol=0.05 * PS)
    starts, delays = line_delays(rises, PERIOD, start=13 * NS)
    assert starts[0] == pytest.approx(15.8617 * NS, abs=0.1 * PS)
    assert delays[0] == pytest.approx(4399.30 * PS, abs=0.05 * PS)


def test_recorded_slow_line_counted_from_rest_is_a_period_long():
    rises = recorded_rises()
    counted = rises[4] - rises[0][:len(rises[4])]
    assert np.all(counted > 8.0 * NS)


def test_recorded_slow_line_refuses_a_bound_under_one_hop():
    # every hop of this line takes 1.1 to 1.3 ns
    with pytest.raises(MeasureError):
        traced_edges(recorded_rises(), 0.9 * NS)


@pytest.mark.parametrize(
    "rises, bound",
    [
        ([[1.0, 5.0]], 4.0),
        ([[1.0, 5.0], []], 4.0),
        ([[1.0, 5.0], [2.0, 6.0]], 0.5),
        ([[1.0, 5.0], [2.0, 6.0]], 0.0),
        ([[1.0, 5.0], [2.0, 6.0]], -4.0),
        ([[5.0, 1.0], [2.0, 6.0]], 4.0),
        ([[1.0, 5.0], [6.0, 2.0]], 4.0),
        ([[1.0, np.nan], [2.0, 6.0]], 4.0),
        ([[1.0, 1.2], [2.0, 6.0]], 4.0),
        ([[1.0, 5.0], [2.0, 6.0]], np.nan),
    ],
    ids=["one tap", "no edges", "bound too short", "zero bound", "negative bound", "unsorted tap 0",
         "unsorted tap 8", "nan", "two launches on one edge", "nan bound"],
)
def test_traced_edges_bad_input(rises, bound):
    with pytest.raises(MeasureError):
        traced_edges([np.array(edges) * NS for edges in rises], bound * NS)


def test_traced_edges_start_after_every_edge():
    t0 = 1 * NS + PERIOD * np.arange(3)
    with pytest.raises(MeasureError):
        traced_edges(launch_edges(t0, [1.0 * NS] * 4), PERIOD, start=20 * NS)


# loop_errors, e[n] = t32[n] - t0[n+1]

def test_loop_errors_early_is_negative():
    t0 = 1 * NS + PERIOD * np.arange(8)
    errors = loop_errors(launch_edges(t0, [PERIOD / 4] * 3 + [PERIOD / 4 - 40 * PS]), PERIOD)
    np.testing.assert_allclose(errors, -40 * PS, atol=1e-3 * PS)
    assert len(errors) == 7


def test_loop_errors_late_is_positive():
    t0 = 1 * NS + PERIOD * np.arange(8)
    errors = loop_errors(launch_edges(t0, [PERIOD / 4 + 25 * PS / 4] * 4), PERIOD)
    np.testing.assert_allclose(errors, 25 * PS, atol=1e-3 * PS)


def test_loop_errors_follow_a_moving_line():
    t0 = 1 * NS + PERIOD * np.arange(6)
    step = np.array([-250.0, -180.0, -120.0, -60.0, -20.0, 0.0]) * PS
    rises = [t0, t0 + PERIOD / 4, t0 + PERIOD / 2, t0 + 3 * PERIOD / 4, t0 + PERIOD + step]
    np.testing.assert_allclose(loop_errors(rises, PERIOD), step[:5], atol=1e-3 * PS)


def test_loop_errors_from_start():
    t0 = 1 * NS + PERIOD * np.arange(8)
    rises = launch_edges(t0, [PERIOD / 4] * 3 + [PERIOD / 4 - 100 * PS], lost={0: 3, 1: 4})
    errors = loop_errors(rises, PERIOD, start=t0[2])
    np.testing.assert_allclose(errors, -100 * PS, atol=1e-3 * PS)
    assert len(errors) == 5
    with pytest.raises(MeasureError):
        loop_errors(rises, PERIOD)


def test_loop_errors_refuse_a_pulse_lost_while_running():
    t0 = 1 * NS + PERIOD * np.arange(8)
    with pytest.raises(MeasureError):
        loop_errors(launch_edges(t0, [PERIOD / 4] * 4, lost={4: 2}), PERIOD, start=t0[1])


@pytest.mark.parametrize("late", [0.5, 0.6], ids=["half period", "over half"])
def test_loop_errors_refuse_half_a_period(late):
    t0 = 1 * NS + PERIOD * np.arange(5)
    with pytest.raises(MeasureError):
        loop_errors(launch_edges(t0, [PERIOD / 4 + late * PERIOD / 4] * 4), PERIOD)


def test_loop_errors_refuse_a_record_without_a_next_edge():
    with pytest.raises(MeasureError):
        loop_errors(launch_edges([1 * NS], [PERIOD / 4] * 4), PERIOD)


def test_loop_errors_bad_period():
    t0 = 1 * NS + PERIOD * np.arange(5)
    with pytest.raises(MeasureError):
        loop_errors(launch_edges(t0, [PERIOD / 4] * 4), 0)


# pulse_widths

def test_pulse_widths_of_known_pulses():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.zeros_like(t)
    v[(t >= 2e-9) & (t < 2.4e-9)] = 1.2
    v[(t >= 6e-9) & (t < 6.55e-9)] = 1.2
    pulses = pulse_widths(t, v, 0.6)
    assert len(pulses) == 2
    assert pulses[0][0] == pytest.approx(2e-9, abs=2 * PS)
    assert pulses[0][1] == pytest.approx(0.4e-9, abs=2 * PS)
    assert pulses[1][1] == pytest.approx(0.55e-9, abs=2 * PS)


def test_pulse_widths_measure_high_not_low_time():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.full_like(t, 1.2)
    v[(t >= 2e-9) & (t < 2.3e-9)] = 0.0
    v[t >= 9e-9] = 0.0
    # one low dip of 0.3 ns inside a long high stretch: the only complete high pulse is 2.3 to 9 ns
    pulses = pulse_widths(t, v, 0.6)
    assert len(pulses) == 1
    assert pulses[0][1] == pytest.approx(6.7e-9, abs=2 * PS)


def test_pulse_widths_refuse_garbled_input():
    with pytest.raises(MeasureError):
        pulse_widths([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
