#!/usr/bin/env python3
"""Model bench of birch-taps: bandwidth over codes and references, cold starts around dll_ctrl, jitter.

usage: python3 benches/model_bench.py model|sweep
"""
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import characterise  # noqa: E402
import deck  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

FREFS_MHZ = tuple(range(200, 321, 5))
COLD_START_MHZ = (200, 320)
COLD_SEEDS = (1, 2, 3, 4)
HARMONIC_SEEDS = (1,)


class ModelBenchError(RuntimeError):
    pass


def bandwidth_scan(params, frefs_mhz=FREFS_MHZ):
    """Bandwidth of every code that locks inside the window, at every reference frequency.

    Returns the rows (fref_mhz, code, vctrl, beta, bandwidth_hz, peaking_db) and the
    references at which no code locks inside the window.
    """
    line = model.Line(params)
    rows, unlocked = [], []
    for fref_mhz in frefs_mhz:
        points = model.lock_points(params, fref_mhz * 1e6, line)
        if not points:
            unlocked.append(fref_mhz)
        for code, v in points:
            rows.append((fref_mhz, code, v, model.beta(params, code, v, line),
                         model.bandwidth_hz(params, code, fref_mhz * 1e6, v, line),
                         model.peaking_db(params, code, fref_mhz * 1e6, v, line)))
    if not rows:
        raise ModelBenchError("no code locks inside the window at any reference frequency")
    return rows, unlocked


def start_plan():
    plan = [{"fref_mhz": f, "seed": seed, "kind": "cold"} for f in COLD_START_MHZ for seed in COLD_SEEDS]
    plan += [{"fref_mhz": f, "seed": seed, "kind": "harmonic"} for f in COLD_START_MHZ for seed in HARMONIC_SEEDS]
    return plan


def start_figures(results):
    """Worst cold-start lock time at each reference, and the starts that ended on two or more periods."""
    figures = {}
    for fref_mhz in COLD_START_MHZ:
        times = [r["lock_time_us"] for r in results if r["kind"] == "cold" and r["fref_mhz"] == fref_mhz]
        if len(times) < len(COLD_SEEDS):
            raise ModelBenchError(f"{len(times)} cold starts at {fref_mhz} MHz, need {len(COLD_SEEDS)}")
        if not all(isinstance(t, (int, float)) and math.isfinite(t) for t in times):
            raise ModelBenchError(f"a cold start at {fref_mhz} MHz has no lock time")
        figures[f"lock_time_{fref_mhz}_us"] = max(times)
    figures["harmonic_locks"] = sum(1 for r in results if r["harmonic"])
    figures["harmonic_forced"] = sum(1 for r in results if r["kind"] == "harmonic" and r.get("forced"))
    figures["starts"] = len(results)
    return figures


def block_parameters(run, mode):
    """Every block bench of the characterisation at the corner, as the model's parameter file."""
    print("# block benches at the corner for the model")
    parameters = characterise.characterise(run, run["name"])
    return characterise.write_parameters(run, parameters, f"python3 benches/model_bench.py {mode}")


