#!/usr/bin/env python3
"""Closed-loop bench of birch-taps in two runs, run by signoff as a command bench.

usage: python3 benches/loop.py loop
"""
from concurrent.futures import ThreadPoolExecutor
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import characterise  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from deck import (EDGE, PRECONDITION_CYCLES, REF_START, TRACED_TAPS, BenchError, adc_drivers,  # noqa: E402
                  bandwidth_mhz, choose_code, code_sources, corner, deck_head, dll_netlist, fitted_delay, fitted_gain,
                  fitted_vctrl, inphase_pump_netlist, line_fit, mismatch_header, ngspice, print_cpu, probes,
                  pump_currents, reference_source, rising_edges, pump_enable, static_inputs, taps, tran,
                  write_spiceinit, VLOW_FRACTION, VMID_FRACTION)

# Trap with a T/200 step for the open-loop line runs. On the whole DLL T/100 and T/50 saved only
# 8 to 11 % of the CPU time, because the step control then rejects steps and each point needs
# more Newton iterations, and T/50 moved the line by 2 to 4 ps.
LOOP_STEPS_PER_CYCLE = 200
# The pump's charge a cycle comes from the edges of the PFD's pulses, so every closed-loop run
# holds a step limit. With 20 ps steps the PFD and pump alone were off by up to 150 aC a cycle
# (8 ps of phase error) and not even monotonic in the phase error. On the landed pump the
# settling run at 10 ps gave the static error of a 7 ps run within 0.15 ps and its time
# constant within 0.9 % at tt, slow and fast. The transistor runs' time constant moved by 3.2 %
# at fast at 10 ps, against 0.7 % at 7 ps, both from a 3.5 ps run, so they keep 7 ps.
SETTLING_MAX_STEP = 10e-12
TRANSISTOR_MAX_STEP = 7e-12

# The line's launches out of rest settle in time rather than in cycles. After three periods
# with pump_en low the transistor runs' common start error at tt was -4.1, -9.3 and -16.6 ps
# at 200, 250 and 320 MHz, and at slow and 320 MHz run b began 0.9 ps outside T/128. So the
# transistor runs rest at least 12 ns with pump_en low, which is four periods above 250 MHz.
TRANSISTOR_REST = 12e-9
MIN_SETTLING_CYCLES = 40
MAX_SETTLING_CYCLES = 240
POWER_CYCLES = 8
AVERAGED_CYCLES = 20

# The settling run starts with tap 32 early by twice the lock tolerance, in periods, so that it
# must still reach lock. The earlier start of T/16 cost 27 more cycles at slow.
SETTLING_START = -1 / 64

# The static error is read only once the averaged cycles move by less than this a cycle. A run
# that ends above it is run again, longer, at most SETTLING_RERUNS times.
SETTLED_SLOPE = 0.02e-12
SETTLING_RERUNS = 2
SETTLING_GROWTH = 1.6

# The settling run, started T/64 from lock, still settles slower than the model's pole (fitted tau
# 9.56 against 8.34 cycles at fast with the full-reference vbuf tails, 8.29 with an ideal vbuf),
# so the first run is planned a tenth longer than the pole asks. Planned on the pole alone it
# would end near 0.02 ps a cycle, and its rerun from rest at 1.6 times the length costs more than
# the whole first run. A quarter longer left 0.0023 to 0.0036 ps a cycle at the three corners.
SETTLING_MARGIN = 1.1

# in periods
LOCK_TOLERANCE = 1 / 128

# The step is read from two transistor runs started from the same lock at these errors, in
# periods. The difference of their errors is the answer to a step of T/512 alone: the static
# error, the launches out of rest and the pump's own settling are common to both and cancel, so
# the time constant is fitted on a decay towards zero, not towards a static error fitted freely
# from a run too short to settle. Both start with tap 32 early and inside the lock tolerance of
# T/128, with room for the launches out of rest, which at slow move the first error by 15 ps,
# and for the whole DLL's static error, which at slow lies 3 ps from the settling run's.
STEP_STARTS = (-1 / 1024, -3 / 1024)

# Both step runs compare this many cycles. Their difference decays towards zero, so its time
# constant is fitted without a static error, and the model's is fitted over the same cycles.
STEP_CYCLES = 10

# The runs go on for this many cycles after the model's difference is first at or below 80 %
# of the step, where the fit starts, and up to MAX_STEP_CYCLES. The transistors got there a
# cycle after the model at slow (cycle 7 against 6 at 250 MHz, 9 against 8 at 320 MHz, where
# ten cycles left them one sample), so this leaves them four.
FIT_CYCLES = 5
MAX_STEP_CYCLES = 40

# Its own static error must agree with the settling run's within a quarter of the static error
# limit, or the bench says so.
AGREEMENT = 5e-12

# Internal nodes of the pump that hold charge. The transistor run starts them where the
# settling run left them, so that it starts in lock with the replica and the off-side buffer
# already settled to switching, which takes them of order 100 ns from the DC point.
PUMP_STATE = ("vbp", "vz", "vrep", "vbuf", "vff", "sp", "sn", "rp", "rn", "a2d", "a2t", "b2t", "b2c",
              "b2d", "b2o", "a1d", "a1t", "b1t", "b1c", "b1d", "b1o", "a1o", "vpf", "vpc", "vnc", "vsen", "pbias")

# The behavioural line alone must give the fitted delay within this.
FIT_CHECK = 1e-12

# behavioural line
LINE_CELLS = 8
PHASE_CELLS = 4
DRIVER_OHMS = 100


# settling run

def transistor_preconditioning(period):
    """Periods with pump_en low before the transistor runs' first counted cycle."""
    return max(PRECONDITION_CYCLES, math.ceil(TRANSISTOR_REST / period - 1e-6))


def closed_loop_tran(period, stop, max_step):
    step = period / LOOP_STEPS_PER_CYCLE
    return f"tran {step:.4e} {stop:.4e} 0 {min(step, max_step):.4e}"


