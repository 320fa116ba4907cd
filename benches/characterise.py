#!/usr/bin/env python3
"""Block characterisation at one corner for the phase-domain model.

usage: python3 benches/characterise.py [--out FILE] [--bias-check]
       python3 benches/characterise.py --tuning-check POST_LOG...
"""
import argparse
import dataclasses
import functools
import itertools
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import deck  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from deck import EDGE, REF_START, BenchError  # noqa: E402

CODES = 8
LINE_FRACTIONS = (0.26, 0.33, 0.50, 0.71)
PUMP_FRACTIONS = (0.10, 0.15, 0.20, 0.26, 0.29, 0.33, 0.42, 0.50, 0.60, 0.71, 0.74, 0.80, 0.85, 0.90)

# line run timing
PRECONDITION_CYCLES = 3
CLEAR_TIME = 16e-9
VCTRL_RAMP = 0.2e-9
VCTRL_SETTLE = 40e-9
CODE_SETTLE = 1e-9

# At vlow and below the line is clocked at twice the period, because 2 ns pulses died in the
# launch at codes 6 and 7 and vlow (slow) and at code 7 and 0.26 VDD (tt).
SLOW_CLOCK_BELOW = 0.35
LINE_MAX_STEP = 1e-9


@dataclasses.dataclass(frozen=True)
class Step:
    code: int
    vctrl: float
    period: float
    counted: int = 1
    wake: int = 0


# line schedule

def turns_off(old, new):
    return bool(old & ~new)


def group_orders(codes, entry):
    """Every order of the codes with its count of turn-offs, entering from code entry (None at the start)."""
    for order in itertools.permutations(sorted(codes)):
        chain = ([] if entry is None else [entry]) + list(order)
        yield sum(turns_off(a, b) for a, b in zip(chain, chain[1:])), order


def visiting_order(points, period, wake=1, counted=1):
    """Steps through (code, VCTRL) points, grouped by VCTRL from the top down.

    Every step after the first starts with wake launches that are not counted. A lone edge
    after a rest read up to 3 % apart between runs with different time steps, while an edge
    one period behind another agreed within 0.1 %. A load switched off while its node rests
    high also keeps a floating plate that the next fall drives below ground, and the first
    launch after that runs 5 to 10 % long, so the codes at each VCTRL go in the order that
    turns bits off the fewest times over the whole run, lowest codes first on a tie.
    """
    groups = {}
    for code, vctrl in points:
        if not 0 <= code < CODES:
            raise BenchError(f"no code {code}")
        groups.setdefault(round(float(vctrl), 5), set()).add(int(code))
    levels = sorted(groups, reverse=True)

    # fewest turn-offs up to each group, by the code it ends on
    best = {None: (0, [])}
    for vctrl in levels:
        reached = {}
        for entry, (cost, path) in best.items():
            for added, order in group_orders(groups[vctrl], entry):
                total = (cost + added, path + [order])
                last = order[-1]
                if last not in reached or total < reached[last]:
                    reached[last] = total
        best = reached
    _, path = min(best.values())

    steps = []
    for vctrl, order in zip(levels, path):
        for code in order:
            steps.append(Step(code, vctrl, period, counted, wake if steps else 0))
    return steps


def timeline(steps):
    """Launch times and control changes for a line run through the given steps.

    Returns (launches, changes, stop): launches holds (time, step index or None for an
    uncounted edge, low time of the reference), changes holds (time, code, vctrl) with the
    line empty at each time.
    """
    if not steps:
        raise BenchError("no line points to run")
    launches, changes = [], []
    t = REF_START
    for _ in range(PRECONDITION_CYCLES):
        launches.append((t, None, steps[0].period / 2))
        t += steps[0].period

    previous = steps[0]
    for index, step in enumerate(steps):
        if not 0 <= step.code < CODES or step.counted < 1:
            raise BenchError(f"bad line step {step}")
        moved = step.vctrl != previous.vctrl
        if moved or step.code != previous.code:
            last, _, low = launches[-1]
            clear = last + low + EDGE + CLEAR_TIME
            changes.append((clear, step.code, step.vctrl))
            t = clear + (VCTRL_RAMP + VCTRL_SETTLE if moved else EDGE + CODE_SETTLE)
        for number in range(step.wake + step.counted):
            launches.append((t, index if number >= step.wake else None, step.period / 2))
            t += step.period
        previous = step
    last, _, low = launches[-1]
    return launches, changes, last + low + EDGE + CLEAR_TIME


def pwl(pairs):
    text = " ".join(f"{t:.7e} {v:.6g}" for t, v in pairs)
    return "pwl(" + text + ")"


def wrapped(line):
    """A long source line in continuation lines ngspice reads."""
    words, rows, row = line.split(" "), [], ""
    for word in words:
        if len(row) + len(word) > 100:
            rows.append(row)
            row = "+"
        row += " " + word if row else word
    rows.append(row)
    return "\n".join(rows)


def line_sources(steps, launches, changes, vdd):
    reference = [(0, vdd)]
    for start, _, low in launches:
        reference += [(start, vdd), (start + EDGE, 0), (start + low, 0), (start + low + EDGE, vdd)]

    first = steps[0]
    vctrl = [(0, first.vctrl)]
    bits = {bit: [(0, vdd * ((first.code >> bit) & 1))] for bit in range(3)}
    level, code = first.vctrl, first.code
    for time, new_code, new_vctrl in changes:
        if new_vctrl != level:
            vctrl += [(time, level), (time + VCTRL_RAMP, new_vctrl)]
            level = new_vctrl
        for bit in range(3):
            old, new = (code >> bit) & 1, (new_code >> bit) & 1
            if old != new:
                bits[bit] += [(time, vdd * old), (time + EDGE, vdd * new)]
        code = new_code

    lines = [wrapped("vref refsrc 0 " + pwl(reference)), "rref refsrc ref_in 200",
             wrapped("vforce vctrl 0 " + pwl(vctrl))]
    lines += [wrapped(f"vc{bit} c{bit} 0 " + pwl(points)) for bit, points in bits.items()]
    return "\n".join(lines)


