import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sweep_table  # noqa: E402


def corner_log(folder, rows, failures=0):
    lines = []
    for f, code, vctrl, lock, locked, periods, cal_fail in rows:
        lines += [f"sweep_{f}_code = {code}", f"sweep_{f}_searched_code = {code}", f"sweep_{f}_vctrl_v = {vctrl}",
                  f"sweep_{f}_lock_us = {lock}", f"sweep_{f}_locked = {locked}", f"sweep_{f}_periods = {periods}",
                  f"sweep_{f}_cal_fail = {cal_fail}"]
    lines.append(f"sweep_failures = {failures}")
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_rows_and_failed_starts(tmp_path):
    folder = corner_log(tmp_path / "tt", [(200, 7, 0.55, 1.28, 1, 1.0, 0), (320, 1, 0.54, 0.85, 0, 1.0, 1)], 1)
    rows, failures = sweep_table.read(folder)
    assert rows[200]["code"] == 7 and rows[320]["lock_us"] == 0.85
    assert failures == 1
    assert sweep_table.cell(rows[200]) == "7, 0.550 V, 1.28 µs"
    assert sweep_table.cell(rows[320]).endswith("(fail)")


def test_a_two_period_or_late_lock_reads_as_a_failure(tmp_path):
    rows, _ = sweep_table.read(corner_log(tmp_path / "slow", [(250, 4, 0.3, 1.0, 1, 2.0, 0), (260, 4, 0.5, 3.2, 1, 1.0, 0)]))
    assert sweep_table.cell(rows[250]).endswith("(fail)")
    assert sweep_table.cell(rows[260]).endswith("(fail)")


def test_missing_or_garbled_log_fails(tmp_path):
    folder = corner_log(tmp_path / "fast", [(250, 4, 0.5, 1.0, 1, 1.0, 0)])
    text = (folder / "command.log").read_text()
    (folder / "command.log").write_text(text.replace("sweep_250_vctrl_v = 0.5\n", ""))
    with pytest.raises(ValueError):
        sweep_table.read(folder)
    (folder / "command.log").write_text("nothing here\n")
    with pytest.raises(ValueError):
        sweep_table.read(folder)
    with pytest.raises(OSError):
        sweep_table.read(tmp_path / "absent")
