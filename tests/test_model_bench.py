# model bench: its own entry for the model and sweep modes, and the parameter file it writes

import json
from pathlib import Path

import pytest

from benches import loop, model_bench

CASES = Path(__file__).resolve().parent / "cases"


def test_each_script_takes_only_its_own_modes(capsys):
    assert model_bench.main(["model_bench.py", "loop"]) == 2
    assert model_bench.main(["model_bench.py"]) == 2
    assert loop.main(["loop.py", "model"]) == 2
    assert loop.main(["loop.py", "sweep"]) == 2
    assert "model|sweep" in capsys.readouterr().err


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_bench.deck.BenchError):
        model_bench.main(["model_bench.py", "model"])


def test_block_parameters_name_the_model_bench(monkeypatch, tmp_path):
    recorded = json.loads((CASES / "model_tt.json").read_text())
    monkeypatch.setattr(model_bench.characterise, "characterise", lambda run, corner: dict(recorded))
    run = {"name": "tt", "folder": tmp_path, "vdd": 1.2, "period": 4e-9}
    params, path = model_bench.block_parameters(run, "sweep")
    assert path == tmp_path / "model_parameters.json"
    written = json.loads(path.read_text())
    assert written["source"].startswith("python3 benches/model_bench.py sweep, schematic, corner tt")
    assert written["line"] == recorded["line"]
    assert params.vdd == pytest.approx(1.2)
