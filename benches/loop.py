#!/usr/bin/env python3
"""Closed-loop bench of birch-taps in two runs, run by signoff as a command bench.

usage: python3 benches/loop.py loop|model|sweep
"""
import json
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
import model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF = 250e6
PERIOD = 1.0 / FREF
REF_START = 0.1e-9
EDGE = 80e-12

# Trap with a T/200 step in both closed-loop runs. On the whole DLL T/100 and T/50 saved only
# 8 to 11 % of the CPU time, because the step control then rejects steps and each point needs
# more Newton iterations, and T/50 moved the line by 2 to 4 ps. In the settling run T/100 moved
# the static error by 7 ps.
LOOP_STEPS_PER_CYCLE = 200
LINE_STEPS_PER_CYCLE = 50
PRECONDITION_CYCLES = 3
MIN_SETTLING_CYCLES = 40
MAX_SETTLING_CYCLES = 100
MIN_STEP_CYCLES = 12
MAX_STEP_CYCLES = 40
POWER_CYCLES = 8
SETTLED_FRACTION = 0.01
AVERAGED_CYCLES = 20
START_ERROR = -PERIOD / 16
LOCK_TOLERANCE = PERIOD / 128
VMID_FRACTION = 0.50
VLOW_FRACTION = 0.33
TRACED_TAPS = (0, 8, 16, 24, 32)

# Open-loop runs stop this long after the first counted reference edge. Tap 0 comes 0.4 to 0.8
# periods after its reference edge, so a search run tells a line of about 1.1 T from a longer
# one, and a fit run measures lines up to about 1.6 T.
SEARCH_SPAN = 2.0 * PERIOD
FIT_SPAN = 2.5 * PERIOD
NGSPICE_TIMEOUT_S = 3600
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The transistor run starts this far from the settling run's lock, with tap 32 early. This is
# the phase step whose settling the model is held to, and with a static error within its
# limit it stays inside the lock tolerance, so the run still starts in lock and every cycle
# must count one period.
TRANSISTOR_OFFSET = PERIOD / 256

# The step run goes on until the model's slowest mode has left a tenth of the step, and this
# many cycles more, so that its own static error is fitted from its tail.
STEP_MARGIN_CYCLES = 2

# Its own static error must agree with the settling run's within a quarter of the static error
# limit, or the bench says so.
AGREEMENT = 5e-12

# The behavioural line alone must give the fitted delay within this.
FIT_CHECK = 1e-12

# behavioural line
LINE_CELLS = 8
PHASE_CELLS = 4
DRIVER_OHMS = 100


class BenchError(RuntimeError):
    pass


# run environment

def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: missing " + ", ".join(missing))
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "cpu": {},
    }


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.exists():
        raise BenchError(f"kit .spiceinit not found at {kit}")
    text = kit.read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + text)


def ngspice(deck, run):
    """Run one deck in batch mode; any error or a missing output fails the bench."""
    log = deck.with_suffix(".log")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run["folder"], stdout=out,
                                stderr=subprocess.STDOUT, env=env, timeout=NGSPICE_TIMEOUT_S)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}): " + "; ".join(bad[:3]))
    cpu = (cpu_after.ru_utime - cpu_before.ru_utime) + (cpu_after.ru_stime - cpu_before.ru_stime)
    run["cpu"][deck.stem] = cpu
    print(f"# {deck.name}: {time.monotonic() - started:.0f} s wall, {cpu:.0f} s CPU", flush=True)
    return text


# decks

def taps(first, last):
    return " ".join(f"ph{t}" for t in range(first, last))


def probes():
    return " ".join(f"v(ph{t})" for t in TRACED_TAPS)


def reference_source(vdd):
    """The reference, 80 ps edges behind 200 ohm, resting high until REF_START."""
    return (f"vref refsrc 0 pulse({vdd} 0 {REF_START:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})\n"
            "rref refsrc ref_in 200")


def deck_head(run, tops):
    """Models, cells, supplies and the reference.

    The reference rests high, so the taps rest low, and every rising tap edge is a launch edge.
    """
    vdd = run["vdd"]
    includes = [run["header"], run["netlist"], STDCELLS] + [ROOT / "top" / f"{top}.spice" for top in tops]
    return "\n".join(f".include {path}" for path in includes) + f"""
.options method=trap klu

vdd vdd 0 {vdd}
vdd_adc vdd_adc 0 {vdd}

* reference
{reference_source(vdd)}
"""