def run(bench, params, parameters_path):
    from tb.closed_loop import run_starts

    fref = bench["fref"]
    label = f"{fref / 1e6:g}"
    line = model.Line(params)
    print(f"line_separable_residual_pct = {100 * float(np.max(line.residual)):.3f}")

    # bandwidth
    rows, unlocked = bandwidth_scan(params)
    worst = max(rows, key=lambda row: row[4])
    for fref_mhz, code, v, beta, bandwidth, _ in rows:
        print(f"bw_{fref_mhz}mhz_c{code}_mhz = {bandwidth / 1e6:.3f}")
    print(f"bandwidth_max_mhz = {worst[4] / 1e6:.3f}")
    print(f"bandwidth_worst_code = {worst[1]}")
    print(f"bandwidth_worst_fref_mhz = {worst[0]}")
    print(f"bandwidth_worst_vctrl_v = {worst[2]:.4f}")
    print(f"bandwidth_worst_beta = {worst[3]:.4f}")
    least = min(rows, key=lambda row: row[3])
    peak = max(rows, key=lambda row: row[5])
    print(f"beta_min = {least[3]:.4f}")
    print(f"beta_min_code = {least[1]}")
    print(f"beta_min_fref_mhz = {least[0]}")
    print(f"beta_spread = {max(row[3] for row in rows) / least[3]:.3f}")
    print(f"peaking_max_db = {peak[5]:.3f}")
    print(f"peaking_worst_code = {peak[1]}")
    print(f"peaking_worst_fref_mhz = {peak[0]}")
    # the bias must follow VCTRL at least five times faster than the fastest loop
    print(f"loop_to_bias_lag_min = {1 / (2 * math.pi * worst[4]) / params.bias_lag:.3f}")
    print(f"references_without_lock = {len(unlocked)}")

    # pump at the lock point of the run's reference
    code = model.choose_code(params, fref, line)
    v_lock = line.lock_vctrl(code, 1 / fref, params.under, params.over)
    if v_lock is None:
        raise ModelBenchError(f"the searched code {code} does not lock inside the window at {label} MHz")
    up = float(np.interp(v_lock, params.pump_vctrl, params.pump_up))
    dn = float(np.interp(v_lock, params.pump_vctrl, params.pump_dn))
    print(f"code_{label} = {code}")
    print(f"vctrl_lock_{label}_v = {v_lock:.4f}")
    print(f"pump_up_lock_ua = {up * 1e6:.3f}")
    print(f"pump_dn_lock_ua = {dn * 1e6:.3f}")
    print(f"static_error_model_ps = {-params.reset_overlap * (up - dn) / dn * 1e12:.3f}")

    # cold starts with dll_ctrl in Icarus around the model
    print("# cold starts: dll_ctrl in Icarus through cocotb, around the model")
    results = run_starts(parameters_path, start_plan(), bench["folder"] / "starts")
    for r in results:
        stem = f"start_{r['kind']}_{r['fref_mhz']:.0f}_s{r['seed']}"
        print(f"{stem}_lock_us = {r['lock_time_us']:.3f}")
        print(f"{stem}_code = {r['code']}")
        print(f"{stem}_vctrl_v = {r['vctrl_v']:.4f}")
        print(f"{stem}_periods = {r['line_periods']:.3f}")
        if r["kind"] == "harmonic":
            print(f"{stem}_forced = {int(bool(r.get('forced')))}")
            if not r.get("forced"):
                print(f"# {stem}: code {r['code']} is shorter than two periods at every VCTRL, so it was not forced")
    (bench["folder"] / "starts.json").write_text(json.dumps(results, indent=1))
    for name, value in start_figures(results).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print("# every cold start adds the release run's charge error to each comparison after the VDD preset")
    print(f"release_table_rows = {len(params.release_time)}")
    print(f"release_table_end_ns = {params.release_time[-1] * 1e9:.1f}")

    # jitter estimate
    print("# random jitter: an estimate from .noise and charge-kick sensitivities, not a noisy transient")
    transfer = model.loop_transfer(params, code, fref, v_lock, line)
    point = {"code": code, "vctrl": v_lock, "gain": line.gain(code, v_lock), "reset_overlap": params.reset_overlap}
    for name, value in jitter.estimate(bench, point, transfer).items():
        if isinstance(value, str):
            print(f"# {name}: {value}")
        else:
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def sweep(bench, params, parameters_path):
    """Cold starts from 200 to 320 MHz in 5 MHz steps, one seed each, with the code and lock point."""
    from tb.closed_loop import run_starts

    plan = [{"fref_mhz": f, "seed": 1, "kind": "cold"} for f in FREFS_MHZ]
    results = run_starts(parameters_path, plan, bench["folder"] / "sweep")
    line = model.Line(params)
    for r in results:
        f = r["fref_mhz"]
        searched = model.choose_code(params, f * 1e6, line)
        print(f"sweep_{f:.0f}_code = {r['code']}")
        print(f"sweep_{f:.0f}_searched_code = {searched}")
        print(f"sweep_{f:.0f}_vctrl_v = {r['vctrl_v']:.4f}")
        print(f"sweep_{f:.0f}_lock_us = {r['lock_time_us']:.3f}")
        print(f"sweep_{f:.0f}_locked = {int(r['locked'])}")
        print(f"sweep_{f:.0f}_periods = {r['line_periods']:.3f}")
        print(f"sweep_{f:.0f}_cal_fail = {int(r['cal_fail'])}")
    (bench["folder"] / "sweep.json").write_text(json.dumps(results, indent=1))
    print(f"sweep_failures = {sum(1 for r in results if not r['locked'] or r['lock_time_us'] > 3 or r['harmonic'])}")
    print(f"sweep_worst_lock_us = {max(r['lock_time_us'] for r in results):.3f}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "sweep"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    bench = deck.corner()
    deck.write_spiceinit(bench["folder"])
    params, path = block_parameters(bench, argv[1])
    if argv[1] == "sweep":
        return sweep(bench, params, path)
    run(bench, params, path)
    deck.print_cpu(bench)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (deck.BenchError, jitter.BenchError, ModelBenchError, measure.MeasureError,
            subprocess.TimeoutExpired) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
