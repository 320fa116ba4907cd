import json
import math

import pytest

from tb.closed_loop import run_cases, run_starts
from tb.measure import (expected_code, lock_time, on_harmonic, pattern, reads_shorter,
                        reads_shorter_without_tap32, worst_lock_time)

T = 4e-9


def series(errors, start=0.0):
    times = [start + k * T for k in range(len(errors))]
    return times, list(errors), [T] * len(errors)


def test_lock_time_of_a_known_decay():
    # |e| halves every cycle from T/8, so it first meets T/128 at cycle 4
    times, errors, periods = series([T / 8 * 0.5 ** k for k in range(12)])
    assert lock_time(times, errors, periods, 0.0, 12 * T) == pytest.approx(4 * T)
    assert lock_time(times, errors, periods, T, 12 * T) == pytest.approx(3 * T)


def test_lock_time_threshold_is_t_over_128_on_both_signs():
    inside = 0.9 * T / 128
    outside = 1.5 * T / 128
    for sign in (1, -1):
        times, errors, periods = series([sign * outside] * 3 + [sign * inside] * 5)
        assert lock_time(times, errors, periods, 0.0, 8 * T) == pytest.approx(3 * T)


def test_a_late_excursion_moves_the_lock_time():
    good, bad = 0.1 * T / 128, 2 * T / 128
    times, errors, periods = series([bad, good, good, bad, good, good, good])
    assert lock_time(times, errors, periods, 0.0, 7 * T) == pytest.approx(4 * T)
    times, errors, periods = series([bad, good, good, good, good, good, bad])
    assert lock_time(times, errors, periods, 0.0, 7 * T) == pytest.approx(7 * T)


def test_nan_is_out_of_lock_and_never_locked_gives_the_run():
    good = 0.1 * T / 128
    times, errors, periods = series([good, math.nan, good, good])
    assert lock_time(times, errors, periods, 0.0, 4 * T) == pytest.approx(2 * T)
    times, errors, periods = series([good, good, math.nan])
    assert lock_time(times, errors, periods, 0.0, 3 * T) == pytest.approx(3 * T)


def test_lock_time_rejects_a_broken_record():
    with pytest.raises(ValueError):
        lock_time([0.0, T], [0.0], [T, T], 0.0, 2 * T)
    with pytest.raises(ValueError):
        lock_time([0.0], [0.0], [T], 2 * T, T)


def test_harmonic_reading():
    assert not on_harmonic(1.0 * T, T)
    assert not on_harmonic(1.45 * T, T)
    assert on_harmonic(1.55 * T, T)
    assert on_harmonic(2.0 * T, T)
    with pytest.raises(ValueError):
        on_harmonic(-T, T)
    with pytest.raises(ValueError):
        on_harmonic(math.nan, T)


def test_patterns_on_both_sides_of_one_period():
    assert pattern(0.95 * T, T) == 0b1111_0000
    assert pattern(1.07 * T, T) == 0b0111_1000
    assert pattern(1.9 * T, T) == 0b1100_1100
    assert reads_shorter(pattern(0.95 * T, T))
    assert reads_shorter(pattern(0.4 * T, T))
    assert not reads_shorter(pattern(1.07 * T, T))
    assert reads_shorter_without_tap32(pattern(1.07 * T, T))
    assert not reads_shorter_without_tap32(pattern(1.2 * T, T))


def test_search_rule_of_a_known_line():
    # code c spans (1 + 0.1 c) ns at vmid and 1.5 times that at vlow
    def delay(code, level):
        return (1 + 0.1 * code) * 1e-9 * (1.5 if level == "vlow" else 1.0)

    assert expected_code(delay, 1.35e-9) == 3
    assert expected_code(delay, 0.9e-9) == 0
    assert expected_code(delay, 1.65e-9) == 6
    assert expected_code(delay, 3.0e-9) == 7
    # codes 4 and 5 are 1.03 T and 1.10 T at vmid, which only a reader that ignores tap 32 keeps
    assert expected_code(delay, 1.36e-9) == 3
    assert expected_code(delay, 1.36e-9, reads_shorter_without_tap32) == 5


def test_worst_lock_time_in_both_orders():
    early = {"fref_mhz": 200, "lock_time_us": 1.2}
    late = {"fref_mhz": 200, "lock_time_us": 2.7}
    other = {"fref_mhz": 320, "lock_time_us": 9.0}
    assert worst_lock_time([early, late, other], 200) == 2.7
    assert worst_lock_time([late, early, other], 200) == 2.7
    with pytest.raises(ValueError):
        worst_lock_time([other], 250)


@pytest.mark.parametrize("text", ["{not json", json.dumps({"corner": "tt"}), ""])
def test_garbled_parameters_fail_before_any_simulation(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        run_starts(path, [{"fref_mhz": 250, "seed": 1, "kind": "cold"}], tmp_path / "starts")
    with pytest.raises(ValueError):
        run_cases(path, tmp_path / "cases")
    assert not (tmp_path / "starts").exists() and not (tmp_path / "cases").exists()


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(OSError):
        run_starts(tmp_path / "absent.json", [{"fref_mhz": 250, "seed": 1, "kind": "cold"}], tmp_path)