def adc_drivers(tap_numbers):
    return "\n* ADC sampling-switch drivers on their own supply\n" + "\n".join(
        f"xadc{t} adc{t} ph{t} vdd_adc 0 sg13g2_inv_4\ncadc{t} adc{t} 0 100f" for t in tap_numbers)


def dll_netlist(run):
    return deck_head(run, ["matrix", "phasegen", "dll"]) + adc_drivers(range(33)) + f"""

xdll ref_in rst_n pump_en preset0 preset1 c0 c1 c2 p0 p1 p2 p3 p4 p5 phgen_en
+ {taps(0, 17)}
+ {taps(17, 33)}
+ phout q0 q1 q2 q3 q4 q5 q6 q7 under over clk_div ref_ok vctrl vdd 0 dll

* The operating point does not converge from gmin or source stepping with the PFD's reset
* loop undecided, so the solver is told where it sits while pump_en is low.
.nodeset v(xdll.xpfd.rstb)=0 v(xdll.xpfd.kill)=0 v(xdll.xpfd.arm)=0 v(xdll.xpfd.armn)={run['vdd']}
"""


def line_netlist(run):
    """Reference path, bias and matrix, each tap loaded as in the DLL, for open-loop line delays.

    The divider's clock pin is the input stage of a kit buf_1 with its second stage as 2.5 fF,
    and the mux, sampler and PFD inputs on every tap are one such stage three times as wide.
    Whole buf_1 cells cost a third more CPU time and moved the line by 0.3 ps in 3.77 ns, and
    the merged stage gave the matrix bench the same lines to 0.01 ps.
    """
    loads = "\n".join(f"xinputs{t} ph{t} vdd 0 bufinputs" for t in range(33))
    return deck_head(run, ["matrix"]) + adc_drivers(range(33)) + f"""

.subckt bufinput a vdd vss
xn y a vss vss sg13_lv_nmos w=0.55u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
cy y vss 2.5f
.ends bufinput

.subckt bufinputs a vdd vss
xn y a vss vss sg13_lv_nmos w=1.65u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2.52u l=0.13u
cy y vss 7.5f
.ends bufinputs

* A looser truncation error saves 18 % of the run and moved a 3.93 ns line (fast, code 7) by 0.7 ps.
.options trtol=15

xrefbuf ref_in clk clk_ref vdd 0 refbuf
xdivpin clk_ref vdd 0 bufinput
cw_clk clk 0 20f
cw_clk_ref clk_ref 0 10f
xbias vctrl vcn vcp vdd 0 bias
xmatrix clk vcn vcp c0 c1 c2
+ {taps(0, 17)}
+ {taps(17, 33)} vdd 0 matrix

* tap inputs
{loads}
"""


