import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import model  # noqa: E402
import model_bench  # noqa: E402
from test_model import FREF, synthetic  # noqa: E402


def test_scan_rows_carry_beta_bandwidth_and_peaking():
    params = synthetic(lag=8e-9, up=150e-6, dn=150e-6)
    rows, unlocked = model_bench.bandwidth_scan(params, (250,))
    assert unlocked == []
    assert len(rows) == len(model.lock_points(params, FREF))
    for fref_mhz, code, v, beta, bandwidth, peak in rows:
        assert fref_mhz == 250
        assert beta == pytest.approx(model.beta(params, code, v))
        assert bandwidth == pytest.approx(model.bandwidth_hz(params, code, FREF, v))
        assert peak == pytest.approx(model.peaking_db(params, code, FREF, v))
    assert max(row[5] for row in rows) > 1


def test_scan_without_any_lock_fails():
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.bandwidth_scan(synthetic(), (5,))


def start(kind, fref, lock=1.0, harmonic=False, forced=None):
    result = {"kind": kind, "fref_mhz": fref, "lock_time_us": lock, "harmonic": harmonic}
    if forced is not None:
        result["forced"] = forced
    return result


def test_start_figures_take_the_worst_lock_and_count_forced_starts():
    results = [start("cold", 200, lock) for lock in (1.2, 2.1, 0.9, 1.0)]
    results += [start("cold", 320, lock) for lock in (0.5, 0.4, 0.8, 0.6)]
    results += [start("harmonic", 200, 1.5, forced=False), start("harmonic", 320, 1.1, harmonic=True, forced=True)]
    figures = model_bench.start_figures(results)
    assert figures["lock_time_200_us"] == 2.1
    assert figures["lock_time_320_us"] == 0.8
    assert figures["harmonic_locks"] == 1
    assert figures["harmonic_forced"] == 1
    assert figures["starts"] == 10


def test_start_figures_need_every_cold_start():
    results = [start("cold", 200) for _ in range(3)] + [start("cold", 320) for _ in range(4)]
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.start_figures(results)