def line_deck(run, steps, stem):
    vdd = run["vdd"]
    launches, changes, stop = timeline(steps)
    netlist = deck.line_netlist(run)
    resting = deck.reference_source(vdd, run["period"])
    if netlist.count(resting) != 1:
        raise BenchError("the loop bench's line deck no longer holds its reference source")
    netlist = netlist.replace(resting, line_sources(steps, launches, changes, vdd))
    vectors = f"{deck.probes()} v(vcn) v(vcp) v(vctrl)"
    body = [netlist, ".control", "set noprogress", f"save {vectors}",
            f"tran {run['period'] / deck.LINE_STEPS_PER_CYCLE:.4e} {stop:.4e} 0 {LINE_MAX_STEP:.4e}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {stem}.dat {vectors}", "quit", ".endc", ".end"]
    path = run["folder"] / f"{stem}.sp"
    path.write_text(f"* birch-taps line points, {len(steps)} steps in one transient\n" + "\n".join(body) + "\n")
    return path, launches, changes


# line readings

def launch_edges(t0, launches, period):
    """Tap-0 edge of every launch, in order, each less than three periods after its reference edge.

    Tap 0 can come more than a period after its reference edge (a long code at low VCTRL
    starves the launch too), so launches and tap-0 edges are paired by count.
    """
    t0 = measure._vector(t0, "tap-0 edges")
    starts = np.array([start for start, *_ in launches])
    if len(t0) != len(starts):
        raise measure.MeasureError(f"{len(t0)} tap-0 edges for {len(starts)} launches")
    late = t0 - starts
    if np.any(late <= 0) or np.any(late >= 3 * period):
        worst = int(np.argmax((late <= 0) | (late >= 3 * period)))
        raise measure.MeasureError(f"tap 0 rose {late[worst] * 1e9:.3f} ns after the launch at {starts[worst] * 1e9:.3f} ns")
    return t0


def empty_at_changes(data, changes, vdd):
    """Why the line was not empty at a code or VCTRL change, if it was not."""
    t = data["time"]
    problems = []
    for time, code, vctrl in changes:
        for tap in deck.TRACED_TAPS:
            v = data[f"v(ph{tap})"]
            if np.interp(time, t, v) > vdd / 2:
                problems.append(f"tap {tap} high at the change to code {code}, {vctrl:.3f} V")
    return problems


def step_delays(rises, launches, steps, period):
    """Line delay of every counted launch, a list a step, NaN for a launch that did not reach tap 32.

    Only counted launches are traced. A wake-up pulse that dies past tap 24 would otherwise
    be paired with the counted launch's tap-32 edge, which came 3.8 ns after its tap-24 edge
    at slow, inside a period. A trace whose longest hop is more than 1.5 times its shortest
    is taken as lost for the same reason, since the traced taps are evenly spaced.
    """
    edges0 = launch_edges(rises[0], launches, period)
    counted = np.array([start for (_, index, _), start in zip(launches, edges0) if index is not None])
    by_start = {}
    if len(counted):
        try:
            _, traced = measure.traced_edges([counted] + list(rises[1:]), period)
        except measure.MeasureError as error:
            if "no launch edge" not in str(error):
                raise
            traced = np.empty((0, len(rises)))
        for row in traced:
            hops = np.diff(row)
            if np.max(hops) <= 1.5 * np.min(hops):
                by_start[row[0]] = row[-1] - row[0]
    delays = [[] for _ in steps]
    for (_, index, _), start in zip(launches, edges0):
        if index is not None:
            delays[index].append(by_start.get(start, math.nan))
    return delays


def line_run(run, steps, stem):
    """Every counted line delay of the steps in one transient, as step_delays gives them."""
    vdd = run["vdd"]
    path, launches, changes = line_deck(run, steps, stem)
    deck.ngspice(path, run)
    data = measure.read_table(run["folder"] / f"{stem}.dat")
    problems = empty_at_changes(data, changes, vdd)
    if problems:
        raise BenchError("line run: " + "; ".join(problems[:3]))
    rises = deck.rising_edges(data, vdd)
    return step_delays(rises, launches, steps, run["period"]), data


# pump and window comparators

def pump_window_run(run, step=1e-3):
    """DC sweep of VCTRL through an up-only pump, a dn-only pump and the window comparators."""
    vdd = run["vdd"]
    body = [f".include {run['header']}", f".include {run['netlist']}", ".options method=trap klu",
            f"vdd vdd 0 {vdd}", f"vsweep vs 0 {0.5 * vdd}",
            "vmup vs vup 0", "vmdn vs vdn 0", "vwire vs vctrl 0",
            f"vhi hi 0 {vdd}",
            "xwin vctrl under over vmid vlow vdd 0 vwin",
            "xbup vs vcnup vcpup ipup vdd 0 bias", "xup hi 0 0 hi 0 0 vmid vlow vup ipup vdd 0 cp",
            "xbdn vs vcndn vcpdn ipdn vdd 0 bias", "xdn 0 hi hi 0 0 0 vmid vlow vdn ipdn vdd 0 cp",
            "cwunder under 0 5f", "cwover over 0 5f",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"dc vsweep 0 {vdd} {step}",
            "wrdata pump_window.dat i(vmup) i(vmdn) v(under) v(over) v(vmid) v(vlow) i(vdd)",
            "quit", ".endc", ".end"]
    path = run["folder"] / "pump_window.sp"
    path.write_text("* birch-taps pump currents and window comparators over VCTRL\n" + "\n".join(body) + "\n")
    deck.ngspice(path, run)
    return measure.read_table(run["folder"] / "pump_window.dat")


def sweep_column(table):
    names = list(table)
    if not names:
        raise measure.MeasureError("the DC table has no columns")
    x = table[names[0]]
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise measure.MeasureError("the DC sweep does not increase")
    return x


def pump_currents(table, vdd, fractions=PUMP_FRACTIONS):
    """Up and dn currents in A at each VCTRL point, both positive as they act on VCTRL.

    Each meter runs from the sweep source into its pump's output, so an up current that
    charges VCTRL reads negative there and a dn current positive.
    """
    x = sweep_column(table)
    for name in ("i(vmup)", "i(vmdn)"):
        if name not in table:
            raise measure.MeasureError(f"the DC table has no column {name}")
    volts = np.array(fractions) * vdd
    if volts[0] < x[0] or volts[-1] > x[-1]:
        raise measure.MeasureError(f"pump points from {volts[0]:.3f} to {volts[-1]:.3f} V leave the sweep")
    up = -np.interp(volts, x, table["i(vmup)"])
    dn = np.interp(volts, x, table["i(vmdn)"])
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError("a pump current is zero or has the wrong sign")
    return volts, up, dn