def loop_cycles(beta, start_error):
    """Cycles for a decay by beta a cycle from start_error to leave half the settled slope in a
    straight line through the last AVERAGED_CYCLES errors, as the bench reads it."""
    if not 0 < beta < 1:
        raise BenchError(f"a loop beta of {beta:.3g} can't settle")
    # the line through A r^(k+n), n < AVERAGED_CYCLES, has A r^k times the slope of the one through r^n
    n = np.arange(AVERAGED_CYCLES)
    unit = abs(np.polyfit(n, (1 - beta) ** n, 1)[0])
    settle = math.ceil(math.log(0.5 * SETTLED_SLOPE / (abs(start_error) * unit)) / math.log(1 - beta))
    return min(max(settle + AVERAGED_CYCLES, MIN_SETTLING_CYCLES), MAX_SETTLING_CYCLES)


def behavioural_line(run, fit):
    """Ramp delay cells for the reference path and the line, and tap drivers with real edge times.

    A cell's ramp starts as its input passes mid-supply and crosses mid-supply one cell delay
    later, and its rate follows VCTRL while it runs. Taps 8 to 32 come every two line cells.
    """
    vdd = run["vdd"]
    half = vdd / 2
    period = run["period"]
    coefficients = fit["coefficients"]
    rate = " + ".join(f"({c:.8e})*pow(vc, {len(coefficients) - 1 - power})"
                      for power, c in enumerate(coefficients))
    scale, offset = fit.get("trim", (1.0, 0.0))
    phase_cell = (fit["phase"] - EDGE / 2) / PHASE_CELLS
    line_cell = period / LINE_CELLS

    # A tap's 20 to 80 % edge spans 1.386 widths of its tanh on a ramp rising at half/cell.
    def width(cell):
        return fit["rise"] * half / (1.386 * cell)

    lines = [f"""
.param vsupply={vdd} vhalf={half} phase_cell={phase_cell:.6e} vc_low={0.1 * vdd:.4f} vc_high={0.95 * vdd:.4f}
.func smooth(s) {{s*s*(3-2*s)}}
.func logic(x) {{smooth(min(max((x-vhalf/2)/vhalf, 0), 1))}}
.func low(x) {{smooth(min(max((x-vhalf/10)/(0.4*vhalf), 0), 1))}}
.func line_cell(vc) {{(1/({rate}) - ({offset:.6e}))/({LINE_CELLS}*{scale:.8f})}}

* Switching inside the line turns over a quarter to three quarters of the supply, so that no
* edge is shorter than three time steps. Steeper edges moved only at step boundaries and
* stalled an earlier behavioural loop with a false 14 ps static error.
* The ramp discharges only once its input is below a quarter of the supply, so that charge
* and discharge never overlap. With the two overlapping the line ran 0.37 % long.
.subckt ramp_cell in out ramp vctrl
bcharge 0 ramp i = 100f*vhalf/line_cell(min(max(v(vctrl), vc_low), vc_high))
+ *(logic(v(in))*tanh((vsupply-v(ramp))/0.05) - (1-low(v(in)))*tanh(v(ramp)/0.05))
cramp ramp 0 100f
bout out 0 v = vhalf*(1+tanh((v(ramp)-vhalf)/0.06))
.ends ramp_cell

.subckt fixed_cell in out ramp
bcharge 0 ramp i = 100f*vhalf/phase_cell
+ *(logic(v(in))*tanh((vsupply-v(ramp))/0.05) - (1-low(v(in)))*tanh(v(ramp)/0.05))
cramp ramp 0 100f
bout out 0 v = vhalf*(1+tanh((v(ramp)-vhalf)/0.06))
.ends fixed_cell

* tap driver, with the real tap buffers' edge time
.subckt tap_driver ramp tap width=0.05
bout drive 0 v = vhalf*(1+tanh((v(ramp)-vhalf)/width))
rout drive tap {DRIVER_OHMS}
.ends tap_driver

* reference path to tap 0
brefn refn 0 v = vsupply - v(ref_in)
xphase1 refn p1 pr1 fixed_cell
xphase2 p1 p2 pr2 fixed_cell
xphase3 p2 p3 pr3 fixed_cell
xphase4 p3 l0 r0 fixed_cell
"""]
    lines.append("* line")
    for index in range(1, LINE_CELLS + 1):
        lines.append(f"xline{index} l{index - 1} l{index} r{index} vctrl ramp_cell")
    lines.append("\n* taps")
    for tap in TRACED_TAPS:
        cell = phase_cell if tap == 0 else line_cell
        lines.append(f"xdrive{tap} r{tap // 4} ph{tap} tap_driver width={width(cell):.5f}")
    return "\n".join(lines) + "\n"


def line_trim(fitted, behavioural):
    """(scale, offset) of behavioural = scale * fitted + offset through the two checked points."""
    fitted = measure._vector(fitted, "fitted delays")
    behavioural = measure._vector(behavioural, "behavioural delays")
    if len(fitted) != 2 or len(behavioural) != 2:
        raise BenchError("a line trim needs the two checked points")
    if abs(fitted[0] - fitted[1]) < 1e-12:
        return float(np.mean(behavioural / fitted)), 0.0
    scale = float((behavioural[0] - behavioural[1]) / (fitted[0] - fitted[1]))
    if not 0.9 < scale < 1.1:
        raise BenchError(f"the behavioural line is {scale:.3f} times its fit, too far to trim")
    return scale, float(behavioural[0] - scale * fitted[0])


