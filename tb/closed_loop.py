"""Builds dll_ctrl in Icarus and runs the cases, the model bench's starts and the reset tests."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from model import load_parameters

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dll_ctrl.sv"
# each reset test with the line that ends it
RESET_TESTS = {"reset_test": (ROOT / "tb" / "reset_test.sv", "reset test done"),
               "power_on_test": (ROOT / "tb" / "power_on_test.sv", "power-on test done")}
KINDS = ("cold", "harmonic")
DEFAULT_RUN_US = 5.0


class BenchError(RuntimeError):
    """A simulation that could not run or left no readable result."""


def _runner(build_dir, rtl):
    from cocotb_tools.runner import get_runner

    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl], hdl_toplevel="dll_ctrl", build_dir=build_dir,
                     timescale=("1ps", "1ps"), always=True, log_file=Path(build_dir) / "build.log")
    except (SystemExit, RuntimeError, subprocess.CalledProcessError) as error:
        raise BenchError(f"Icarus could not build {Path(rtl).name}: {error}") from error
    return runner


def _simulate(build_dir, module, environment, rtl=RTL):
    """Runs one cocotb module; a crash or a failed test (an exception in the bench) is an error."""
    from cocotb_tools.runner import get_results

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = _runner(build_dir, rtl)
    log = build_dir / f"{module.split('.')[-1]}.log"
    results = build_dir / f"{module.split('.')[-1]}.xml"
    # The runner exits the interpreter on a failed test when it finds itself under pytest, so
    # SystemExit is turned into our own error here.
    try:
        runner.test(test_module=module, hdl_toplevel="dll_ctrl", build_dir=build_dir, test_dir=build_dir,
                    extra_env=environment, results_xml=str(results), log_file=log)
        tests, failed = get_results(results)
    except (SystemExit, RuntimeError, OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"{module} did not run: {error!r}; see {log}") from error
    if failed:
        raise BenchError(f"{failed} of {tests} tests in {module} raised an error; see {log}")


def _read_parameters(parameters_path):
    path = Path(parameters_path).resolve()
    load_parameters(path)
    return path


def run_cases(parameters_path, build_dir, names=None, rtl=RTL):
    """Verdicts of the cases, {case, passed, reasons, figures} each, in the order of CASES."""
    from tb.cases import CASES

    path = _read_parameters(parameters_path)
    names = list(CASES if names is None else names)
    unknown = set(names) - set(CASES)
    if unknown:
        raise ValueError(f"no such case: {sorted(unknown)}")
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    verdicts = build_dir / "cases.jsonl"
    verdicts.unlink(missing_ok=True)
    environment = {"LOGIC_PARAMETERS": str(path), "LOGIC_RESULTS": str(verdicts),
                   "COCOTB_TEST_FILTER": "^tb\\.cases\\.(" + "|".join(map(re.escape, names)) + ")$"}
    _simulate(build_dir, "tb.cases", environment, rtl)

    try:
        rows = [json.loads(line) for line in verdicts.read_text().splitlines() if line.strip()]
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"unreadable case verdicts in {verdicts}: {error}") from error
    by_name = {row["case"]: row for row in rows}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise BenchError(f"cases left no verdict: {missing}")
    return [by_name[name] for name in names]


def run_starts(parameters_path, starts, build_dir, rtl=RTL):
    """Cold starts of dll_ctrl around the model.

    A start is {fref_mhz, seed, kind} with kind "cold", or "harmonic" (put on a two-period line
    once locked), and optionally run_us (5 us). A result adds lock_time_us (from the release of
    reset until |e| <= T/128 holds to the end, the run length when never), locked and
    locked_at_us, harmonic (ended on two or more periods), harmonic_err, cal_fail, code,
    vctrl_v and line_periods. The model adds the parameter file's release table to the pump's
    charge after each release from the VDD preset, so a file without it is refused.
    """
    path = _read_parameters(parameters_path)
    plan = []
    for start in starts:
        if start.get("kind") not in KINDS:
            raise ValueError(f"start {start} has no kind among {KINDS}")
        fref, seed = float(start["fref_mhz"]), int(start["seed"])
        run = float(start.get("run_us", DEFAULT_RUN_US))
        if not (fref > 0 and run > 0):
            raise ValueError(f"start {start} needs a positive fref_mhz and run_us")
        plan.append({"fref_mhz": fref, "seed": seed, "kind": start["kind"], "run_us": run})

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    plan_file = build_dir / "starts.json"
    results_file = build_dir / "starts_results.json"
    plan_file.write_text(json.dumps(plan, indent=1))
    results_file.unlink(missing_ok=True)
    _simulate(build_dir, "tb.starts", {"LOGIC_PARAMETERS": str(path), "LOGIC_STARTS": str(plan_file),
                                       "LOGIC_RESULTS": str(results_file)}, rtl)
    try:
        results = json.loads(results_file.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"unreadable start results in {results_file}: {error}") from error
    if len(results) != len(plan):
        raise BenchError(f"{len(results)} results for {len(plan)} starts")
    return results


def run_reset_test(build_dir, rtl=RTL):
    """Outputs of dll_ctrl that held an unknown bit in the Icarus reset tests: the total, the count
    of each test, and their logs."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    counts, logs = {}, []
    for name, (source, done) in RESET_TESTS.items():
        image = build_dir / f"{name}.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tb"), "-o", str(image),
                                   str(source), str(rtl)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed on {name}:\n{compiled.stderr}")
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build_dir)
        (build_dir / f"{name}.log").write_text(ran.stdout + ran.stderr)
        found = re.findall(r"^unknown_outputs = (\d+)$", ran.stdout, re.MULTILINE)
        if ran.returncode != 0 or len(found) != 1 or done not in ran.stdout:
            raise BenchError(f"{name} did not finish (exit {ran.returncode}):\n{ran.stdout}{ran.stderr}")
        counts[name] = int(found[0])
        logs.append(f"# {name}\n{ran.stdout}")
    return sum(counts.values()), counts, "".join(logs)