def window_levels(table, vdd):
    """Trip points of under (falling) and over (rising), and the mean vmid and vlow, in V."""
    x = sweep_column(table)
    for name in ("v(under)", "v(over)", "v(vmid)", "v(vlow)"):
        if name not in table:
            raise measure.MeasureError(f"the DC table has no column {name}")
    under = measure.crossings(x, table["v(under)"], vdd / 2, "fall")
    over = measure.crossings(x, table["v(over)"], vdd / 2, "rise")
    if len(under) != 1 or len(over) != 1:
        raise measure.MeasureError(f"under trips {len(under)} times and over {len(over)} times, not once each")
    levels = {"under_v": float(under[0]), "over_v": float(over[0]),
              "vmid_v": float(np.mean(table["v(vmid)"])), "vlow_v": float(np.mean(table["v(vlow)"]))}
    if not levels["under_v"] < levels["vlow_v"] < levels["vmid_v"] < levels["over_v"] < vdd:
        raise measure.MeasureError("window levels are not in the order under < vlow < vmid < over < VDD")
    return levels


# phase detector

PFD_CYCLES = 5
PFD_ARM = 2.5e-9


def pfd_run(run):
    """PFD with in-phase inputs driving a pump held at mid-supply."""
    vdd = run["vdd"]
    first = 1.96e-9
    period = run["period"]
    stop = first + PFD_CYCLES * period
    body = [f".include {run['header']}", f".include {run['netlist']}", ".options method=trap",
            f"vdd vdd 0 {vdd}", f"vddcp vddcp 0 {vdd}", f"vhold vctrl 0 {0.5 * vdd}",
            f"vclk clk 0 pulse(0 {vdd} {first:.4e} {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.4e} {period:.4e})",
            "ra clk a 200", "rb clk b 200",
            f"ven en 0 pwl(0 0 {PFD_ARM:.4e} 0 {PFD_ARM + EDGE:.4e} {vdd})",
            "xpfd a b en up upb dn dnb vdd 0 pfd",
            "xbias vctrl vcn vcp ipump vddcp 0 bias", "xcp up upb dn dnb 0 0 vctrl vctrl vctrl ipump vddcp 0 cp",
            "cwup up 0 10f", "cwupb upb 0 10f", "cwdn dn 0 10f", "cwdnb dnb 0 10f",
            ".control", "set noprogress", "set wr_singlescale", "set wr_vecnames",
            f"tran 5p {stop:.4e} 0 20p", "wrdata pfd.dat v(up) v(dn)", "quit", ".endc", ".end"]
    path = run["folder"] / "pfd.sp"
    path.write_text("* birch-taps PFD reset overlap with in-phase inputs\n" + "\n".join(body) + "\n")
    deck.ngspice(path, run)
    return measure.read_table(run["folder"] / "pfd.dat")


def reset_overlap(table, vdd, count=2):
    """Mean width of the last count intervals with up and dn both above mid-supply."""
    for name in ("time", "v(up)", "v(dn)"):
        if name not in table:
            raise measure.MeasureError(f"the PFD table has no column {name}")
    both = np.minimum(table["v(up)"], table["v(dn)"])
    widths = [width for _, width in measure.pulse_widths(table["time"], both, vdd / 2)]
    if len(widths) < count:
        raise measure.MeasureError(f"{len(widths)} overlap pulses, need {count}")
    return float(np.mean(widths[-count:]))


# VCTRL preset

PRESET_START = 1e-9
PRESET_STOP = 100e-9


def preset_run(run):
    """Two pumps with their own loop capacitor and window comparators: VCTRL from 0 preset to
    vmid, and from VDD preset to vlow."""
    vdd = run["vdd"]
    on = f"pwl(0 0 {PRESET_START:.4e} 0 {PRESET_START + EDGE:.4e} {vdd})"
    body = [f".include {run['header']}", f".include {run['netlist']}", ".options method=trap",
            f"vdd vdd 0 {vdd}", f"vhi hi 0 {vdd}",
            f"vmidsel midsel 0 {on}", f"vlowsel lowsel 0 {on}",
            "xwinmid rise undermid overmid vmidmid vlowmid vdd 0 vwin",
            "xbmid rise vcnmid vcpmid ipmid vdd 0 bias", "xmid 0 hi 0 hi 0 midsel vmidmid vlowmid rise ipmid vdd 0 cp",
            "xcapmid rise vdd 0 loopcap", "cwrise rise 0 30f",
            "xwinlow fall underlow overlow vmidlow vlowlow vdd 0 vwin",
            "xblow fall vcnlow vcplow iplow vdd 0 bias", "xlow 0 hi 0 hi lowsel lowsel vmidlow vlowlow fall iplow vdd 0 cp",
            "xcaplow fall vdd 0 loopcap", "cwfall fall 0 30f",
            f".ic v(rise)=0 v(fall)={vdd}",
            ".control", "set noprogress", "set wr_singlescale", "set wr_vecnames",
            f"tran 0.2n {PRESET_STOP:.4e} 0 0.2n", "wrdata preset.dat v(rise) v(fall) v(vmidmid) v(vlowlow)",
            "quit", ".endc", ".end"]
    path = run["folder"] / "preset.sp"
    path.write_text("* birch-taps VCTRL presets into the loop capacitor\n" + "\n".join(body) + "\n")
    deck.ngspice(path, run)
    return measure.read_table(run["folder"] / "preset.dat")


