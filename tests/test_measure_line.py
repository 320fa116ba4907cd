# open-loop line delay and pump pulse widths

import numpy as np
import pytest

from benches.measure import MeasureError, line_delay, pulse_widths

PS = 1e-12


def test_line_delay_takes_the_last_launch_edge():
    t0 = np.array([1.0, 5.0, 9.0, 13.0]) * 1e-9
    t32 = t0[:3] + np.array([3.90, 3.95, 3.97]) * 1e-9
    assert line_delay(t0, t32) == pytest.approx(3.97e-9, abs=0.01 * PS)


def test_line_delay_longer_than_a_period():
    t0 = np.array([1.0, 5.0, 9.0]) * 1e-9
    t32 = t0[:2] + 4.5e-9
    assert line_delay(t0, t32) == pytest.approx(4.5e-9, abs=0.01 * PS)


def test_line_delay_is_not_the_gap_to_the_nearest_edge():
    # tap 32 lands 0.3 ns after the next tap-0 edge: the delay is 4.3 ns, not 0.3 ns
    t0 = np.array([1.0, 5.0, 9.0]) * 1e-9
    t32 = t0[:2] + 4.3e-9
    assert line_delay(t0, t32) == pytest.approx(4.3e-9, abs=0.01 * PS)


@pytest.mark.parametrize("t0, t32", [
    ([1e-9, 5e-9], []),
    ([1e-9], [4e-9, 8e-9]),
    ([1e-9, 5e-9], [0.5e-9]),
    ([5e-9, 1e-9], [6e-9]),
    ([1e-9, np.nan], [4e-9]),
])
def test_line_delay_refuses_bad_edges(t0, t32):
    with pytest.raises(MeasureError):
        line_delay(t0, t32)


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
