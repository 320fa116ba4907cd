"""Self-checking cases of dll_ctrl around the model; each writes its verdict and reasons."""

import json
import os

import cocotb

from model import Line, load_parameters

from tb.harness import (ADDR_CODE, ADDR_CONTROL, ADDR_EVENTS, ADDR_FORCE, ADDR_PHASE, ADDR_STATUS,
                        TWO_PERIODS, ClosedLoop, SimulationError)
from tb.measure import expected_code, reads_shorter_without_tap32

COLD_START_LIMIT = 3e-6
RUN = 5e-6
REFDET_FALL = 160e-9
STATE_LOCKED = 5
STICKY_FLAGS = 0b1110
PRESET_VDD, PRESET_VMID, PRESET_VLOW = 1, 2, 3

CASES = ("cold_start_200", "cold_start_250", "cold_start_320", "forced_harmonic",
         "calibration_fails", "out_of_band_relock", "reference_stop", "reference_stop_disabled",
         "registers_enables", "search_tap32", "search_low_preset")


def parameters():
    return load_parameters(os.environ["LOGIC_PARAMETERS"])


def record(name, misses, figures):
    row = {"case": name, "passed": not misses, "reasons": misses, "figures": figures}
    with open(os.environ["LOGIC_RESULTS"], "a") as handle:
        handle.write(json.dumps(row) + "\n")


class Checks:
    def __init__(self):
        self.misses = []
        self.figures = {}

    def expect(self, condition, reason):
        if not condition:
            self.misses.append(reason)
        return condition


def check_lock(checks, loop, label=None, limit=COLD_START_LIMIT, start=None):
    """Locked within limit of start, on one period, with |e| <= T/128 held to the end."""
    start = loop.release if start is None else start
    key = (lambda name: f"{label}_{name}") if label else (lambda name: name)
    say = (lambda text: f"{label}: {text}") if label else (lambda text: text)
    taken = loop.lock_time(start)
    rose = loop.first_rise("locked", start)
    checks.figures[key("lock_time_us")] = round(taken * 1e6, 3)
    checks.figures[key("locked_at_us")] = None if rose is None else round((rose - start) * 1e6, 3)
    checks.figures[key("code")] = loop.trace[-1]["code"]
    checks.figures[key("vctrl_v")] = round(loop.loop.vctrl, 4)
    checks.expect(taken <= limit, say(f"|e| <= T/128 held only after {taken * 1e6:.2f} us "
                                      f"(limit {limit * 1e6:.1f} us)"))
    checks.expect(rose is not None, say("locked never rose"))
    checks.expect(loop.trace[-1]["locked"] == 1, say("locked is low at the end"))
    checks.expect(not loop.on_harmonic(), say(f"the line spans {loop.loop.line / loop.period:.2f} T"))


async def cold_start(dut, fref, seed, run=RUN):
    loop = ClosedLoop(dut, parameters(), fref, seed)
    await loop.start()
    await loop.run_for(run)
    return loop


async def lock_first(dut, fref, seed):
    loop = ClosedLoop(dut, parameters(), fref, seed)
    await loop.start()
    if not await loop.run_until(lambda run: run.trace[-1]["locked"], RUN):
        return loop, False
    await loop.run_for(0.5e-6)
    return loop, True


def search_result(loop, after):
    """(code driven at vlow, code at pump release) of the first search after the time."""
    low = next((row["code"] for row in loop.trace if row["time"] > after and row["preset"] == PRESET_VLOW), None)
    released = next((row["code"] for row in loop.trace if row["time"] > after and row["pump_en"]), None)
    return low, released


def run_case(name):
    def wrap(body):
        async def test(dut):
            checks = Checks()
            try:
                await body(dut, checks)
            except SimulationError as error:
                checks.misses.append(f"unknown value: {error}")
            record(name, checks.misses, checks.figures)
        test.__name__ = name
        test.__qualname__ = name
        return cocotb.test()(test)
    return wrap


# cold starts
@run_case("cold_start_200")
async def cold_start_200(dut, checks):
    loop = await cold_start(dut, 200e6, 11)
    check_lock(checks, loop)