def step_tau(t, v, start, final):
    """First-order time constant of v settling towards final after start.

    It is the time between v reaching 80 % and 10 % of its remaining step, over ln 8. Once
    past 80 % the run must reach 10 % and stay under 20 %, or the step did not settle.
    """
    t, v = measure._pair(t, v)
    after = t >= start
    t, v = t[after], v[after]
    if len(t) < 3:
        raise measure.MeasureError("no samples after the step")
    remaining = np.abs(v - final)
    step = remaining[0]
    if step <= 0:
        raise measure.MeasureError("the signal starts at its final value")

    def reached(fraction):
        below = np.nonzero(remaining <= fraction * step)[0]
        if len(below) == 0:
            raise measure.MeasureError(f"the step never settles to {fraction:.0%} of its size")
        index = below[0]
        if index == 0:
            return t[0]
        return float(np.interp(fraction * step, remaining[index - 1:index + 1][::-1], t[index - 1:index + 1][::-1]))

    t80, t10 = reached(0.8), reached(0.1)
    if np.any(remaining[t >= t10] > 0.2 * step):
        raise measure.MeasureError("the step leaves its final value again after settling")
    return (t10 - t80) / math.log(8)


def preset_taus(table, vdd):
    """Time constants of the preset to vmid from 0 and to vlow from VDD."""
    for name in ("time", "v(rise)", "v(fall)", "v(vmidmid)", "v(vlowlow)"):
        if name not in table:
            raise measure.MeasureError(f"the preset table has no column {name}")
    t = table["time"]
    taus = {}
    for name, node, level in (("vmid", "v(rise)", "v(vmidmid)"), ("vlow", "v(fall)", "v(vlowlow)")):
        final = float(table[level][-1])
        if abs(table[node][-1] - final) > 0.01 * vdd:
            raise measure.MeasureError(f"the preset to {name} ends {abs(table[node][-1] - final) * 1e3:.1f} mV away")
        taus[name] = step_tau(t, table[node], PRESET_START, final)
    return taus


# bias lag

def bias_lag(data, changes, launches):
    """Slowest first-order time constant of vcn and vcp over the VCTRL steps of a line run.

    Each step is read from the end of its ramp to the next launch, with the line idle, and
    a step of VCTRL under 20 mV is not read.
    """
    t = data["time"]
    launch_times = np.array([start for start, *_ in launches])
    vctrl = data["v(vctrl)"]
    taus = []
    for time, _, level in changes:
        start = time + VCTRL_RAMP
        before = float(np.interp(time, t, vctrl))
        if abs(level - before) < 0.02:
            continue
        later = launch_times[launch_times > start]
        if len(later) == 0:
            raise measure.MeasureError(f"no launch after the VCTRL step at {time * 1e9:.2f} ns")
        window = (t >= start) & (t <= later[0])
        if np.count_nonzero(window) < 3:
            raise measure.MeasureError(f"the record holds no settling after the VCTRL step at {time * 1e9:.2f} ns")
        for node in ("v(vcn)", "v(vcp)"):
            final = float(data[node][window][-1])
            taus.append(step_tau(t[window], data[node][window], start, final))
    if not taus:
        raise measure.MeasureError("the line run has no VCTRL step to read the bias lag from")
    return max(taus)


# bias lag with the line at rest

REST_STEP = 0.03
REST_HOLD = 40e-9
REST_MOVE = 80e-9
REST_MAX_STEP = 0.5e-9


def rest_steps(centres):
    """VCTRL pairs of the rest run, and the steps read about each centre with the time each read ends.

    About each centre VCTRL goes down by REST_STEP and then up by twice that, each held
    REST_HOLD. The move from one centre to the next is held REST_MOVE and is not read, because
    the lag of a large step depends on where it ends.
    """
    if not centres:
        raise BenchError("no VCTRL centre for the bias lag")
    pairs = [(0.0, centres[0])]
    steps = []
    time, level = REST_HOLD, centres[0]
    for index, centre in enumerate(centres):
        if index:
            pairs += [(time, level), (time + VCTRL_RAMP, centre)]
            time, level = time + REST_MOVE, centre
        read = []
        for target in (centre - REST_STEP, centre + REST_STEP):
            pairs += [(time, level), (time + VCTRL_RAMP, target)]
            read.append(((time, None, target), (time + REST_HOLD - VCTRL_RAMP,)))
            time, level = time + REST_HOLD, target
        steps.append(read)
    pairs.append((time, level))
    return pairs, steps, time


def rest_lag(run, code, centres):
    """Slowest bias lag from small VCTRL steps about each centre on the line deck with the reference resting.

    centres is one VCTRL or several. No edge runs, so it costs seconds where a clocked line
    costs minutes. The steps are 30 mV, because the lag of a large step depends on where it
    ends (at fast 4.6 ns down to 0.33 VDD and 2.3 ns up to 0.71 VDD) and the loop moves VCTRL
    by millivolts. The lag about every centre is printed.
    """
    centres = [float(centres)] if np.ndim(centres) == 0 else [float(centre) for centre in centres]
    vdd = run["vdd"]
    netlist = deck.line_netlist(run)
    resting = deck.reference_source(vdd, run["period"])
    if netlist.count(resting) != 1:
        raise BenchError("the loop bench's line deck no longer holds its reference source")
    netlist = netlist.replace(resting, f"vref refsrc 0 {vdd}\nrref refsrc ref_in 200")
    pairs, steps, stop = rest_steps(centres)
    vectors = "v(vcn) v(vcp) v(vctrl)"
    body = [netlist, *deck.code_sources(vdd, code), f"vforce vctrl 0 {pwl(pairs)}",
            ".control", "set noprogress", f"save {vectors}",
            f"tran {VCTRL_RAMP / 10:.4e} {stop:.4e} 0 {REST_MAX_STEP:.4e}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata rest_lag.dat {vectors}", "quit", ".endc", ".end"]
    path = run["folder"] / "rest_lag.sp"
    path.write_text("* birch-taps bias lag, VCTRL steps with the line at rest\n" + "\n".join(body) + "\n")
    deck.ngspice(path, run)
    data = measure.read_table(run["folder"] / "rest_lag.dat")
    lags = []
    for centre, read in zip(centres, steps):
        lag = bias_lag(data, [change for change, _ in read], [end for _, end in read])
        print(f"bias_lag_{round(centre * 1000)}mv_ns = {lag * 1e9:.3f}")
        lags.append(lag)
    return max(lags)


