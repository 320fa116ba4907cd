#!/usr/bin/env python3
"""Logic bench: dll_ctrl's cases around the model in cocotb, then the two Icarus reset tests."""
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import load_parameters  # noqa: E402
from tb.closed_loop import BenchError, run_cases, run_reset_test  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"


def figure(value):
    return f"{value:.4g}" if isinstance(value, float) else str(int(value))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    started = time.time()
    try:
        params = load_parameters(PARAMETERS)
        print(f"# model parameters from {os.path.relpath(PARAMETERS, ROOT)} ({params.corner}): {params.source}")
        verdicts = run_cases(PARAMETERS, folder / "cases")
        unknown, counts, _ = run_reset_test(folder / "reset")
    except (BenchError, ValueError, OSError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    misses = [v for v in verdicts if not v["passed"]]
    for verdict in verdicts:
        print(f"# {verdict['case']}: {'pass' if verdict['passed'] else 'MISS'}")
        for reason in verdict["reasons"]:
            print(f"#   {reason}")
        for name, value in verdict["figures"].items():
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                print(f"{verdict['case']}_{name} = {figure(value)}")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(verdicts)}")
    for name, count in counts.items():
        print(f"# {name}: {count} outputs held an unknown bit")
    print(f"unknown_outputs = {unknown}")
    for verdict in misses:
        print(f"# listed miss: {verdict['case']}")
    print(f"# logic bench took {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