@run_case("cold_start_250")
async def cold_start_250(dut, checks):
    loop = await cold_start(dut, 250e6, 12)
    check_lock(checks, loop)


@run_case("cold_start_320")
async def cold_start_320(dut, checks):
    loop = await cold_start(dut, 320e6, 13)
    check_lock(checks, loop)


def harmonic_reference(params):
    """The first of 250, 320 and 200 MHz at which the searched code has a two-period line."""
    delay, line = delays(params), Line(params)
    for fref in (250e6, 320e6, 200e6):
        code = expected_code(delay, 1 / fref)
        if line.lock_vctrl(code, TWO_PERIODS / fref, 0.0, params.vdd) is not None:
            return fref
    return None


# The loop is put on a two-period line while it runs. The logic must see two rising boundaries,
# restart and lock on one period.
@run_case("forced_harmonic")
async def forced_harmonic(dut, checks):
    fref = harmonic_reference(parameters())
    if not checks.expect(fref is not None, "no searched code has a two-period line at 200, 250 or 320 MHz"):
        return
    checks.figures["fref_mhz"] = fref / 1e6
    loop, locked = await lock_first(dut, fref, 21)
    if not checks.expect(locked, "no first lock to disturb"):
        return
    code = loop.trace[-1]["code"]
    forced = loop.loop.time
    vctrl = loop.force_two_periods()
    if not checks.expect(vctrl is not None, f"code {code} has no two-period line at any VCTRL"):
        return
    await loop.run_for(0.3e-6)
    checks.figures["forced_vctrl_v"] = round(vctrl, 4)
    checks.expect(loop.ever("harmonic_err", forced), "harmonic_err never rose")
    checks.expect(any(row["time"] > forced and not row["pump_en"] for row in loop.trace),
                  "the loop was not restarted from preset")
    await loop.run_for(RUN - 0.3e-6)
    check_lock(checks, loop, "relock", start=forced)


# Below the range every code is short and no lock comes in time. Above it even code 0 reads
# long at VDD, so the search finds no code and the pump is never released.
@run_case("calibration_fails")
async def calibration_fails(dut, checks):
    loop = await cold_start(dut, 100e6, 31, run=12e-6)
    checks.expect(loop.ever("cal_fail"), "cal_fail never rose at 100 MHz")
    checks.expect(not loop.ever("locked"), "locked rose at 100 MHz")
    failed = loop.first("cal_fail")
    checks.figures["cal_fail_at_us"] = None if failed is None else round((failed - loop.release) * 1e6, 3)

    params = parameters()
    above = 1.15 / Line(params).delay(0, params.vdd)
    checks.figures["above_mhz"] = round(above / 1e6, 1)
    loop = await cold_start(dut, above, 32, run=3e-6)
    checks.expect(loop.ever("cal_fail"), f"cal_fail never rose at {above / 1e6:.0f} MHz")
    checks.expect(not loop.ever("locked"), f"locked rose at {above / 1e6:.0f} MHz")
    checks.expect(not loop.ever("pump_en"), f"the pump was released at {above / 1e6:.0f} MHz")
    failed = loop.first("cal_fail")
    checks.figures["above_cal_fail_at_us"] = None if failed is None else round((failed - loop.release) * 1e6, 3)


def step_beyond_band(params, code, line_at_lock):
    """A reference just beyond the locked code's band, upwards when the pattern then still
    reads one period, else downwards."""
    line = Line(params)
    upward = 1.05 / line.delay(code, params.over)
    if upward * line_at_lock < 8 / 7:
        return upward
    return 0.95 / line.delay(code, params.under)


async def step_until_lol(checks, loop):
    """Steps the locked loop's reference beyond its band until lol rises; False if it never does."""
    row = loop.trace[-1]
    step = step_beyond_band(loop.params, row["code"], row["line"])
    checks.figures["step_mhz"] = round(step / 1e6, 1)
    stepped = loop.loop.time
    loop.set_reference(step)
    if not checks.expect(await loop.run_until(lambda run: run.trace[-1]["lol"], 3e-6),
                         f"lol never rose after a step to {step / 1e6:.0f} MHz"):
        return False
    checks.figures["lol_after_us"] = round((loop.first("lol", stepped) - stepped) * 1e6, 3)
    return True