def behavioural_check(run, fit, volts, stem="behavioural"):
    """Line delay of the behavioural line alone at each VCTRL, for comparison with the fit."""
    period = run["period"]
    counted = REF_START + PRECONDITION_CYCLES * period
    body = [reference_source(run["vdd"], period), f"vcontrol vctrl 0 {volts[0]:.5f}",
            behavioural_line(run, fit), "cload0 ph0 0 60f", "cload32 ph32 0 60f",
            ".options method=trap", ".control", "set noprogress", f"save {probes()}",
            "set wr_singlescale", "set wr_vecnames"]
    for index, v in enumerate(volts):
        body += [f"alter vcontrol dc = {v:.5f}", tran(period, LOOP_STEPS_PER_CYCLE, counted + 2 * period),
                 f"wrdata {stem}_{index}.dat {probes()}", "destroy all"]
    body += ["quit", ".endc", ".end"]
    deck = run["folder"] / f"{stem}.sp"
    deck.write_text("* birch-taps behavioural line alone\n" + "\n".join(body) + "\n")
    ngspice(deck, run)

    delays = []
    for index in range(len(volts)):
        data = measure.read_table(run["folder"] / f"{stem}_{index}.dat")
        _, lines = measure.line_delays(rising_edges(data, run["vdd"]), period, start=counted)
        delays.append(float(lines[0]))
    return delays


def settling_netlist(run, fit):
    """Behavioural line with the transistor PFD, pump, loop capacitor, window comparators and bias input."""
    return deck_head(run, []) + behavioural_line(run, fit) + adc_drivers((0, 32)) + f"""

* loads on taps 0 and 32 as in the DLL, with the mux and sampler inputs
xmux0 mux0 ph0 vdd 0 sg13g2_buf_1
xsclk sclk ph0 vdd 0 sg13g2_buf_1
xmux32 mux32 ph32 vdd 0 sg13g2_buf_1
xsamp32 samp32 ph32 vdd 0 sg13g2_buf_1
cw_ph0 ph0 0 30f
cw_ph32 ph32 0 30f
cw_sclk sclk 0 40f

* loop
xpfd ph32 ph0 pump_en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb preset0 preset1 vmid vlow vctrl ipump vdd 0 cp
xloopcap vctrl vdd 0 loopcap
xvwin vctrl under over vmid vlow vdd 0 vwin
vpreset0 preset0 0 0
vpreset1 preset1 0 0
cw_vctrl vctrl 0 30f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_vmid vmid 0 10f
cw_vlow vlow 0 10f
cw_under under 0 15f
cw_over over 0 15f

* The bias generator's input is the line's load on VCTRL, and it sets the pump's reference.
* Its outputs carry the starve gates of the matrix, about 0.95 pF on vcn and 2.6 pF on vcp.
xbias vctrl vcn vcp ipump vdd 0 bias
cstarve_n vcn 0 0.95p
cstarve_p vcp vdd 2.6p

.nodeset v(xpfd.rstb)=0 v(xpfd.kill)=0 v(xpfd.arm)=0 v(xpfd.armn)={run['vdd']}
"""


