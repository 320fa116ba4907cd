# bench wall times from run folders

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "bench_times.py"


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, stamp in (("run.log.cmd", start), ("run.log", (start + stop) / 2), ("post.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def run_tool(path, *more):
    return subprocess.run([sys.executable, str(TOOL), str(path), *map(str, more)], capture_output=True, text=True)


def test_times_of_known_runs(tmp_path):
    make_run(tmp_path / "spec" / "range" / "tt", 1000.0, 1300.0)
    make_run(tmp_path / "spec" / "range" / "slow", 1000.0, 1090.0)
    make_run(tmp_path / "spec" / "loop" / "tt", 500.0, 2300.0)
    result = run_tool(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    loop = next(line for line in lines if line.strip().startswith("loop "))
    band = next(line for line in lines if line.strip().startswith("range "))
    assert "longest   30.0 min" in loop
    assert "2 runs" in band and "longest    5.0 min" in band and "sum    6.5 min" in band
    assert any("range/slow" in line and line.rstrip().endswith(" 90 s") for line in lines)


def test_missing_folder_fails(tmp_path):
    assert run_tool(tmp_path / "nothing").returncode == 1


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "range").mkdir(parents=True)
    assert run_tool(tmp_path).returncode == 1


def test_share_of_time_out(tmp_path):
    make_run(tmp_path / "spec" / "loop" / "tt", 500.0, 2300.0)
    make_run(tmp_path / "spec" / "range" / "tt", 1000.0, 1090.0)
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "loop"\nminutes = 60\n\n[[bench]]\nname = "range"\nminutes = 6\n')
    result = run_tool(tmp_path, config)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "50.0 % of its 60 min time-out" in next(line for line in lines if line.strip().startswith("loop "))
    assert "25.0 % of its 6 min time-out" in next(line for line in lines if line.strip().startswith("range "))


def test_bench_without_time_out_fails(tmp_path):
    make_run(tmp_path / "spec" / "loop" / "tt", 500.0, 2300.0)
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "range"\nminutes = 6\n')
    assert run_tool(tmp_path, config).returncode == 1