@run_case("out_of_band_relock")
async def out_of_band_relock(dut, checks):
    loop, locked = await lock_first(dut, 250e6, 41)
    if not checks.expect(locked, "no first lock"):
        return
    if not await step_until_lol(checks, loop):
        return
    back = loop.loop.time
    loop.set_reference(250e6)
    await loop.run_for(RUN)
    check_lock(checks, loop, "relock", start=back)


async def read_registers(loop):
    return {address: await loop.read(address)
            for address in (ADDR_CONTROL, ADDR_FORCE, ADDR_PHASE, ADDR_STATUS, ADDR_EVENTS)}


def same_registers(checks, wanted, found, when):
    """The written registers and the sticky flags of the status register as before the stop."""
    for address in (ADDR_CONTROL, ADDR_FORCE, ADDR_PHASE):
        checks.expect(found[address] == wanted[address],
                      f"{when}: register {address} reads {found[address]:#x}, written {wanted[address]:#x}")
    flags = found[ADDR_STATUS] & STICKY_FLAGS
    checks.expect(flags == wanted[ADDR_STATUS] & STICKY_FLAGS,
                  f"{when}: status flags read {flags:#x}, {wanted[ADDR_STATUS] & STICKY_FLAGS:#x} before the stop")


async def stop_reference(checks, loop):
    """The reference stops, refdet drops ref_ok 160 ns after the last edge, and the reference
    returns 1 us later; the model time of the return. Preset, pump_en and locked must follow
    ref_ok at once."""
    loop.idle(REFDET_FALL)
    checks.figures["vctrl_at_ref_ok_fall_v"] = round(loop.loop.vctrl, 4)
    await loop.drop_ref_ok()
    out = loop.outputs()
    checks.expect(out["preset"] == PRESET_VDD, f"preset is {out['preset']} at once after ref_ok fell")
    checks.expect(out["pump_en"] == 0, "pump_en is high at once after ref_ok fell")
    checks.expect(out["locked"] == 0, "locked is high after ref_ok fell")
    loop.idle(1e-6)
    checks.figures["vctrl_after_stop_v"] = round(loop.loop.vctrl, 4)
    returned = loop.loop.time
    await loop.reference_back()
    return returned


# Before the stop we leave lol set and write the phase code, phgen_en and a forced code. All of
# them must survive the stop, ref_lost must be set, and the return must lock on the forced code
# without a search.
@run_case("reference_stop")
async def reference_stop(dut, checks):
    loop, locked = await lock_first(dut, 250e6, 51)
    if not checks.expect(locked, "no first lock"):
        return
    if not await step_until_lol(checks, loop):
        return
    loop.set_reference(250e6)
    if not checks.expect(await loop.run_until(lambda run: run.trace[-1]["locked"], RUN),
                         "no lock after the step back"):
        return

    forced = loop.trace[-1]["code"]
    await loop.write(ADDR_PHASE, 0x2D)
    await loop.write(ADDR_CONTROL, 0b011)
    await loop.write(ADDR_FORCE, 0x80 | forced)
    before = await read_registers(loop)
    checks.figures["forced_code"] = forced
    checks.expect(before[ADDR_CONTROL] == 0b011 and before[ADDR_PHASE] == 0x2D
                  and before[ADDR_FORCE] == 0x80 | forced, f"registers read {before} before the stop")
    checks.expect(before[ADDR_STATUS] & 0b10, "lol is not set before the stop")
    checks.expect(before[ADDR_EVENTS] == 0, "ref_lost is set before any stop")

    back = await stop_reference(checks, loop)
    after = await read_registers(loop)
    same_registers(checks, before, after, "after the return")
    checks.expect(after[ADDR_EVENTS] == 1, f"the events register reads {after[ADDR_EVENTS]:#x}, not ref_lost")
    out = loop.outputs()
    checks.expect(out["phase_code"] == 0x2D and out["phgen_en"] == 1,
                  f"phase_code and phgen_en ports are {out['phase_code']:#x} and {out['phgen_en']}")

    await loop.run_for(RUN)
    rows = [row for row in loop.trace if row["time"] > back]
    checks.expect(not any(row["preset"] in (PRESET_VMID, PRESET_VLOW) for row in rows),
                  "a search ran after the return with the code forced")
    released = {row["code"] for row in rows if row["pump_en"]}
    checks.expect(released == {forced}, f"the codes at release are {sorted(released)}, forced {forced}")
    check_lock(checks, loop, "return", start=back)
    same_registers(checks, before, await read_registers(loop), "after the relock")

    # ref_lost is write-one-to-clear
    await loop.write(ADDR_EVENTS, 0)
    checks.expect(await loop.read(ADDR_EVENTS) == 1, "writing 0 cleared ref_lost")
    await loop.write(ADDR_EVENTS, 1)
    checks.expect(await loop.read(ADDR_EVENTS) == 0, "writing 1 left ref_lost set")