def settling_run(run, fit, cycles):
    """pump_en rises half a period before the first counted ph0 edge, which arms the PFD."""
    vdd = run["vdd"]
    period = run["period"]
    counted = REF_START + PRECONDITION_CYCLES * period
    arm = counted + fit["phase"] - period / 2
    stop = counted + cycles * period + fit["phase"] + period / 8
    vectors = f"{probes()} v(up) v(dn) v(vctrl)"
    kept = " ".join(f"v(xcp.{node})" for node in PUMP_STATE)
    body = [settling_netlist(run, fit), pump_enable(vdd, arm),
            f".ic v(vctrl)={fit['v_start']:.5f}",
            ".control", "set noprogress", f"save {vectors} {kept}",
            closed_loop_tran(period, stop, SETTLING_MAX_STEP),
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata settling.dat {vectors}", "let last = length(time) - 1"]
    for node in PUMP_STATE:
        body += [f"let state = v(xcp.{node})", "let value = state[last]", f"echo pump_state {node} $&value"]
    body += ["quit", ".endc", ".end"]
    deck = run["folder"] / "settling.sp"
    deck.write_text("* birch-taps settling run, behavioural line with the PFD, pump and loop capacitor on transistors\n"
                    + "\n".join(body) + "\n")
    text = ngspice(deck, run)
    return measure.read_table(run["folder"] / "settling.dat"), counted, pump_state(text)


def pump_state(log):
    """Node voltages of PUMP_STATE that the settling run printed at its end."""
    state = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "pump_state" and words[1] in PUMP_STATE:
            try:
                state[words[1]] = float(words[2])
            except ValueError as error:
                raise BenchError(f"pump state line garbled: {line!r}") from error
    missing = [node for node in PUMP_STATE if node not in state]
    if missing:
        raise BenchError("the settling run printed no end state for pump nodes " + ", ".join(missing))
    return state


STATE_STEP = 5e-3


def pump_state_slopes(run, v_lock, step=STATE_STEP):
    """How each node of PUMP_STATE moves with VCTRL, from two operating points of the idle pump.

    A transistor run whose VCTRL starts off the settling run's lock starts these nodes off
    their end state by the same share, so that the replica and buffer start where they
    would sit at that VCTRL and not a step away from it.
    """
    vdd = run["vdd"]
    body = [f".include {run['header']}", f".include {run['netlist']}",
            f"vdd vdd 0 {vdd}", f"vhold vctrl 0 {v_lock - step:.5f}",
            "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
            "vpreset0 preset0 0 0", "vpreset1 preset1 0 0",
            f"vmid vmid 0 {VMID_FRACTION * vdd}", f"vlow vlow 0 {VLOW_FRACTION * vdd}",
            "xbias vctrl vcn vcp ipump vdd 0 bias",
            "xcp up upb dn dnb preset0 preset1 vmid vlow vctrl ipump vdd 0 cp", ".control"]
    for name, level in (("low", v_lock - step), ("high", v_lock + step)):
        body += [f"alter vhold dc = {level:.5f}", "op"]
        body += [f"echo state_{name} {node} $&v(xcp.{node})" for node in PUMP_STATE]
    body += ["quit", ".endc", ".end"]
    deck = run["folder"] / "pump_slopes.sp"
    deck.write_text("* birch-taps pump state against VCTRL, idle pump\n" + "\n".join(body) + "\n")
    text = ngspice(deck, run)
    return state_slopes(text, 2 * step)


def state_slopes(log, span):
    """dV(node)/dVCTRL of every PUMP_STATE node from the state_low and state_high lines of log."""
    levels = {"state_low": {}, "state_high": {}}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in levels and words[1] in PUMP_STATE:
            try:
                levels[words[0]][words[1]] = float(words[2])
            except ValueError as error:
                raise BenchError(f"pump state line garbled: {line!r}") from error
    missing = [node for node in PUMP_STATE if node not in levels["state_low"] or node not in levels["state_high"]]
    if missing:
        raise BenchError("no operating point for pump nodes " + ", ".join(missing))
    return {node: (levels["state_high"][node] - levels["state_low"][node]) / span for node in PUMP_STATE}


def settling_figures(data, counted, vdd, period):
    t = data["time"]
    errors = measure.loop_errors(rising_edges(data, vdd), period, start=counted)
    e_s = measure.static_error(errors, AVERAGED_CYCLES)
    tau = measure.settling_tau(errors, e_s)
    beta = 1 - math.exp(-1 / tau)
    t_from = t[-1] - period / 8 - AVERAGED_CYCLES * period
    return {
        "errors": errors,
        "first_pulse_dn": measure.first_pulse(t, data["v(up)"], data["v(dn)"], vdd / 2) == "dn",
        "static_error": e_s,
        "locked_cycles": measure.locked_cycles(errors, LOCK_TOLERANCE * period),
        "tau": tau,
        "beta": beta,
        "v_lock": float(np.mean(data["v(vctrl)"][t >= t_from])),
    }


# transistor run

def transistor_run(run, code, v_start, phase, cycles, state, stem="transistor"):
    """The whole DLL from VCTRL near lock and the pump in the settling run's end state, pump_en
    armed as in the settling run."""
    vdd = run["vdd"]
    period = run["period"]
    counted = REF_START + transistor_preconditioning(period) * period
    arm = counted + phase - period / 2
    stop = counted + cycles * period + phase + 0.3 * period
    vectors = f"{probes()} v(xdll.up) v(xdll.dn) v(vctrl) i(vdd)"
    body = [dll_netlist(run), static_inputs(vdd, code, arm),
            f".ic v(vctrl)={v_start:.5f}",
            ".ic " + " ".join(f"v(xdll.xcp.{node})={volts:.5f}" for node, volts in state.items()),
            ".control", "set noprogress", f"save {vectors}",
            closed_loop_tran(period, stop, TRANSISTOR_MAX_STEP),
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {stem}.dat {vectors}", "quit", ".endc", ".end"]
    deck = run["folder"] / f"{stem}.sp"
    deck.write_text("* birch-taps transistor run, the whole DLL started in lock\n" + "\n".join(body) + "\n")
    ngspice(deck, run)
    return measure.read_table(run["folder"] / f"{stem}.dat"), counted


# pump alone at the lock point

# the mismatch seeds of the pump bench's six samples
SEEDS = tuple(range(1, 7))

# The charge is read over these reference cycles, counted from the start of the run, as the
# pump bench reads it.
CHARGE_CYCLES = (3, 5)


def inphase_run(run, v_hold, seed=None):
    """Net charge a cycle into VCTRL held at v_hold, PFD inputs in phase, nominal or one seed."""
    period = run["period"]
    header = run["header"]
    stem = "inphase_nominal"
    if seed is not None:
        stem = f"inphase_seed{seed}"
        header = run["folder"] / f"header_seed{seed}.spice"
        header.write_text(mismatch_header(run["header"].read_text(), seed))
    stop = CHARGE_CYCLES[1] * period + period / 8
    body = [inphase_pump_netlist(run, header, v_hold), ".control", "set noprogress", "save i(vcharge)",
            closed_loop_tran(period, stop, SETTLING_MAX_STEP), "set wr_singlescale", "set wr_vecnames",
            f"wrdata {stem}.dat i(vcharge)", "quit", ".endc", ".end"]
    deck = run["folder"] / f"{stem}.sp"
    deck.write_text(f"* birch-taps pump with its PFD inputs in phase at {v_hold:.4f} V\n" + "\n".join(body) + "\n")
    ngspice(deck, run)
    data = measure.read_table(run["folder"] / f"{stem}.dat")
    start, stop = (cycle * period for cycle in CHARGE_CYCLES)
    return charge_per_cycle(data["time"], data["i(vcharge)"], start, stop, period)


def charge_per_cycle(t, current, start, stop, period):
    """Net charge into VCTRL a cycle over [start, stop], from the current of the source that holds it.

    That current runs from the source into VCTRL, so charge that the pump adds reads negative.
    """
    t, current = measure._pair(t, current)
    cycles = (stop - start) / period
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise BenchError(f"a charge window of {cycles:.3f} periods is not a whole number of cycles")
    if start < t[0] or stop > t[-1]:
        raise BenchError("the charge window leaves the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    return float(-np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / round(cycles))


def seed_static_errors(e_static, nominal, seeds, i_cp):
    """The static error each seed would settle at: e_s - (Q_seed - Q_nominal) / Icp.

    The loop settles where the net charge a cycle is zero, and a charge Q with tap 32 on time
    takes an error of -Q/Icp to cancel.
    """
    seeds = measure._vector(seeds, "seed charges")
    if len(seeds) == 0:
        raise BenchError("no seed charges")
    if not (math.isfinite(e_static) and math.isfinite(nominal)) or not i_cp > 0:
        raise BenchError(f"no seed estimate from a static error of {e_static}, Q {nominal} and Icp {i_cp}")
    return e_static - (seeds - nominal) / i_cp


def count_problems(lines, errors, cycles, period, tolerance):
    """Why the transistor run's launch edges do not show the right count, if they don't.

    lines holds t32[n] - t0[n] of every traced launch edge and errors e[n] = t32[n] - t0[n+1].
    Every launch must reach tap 32 one period after its tap-0 edge, and the PFD must see it
    against the next tap-0 edge, both within the tolerance, for exactly cycles launches.
    """
    lines = measure._vector(lines, "lines")
    errors = measure._vector(errors, "errors")
    problems = []
    if len(errors) != cycles or len(lines) < cycles:
        problems.append(f"{len(errors)} cycles compared and {len(lines)} launches traced, not {cycles}")
    off = np.abs(lines[:cycles] - period)
    if len(off) and np.max(off) > tolerance:
        worst = int(np.argmax(off))
        problems.append(f"launch {worst} reached tap 32 {(lines[worst] - period) * 1e12:+.1f} ps from one period")
    if len(errors) and np.max(np.abs(errors)) > tolerance:
        worst = int(np.argmax(np.abs(errors)))
        problems.append(f"cycle {worst} has a loop error of {errors[worst] * 1e12:+.1f} ps")
    return problems


def correction_problems(errors, vctrl, e_static, readable=3e-12):
    """Why the transistor run's correction has the wrong sign, if it has.

    vctrl holds VCTRL before the first comparison and after each one, so one more value than
    errors. A late tap 32 (error above the static error) means a long line, and VCTRL must
    rise. The error of the last three cycles must also have moved from the first towards the
    static error.
    """
    errors = measure._vector(errors, "errors")
    vctrl = measure._vector(vctrl, "vctrl")
    if len(errors) < 4 or len(vctrl) != len(errors) + 1:
        return [f"{len(errors)} errors and {len(vctrl)} VCTRL samples can't show a correction"]
    start = errors[0] - e_static
    if abs(start) < readable:
        return [f"the run starts {start * 1e12:+.1f} ps from the static error, too close to read a sign"]

    problems = []
    moved = vctrl[-1] - vctrl[0]
    if np.sign(moved) != np.sign(start):
        side = "late" if start > 0 else "early"
        problems.append(f"tap 32 started {side} by {abs(start) * 1e12:.1f} ps and VCTRL moved {moved * 1e3:+.2f} mV")
    end = np.mean(errors[-3:])
    if np.sign(end - errors[0]) != -np.sign(start):
        problems.append(f"the error went from {errors[0] * 1e12:+.1f} to {end * 1e12:+.1f} ps, "
                        f"not towards the static error of {e_static * 1e12:+.1f} ps")
    return problems


def step_offsets(e_static, period):
    """Line offsets of the two transistor runs from the settling run's lock, in seconds.

    The arm flop releases the PFD after a ph0 edge and expects ph32 next. With tap 32 late,
    the first ph32 it sees belongs to the launch before and pairs with the next ph0, which
    reads as nearly a period of dn, so each run starts with tap 32 early, at STEP_STARTS
    whatever the static error.
    """
    return tuple(start * period - float(e_static) for start in STEP_STARTS)


def step_difference(errors_a, errors_b):
    """e_a[n] - e_b[n] of two step runs over the same cycles."""
    errors_a = measure._vector(errors_a, "errors of the first step run")
    errors_b = measure._vector(errors_b, "errors of the second step run")
    if len(errors_a) != len(errors_b):
        raise BenchError(f"the step runs compared {len(errors_a)} and {len(errors_b)} cycles")
    return errors_a - errors_b


def common_error(errors_a, errors_b, offsets):
    """The part of two step runs that their offsets don't explain: the static error and the start."""
    difference = step_difference(errors_a, errors_b)
    offset_a, offset_b = offsets
    if offset_a == offset_b:
        raise BenchError("the step runs have the same offset")
    return measure._vector(errors_a, "errors") - offset_a / (offset_a - offset_b) * difference


def step_cycles(model_errors):
    """Cycles the transistor runs compare: STEP_CYCLES, or enough for FIT_CYCLES of the model's
    difference at or below 80 % of its largest value, at most MAX_STEP_CYCLES."""
    distance = np.abs(measure._vector(model_errors, "the model's difference"))
    if len(distance) == 0 or distance.max() == 0:
        raise BenchError("the model's difference shows no step")
    peak = int(np.argmax(distance))
    below = np.nonzero((np.arange(len(distance)) >= peak) & (distance <= 0.8 * distance[peak]))[0]
    if len(below) == 0 or below[0] + FIT_CYCLES > MAX_STEP_CYCLES:
        raise BenchError(f"the model's step does not fall to 80 % within {MAX_STEP_CYCLES - FIT_CYCLES} cycles")
    return max(STEP_CYCLES, int(below[0]) + FIT_CYCLES)


def model_beta(params, code, v_lock, fref):
    """1 - |slowest pole| of the model's loop at the lock point.

    The bias lag makes the loop settle faster than the open-loop beta says (0.058 against 0.049
    at slow), and this is what the settling run's length is planned on.
    """
    A, _, _ = model.state_space(params, code, v_lock, fref)
    slowest = float(np.max(np.abs(np.linalg.eigvals(A))))
    if not 0 < slowest < 1:
        raise BenchError(f"the model's loop at code {code} does not settle (pole {slowest:.3f})")
    return 1 - slowest


def step_left(errors, e_static):
    """Share of the step still left at the last error: |e[-1] - e_s| over the largest |e[n] - e_s|."""
    errors = measure._vector(errors, "errors")
    if len(errors) < 2:
        raise BenchError(f"{len(errors)} errors can't show a step")
    distance = np.abs(errors - float(e_static))
    if distance.max() == 0:
        raise BenchError("every error equals the static error")
    return float(distance[-1] / distance.max())


MODEL_CYCLES = 300


def model_step(params, code, offset, fref):
    """The model's answer to one step run: the line offset from its own lock point, the
    transistor runs' cycles with pump_en low, then the loop. Its first comparison lines up
    with e[0] of the transistor run. Returns its errors.
    """
    line = model.Line(params)
    v_lock = line.lock_vctrl(code, 1.0 / fref, 0.05 * params.vdd, params.vdd)
    if v_lock is None:
        raise BenchError(f"the model's line of code {code} is never one period")
    loop = model.Loop(params, fref, vctrl=v_lock + offset / line.gain(code, v_lock))
    loop.run_cycles(transistor_preconditioning(1.0 / fref), code, 0, False)
    return np.array(loop.run_cycles(MODEL_CYCLES + 1, code, 0, True)[1:])


def model_difference(params, code, fref):
    """The model's difference of the two step runs, and its time constant towards zero.

    The model's own static error is a fraction of a picosecond, so its runs start from its
    lock at the transistor runs' start errors, and tap 32 starts early in both, as it must.
    """
    offsets = [start / fref for start in STEP_STARTS]
    errors_a = model_step(params, code, offsets[0], fref)
    errors_b = model_step(params, code, offsets[1], fref)
    difference = step_difference(errors_a, errors_b)
    return difference, measure.settling_tau(difference, 0.0)


def step_tau(difference, cycles):
    """Time constant towards zero of the first cycles of a step difference, as the transistor runs give it."""
    difference = measure._vector(difference, "step difference")
    if not 3 <= cycles <= len(difference):
        raise BenchError(f"a step of {len(difference)} cycles can't be fitted over {cycles}")
    return measure.settling_tau(difference[:cycles], 0.0)


def transistor_figures(data, counted, vdd, period):
    t = data["time"]
    rises = rising_edges(data, vdd)
    _, edges = measure.traced_edges(rises, period / 2, start=counted)
    lines = edges[:, -1] - edges[:, 0]
    errors = measure.loop_errors(rises, period, start=counted)
    t0 = rises[0][rises[0] >= counted]
    if len(t0) < len(errors) + 1:
        raise BenchError(f"{len(t0)} tap-0 edges for {len(errors)} cycles")
    samples = t0[:len(errors) + 1] + period / 4
    if samples[-1] > t[-1]:
        raise BenchError("the run ends before VCTRL settles after its last comparison")
    vctrl = np.interp(samples, t, data["v(vctrl)"])

    t_stop = t0[len(errors)]
    t_from = t_stop - POWER_CYCLES * period
    widths = {}
    for name in ("up", "dn"):
        pulses = measure.pulse_widths(t, data[f"v(xdll.{name})"], vdd / 2)
        widths[name] = [width for start, width in pulses if t_from <= start < t_stop]
        if not widths[name]:
            raise BenchError(f"no {name} pulses in the last {POWER_CYCLES} cycles")
    return {
        "lines": lines,
        "errors": errors,
        "vctrl": vctrl,
        "power": measure.mean_power(t, data["i(vdd)"], vdd, t_from, t_stop),
        "up": float(np.mean(widths["up"])),
        "dn": float(np.mean(widths["dn"])),
        "v_lock": float(np.mean(data["v(vctrl)"][(t >= t_from) & (t <= t_stop)])),
    }


def line_table(lines):
    """The line runs made, as the parameter file's line table; a line too long for its run is left out."""
    points = {(code, v): delay for (code, v), ((delay, _, _), _) in lines.items() if math.isfinite(delay)}
    volts = sorted({v for _, v in points})
    return {"vctrl_v": volts,
            "delay_ns": [[round(points[(code, v)] * 1e9, 6) if (code, v) in points else None for v in volts]
                         for code in range(8)]}


def loop_share(run, code):
    """Tap-0 share from the code's line runs: tap-0 phase against line delay."""
    period = run["period"]
    points = [(delay, phase) for (c, _), ((delay, phase, _), _) in run["lines"].items()
              if c == code and math.isfinite(delay)]
    if len(points) < 2:
        raise BenchError(f"code {code} has {len(points)} line runs, a tap-0 share needs two")
    # phases are read modulo the period: unwrap them about the first
    first = points[0][1]
    phases = [first + ((phase - first + period / 2) % period) - period / 2 for _, phase in points]
    return characterise.tap0_share([delay for delay, _ in points], phases)


def loop_parameters(run, code, centre):
    """The model's parameters from the line runs that the search and the fit made, and the blocks.

    The line table holds only those codes and points. That is all the model needs to follow the
    chosen code, and the full line characterisation would double the bench's CPU time.
    """
    # the transistor runs start in lock, so the model needs no release from the VDD preset
    print("# block benches at the corner for the model")
    blocks = characterise.block_figures(run, prefix="model_", release=False)
    lag = characterise.rest_lag(run, code, centre)
    share = loop_share(run, code)
    print(f"bias_lag_ns = {lag * 1e9:.3f}")
    print(f"tap0_share = {share:.4f}")
    parameters = characterise.parameter_file(run["name"], run["vdd"], line_table(run["lines"]), blocks, lag, share)
    return characterise.write_parameters(run, parameters, "python3 benches/loop.py loop")


def loop_bench(run):
    vdd = run["vdd"]
    fref, period = run["fref"], run["period"]

    # open loop on transistors
    print(f"# open-loop line runs, transistors, reference {fref / 1e6:g} MHz")
    code = choose_code(run)
    fit = line_fit(run, code)
    fit["v_start"] = fitted_vctrl(fit["coefficients"], period * (1 + SETTLING_START), 0.1 * vdd, 0.95 * vdd)
    gain = fitted_gain(fit["coefficients"], fit["v_start"])
    for power, coefficient in enumerate(fit["coefficients"]):
        print(f"fit_rate_v{len(fit['coefficients']) - 1 - power} = {coefficient:.6e}")
    print(f"code = {code}")
    print(f"vctrl_start_v = {fit['v_start']:.4f}")
    print(f"line_gain_ns_per_v = {gain * 1e9:.4f}")
    print(f"tap0_phase_ns = {fit['phase'] * 1e9:.4f}")
    print(f"tap_rise_ps = {fit['rise'] * 1e12:.2f}")
    checked = [fit["v_start"], fit["volts"][-1]]
    behavioural = behavioural_check(run, fit, checked)
    fitted = [fitted_delay(fit["coefficients"], v) for v in checked]
    misfit = max(abs(delay - target) for delay, target in zip(behavioural, fitted))
    if misfit > FIT_CHECK:
        # The ramp cells run a little long where the taps' edges are slow, as at slow (0.03 %
        # with 157 ps edges), so the line is trimmed once to the fit at both points and checked again.
        fit["trim"] = line_trim(fitted, behavioural)
        behavioural = behavioural_check(run, fit, checked, "behavioural_trimmed")
        misfit = max(abs(delay - target) for delay, target in zip(behavioural, fitted))
    scale, offset = fit.get("trim", (1.0, 0.0))
    print(f"fit_trim_scale = {scale:.6f}")
    print(f"fit_trim_offset_ps = {offset * 1e12:.3f}")
    print(f"fit_check_ps = {misfit * 1e12:.3f}")
    if misfit > FIT_CHECK:
        raise BenchError(f"the behavioural line is {misfit * 1e12:.2f} ps off its fit")

    params, _ = loop_parameters(run, code, fit["volts"][-1])
    capacitance = params.capacitance
    model_lock = model.Line(params).lock_vctrl(code, period, 0.05 * vdd, vdd)
    if model_lock is None:
        raise BenchError(f"the model's line of code {code} is never one period")
    beta_model = model_beta(params, code, model_lock, fref)
    i_up, i_dn = pump_currents(run, fit["v_start"], "pump_start")
    beta_open = 0.5 * (i_up + i_dn) * abs(gain) / capacitance
    print(f"vctrl_capacitance_pf = {capacitance * 1e12:.4f}")
    print(f"pump_start_ua = {0.5 * (i_up + i_dn) * 1e6:.3f}")
    print(f"beta_open = {beta_open:.4f}")
    print(f"bandwidth_open_mhz = {bandwidth_mhz(beta_open, fref):.3f}")
    print(f"beta_model = {beta_model:.4f}")

    # settling run
    print("# settling run: behavioural line; PFD, pump, loop capacitor, vwin and bias input on transistors")
    settling_cycles = min(math.ceil(SETTLING_MARGIN * loop_cycles(beta_model, SETTLING_START * period)),
                          MAX_SETTLING_CYCLES)
    for attempt in range(SETTLING_RERUNS + 1):
        data, counted, state = settling_run(run, fit, settling_cycles)
        settling = settling_figures(data, counted, vdd, period)
        slope = measure.error_slope(settling["errors"], AVERAGED_CYCLES)
        print(f"# settling run of {settling_cycles} cycles: end slope {slope * 1e12:+.4f} ps a cycle", flush=True)
        if abs(slope) <= SETTLED_SLOPE or settling_cycles >= MAX_SETTLING_CYCLES:
            break
        settling_cycles = min(math.ceil(settling_cycles * SETTLING_GROWTH), MAX_SETTLING_CYCLES)
    errors = settling["errors"]
    print(f"first_pulse_dn = {int(settling['first_pulse_dn'])}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"cycles = {len(errors)}")
    print(f"locked_cycles = {settling['locked_cycles']}")
    print(f"static_error_ps = {settling['static_error'] * 1e12:.3f}")
    print(f"static_error_slope_ps_per_cycle = {slope * 1e12:.4f}")
    print(f"vctrl_lock_v = {settling['v_lock']:.4f}")
    print(f"settling_tau_cycles = {settling['tau']:.3f}")
    print(f"beta_fit = {settling['beta']:.4f}")
    print(f"bandwidth_fit_mhz = {bandwidth_mhz(settling['beta'], fref):.3f}")
    np.savetxt(run["folder"] / "loop_errors.txt", errors * 1e12, fmt="%.3f",
               header="e[n] = t32[n] - t0[n+1] in ps, birch-taps settling run at corner " + run["name"])

    # transistor runs, with the pump alone at the settled lock beside them
    offsets = step_offsets(settling["static_error"], period)
    model_errors, model_tau_whole = model_difference(params, code, fref)
    cycles = step_cycles(model_errors)
    gain_lock = fitted_gain(fit["coefficients"], settling["v_lock"])
    starts = [settling["v_lock"] + offset / gain_lock for offset in offsets]
    slopes = pump_state_slopes(run, settling["v_lock"])
    states = [{node: volts + slopes[node] * (v_ic - settling["v_lock"]) for node, volts in state.items()}
              for v_ic in starts]

    def pump_alone():
        currents = pump_currents(run, settling["v_lock"], "pump_settled")
        charges = [inphase_run(run, settling["v_lock"], seed) for seed in (None,) + SEEDS]
        return currents, charges

    # the two transistor runs and the small pump runs go at once, one ngspice each
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(transistor_run, run, code, v_ic, fit["phase"], cycles, start_state, stem)
                for stem, v_ic, start_state in zip(("transistor_a", "transistor_b"), starts, states)]
        alone = pool.submit(pump_alone)
        records = [job.result() for job in jobs]
        (i_up, i_dn), charges = alone.result()

    print("# estimate from the settling run and the pump alone at its lock VCTRL, PFD inputs in phase, "
          f"nominal and mismatch seeds {SEEDS[0]} to {SEEDS[-1]}", flush=True)
    i_cp = 0.5 * (i_up + i_dn)
    nominal, seeds = charges[0], np.array(charges[1:])
    estimates = seed_static_errors(settling["static_error"], nominal, seeds, i_cp)
    print(f"inphase_icp_ua = {i_cp * 1e6:.3f}")
    print(f"inphase_nominal_fc = {nominal * 1e15:.4f}")
    for seed, charge, estimate in zip(SEEDS, seeds, estimates):
        print(f"inphase_seed{seed}_fc = {charge * 1e15:.4f}")
        print(f"static_error_seed{seed}_est_ps = {estimate * 1e12:.3f}")
    print(f"static_error_seed_est_min_ps = {estimates.min() * 1e12:.3f}")
    print(f"static_error_seed_est_max_ps = {estimates.max() * 1e12:.3f}")
    print(f"static_error_seed_est_spread_ps = {np.ptp(estimates) * 1e12:.3f}")

    print(f"# transistor runs: the whole DLL, twice, started in lock {offsets[0] * 1e12:+.1f} and "
          f"{offsets[1] * 1e12:+.1f} ps from the settling run's lock, {cycles} cycles", flush=True)
    runs = [transistor_figures(data, counted, vdd, period) for data, counted in records]
    difference = step_difference(runs[0]["errors"], runs[1]["errors"])
    np.savetxt(run["folder"] / "transistor_errors.txt",
               np.column_stack([runs[0]["errors"], runs[1]["errors"], difference]) * 1e12, fmt="%.3f",
               header="e_a[n], e_b[n] and e_a[n] - e_b[n], e[n] = t32[n] - t0[n+1] in ps, birch-taps transistor "
                      "runs at corner " + run["name"])
    tr_tau = step_tau(difference, cycles)
    left = step_left(difference, 0.0)
    transistor = runs[0]
    errors = transistor["errors"]
    common = common_error(runs[0]["errors"], runs[1]["errors"], offsets)
    tr_static = float(np.mean(common[-3:]))
    i_up, i_dn = pump_currents(run, transistor["v_lock"], "pump_lock")
    count = []
    for name, each in zip("ab", runs):
        count += [f"run {name}: {problem}" for problem in
                  count_problems(each["lines"], each["errors"], cycles, period, LOCK_TOLERANCE * period)]
    correction = correction_problems(difference, runs[0]["vctrl"] - runs[1]["vctrl"], 0.0)
    agrees = abs(tr_static - settling["static_error"]) <= AGREEMENT
    for name, v_ic, offset, each in zip("ab", starts, offsets, runs):
        print(f"tr_{name}_vctrl_start_v = {v_ic:.4f}")
        print(f"tr_{name}_offset_ps = {offset * 1e12:.2f}")
        print(f"tr_{name}_start_error_ps = {each['errors'][0] * 1e12:.2f}")
        print(f"tr_{name}_end_error_ps = {each['errors'][-1] * 1e12:.2f}")
    print(f"tr_cycles = {len(errors)}")
    print(f"tr_locked_cycles = {min(measure.locked_cycles(each['errors'], LOCK_TOLERANCE * period) for each in runs)}")
    print(f"tr_count_ok = {int(not count)}")
    both = np.concatenate([each["errors"] for each in runs])
    print(f"tr_worst_error_ps = {both[np.argmax(np.abs(both))] * 1e12:.2f}")
    print(f"tr_step_ps = {difference[0] * 1e12:.3f}")
    print(f"tr_common_start_ps = {common[0] * 1e12:.3f}")
    print(f"tr_static_error_ps = {tr_static * 1e12:.3f}")
    print(f"tr_common_end_slope_ps_per_cycle = {np.polyfit(np.arange(5.0), common[-5:], 1)[0] * 1e12:.4f}")
    print(f"tr_static_error_agrees = {int(agrees)}")
    print(f"tr_vctrl_moved_mv = {(transistor['vctrl'][-1] - transistor['vctrl'][0]) * 1e3:.3f}")
    print(f"tr_correction_ok = {int(not correction)}")
    print(f"tr_step_left_pct = {100 * left:.1f}")
    print(f"tr_tau_cycles = {tr_tau:.3f}")
    print(f"power_mw = {transistor['power'] * 1e3:.4f}")
    print(f"tr_vctrl_lock_v = {transistor['v_lock']:.4f}")
    # in lock both outputs pulse every cycle, and the shorter one lasts the reset overlap
    print(f"up_pulse_ns = {transistor['up'] * 1e9:.4f}")
    print(f"dn_pulse_ns = {transistor['dn'] * 1e9:.4f}")
    print(f"reset_overlap_ns = {min(transistor['up'], transistor['dn']) * 1e9:.4f}")
    print(f"pump_up_ua = {i_up * 1e6:.3f}")
    print(f"pump_dn_ua = {i_dn * 1e6:.3f}")
    print(f"pump_mismatch_pct = {100 * (i_up - i_dn) / (0.5 * (i_up + i_dn)):.3f}")

    # model against transistors
    print(f"# model: the same two steps on the phase-domain model with this corner's block figures, "
          f"fitted over the same {cycles} cycles")
    model_tau = step_tau(model_errors, cycles)
    print(f"model_vctrl_lock_v = {model_lock:.4f}")
    print(f"model_step_ps = {model_errors[0] * 1e12:.3f}")
    print(f"model_tau_cycles = {model_tau:.3f}")
    print(f"model_tau_whole_cycles = {model_tau_whole:.3f}")
    print(f"model_error_pct = {measure.model_error_pct(model_tau, tr_tau):.2f}")
    np.savetxt(run["folder"] / "model_errors.txt", model_errors * 1e12, fmt="%.3f",
               header=f"e_a[n] - e_b[n] in ps, phase-domain model of the transistor runs' steps at corner {run['name']}")

    print_cpu(run)
    if not agrees:
        print(f"# the transistor runs' own static error of {tr_static * 1e12:.1f} ps is more than "
              f"{AGREEMENT * 1e12:.0f} ps from the settling run's", flush=True)
    problems = count + correction
    if abs(slope) > SETTLED_SLOPE:
        problems.append(f"the settling run's error still moves {slope * 1e12:+.3f} ps a cycle after {settling_cycles} cycles")
    if problems:
        raise BenchError("; ".join(problems))
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] != "loop":
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    run = corner()
    write_spiceinit(run["folder"])
    return loop_bench(run)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError, subprocess.TimeoutExpired) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
