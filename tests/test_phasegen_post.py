# phase-generator edges per code

import numpy as np
import pytest

from benches.measure import dnl
from benches import phasegen_post
from benches.phasegen_post import MeasureError, code_edges

PERIOD = 4e-9
STEP = 1e-12
RAMP = 50e-12
VDD = 1.2


def ramps(t, rises, falls):
    """0 to VDD signal with linear edges, rising at `rises` and falling at `falls`."""
    v = np.zeros_like(t)
    for start in rises:
        v += np.clip((t - start) / RAMP + 0.5, 0, 1)
    for start in falls:
        v -= np.clip((t - start) / RAMP + 0.5, 0, 1)
    return VDD * v


def bench(errors, delay=1.0e-9, drop=None):
    codes = 64
    first = 1e-9
    t = np.arange(0, first + (codes + 2) * (PERIOD + PERIOD / 64) + 4e-9, STEP)
    launches = first + np.arange(codes + 3) * PERIOD
    ref = ramps(t, launches, launches + PERIOD / 2)
    outs = first + np.arange(codes) * (PERIOD + PERIOD / 64) + delay + np.asarray(errors)
    if drop is not None:
        outs = np.delete(outs, drop)
    out = ramps(t, outs, outs + 1e-9)
    steps = first + delay + 1.2e-9 + np.arange(codes + 1) * (PERIOD + PERIOD / 64)
    toggles = np.zeros_like(t)
    for step in steps:
        toggles += (t >= step)
    lsb = VDD * (toggles % 2)
    return t, ref, lsb, out


def test_ideal_generator_gives_steps_of_t_over_64():
    t, ref, lsb, out = bench(np.zeros(64))
    edges = code_edges(t, ref, lsb, out, VDD)
    assert edges[0] == pytest.approx(1.0e-9, abs=0.5e-12)
    assert np.max(np.abs(dnl(edges, PERIOD))) < 0.5e-12


def test_one_late_code_shows_at_its_own_step():
    errors = np.zeros(64)
    errors[10] = 20e-12
    t, ref, lsb, out = bench(errors)
    steps = dnl(code_edges(t, ref, lsb, out, VDD), PERIOD)
    assert steps[9] == pytest.approx(20e-12, abs=0.5e-12)
    assert steps[10] == pytest.approx(-20e-12, abs=0.5e-12)
    assert np.max(np.abs(np.delete(steps, [9, 10]))) < 0.5e-12


def test_early_code_has_the_other_sign():
    errors = np.zeros(64)
    errors[40] = -15e-12
    t, ref, lsb, out = bench(errors)
    steps = dnl(code_edges(t, ref, lsb, out, VDD), PERIOD)
    assert steps[39] == pytest.approx(-15e-12, abs=0.5e-12)
    assert steps[40] == pytest.approx(15e-12, abs=0.5e-12)


def test_missing_output_edge_fails():
    t, ref, lsb, out = bench(np.zeros(64), drop=20)
    with pytest.raises(MeasureError, match="code 20"):
        code_edges(t, ref, lsb, out, VDD)


def test_code_steps_missing_fails():
    t, ref, _, out = bench(np.zeros(64))
    with pytest.raises(MeasureError):
        code_edges(t, ref, np.full_like(t, VDD), out, VDD)


def test_generator_delay_of_half_a_period_fails():
    t, ref, lsb, out = bench(np.zeros(64), delay=2.1e-9)
    with pytest.raises(MeasureError, match="half a period"):
        code_edges(t, ref, lsb, out, VDD)


@pytest.mark.parametrize("vdd", [None, "", "abc", "12"])
def test_main_fails_without_a_supply(tmp_path, monkeypatch, vdd):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert phasegen_post.main() == 1