# With dll_en written low before the stop, the return must keep the VDD preset and start nothing
# until software sets dll_en again.
@run_case("reference_stop_disabled")
async def reference_stop_disabled(dut, checks):
    loop, locked = await lock_first(dut, 250e6, 52)
    if not checks.expect(locked, "no first lock"):
        return
    await loop.write(ADDR_CONTROL, 0b000)
    await loop.cycle(2)

    back = await stop_reference(checks, loop)
    checks.expect(await loop.read(ADDR_CONTROL) == 0, "dll_en is set again after the return")
    checks.expect(await loop.read(ADDR_EVENTS) == 1, "ref_lost is not set after the return")
    await loop.run_for(3e-6)
    rows = [row for row in loop.trace if row["time"] > back]
    checks.figures["held_us"] = round((loop.loop.time - back) * 1e6, 3)
    checks.expect(all(row["preset"] == PRESET_VDD and not row["pump_en"] and not row["locked"] for row in rows),
                  "the loop left the VDD preset after the return with dll_en low")

    enabled = loop.loop.time
    await loop.write(ADDR_CONTROL, 0b001)
    await loop.run_for(RUN)
    check_lock(checks, loop, "enabled", start=enabled)


@run_case("registers_enables")
async def registers_enables(dut, checks):
    loop, locked = await lock_first(dut, 250e6, 61)
    checks.expect(locked, "no first lock")

    for phase in (0x2D, 0x12):
        await loop.write(ADDR_PHASE, phase)
        checks.expect(loop.outputs()["phase_code"] == phase, f"phase_code port is not {phase:#x}")
        checks.expect(await loop.read(ADDR_PHASE) == phase, f"phase register reads back not {phase:#x}")

    await loop.write(ADDR_CONTROL, 0b011)
    checks.expect(loop.outputs()["phgen_en"] == 1, "phgen_en did not rise")
    checks.expect(await loop.read(ADDR_CONTROL) == 0b011, "control does not read back 0b011")
    await loop.write(ADDR_CONTROL, 0b001)
    checks.expect(loop.outputs()["phgen_en"] == 0, "phgen_en did not fall")

    status = await loop.read(ADDR_STATUS)
    out = loop.outputs()
    checks.expect(status & 1 == out["locked"] == 1, f"status {status:#x} does not show lock")
    checks.expect(status >> 4 == STATE_LOCKED, f"status {status:#x} does not show the locked state")
    checks.expect(await loop.read(ADDR_CODE) == out["code"], "code register differs from the code port")

    # forced code, taken at a restart without a search
    await loop.write(ADDR_FORCE, 0x80 | 5)
    checks.expect(await loop.read(ADDR_FORCE) == 0x85, "force register does not read back 0x85")
    restart = loop.loop.time
    await loop.write(ADDR_CONTROL, 0b101)
    await loop.cycle()
    checks.expect(loop.outputs()["locked"] == 0, "locked stayed high through a restart")
    await loop.run_for(1e-6)
    after = [row for row in loop.trace if row["time"] > restart]
    after = after[next((k for k, row in enumerate(after) if not row["pump_en"]), len(after)):]
    checks.expect(not any(row["preset"] in (PRESET_VMID, PRESET_VLOW) for row in after),
                  "a search ran with the code forced")
    released = [row["code"] for row in after if row["pump_en"]]
    checks.expect(bool(released) and all(code == 5 for code in released),
                  f"the code at release is not the forced 5 ({sorted(set(released))})")
    await loop.write(ADDR_FORCE, 0)

    # dll_en low holds the preset
    await loop.write(ADDR_CONTROL, 0b000)
    held = loop.loop.time
    await loop.run_for(1e-6)
    rows = [row for row in loop.trace if row["time"] > held]
    checks.expect(all(row["preset"] == PRESET_VDD and not row["pump_en"] and not row["locked"] for row in rows),
                  "dll_en low did not hold preset at VDD with the pump off")
    checks.expect(loop.outputs()["phase_code"] == 0x12, "dll_en changed the phase code")

    enabled = loop.loop.time
    await loop.write(ADDR_CONTROL, 0b001)
    await loop.run_for(RUN)
    checks.expect(any(row["time"] > enabled and row["preset"] == PRESET_VMID for row in loop.trace),
                  "no search after dll_en rose")
    check_lock(checks, loop, "enabled", start=enabled)