def code_sources(vdd, code):
    return [f"vc{bit} c{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(3)]


def pump_enable(vdd, arm):
    return f"vpump pump_src 0 pwl(0 0 {arm:.4e} 0 {arm + EDGE:.4e} {vdd})\nrpump pump_src pump_en 1k"


def static_inputs(vdd, code, arm):
    lines = code_sources(vdd, code)
    lines += ["vpreset0 preset0 0 0", "vpreset1 preset1 0 0", f"vrst rst_n 0 {vdd}",
              f"vphgen phgen_en 0 {vdd}"] + [f"vp{bit} p{bit} 0 0" for bit in range(6)]
    lines.append(pump_enable(vdd, arm))
    return "\n".join(lines)


def tran(steps_per_cycle, stop):
    step = PERIOD / steps_per_cycle
    return f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"


def rising_edges(data, vdd):
    return [measure.crossings(data["time"], data[f"v(ph{t})"], vdd / 2, "rise") for t in TRACED_TAPS]


def rise_time(t, v, vdd):
    """Mean 20 to 80 % time of the rising edges of v."""
    low = measure.crossings(t, v, 0.2 * vdd, "rise")
    high = measure.crossings(t, v, 0.8 * vdd, "rise")
    times = [high[high > start][0] - start for start in low if np.any(high > start)]
    if not times:
        raise measure.MeasureError("no complete rising edge")
    return float(np.mean(times))


# open loop

def line_point(run, code, vctrl, span=SEARCH_SPAN):
    """Line delay, tap-0 phase after the reference fall and tap-0 rise time, with VCTRL forced.

    A point runs once, and again only if a longer run is asked for one that read as too long.
    """
    cache = run.setdefault("lines", {})
    key = (code, round(vctrl, 4))
    if key not in cache or (math.isinf(cache[key][0][0]) and cache[key][1] < span):
        cache[key] = line_run(run, code, vctrl, span, f"line_c{code}_{len(cache)}"), span
    return cache[key][0]


def line_run(run, code, vctrl, span, stem):
    vdd = run["vdd"]
    counted = REF_START + PRECONDITION_CYCLES * PERIOD
    body = [line_netlist(run), *code_sources(vdd, code), f"vforce vctrl 0 {vctrl:.5f}",
            ".control", "set noprogress", f"save {probes()}",
            tran(LINE_STEPS_PER_CYCLE, counted + span),
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {stem}.dat {probes()}", "quit", ".endc", ".end"]
    deck = run["folder"] / f"{stem}.sp"
    deck.write_text(f"* birch-taps open-loop line, code {code}, vctrl {vctrl:.4f} V\n" + "\n".join(body) + "\n")
    ngspice(deck, run)

    data = measure.read_table(run["folder"] / f"{stem}.dat")
    t = data["time"]
    rise = rise_time(t, data["v(ph0)"], vdd)
    name = f"line_c{code}_{round(vctrl * 1000)}mv"
    try:
        starts, delays = measure.line_delays(rising_edges(data, vdd), PERIOD, start=counted)
    except measure.MeasureError:
        t0 = measure.crossings(t, data["v(ph0)"], vdd / 2, "rise")
        print(f"# {name}: no counted launch edge reached tap 32 in the run, so the line is longer than it shows",
              flush=True)
        return math.inf, (t0[-1] - REF_START) % PERIOD, rise
    print(f"{name}_ns = {delays[0] * 1e9:.4f}", flush=True)
    return delays[0], (starts[0] - REF_START) % PERIOD, rise


def choose_code(run):
    """The search's rule: bit by bit, the largest code still shorter than T at vmid; one up if still short at vlow."""
    vdd = run["vdd"]
    code = 0
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        if line_point(run, trial, VMID_FRACTION * vdd)[0] < PERIOD:
            code = trial
    if line_point(run, code, VLOW_FRACTION * vdd, FIT_SPAN)[0] < PERIOD and code < 7:
        code += 1
    return code


def fit_rate(volts, delays):
    """Coefficients of 1/D as a polynomial in VCTRL through the given points, highest power first.

    Two points give a line and three a parabola, which passes through every point.
    """
    volts = np.asarray(volts, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if len(volts) not in (2, 3) or len(delays) != len(volts):
        raise BenchError(f"a line fit needs two or three points, got {len(volts)} and {len(delays)}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(delays)) and np.all(delays > 0)):
        raise BenchError("a line fit point is missing or not a positive delay")
    if len(np.unique(np.round(volts, 4))) != len(volts):
        raise BenchError("two line fit points share one VCTRL")
    coefficients = np.polyfit(volts, 1 / delays, len(volts) - 1)
    order = np.argsort(volts)
    if np.any(np.diff(1 / delays[order]) <= 0):
        raise BenchError("line delay does not fall as VCTRL rises")
    return coefficients


def fitted_delay(coefficients, vctrl):
    return 1 / np.polyval(coefficients, vctrl)


def fitted_gain(coefficients, vctrl):
    """dD/dVCTRL of the fitted line, negative since the line shortens as VCTRL rises."""
    return -np.polyval(np.polyder(coefficients), vctrl) * fitted_delay(coefficients, vctrl) ** 2


def fitted_vctrl(coefficients, delay, low, high):
    """VCTRL in [low, high] where the fitted line is delay long."""
    shifted = np.array(coefficients, dtype=float)
    shifted[-1] -= 1 / delay
    roots = [root.real for root in np.atleast_1d(np.roots(shifted))
             if abs(root.imag) < 1e-12 and low <= root.real <= high]
    if len(roots) != 1:
        raise BenchError(f"the fitted line reaches {delay * 1e9:.3f} ns {len(roots)} times "
                         f"between {low:.3f} and {high:.3f} V")
    return float(roots[0])


def line_fit(run, code):
    """The behavioural line for the chosen code: 1/D through vlow, vmid and the expected lock point.

    The lock point is first placed by a straight line in 1/D through vlow and vmid.
    """
    vdd = run["vdd"]
    low, high = 0.1 * vdd, 0.95 * vdd
    volts = [VLOW_FRACTION * vdd, VMID_FRACTION * vdd]
    points = [line_point(run, code, v, FIT_SPAN) for v in volts]
    straight = fit_rate(volts, [delay for delay, _, _ in points])
    v_lock = fitted_vctrl(straight, PERIOD, low, high)
    volts.append(v_lock)
    points.append(line_point(run, code, v_lock))
    delays = [delay for delay, _, _ in points]
    coefficients = fit_rate(volts, delays)
    for v, delay in zip(volts, delays):
        print(f"fit_point_{round(v * 1000)}mv_ns = {delay * 1e9:.4f}")
    v_start = fitted_vctrl(coefficients, PERIOD + START_ERROR, low, high)
    return {
        "code": code,
        "coefficients": coefficients,
        "volts": volts,
        "delays": delays,
        "v_start": v_start,
        "phase": points[-1][1],
        "rise": points[-1][2],
    }


# settling run

def loop_cycles(beta):
    """Cycles for the start step to fall to 1 % before the averaged cycles begin."""
    if not 0 < beta < 1:
        raise BenchError(f"open-loop beta of {beta:.3g} can't settle")
    settle = math.ceil(math.log(SETTLED_FRACTION) / math.log(1 - beta))
    return min(max(settle + AVERAGED_CYCLES, MIN_SETTLING_CYCLES), MAX_SETTLING_CYCLES)


def behavioural_line(run, fit):
    """Ramp delay cells for the reference path and the line, and tap drivers with real edge times.

    A cell's ramp starts as its input passes mid-supply and crosses mid-supply one cell delay
    later, and its rate follows VCTRL while it runs. Taps 8 to 32 come every two line cells.
    """
    vdd = run["vdd"]
    half = vdd / 2
    coefficients = fit["coefficients"]
    rate = " + ".join(f"({c:.8e})*pow(vc, {len(coefficients) - 1 - power})"
                      for power, c in enumerate(coefficients))
    phase_cell = (fit["phase"] - EDGE / 2) / PHASE_CELLS
    line_cell = PERIOD / LINE_CELLS

    # A tap's 20 to 80 % edge spans 1.386 widths of its tanh on a ramp rising at half/cell.
    def width(cell):
        return fit["rise"] * half / (1.386 * cell)

    lines = [f"""
.param vsupply={vdd} vhalf={half} phase_cell={phase_cell:.6e} vc_low={0.1 * vdd:.4f} vc_high={0.95 * vdd:.4f}
.func smooth(s) {{s*s*(3-2*s)}}
.func logic(x) {{smooth(min(max((x-vhalf/2)/vhalf, 0), 1))}}
.func low(x) {{smooth(min(max((x-vhalf/10)/(0.4*vhalf), 0), 1))}}
.func line_cell(vc) {{1/({LINE_CELLS}*({rate}))}}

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


def behavioural_check(run, fit, volts):
    """Line delay of the behavioural line alone at each VCTRL, for comparison with the fit."""
    counted = REF_START + PRECONDITION_CYCLES * PERIOD
    body = [reference_source(run["vdd"]), f"vcontrol vctrl 0 {volts[0]:.5f}",
            behavioural_line(run, fit), "cload0 ph0 0 60f", "cload32 ph32 0 60f",
            ".options method=trap", ".control", "set noprogress", f"save {probes()}",
            "set wr_singlescale", "set wr_vecnames"]
    for index, v in enumerate(volts):
        body += [f"alter vcontrol dc = {v:.5f}", tran(LOOP_STEPS_PER_CYCLE, counted + 2 * PERIOD),
                 f"wrdata behavioural_{index}.dat {probes()}", "destroy all"]
    body += ["quit", ".endc", ".end"]
    deck = run["folder"] / "behavioural.sp"
    deck.write_text("* birch-taps behavioural line alone\n" + "\n".join(body) + "\n")
    ngspice(deck, run)

    delays = []
    for index in range(len(volts)):
        data = measure.read_table(run["folder"] / f"behavioural_{index}.dat")
        _, lines = measure.line_delays(rising_edges(data, run["vdd"]), PERIOD, start=counted)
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
xcp up upb dn dnb preset0 preset1 vmid vlow vctrl vdd 0 cp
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

* The bias generator's input is the line's load on VCTRL. Its outputs carry the starve gates
* of the matrix, about 0.3 pF on vcn and 0.8 pF on vcp.
xbias vctrl vcn vcp vdd 0 bias
cstarve_n vcn 0 0.3p
cstarve_p vcp vdd 0.8p

.nodeset v(xpfd.rstb)=0 v(xpfd.kill)=0 v(xpfd.arm)=0 v(xpfd.armn)={run['vdd']}
"""


def settling_run(run, fit, cycles):
    """pump_en rises half a period before the first counted ph0 edge, which arms the PFD."""
    vdd = run["vdd"]
    counted = REF_START + PRECONDITION_CYCLES * PERIOD
    arm = counted + fit["phase"] - PERIOD / 2
    stop = counted + cycles * PERIOD + fit["phase"] + PERIOD / 8
    vectors = f"{probes()} v(up) v(dn) v(vctrl)"
    body = [settling_netlist(run, fit), pump_enable(vdd, arm),
            f".ic v(vctrl)={fit['v_start']:.5f}",
            ".control", "set noprogress", f"save {vectors}",
            tran(LOOP_STEPS_PER_CYCLE, stop),
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata settling.dat {vectors}", "quit", ".endc", ".end"]
    deck = run["folder"] / "settling.sp"
    deck.write_text("* birch-taps settling run, behavioural line with the PFD, pump and loop capacitor on transistors\n"
                    + "\n".join(body) + "\n")
    ngspice(deck, run)
    return measure.read_table(run["folder"] / "settling.dat"), counted


def settling_figures(data, counted, vdd):
    t = data["time"]
    errors = measure.loop_errors(rising_edges(data, vdd), PERIOD, start=counted)
    e_s = measure.static_error(errors, AVERAGED_CYCLES)
    tau = measure.settling_tau(errors, e_s)
    beta = 1 - math.exp(-1 / tau)
    t_from = t[-1] - PERIOD / 8 - AVERAGED_CYCLES * PERIOD
    return {
        "errors": errors,
        "first_pulse_dn": measure.first_pulse(t, data["v(up)"], data["v(dn)"], vdd / 2) == "dn",
        "static_error": e_s,
        "locked_cycles": measure.locked_cycles(errors, LOCK_TOLERANCE),
        "tau": tau,
        "beta": beta,
        "v_lock": float(np.mean(data["v(vctrl)"][t >= t_from])),
    }


# transistor run

def transistor_run(run, code, v_start, phase, cycles):
    """The whole DLL from VCTRL near lock, pump_en armed as in the settling run."""
    vdd = run["vdd"]
    counted = REF_START + PRECONDITION_CYCLES * PERIOD
    arm = counted + phase - PERIOD / 2
    stop = counted + cycles * PERIOD + phase + 0.3 * PERIOD
    vectors = f"{probes()} v(xdll.up) v(xdll.dn) v(vctrl) i(vdd)"
    body = [dll_netlist(run), static_inputs(vdd, code, arm),
            f".ic v(vctrl)={v_start:.5f}",
            ".control", "set noprogress", f"save {vectors}",
            tran(LOOP_STEPS_PER_CYCLE, stop),
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata transistor.dat {vectors}", "quit", ".endc", ".end"]
    deck = run["folder"] / "transistor.sp"
    deck.write_text("* birch-taps transistor run, the whole DLL started in lock\n" + "\n".join(body) + "\n")
    ngspice(deck, run)
    return measure.read_table(run["folder"] / "transistor.dat"), counted


def count_problems(lines, errors, cycles, tolerance):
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
    off = np.abs(lines[:cycles] - PERIOD)
    if len(off) and np.max(off) > tolerance:
        worst = int(np.argmax(off))
        problems.append(f"launch {worst} reached tap 32 {(lines[worst] - PERIOD) * 1e12:+.1f} ps from one period")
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


def start_offset(e_static):
    """Line offset of the transistor run's start from the settling run's lock: tap 32 early.

    The arm flop releases the PFD after a ph0 edge and expects ph32 next. With tap 32 late,
    the first ph32 it sees belongs to the launch before and pairs with the next ph0, which
    reads as nearly a period of dn, so the step must shorten the line whatever the static
    error's sign.
    """
    return -TRANSISTOR_OFFSET


def step_cycles(params, code, v_lock):
    """Cycles for the model's slowest mode at the lock point to leave a tenth of the step, and a margin."""
    A, _, _ = model.state_space(params, code, v_lock, FREF)
    slowest = float(np.max(np.abs(np.linalg.eigvals(A))))
    if not 0 < slowest < 1:
        raise BenchError(f"the model's loop at code {code} does not settle (pole {slowest:.3f})")
    cycles = math.ceil(math.log(0.1) / math.log(slowest)) + STEP_MARGIN_CYCLES
    return min(max(cycles, MIN_STEP_CYCLES), MAX_STEP_CYCLES)


def transistor_step(errors):
    """Own static error and settling time constant of the transistor run's phase step.

    The decay is fitted from the cycle after the largest error against the last, so a loop
    that first runs away from its static error is fitted on its way back.
    """
    errors = measure._vector(errors, "errors")
    peak = int(np.argmax(np.abs(errors - errors[-1])))
    e_s, _, _ = measure.decay_fit(errors, skip=max(peak, 1))
    return e_s, measure.settling_tau(errors, e_s)


MODEL_CYCLES = 300


def model_step(params, code, offset):
    """The model's answer to the same step: the line offset from its own lock point, three
    cycles with pump_en low, then the loop. Its first comparison lines up with e[0] of the
    transistor run. Returns the errors, the static error of its last cycles and the time constant.
    """
    line = model.Line(params)
    v_lock = line.lock_vctrl(code, PERIOD, 0.05 * params.vdd, params.vdd)
    if v_lock is None:
        raise BenchError(f"the model's line of code {code} is never one period")
    loop = model.Loop(params, FREF, vctrl=v_lock + offset / line.gain(code, v_lock))
    loop.run_cycles(PRECONDITION_CYCLES, code, 0, False)
    errors = np.array(loop.run_cycles(MODEL_CYCLES + 1, code, 0, True)[1:])
    e_s = measure.static_error(errors, AVERAGED_CYCLES)
    return errors, e_s, measure.settling_tau(errors, e_s)


def transistor_figures(data, counted, vdd):
    t = data["time"]
    rises = rising_edges(data, vdd)
    _, edges = measure.traced_edges(rises, PERIOD / 2, start=counted)
    lines = edges[:, -1] - edges[:, 0]
    errors = measure.loop_errors(rises, PERIOD, start=counted)
    t0 = rises[0][rises[0] >= counted]
    if len(t0) < len(errors) + 1:
        raise BenchError(f"{len(t0)} tap-0 edges for {len(errors)} cycles")
    samples = t0[:len(errors) + 1] + PERIOD / 4
    if samples[-1] > t[-1]:
        raise BenchError("the run ends before VCTRL settles after its last comparison")
    vctrl = np.interp(samples, t, data["v(vctrl)"])

    t_stop = t0[len(errors)]
    t_from = t_stop - POWER_CYCLES * PERIOD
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


# pump and loop capacitor

def loop_capacitance(run):
    """Capacitance of the loop capacitor alone, from a 1 MHz AC run at the corner."""
    body = [f".include {run['header']}", f".include {run['netlist']}",
            f"vdd vdd 0 {run['vdd']}", f"vs vctrl 0 dc {0.5 * run['vdd']} ac 1",
            "xloopcap vctrl vdd 0 loopcap", ".control", "ac lin 1 1meg 1meg",
            "let farads = -imag(i(vs))/(2*pi*1e6)", "echo loop_capacitance = $&farads",
            "quit", ".endc", ".end"]
    deck = run["folder"] / "loopcap.sp"
    deck.write_text("* birch-taps loop capacitor\n" + "\n".join(body) + "\n")
    text = ngspice(deck, run)
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("loop_capacitance = ")]
    if len(values) != 1 or not values[0] > 0:
        raise BenchError("loop capacitance not printed")
    return values[0]


def pump_currents(run, v_lock, stem):
    """Up and down currents into VCTRL held at the given voltage."""
    vdd = run["vdd"]
    states = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    body = [f".include {run['header']}", f".include {run['netlist']}",
            f"vdd vdd 0 {vdd}", f"vhold vctrl 0 {v_lock:.5f}",
            "vup up 0 0", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 0",
            "vpreset0 preset0 0 0", "vpreset1 preset1 0 0",
            f"vmid vmid 0 {VMID_FRACTION * vdd}", f"vlow vlow 0 {VLOW_FRACTION * vdd}",
            "xcp up upb dn dnb preset0 preset1 vmid vlow vctrl vdd 0 cp", ".control"]
    for name, (up, upb, dn, dnb) in states.items():
        body += [f"alter vup dc = {up}", f"alter vupb dc = {upb}", f"alter vdn dc = {dn}",
                 f"alter vdnb dc = {dnb}", "op", f"echo pump_{name} = $&i(vhold)"]
    body += ["quit", ".endc", ".end"]
    deck = run["folder"] / f"{stem}.sp"
    deck.write_text(f"* birch-taps pump currents at {v_lock:.4f} V\n" + "\n".join(body) + "\n")
    text = ngspice(deck, run)
    currents = {}
    for line in text.splitlines():
        for name in states:
            if line.startswith(f"pump_{name} = "):
                currents[name] = float(line.split("=")[1])
    if set(currents) != set(states):
        raise BenchError("pump currents not printed")
    # ngspice counts a source's current from its + node through it: the pump's up current
    # flows into the holding source (positive), its down current out of it (negative)
    i_up, i_dn = currents["up"], -currents["dn"]
    if i_up <= 0 or i_dn <= 0:
        raise BenchError(f"pump currents have the wrong sign: up {i_up:.3e} A, dn {i_dn:.3e} A")
    return i_up, i_dn


def bandwidth_mhz(beta):
    return FREF * beta / (2 * math.pi) / 1e6


def write_parameters(run, parameters, mode):
    parameters["source"] = f"python3 benches/loop.py {mode}, schematic, corner {run['name']}, run folder {run['folder']}"
    path = run["folder"] / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    return model.load_parameters(path), path


def block_parameters(run, mode):
    """Every block bench of the characterisation at the corner, as the model's parameter file."""
    import characterise

    print("# block benches at the corner for the model")
    return write_parameters(run, characterise.characterise(run, run["name"]), mode)


def line_table(lines):
    """The line runs made, as the parameter file's line table; a line too long for its run is left out."""
    points = {(code, v): delay for (code, v), ((delay, _, _), _) in lines.items() if math.isfinite(delay)}
    volts = sorted({v for _, v in points})
    return {"vctrl_v": volts,
            "delay_ns": [[round(points[(code, v)] * 1e9, 6) if (code, v) in points else None for v in volts]
                         for code in range(8)]}


def loop_share(run, code, period=PERIOD):
    """Tap-0 share from the code's line runs: tap-0 phase against line delay."""
    points = [(delay, phase) for (c, _), ((delay, phase, _), _) in run["lines"].items()
              if c == code and math.isfinite(delay)]
    if len(points) < 2:
        raise BenchError(f"code {code} has {len(points)} line runs, a tap-0 share needs two")
    # phases are read modulo the period: unwrap them about the first
    first = points[0][1]
    phases = [first + ((phase - first + period / 2) % period) - period / 2 for _, phase in points]
    import characterise
    return characterise.tap0_share([delay for delay, _ in points], phases)


def loop_parameters(run, code, centre):
    """The model's parameters from the line runs that the search and the fit made, and the blocks.

    The line table holds only those codes and points. That is all the model needs to follow the
    chosen code, and the full line characterisation would double the bench's CPU time.
    """
    import characterise

    print("# block benches at the corner for the model")
    blocks = characterise.block_figures(run, prefix="model_")
    lag = characterise.rest_lag(run, code, centre)
    share = loop_share(run, code)
    print(f"bias_lag_ns = {lag * 1e9:.3f}")
    print(f"tap0_share = {share:.4f}")
    parameters = characterise.parameter_file(run["name"], run["vdd"], line_table(run["lines"]), blocks, lag, share)
    return write_parameters(run, parameters, "loop")


def print_cpu(run):
    print("# CPU time of every deck")
    for stem, seconds in run["cpu"].items():
        print(f"cpu_{stem}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(run['cpu'].values()):.1f}")


def loop_bench(run):
    vdd = run["vdd"]

    # open loop on transistors
    print("# open-loop line runs, transistors")
    code = choose_code(run)
    fit = line_fit(run, code)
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
    misfit = max(abs(delay - fitted_delay(fit["coefficients"], v)) for v, delay in zip(checked, behavioural))
    print(f"fit_check_ps = {misfit * 1e12:.3f}")
    if misfit > FIT_CHECK:
        raise BenchError(f"the behavioural line is {misfit * 1e12:.2f} ps off its fit")

    params, _ = loop_parameters(run, code, fit["volts"][-1])
    capacitance = params.capacitance
    i_up, i_dn = pump_currents(run, fit["v_start"], "pump_start")
    beta_open = 0.5 * (i_up + i_dn) * abs(gain) / capacitance
    print(f"loop_capacitance_pf = {capacitance * 1e12:.4f}")
    print(f"pump_start_ua = {0.5 * (i_up + i_dn) * 1e6:.3f}")
    print(f"beta_open = {beta_open:.4f}")
    print(f"bandwidth_open_mhz = {bandwidth_mhz(beta_open):.3f}")

    # settling run
    print("# settling run: behavioural line; PFD, pump, loop capacitor, vwin and bias input on transistors")
    data, counted = settling_run(run, fit, loop_cycles(beta_open))
    settling = settling_figures(data, counted, vdd)
    errors = settling["errors"]
    print(f"first_pulse_dn = {int(settling['first_pulse_dn'])}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"cycles = {len(errors)}")
    print(f"locked_cycles = {settling['locked_cycles']}")
    print(f"static_error_ps = {settling['static_error'] * 1e12:.3f}")
    print(f"vctrl_lock_v = {settling['v_lock']:.4f}")
    print(f"settling_tau_cycles = {settling['tau']:.3f}")
    print(f"beta_fit = {settling['beta']:.4f}")
    print(f"bandwidth_fit_mhz = {bandwidth_mhz(settling['beta']):.3f}")
    np.savetxt(run["folder"] / "loop_errors.txt", errors * 1e12, fmt="%.3f",
               header="e[n] = t32[n] - t0[n+1] in ps, birch-taps settling run at corner " + run["name"])

    # transistor run
    offset = start_offset(settling["static_error"])
    model_lock = model.Line(params).lock_vctrl(code, PERIOD, 0.05 * vdd, vdd)
    cycles = step_cycles(params, code, model_lock)
    print(f"# transistor run: the whole DLL, started in lock with a phase step of {offset * 1e12:+.1f} ps, {cycles} cycles")
    v_ic = settling["v_lock"] + offset / fitted_gain(fit["coefficients"], settling["v_lock"])
    data, counted = transistor_run(run, code, v_ic, fit["phase"], cycles)
    transistor = transistor_figures(data, counted, vdd)
    errors = transistor["errors"]
    i_up, i_dn = pump_currents(run, transistor["v_lock"], "pump_lock")
    count = count_problems(transistor["lines"], errors, cycles, LOCK_TOLERANCE)
    correction = correction_problems(errors, transistor["vctrl"], settling["static_error"])
    tr_static, tr_tau = transistor_step(errors)
    agrees = abs(tr_static - settling["static_error"]) <= AGREEMENT
    print(f"tr_vctrl_start_v = {v_ic:.4f}")
    print(f"tr_offset_ps = {offset * 1e12:.2f}")
    print(f"tr_cycles = {len(errors)}")
    print(f"tr_locked_cycles = {measure.locked_cycles(errors, LOCK_TOLERANCE)}")
    print(f"tr_count_ok = {int(not count)}")
    print(f"tr_start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"tr_worst_error_ps = {errors[np.argmax(np.abs(errors))] * 1e12:.2f}")
    print(f"tr_error_ps = {np.mean(errors[-5:]) * 1e12:.3f}")
    print(f"tr_static_error_ps = {tr_static * 1e12:.3f}")
    print(f"tr_static_error_agrees = {int(agrees)}")
    print(f"tr_vctrl_moved_mv = {(transistor['vctrl'][-1] - transistor['vctrl'][0]) * 1e3:.3f}")
    print(f"tr_correction_ok = {int(not correction)}")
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
    np.savetxt(run["folder"] / "transistor_errors.txt", errors * 1e12, fmt="%.3f",
               header="e[n] = t32[n] - t0[n+1] in ps, birch-taps transistor run at corner " + run["name"])

    # model against transistors
    print("# model: the same phase step on the phase-domain model with this corner's block figures")
    model_errors, model_static, model_tau = model_step(params, code, offset)
    print(f"model_vctrl_lock_v = {model_lock:.4f}")
    print(f"model_static_error_ps = {model_static * 1e12:.3f}")
    print(f"model_tau_cycles = {model_tau:.3f}")
    print(f"model_error_pct = {measure.model_error_pct(model_tau, tr_tau):.2f}")
    np.savetxt(run["folder"] / "model_errors.txt", model_errors[:cycles] * 1e12, fmt="%.3f",
               header=f"e[n] in ps, phase-domain model of the transistor run's step at corner {run['name']}, "
                      f"static error {model_static * 1e12:.3f} ps")

    print_cpu(run)
    if not agrees:
        print(f"# the transistor run's own static error of {tr_static * 1e12:.1f} ps is more than "
              f"{AGREEMENT * 1e12:.0f} ps from the settling run's", flush=True)
    problems = count + correction
    if problems:
        raise BenchError("transistor run: " + "; ".join(problems))
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "model", "sweep"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    run = corner()
    write_spiceinit(run["folder"])
    if argv[1] == "loop":
        return loop_bench(run)
    params, path = block_parameters(run, argv[1])
    import model_bench
    if argv[1] == "sweep":
        return model_bench.sweep(run, params, path)
    model_bench.run(run, params, path)
    print_cpu(run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError, subprocess.TimeoutExpired) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
