import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tb import closed_loop
from tb.closed_loop import RTL, BenchError, run_cases, run_reset_test

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"


def planted(tmp_path, old, new, *more):
    """A copy of dll_ctrl with one line changed, or with each (old, new) pair of more changed too."""
    text = RTL.read_text()
    for before, after in ((old, new), *more):
        assert text.count(before) == 1
        text = text.replace(before, after)
    copy = tmp_path / "dll_ctrl.sv"
    copy.write_text(text)
    return copy


def test_reset_leaves_no_unknown_output(tmp_path):
    unknown, counts, log = run_reset_test(tmp_path)
    assert unknown == 0
    assert counts == {"reset_test": 0, "power_on_test": 0}
    assert log.count("checks = ") == 2


def test_reset_test_counts_an_output_left_unreset(tmp_path):
    rtl = planted(tmp_path, "      phase_code <= 6'd0;\n", "")
    unknown, counts, _ = run_reset_test(tmp_path / "run", rtl)
    # phase_code, and reg_rdata when it reads the phase register, in each of the two tests
    assert counts == {"reset_test": 2, "power_on_test": 2}
    assert unknown == 4


def test_power_on_test_catches_a_clear_through_a_gate(tmp_path):
    # Deliberate test bug: rst_n reaches the first pair only through a gate with ref_ok, and the
    # sequencer is cleared by ready itself, with its outputs taken straight from its flops.
    rtl = planted(tmp_path,
                  "  always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) begin\n      rst_meta",
                  "  // deliberate test bug: a gated clear\n  logic arm_n;\n  assign arm_n = rst_n & ref_ok;\n"
                  "  always_ff @(posedge clk or negedge arm_n) begin\n    if (!arm_n) begin\n      rst_meta",
                  ("  always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) begin\n      state",
                   "  always_ff @(posedge clk or negedge ready) begin\n    if (!ready) begin\n      state"),
                  ("  assign code    = ready ? seq_code : 3'd0;", "  assign code    = seq_code;"),
                  ("  assign preset  = ready ? seq_preset : PRESET_VDD;", "  assign preset  = seq_preset;"),
                  ("  assign pump_en = ready & seq_pump_en;", "  assign pump_en = seq_pump_en;"),
                  ("  assign locked  = ready & seq_locked;", "  assign locked  = seq_locked;"))
    unknown, counts, log = run_reset_test(tmp_path / "run", rtl)
    # code, preset, pump_en, locked, and reg_rdata (state and ref_lost); the older test, whose
    # rst_n and ref_ok start unknown and whose clock runs from time zero, misses it
    assert counts == {"reset_test": 0, "power_on_test": 5}
    assert "unknown = 1000100111" in log


def test_a_reset_test_that_does_not_finish_fails(tmp_path, monkeypatch):
    source = tmp_path / "power_on_test.sv"
    source.write_text(closed_loop.RESET_TESTS["power_on_test"][0].read_text().replace(
        '    $display("power-on test done");\n', ""))
    tests = dict(closed_loop.RESET_TESTS, power_on_test=(source, "power-on test done"))
    monkeypatch.setattr(closed_loop, "RESET_TESTS", tests)
    with pytest.raises(BenchError):
        run_reset_test(tmp_path / "run")


def test_reset_test_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(closed_loop.shutil, "which", lambda tool: None)
    with pytest.raises(BenchError):
        run_reset_test(tmp_path)


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = planted(tmp_path, "endmodule", "endmodul")
    with pytest.raises(BenchError):
        run_reset_test(tmp_path / "run", rtl)
    with pytest.raises(BenchError):
        run_cases(PARAMETERS, tmp_path / "cases", ["cold_start_250"], rtl)


def test_short_run_of_the_cases(tmp_path):
    verdicts = run_cases(PARAMETERS, tmp_path, ["cold_start_250", "calibration_fails", "search_tap32"])
    assert [v["case"] for v in verdicts] == ["cold_start_250", "calibration_fails", "search_tap32"]
    for verdict in verdicts:
        assert verdict["passed"], verdict
    assert 0 < verdicts[0]["figures"]["lock_time_us"] <= 3