def delays(params):
    line = Line(params)
    return lambda code, level: line.delay(code, params.vmid if level == "vmid" else params.vlow)


def reference_for(params, level, ratio, codes, wanted, unlike=None):
    """(code, fref) where code's line is ratio T at the preset level and the search rule picks
    wanted(code), and a different code when read with unlike; (None, None) if no code fits."""
    delay = delays(params)
    for code in codes:
        period = delay(code, level) / ratio
        if expected_code(delay, period) != wanted(code):
            continue
        if unlike is not None and expected_code(delay, period, unlike) == wanted(code):
            continue
        return code, 1 / period
    return None, None


# A line between T and 8T/7 at vmid shows tap 28 high and tap 32 low. Reading tap 32 as either
# value would keep that code as shorter than T.
@run_case("search_tap32")
async def search_tap32(dut, checks):
    params = parameters()
    code, fref = reference_for(params, "vmid", 1.07, (4, 3, 5, 2, 6, 1, 7), lambda c: c - 1,
                               unlike=reads_shorter_without_tap32)
    if not checks.expect(code is not None, "no code has a line of 1.07 T at vmid that the rule rejects"):
        return
    checks.figures["fref_mhz"] = round(fref / 1e6, 2)
    loop = await cold_start(dut, fref, 71)
    low, released = search_result(loop, loop.release)
    checks.figures["code_after_vmid"] = low
    checks.figures["code_at_release"] = released
    checks.expect(low == code - 1, f"the vmid search gave {low}, expected {code - 1} (not {code})")
    checks.expect(released == code - 1, f"the code at release is {released}, expected {code - 1}")
    check_lock(checks, loop)


# A code only just long enough at vlow must be kept and lock just above vlow, clear of the under
# trip point. Code 7 still short at vlow stays 7.
@run_case("search_low_preset")
async def search_low_preset(dut, checks):
    params = parameters()
    code, fref = reference_for(params, "vlow", 1.01, (7, 6, 5, 4, 3, 2, 1, 0), lambda c: c)
    if checks.expect(code is not None, "no code has a line of 1.01 T at vlow and is the vmid search's pick"):
        checks.figures["fref_mhz"] = round(fref / 1e6, 2)
        loop = await cold_start(dut, fref, 81)
        low, released = search_result(loop, loop.release)
        checks.figures["code_at_release"] = released
        checks.expect(low == released == code, f"the codes after vmid and at release are {low} and "
                                               f"{released}, expected {code}")
        checks.expect(not loop.ever("lol") and not loop.ever("cal_fail"), "lol or cal_fail rose")
        checks.expect(loop.loop.vctrl > params.under, f"VCTRL {loop.loop.vctrl:.3f} V is under the window")
        check_lock(checks, loop)

    top, fref7 = reference_for(params, "vlow", 0.99, (7,), lambda c: 7)
    if checks.expect(top == 7, "code 7 is not short at vlow at any reference that keeps it at vmid"):
        checks.figures["fref7_mhz"] = round(fref7 / 1e6, 2)
        loop = await cold_start(dut, fref7, 82, run=2e-6)
        _, released = search_result(loop, loop.release)
        checks.figures["code7_at_release"] = released
        checks.expect(released == 7, f"code 7 at vlow became {released}")
