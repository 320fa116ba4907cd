"""Seeded cold starts for the model bench, one after another in one simulation."""

import json
import os

import cocotb

from model import load_parameters

from tb.harness import ClosedLoop


@cocotb.test()
async def starts(dut):
    params = load_parameters(os.environ["LOGIC_PARAMETERS"])
    with open(os.environ["LOGIC_STARTS"]) as handle:
        plan = json.load(handle)

    results = []
    for start in plan:
        fref = start["fref_mhz"] * 1e6
        run = start["run_us"] * 1e-6
        loop = ClosedLoop(dut, params, fref, start["seed"])
        await loop.start()
        forced_at = None
        forced = False
        if start["kind"] == "harmonic":
            await loop.run_until(lambda run: run.trace[-1]["locked"], run / 2)
            # A code whose line is shorter than two periods at every VCTRL can't lock on two
            # periods, so such a start is recorded as not forced and runs on as it is.
            if loop.force_two_periods() is not None:
                forced_at = loop.loop.time
                forced = True
        await loop.run_for(loop.release + run - loop.loop.time)

        rose = loop.first_rise("locked", forced_at)
        last = loop.trace[-1]
        results.append({
            **start,
            "lock_time_us": loop.lock_time() * 1e6,
            "locked": bool(last["locked"]),
            "locked_at_us": None if rose is None else (rose - loop.release) * 1e6,
            "forced": forced,
            "forced_at_us": None if forced_at is None else (forced_at - loop.release) * 1e6,
            "harmonic": loop.on_harmonic(),
            "harmonic_err": loop.ever("harmonic_err"),
            "cal_fail": loop.ever("cal_fail"),
            "code": last["code"],
            "vctrl_v": loop.loop.vctrl,
            "line_periods": loop.loop.line / loop.period,
        })

    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1)