def test_search_that_ignores_tap32_is_a_miss(tmp_path):
    rtl = planted(tmp_path, "assign shorter    = falling == 7'd0;", "assign shorter    = falling[5:0] == 6'd0;")
    verdict, = run_cases(PARAMETERS, tmp_path / "cases", ["search_tap32"], rtl)
    assert not verdict["passed"]
    assert any("vmid search gave" in reason for reason in verdict["reasons"])


def test_reference_stop_cases(tmp_path):
    verdicts = run_cases(PARAMETERS, tmp_path, ["reference_stop", "reference_stop_disabled"])
    for verdict in verdicts:
        assert verdict["passed"], verdict
    assert verdicts[0]["figures"]["return_lock_time_us"] < 1
    assert verdicts[1]["figures"]["held_us"] >= 3


def test_registers_reset_by_ref_ok_are_a_miss(tmp_path):
    rtl = planted(tmp_path, "  // register block\n  always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) begin",
                  "  // register block, deliberate test bug: cleared by a stop too\n"
                  "  logic arm_n;\n  assign arm_n = rst_n & ref_ok;\n"
                  "  always_ff @(posedge clk or negedge arm_n) begin\n    if (!arm_n) begin")
    stop, disabled = run_cases(PARAMETERS, tmp_path / "cases", ["reference_stop", "reference_stop_disabled"], rtl)
    assert not stop["passed"] and not disabled["passed"]
    assert any("register 3 reads 0x0, written 0x2d" in reason for reason in stop["reasons"])
    assert any("a search ran after the return" in reason for reason in stop["reasons"])
    assert "dll_en is set again after the return" in disabled["reasons"]
    assert "the loop left the VDD preset after the return with dll_en low" in disabled["reasons"]


def test_sticky_flags_reset_by_ref_ok_are_a_miss(tmp_path):
    rtl = planted(tmp_path, "  always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) begin\n      lol ",
                  "  // deliberate test bug: the sticky flags are cleared by a stop too\n"
                  "  logic arm_n;\n  assign arm_n = rst_n & ref_ok;\n"
                  "  always_ff @(posedge clk or negedge arm_n) begin\n    if (!arm_n) begin\n      lol ")
    verdict, = run_cases(PARAMETERS, tmp_path / "cases", ["reference_stop"], rtl)
    assert not verdict["passed"]
    assert any(reason.startswith("after the return: status flags read 0x0") for reason in verdict["reasons"])


def test_sequencer_left_running_by_ref_ok_is_a_miss(tmp_path):
    rtl = planted(tmp_path, "  assign ready = rst_ready & ref_ready;",
                  "  // deliberate test bug: ref_ok does not reach the sequencer\n  assign ready = rst_ready;")
    verdict, = run_cases(PARAMETERS, tmp_path / "cases", ["reference_stop"], rtl)
    assert not verdict["passed"]
    assert "preset is 0 at once after ref_ok fell" in verdict["reasons"]
    assert "pump_en is high at once after ref_ok fell" in verdict["reasons"]


def test_unknown_case_name_fails(tmp_path):
    with pytest.raises(ValueError):
        run_cases(PARAMETERS, tmp_path, ["no_such_case"])


def test_icarus_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp")


def test_yosys_reads_the_rtl_cleanly(tmp_path):
    log = tmp_path / "yosys.log"
    ran = subprocess.run(["yosys", "-q", "-l", str(log), "-p",
                          f"read_slang {RTL}; hierarchy -check -top dll_ctrl; proc; check -assert"],
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    text = log.read_text()
    assert "0 errors, 0 warnings" in text
    assert "Warning:" not in text


def test_bench_exits_non_zero_on_a_garbled_parameter_file(tmp_path, monkeypatch, capsys):
    sys.path.insert(0, str(ROOT / "benches"))
    import logic

    garbled = tmp_path / "model_tt.json"
    garbled.write_text('{"corner": "tt", "vdd_v": "1.2"}')
    monkeypatch.setattr(logic, "PARAMETERS", garbled)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out
