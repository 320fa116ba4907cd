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