def tap0_share(delays, phases):
    """Slope of the tap-0 delay after the reference against the line delay, over a code's points.

    The starved cells ahead of tap 0 (the launch's replica and the first columns) follow
    VCTRL as the line does, so tap 0 moves by this share of the line's move.
    """
    delays = measure._vector(delays, "line delays")
    phases = measure._vector(phases, "tap-0 delays")
    if len(delays) < 2 or len(delays) != len(phases):
        raise measure.MeasureError("a tap-0 share needs two or more points with a delay and a phase each")
    if np.ptp(delays) < 0.05 * np.mean(delays):
        raise measure.MeasureError("the line points span too little to give a tap-0 share")
    share = float(np.polyfit(delays, phases, 1)[0])
    if not 0 <= share < 1:
        raise measure.MeasureError(f"tap 0 moves by {share:.3f} of the line")
    return share


# bias lag against the running line

BIAS_CHECK_BEFORE = 6
BIAS_CHECK_AFTER = 14


def line_lag(times, delays, step_time):
    """Time constant of a first-order fit D = a + b exp(-(t - step_time) / tau) to line delays.

    times are the middles of the launch edges' flights, all after the step. tau is searched
    on a grid from 0.2 to 50 ns, with a and b fitted by least squares at each.
    """
    times = measure._vector(times, "times") - step_time
    delays = measure._vector(delays, "delays")
    if len(times) != len(delays) or len(times) < 4:
        raise measure.MeasureError("need four line delays or more after the step")
    if np.any(times < 0):
        raise measure.MeasureError("a line delay comes before the step")
    best = None
    for tau in np.geomspace(0.2e-9, 50e-9, 2000):
        basis = np.column_stack([np.ones_like(times), np.exp(-times / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, delays, rcond=None)
        error = float(np.sum((basis @ coefficients - delays) ** 2))
        if best is None or error < best[0]:
            best = (error, tau)
    if best[1] in (0.2e-9, 50e-9):
        raise measure.MeasureError("the line's lag lies at the end of the searched range")
    return float(best[1])


def bias_check(run, code, high, low):
    """Line delays of a running line across a VCTRL step from high to low, and the lag they show."""
    vdd = run["vdd"]
    period = run["period"]
    step_time = REF_START + (PRECONDITION_CYCLES + BIAS_CHECK_BEFORE) * period - period / 4
    stop = REF_START + (PRECONDITION_CYCLES + BIAS_CHECK_BEFORE + BIAS_CHECK_AFTER) * period + CLEAR_TIME
    vectors = f"{deck.probes()} v(vcn) v(vcp)"
    body = [deck.line_netlist(run), *deck.code_sources(vdd, code),
            f"vforce vctrl 0 pwl(0 {high:.5f} {step_time:.5e} {high:.5f} {step_time + VCTRL_RAMP:.5e} {low:.5f})",
            ".control", "set noprogress", f"save {vectors}",
            deck.tran(period, deck.LINE_STEPS_PER_CYCLE, stop), "set wr_singlescale", "set wr_vecnames",
            f"wrdata bias_check.dat {vectors}", "quit", ".endc", ".end"]
    path = run["folder"] / "bias_check.sp"
    path.write_text(f"* birch-taps running line across a VCTRL step, code {code}\n" + "\n".join(body) + "\n")
    deck.ngspice(path, run)
    data = measure.read_table(run["folder"] / "bias_check.dat")
    starts, delays = measure.line_delays(deck.rising_edges(data, vdd), period)
    middles = starts + delays / 2
    for start, delay in zip(starts, delays):
        print(f"# launch at {start * 1e9:.3f} ns: line {delay * 1e9:.4f} ns")
    after = middles > step_time
    return line_lag(middles[after], delays[after], step_time), data, step_time


# separable form

def separable_residuals(delays, code, fit_columns=None):
    """Relative residuals of D_c = D_0 + w (D_7 - D_0) at each column where code, 0 and 7 were
    measured, and w, the least-squares weight over fit_columns (default: all those columns)."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2 or delays.shape[0] != CODES:
        raise measure.MeasureError(f"delays must hold {CODES} rows")
    known = np.isfinite(delays[code]) & np.isfinite(delays[0]) & np.isfinite(delays[CODES - 1])
    fit = known.copy()
    if fit_columns is not None:
        fit[:] = False
        fit[list(fit_columns)] = True
        fit &= known
    if not np.any(fit):
        raise measure.MeasureError(f"code {code} has no column shared with codes 0 and 7")
    span = delays[CODES - 1] - delays[0]
    if np.any(span[known] <= 0):
        raise measure.MeasureError("code 7 is not longer than code 0")
    rise = delays[code] - delays[0]
    weight = float(np.dot(rise[fit], span[fit]) / np.dot(span[fit], span[fit]))
    fitted = delays[0, known] + weight * span[known]
    return (delays[code, known] - fitted) / delays[code, known], weight


def worst_separable_residual(delays, fit_columns=None):
    """Largest relative residual of the separable form over codes 1 to 6, with its sign."""
    worst = 0.0
    for code in range(1, CODES - 1):
        if not np.any(np.isfinite(np.asarray(delays, dtype=float)[code])):
            continue
        residuals, _ = separable_residuals(delays, code, fit_columns)
        largest = residuals[np.argmax(np.abs(residuals))]
        if abs(largest) > abs(worst):
            worst = float(largest)
    return worst


def tuning_check(log):
    """Worst residual of the separable form over a tuning bench's figures, with w fitted at the
    two VCTRL points nearest vlow and vmid, and over all points."""
    found = re.findall(r"^delay_c(\d)_v(\d{4})_ns = ([\d.]+)$", Path(log).read_text(), re.MULTILINE)
    if not found:
        raise measure.MeasureError(f"{log} holds no tuning figures")
    values = {(int(code), int(milli)): float(delay) for code, milli, delay in found}
    fractions = sorted({milli for _, milli in values})
    rows = np.array([[values.get((code, milli), np.nan) for milli in fractions] for code in range(CODES)])
    nearest = [int(np.argmin(np.abs(np.array(fractions) / 1000 - f)))
               for f in (deck.VLOW_FRACTION, deck.VMID_FRACTION)]
    return worst_separable_residual(rows, nearest), worst_separable_residual(rows), [fractions[i] / 1000 for i in nearest]


# release from the VDD preset

RELEASE_HOLD_CYCLES = 4
RELEASE_RAMP = 20e-9
RELEASE_RECORD = 700e-9
RELEASE_SETTLED = 80e-9
RELEASE_BAND = 1e-12
RELEASE_STEP = 20e-12

# The matrix's starve gates, as the loop bench's behavioural deck puts them on vcn and vcp.
STARVE_N = 0.95e-12
STARVE_P = 2.6e-12


def release_timing(period):
    """Reference edge, release, pump_en and stop times of the release run."""
    first = period / 2
    release = first + RELEASE_HOLD_CYCLES * period + period / 4
    # pump_en a quarter period after a reference edge, so the PFD arms cleanly on the next one
    enable = first + math.ceil((release + RELEASE_RAMP - first - period / 4) / period) * period + period / 4
    return first, release, enable, release + RELEASE_RECORD


def release_edges(period):
    """Reference edges of the release run whose whole cycle is pumped and recorded."""
    first, _, enable, stop = release_timing(period)
    # the edge after pump_en only arms the PFD
    start = math.ceil((enable + period - first) / period)
    count = math.floor((stop - 3 * period / 4 - first) / period) - start + 1
    return first + period * np.arange(start, start + count)


def release_run(run, vctrl):
    """PFD with in-phase inputs, pump, bias generator, window comparators and loop capacitor,
    released from the VDD preset with VCTRL ramped to vctrl through an ammeter."""
    vdd = run["vdd"]
    period = run["period"]
    first, release, enable, stop = release_timing(period)
    body = [f".include {run['header']}", f".include {run['netlist']}", ".options method=trap klu",
            f"vdd vdd 0 {vdd}",
            f"vclk clk 0 pulse(0 {vdd} {first:.4e} {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.4e} {period:.4e})",
            "ra clk a 200", "rb clk b 200",
            f"ven en 0 {pwl([(0, 0), (enable, 0), (enable + EDGE, vdd)])}",
            f"vpreset0 preset0 0 {pwl([(0, vdd), (release, vdd), (release + EDGE, 0)])}",
            "vpreset1 preset1 0 0",
            "",
            "* VCTRL follows the preset's VDD until the release, so the holding source carries nothing then",
            f"vhold hold 0 {pwl([(0, vdd), (release, vdd), (release + RELEASE_RAMP, vctrl)])}",
            "vcharge hold vctrl 0",
            "",
            "xpfd a b en up upb dn dnb vdd 0 pfd",
            "xcp up upb dn dnb preset0 preset1 vmid vlow vctrl ipump vdd 0 cp",
            "xbias vctrl vcn vcp ipump vdd 0 bias",
            "xwin vctrl under over vmid vlow vdd 0 vwin",
            "xcap vctrl vdd 0 loopcap",
            f"cstarve_n vcn 0 {STARVE_N:.4g}", f"cstarve_p vcp vdd {STARVE_P:.4g}",
            "cwup up 0 10f", "cwupb upb 0 10f", "cwdn dn 0 10f", "cwdnb dnb 0 10f",
            "cwvctrl vctrl 0 30f", "cwunder under 0 5f", "cwover over 0 5f",
            ".control", "set noprogress", "save i(vcharge) v(vctrl) v(vcn) v(vcp)",
            f"tran {RELEASE_STEP:.4e} {stop:.4e} 0 {RELEASE_STEP:.4e}",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata release.dat i(vcharge) v(vctrl) v(vcn) v(vcp)", "quit", ".endc", ".end"]
    path = run["folder"] / "release.sp"
    path.write_text("* birch-taps pump released from the VDD preset, in-phase PFD inputs\n" + "\n".join(body) + "\n")
    deck.ngspice(path, run)
    return measure.read_table(run["folder"] / "release.dat")


def cycle_charges(t, current, edges, period):
    """Net charge into VCTRL of each cycle, from a quarter period before its reference edge.

    current is the holding source's, which runs into vctrl, so charge the pump adds reads negative.
    """
    t, current = measure._pair(t, current)
    edges = measure._vector(edges, "reference edges")
    if len(edges) == 0:
        raise measure.MeasureError("no reference edge to read a charge at")
    charges = []
    for edge in edges:
        start, stop = edge - period / 4, edge + 3 * period / 4
        if start < t[0] or stop > t[-1]:
            raise measure.MeasureError(f"the cycle at {edge * 1e9:.3f} ns leaves the record")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
        charges.append(-np.trapezoid(values, times))
    return np.array(charges)


def release_recovery(times, charges, release, band, settled_span=RELEASE_SETTLED):
    """Settled in-phase charge and the time after release from which every cycle stays within band of it.

    The settled value is the mean over the last settled_span of the record. Over that span the
    charges must stay within band of their mean and drift by less than half the band, or the
    record has not settled.
    """
    times, charges = measure._pair(times, charges)
    if not band > 0:
        raise measure.MeasureError(f"the band must be positive: {band!r}")
    if len(times) < 2 or times[0] < release:
        raise measure.MeasureError("the cycles must come after the release")
    tail = times >= times[-1] - settled_span
    if np.count_nonzero(tail) < 5 or np.all(tail):
        raise measure.MeasureError("the record is too short to hold a settled span after the release")
    settled = float(np.mean(charges[tail]))
    slope = float(np.polyfit(times[tail], charges[tail], 1)[0])
    spread = float(np.ptp(charges[tail]))
    drift = slope * float(np.ptp(times[tail]))
    if abs(drift) > band / 2 or np.any(np.abs(charges[tail] - settled) > band):
        raise measure.MeasureError(f"the in-phase charge has not settled: it drifts {drift * 1e15:.4f} fC and "
                                   f"spreads {spread * 1e15:.4f} fC over the last {settled_span * 1e9:.0f} ns")
    outside = np.nonzero(np.abs(charges - settled) > band)[0]
    recovered = 0 if len(outside) == 0 else int(outside[-1]) + 1
    return {"settled": settled, "slope": slope, "spread": spread, "index": recovered,
            "recovery": float(times[recovered] - release)}


def release_table(times, charges, release, settled, index):
    """Charge error a cycle against time since release, up to one cycle past the recovery."""
    end = min(index + 2, len(times))
    return {"time_ns": [round(float(t - release) * 1e9, 3) for t in times[:end]],
            "charge_error_fc": [round(float(q - settled) * 1e15, 4) for q in charges[:end]]}


def release_point(parameters, fref):
    """The code dll_ctrl's search picks and its lock point, from the model's line of the parameters so far.

    The loop bench's table holds the search's trial codes at vmid alone, which the line can't
    follow, so there the code it fitted stands, the one with the most points and a lock point
    in the window.
    """
    params = model.parameters.from_dict(parameters, release=False)
    line = model.Line(params)
    points = dict(model.lock_points(params, fref, line))
    try:
        code = model.choose_code(params, fref, line)
    except ValueError:
        measured = np.sum(~np.isnan(params.line_delay), axis=1)
        code = max(points, key=lambda candidate: (measured[candidate], candidate), default=None)
    if code not in points:
        raise BenchError(f"no searched code with a lock point in the window at {fref / 1e6:g} MHz")
    return code, points[code], params


def release_figures(run, parameters, prefix=""):
    """The release run at the model's lock point, printed as read, and its table for the parameter file."""
    period = run["period"]
    code, vctrl, params = release_point(parameters, run["fref"])
    current = 0.5 * (np.interp(vctrl, params.pump_vctrl, params.pump_up)
                     + np.interp(vctrl, params.pump_vctrl, params.pump_dn))
    band = RELEASE_BAND * current
    print(f"{prefix}release_code = {code}")
    print(f"{prefix}release_vctrl_v = {vctrl:.4f}")
    print(f"{prefix}release_band_fc = {band * 1e15:.4f}")

    data = release_run(run, vctrl)
    _, release, _, _ = release_timing(period)
    edges = release_edges(period)
    charges = cycle_charges(data["time"], data["i(vcharge)"], edges, period)
    print(f"# in-phase charge a cycle after the release from the VDD preset, code {code}, {vctrl:.4f} V")
    for edge, charge in zip(edges, charges):
        print(f"# {(edge - release) * 1e9:8.2f} ns  {charge * 1e15:8.4f} fC  {charge / current * 1e12:8.2f} ps")
    found = release_recovery(edges, charges, release, band)
    worst = charges[np.argmax(np.abs(charges - found["settled"]))] - found["settled"]
    print(f"{prefix}release_settled_fc = {found['settled'] * 1e15:.4f}")
    print(f"{prefix}release_settled_ps = {found['settled'] / current * 1e12:.3f}")
    print(f"{prefix}release_settled_slope_fc_per_100ns = {found['slope'] * 1e15 * 100e-9:.5f}")
    print(f"{prefix}release_settled_spread_fc = {found['spread'] * 1e15:.5f}")
    print(f"{prefix}release_worst_error_ps = {worst / current * 1e12:.2f}")
    print(f"{prefix}release_recovery_ns = {found['recovery'] * 1e9:.1f}")
    table = release_table(edges, charges, release, found["settled"], found["index"])
    source = f"benches/characterise.py release run, schematic, corner {run.get('name')}, {run['fref'] / 1e6:g} MHz"
    return {**table, "recovery_ns": round(found["recovery"] * 1e9, 2), "vctrl_v": round(float(vctrl), 5),
            "settled_fc": round(found["settled"] * 1e15, 5), "source": source}


# parameter file

def line_table(vctrl_points, results):
    """Rows of delay_ns, codes 0 to 7, null where not measured."""
    rows = []
    for code in range(CODES):
        row = []
        for v in vctrl_points:
            delay = results.get((code, round(v, 5)))
            row.append(None if delay is None or not math.isfinite(delay) else round(delay * 1e9, 5))
        rows.append(row)
    for code in (0, CODES - 1):
        if any(value is None for value in rows[code]):
            raise BenchError(f"code {code} is missing a line point")
    return rows


def line_volts(vdd, window):
    """The line's VCTRL points: the fixed fractions, with vmid and vlow as the window sets them."""
    volts = {round(f * vdd, 5) for f in LINE_FRACTIONS if f not in (deck.VMID_FRACTION, deck.VLOW_FRACTION)}
    volts |= {round(window["vmid_v"], 5), round(window["vlow_v"], 5)}
    return sorted(volts)


def line_points(run, points, stem="line_points"):
    """Line delay in s of every (code, VCTRL) point from one transient of the loop bench's line deck.

    Returns a dict keyed by (code, VCTRL rounded to 10 uV), NaN for a point whose launch edge
    did not reach tap 32, and keeps the run's waveforms in run["line_run"] for the bias lag.
    """
    period = run["period"]
    steps = [dataclasses.replace(step, period=2 * period) if step.vctrl < SLOW_CLOCK_BELOW * run["vdd"] else step
             for step in visiting_order(points, period)]
    launches, changes, _ = timeline(steps)
    delays, data = line_run(run, steps, stem)
    results = {}
    for step, measured in zip(steps, delays):
        results[(step.code, step.vctrl)] = measured[-1]
    run["line_run"] = {"data": data, "launches": launches, "changes": changes, "steps": steps}
    return results


def line_phases(run):
    """Tap-0 delay after its reference edge of the last counted launch of every line point."""
    line = run["line_run"]
    edges0 = launch_edges(deck.rising_edges(line["data"], run["vdd"])[0], line["launches"], run["period"])
    phases = {}
    for (start, index, _), edge in zip(line["launches"], edges0):
        if index is not None:
            step = line["steps"][index]
            phases[(step.code, step.vctrl)] = edge - start
    return phases


def block_figures(run, prefix="", release=True):
    """Pump, window comparators, loop capacitor, PFD overlap and presets at the corner, printed as read.

    release=False leaves out the release run, for a model that never starts from the VDD preset.
    """
    vdd = run["vdd"]
    table = pump_window_run(run)
    window = window_levels(table, vdd)
    pump = pump_currents(table, vdd)
    for name, value in window.items():
        print(f"{prefix}window_{name} = {value:.4f}")
    for v, up, dn in zip(*pump):
        print(f"{prefix}pump_up_ua_{round(v * 1000)}mv = {up * 1e6:.3f}")
        print(f"{prefix}pump_dn_ua_{round(v * 1000)}mv = {dn * 1e6:.3f}")

    print(f"{prefix}loop_capacitance_pf = {deck.loop_capacitance(run) * 1e12:.4f}")
    # the pump charges the whole node, so the model takes the whole node
    capacitance = deck.vctrl_capacitance(run)
    print(f"{prefix}vctrl_capacitance_pf = {capacitance * 1e12:.4f}")
    overlap = reset_overlap(pfd_run(run), vdd)
    print(f"{prefix}reset_overlap_ns = {overlap * 1e9:.4f}")
    presets = preset_taus(preset_run(run), vdd)
    for name, tau in presets.items():
        print(f"{prefix}preset_tau_{name}_ns = {tau * 1e9:.3f}")
    # the release run needs the model's lock point, so parameter_file runs it once the line is known
    blocks = {"window": window, "pump": pump, "capacitance": capacitance, "overlap": overlap, "presets": presets}
    if release:
        blocks["release"] = functools.partial(release_figures, run, prefix=prefix)
    return blocks


def parameter_file(corner, vdd, line, blocks, lag, share, source=""):
    """The parameter file's contents from the line table, the block figures, the bias lag and the
    tap-0 share, with the release run at the lock point of the model's line where the blocks have one."""
    pump_volts, pump_up, pump_dn = blocks["pump"]
    parameters = {
        "corner": corner,
        "vdd_v": vdd,
        "source": source,
        "line": line,
        "pump": {"vctrl_v": [round(float(v), 5) for v in pump_volts],
                 "up_ua": [round(float(i) * 1e6, 4) for i in pump_up],
                 "dn_ua": [round(float(i) * 1e6, 4) for i in pump_dn]},
        "vctrl_capacitance_pf": round(blocks["capacitance"] * 1e12, 5),
        "reset_overlap_ns": round(blocks["overlap"] * 1e9, 5),
        "window": {name: round(value, 5) for name, value in blocks["window"].items()},
        "preset_tau_ns": round(max(blocks["presets"].values()) * 1e9, 4),
        "bias_lag_ns": round(lag * 1e9, 4),
        "tap0_share": round(share, 4),
    }
    if "release" in blocks:
        parameters["release"] = blocks["release"](parameters)
    return parameters


def write_parameters(run, parameters, command):
    """The parameter file in the run folder, with the command that made it, and the model's reading of it."""
    parameters["source"] = f"{command}, schematic, corner {run['name']}, run folder {run['folder']}"
    path = run["folder"] / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    return model.load_parameters(path, release="release" in parameters), path


def characterise(run, corner):
    """Every block figure the model needs at this corner, as the parameter file holds them."""
    vdd = run["vdd"]
    blocks = block_figures(run)
    window = blocks["window"]

    volts = line_volts(vdd, window)
    # Codes 1 to 6 at vmid only, where the search reads three of them. Their vlow and the
    # rest of their curves come from codes 0 and 7, which left 0.1 to 0.6 % at vlow in the
    # full characterisation, and the line run costs a third less.
    shared = (round(window["vmid_v"], 5),)
    points = [(code, v) for code in (0, CODES - 1) for v in volts]
    points += [(code, v) for code in range(1, CODES - 1) for v in shared]
    results = line_points(run, points)
    lost = [point for point, delay in results.items() if not math.isfinite(delay)]
    for (code, v), delay in sorted(results.items()):
        if math.isfinite(delay):
            print(f"line_c{code}_{round(v * 1000)}mv_ns = {delay * 1e9:.4f}")
    if lost:
        print("# lost launch edges at " + ", ".join(f"code {c} {v:.3f} V" for c, v in lost))
    rows = line_table(volts, results)
    residual = worst_separable_residual(np.array([[np.nan if x is None else x for x in row] for row in rows]))
    print(f"separable_residual_pct = {residual * 100:.3f}")

    phases = line_phases(run)
    shares = []
    for code in (0, CODES - 1):
        measured = [(delay, phases[point]) for point, delay in results.items()
                    if point[0] == code and math.isfinite(delay) and point in phases]
        shares.append(tap0_share([d for d, _ in measured], [p for _, p in measured]))
    share = float(np.mean(shares))
    print(f"tap0_share = {share:.4f}")
    lag = rest_lag(run, 4, (0.3 * vdd, window["vmid_v"], 0.7 * vdd))
    print(f"bias_lag_ns = {lag * 1e9:.3f}")

    source = f"benches/characterise.py characterise(), schematic, corner {corner}, run folder {run['folder']}"
    return parameter_file(corner, vdd, {"vctrl_v": volts, "delay_ns": rows}, blocks, lag, share, source)


def main(argv):
    parser = argparse.ArgumentParser(description="block characterisation at the corner signoff sets up")
    parser.add_argument("--out", default=None,
                        help="parameter file; {corner} is replaced by the corner's name (default: in the run folder)")
    parser.add_argument("--tuning-check", nargs="+", metavar="POST_LOG",
                        help="only check the separable form on the tuning bench's figures, no simulation")
    parser.add_argument("--bias-check", action="store_true",
                        help="only run the line at code 4 across a VCTRL step from 0.6 to 0.42 VDD")
    args = parser.parse_args(argv[1:])
    if args.tuning_check:
        for log in args.tuning_check:
            fitted, everywhere, columns = tuning_check(log)
            print(f"# {log}: w fitted at {columns[0]:.2f} and {columns[1]:.2f} VDD")
            print(f"separable_residual_pct = {fitted * 100:.3f}")
            print(f"separable_residual_all_pct = {everywhere * 100:.3f}")
        return 0
    run = deck.corner()
    deck.write_spiceinit(run["folder"])
    if args.bias_check:
        lag, _, _ = bias_check(run, 4, 0.6 * run["vdd"], 0.42 * run["vdd"])
        print(f"line_lag_ns = {lag * 1e9:.3f}")
        print(f"cpu_bias_check_s = {run['cpu']['bias_check']:.1f}")
        return 0
    out = deck.ROOT / args.out.format(corner=run["name"]) if args.out else run["folder"] / "model_parameters.json"

    parameters = characterise(run, run["name"])
    command = "python3 benches/characterise.py" + (f" --out {args.out}" if args.out else "")
    parameters["source"] = f"{command}, schematic, corner {run['name']}, run folder {run['folder']}"

    deck.print_cpu(run)
    out.write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"# parameters written to {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError, subprocess.TimeoutExpired) as failure:
        print(f"characterisation failed: {failure}", file=sys.stderr)
        sys.exit(1)
