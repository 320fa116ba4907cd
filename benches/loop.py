#!/usr/bin/env python3
"""Closed-loop bench of birch-taps on transistors, run by signoff as a command bench.

usage: python3 benches/loop.py loop
"""
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF = 250e6
PERIOD = 1.0 / FREF
REF_START = 1e-9
EDGE = 80e-12

# Trap with a T/200 step in the closed loop. T/100 and T/50 saved only 8 to 11 % of its CPU time,
# because the step control then rejects steps and each point needs more Newton iterations, and
# T/50 moved the line by 2 to 4 ps. The open-loop runs only need the line within 1 %.
LOOP_STEPS_PER_CYCLE = 200
LINE_STEPS_PER_CYCLE = 50
PRECONDITION_CYCLES = 3
MIN_LOOP_CYCLES = 60
MAX_LOOP_CYCLES = 100
SETTLED_FRACTION = 0.01
AVERAGED_CYCLES = 20
LINE_SPAN = 3 * PERIOD
START_ERROR = -PERIOD / 16
LOCK_TOLERANCE = PERIOD / 128
VMID_FRACTION = 0.50
VLOW_FRACTION = 0.33
TRACED_TAPS = (0, 8, 16, 24, 32)
NGSPICE_TIMEOUT_S = 5400
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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


def deck_head(run, tops):
    """Models, cells, supplies, the reference and the ADC drivers on taps 0 to 32.

    The reference rests high, so the taps rest low, and every rising tap edge is a launch edge.
    """
    vdd = run["vdd"]
    includes = [run["header"], run["netlist"], STDCELLS] + [ROOT / "top" / f"{top}.spice" for top in tops]
    adc = "\n".join(f"xadc{t} adc{t} ph{t} vdd_adc 0 sg13g2_inv_4\ncadc{t} adc{t} 0 100f" for t in range(33))
    return "\n".join(f".include {path}" for path in includes) + f"""
.options method=trap klu

vdd vdd 0 {vdd}
vdd_adc vdd_adc 0 {vdd}

* reference, 80 ps edges behind 200 ohm
vref refsrc 0 pulse({vdd} 0 {REF_START:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rref refsrc ref_in 200

* ADC sampling-switch drivers on their own supply
{adc}
"""


def dll_netlist(run):
    return deck_head(run, ["matrix", "phasegen", "dll"]) + f"""
xdll ref_in rst_n pump_en preset0 preset1 c0 c1 c2 p0 p1 p2 p3 p4 p5 phgen_en
+ {taps(0, 17)}
+ {taps(17, 33)}
+ phout q0 q1 q2 q3 q4 q5 q6 q7 under over clk_div ref_ok vctrl vdd 0 dll

* The operating point does not converge from gmin or source stepping with the PFD's reset
* loop undecided, so the solver is told where it sits while pump_en is low.
.nodeset v(xdll.xpfd.rstb)=0 v(xdll.xpfd.kill)=0 v(xdll.xpfd.arm)=0 v(xdll.xpfd.armn)={run['vdd']}
"""


def line_netlist(run):
    """Reference path, bias and matrix, each tap loaded as in the DLL, for open-loop line delays."""
    inputs = "\n".join(f"xmux{t} mux{t} ph{t} vdd 0 sg13g2_buf_1\nxsamp{t} samp{t} ph{t} vdd 0 sg13g2_buf_1\n"
                       f"xpfd{t} pfd{t} ph{t} vdd 0 sg13g2_buf_1" for t in range(33))
    return deck_head(run, ["matrix"]) + f"""
vrst rst_n 0 {run['vdd']}
xrefbuf ref_in clk clk_ref vdd 0 refbuf
xdiv8 clk_ref rst_n clk_div vdd 0 div8
cw_clk clk 0 20f
cw_clk_ref clk_ref 0 10f
xbias vctrl vcn vcp vdd 0 bias
xmatrix clk vcn vcp c0 c1 c2
+ {taps(0, 17)}
+ {taps(17, 33)} vdd 0 matrix

* mux, sampler and PFD input stages on every tap in use
{inputs}
"""


def code_sources(vdd, code):
    return [f"vc{bit} c{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(3)]


def static_inputs(vdd, code, pump_en_pwl):
    lines = code_sources(vdd, code)
    lines += ["vpreset0 preset0 0 0", "vpreset1 preset1 0 0", f"vrst rst_n 0 {vdd}",
              f"vphgen phgen_en 0 {vdd}"] + [f"vp{bit} p{bit} 0 0" for bit in range(6)]
    lines.append(f"vpump pump_src 0 {pump_en_pwl}\nrpump pump_src pump_en 1k")
    return "\n".join(lines)


def tran(steps_per_cycle, stop):
    step = PERIOD / steps_per_cycle
    return f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"


def rising_edges(data, vdd):
    return [measure.crossings(data["time"], data[f"v(ph{t})"], vdd / 2, "rise") for t in TRACED_TAPS]


# open loop

def line_point(run, code, vctrl):
    """Line delay and tap-0 phase after the reference fall, with VCTRL forced; each point runs once."""
    cache = run.setdefault("lines", {})
    key = (code, round(vctrl, 4))
    if key not in cache:
        cache[key] = line_run(run, code, vctrl, f"line_c{code}_{len(cache)}")
    return cache[key]


def line_run(run, code, vctrl, stem):
    vdd = run["vdd"]
    counted = REF_START + PRECONDITION_CYCLES * PERIOD
    body = [line_netlist(run), *code_sources(vdd, code), f"vforce vctrl 0 {vctrl:.5f}",
            ".control", "set noprogress",
            tran(LINE_STEPS_PER_CYCLE, counted + LINE_SPAN),
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {stem}.dat {probes()}", "quit", ".endc", ".end"]
    deck = run["folder"] / f"{stem}.sp"
    deck.write_text(f"* birch-taps open-loop line, code {code}, vctrl {vctrl:.4f} V\n" + "\n".join(body) + "\n")
    ngspice(deck, run)

    data = measure.read_table(run["folder"] / f"{stem}.dat")
    starts, delays = measure.line_delays(rising_edges(data, vdd), PERIOD, start=counted)
    phase = (starts[0] - REF_START) % PERIOD
    print(f"line_c{code}_{round(vctrl * 1000)}mv_ns = {delays[0] * 1e9:.4f}", flush=True)
    return delays[0], phase


def choose_code(run):
    """The search's rule: bit by bit, the largest code still shorter than T at vmid; one up if still short at vlow."""
    vdd = run["vdd"]
    code = 0
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        if line_point(run, trial, VMID_FRACTION * vdd)[0] < PERIOD:
            code = trial
    if line_point(run, code, VLOW_FRACTION * vdd)[0] < PERIOD and code < 7:
        code += 1
    return code


def start_point(run, code):
    """VCTRL that puts tap 32 about T/16 early, and the line gain there.

    1/line is close to linear in VCTRL, so the point is interpolated in 1/line between vlow and vmid.
    """
    vdd = run["vdd"]
    volts = np.array([VLOW_FRACTION, VMID_FRACTION]) * vdd
    points = [line_point(run, code, v) for v in volts]
    rates = np.array([1 / delay for delay, _ in points])
    slope = (rates[1] - rates[0]) / (volts[1] - volts[0])
    if slope <= 0:
        raise BenchError("line delay does not fall as VCTRL rises")
    target = 1 / (PERIOD + START_ERROR)
    v_start = float(volts[1] + (target - rates[1]) / slope)
    if not 0.1 * vdd < v_start < 0.95 * vdd:
        raise BenchError(f"start point {v_start:.3f} V is outside the bias range")
    gain = -slope * (PERIOD + START_ERROR) ** 2
    return v_start, gain, points[1][1]


# closed loop

def loop_cycles(beta):
    """Cycles for the start step to fall to 1 % before the averaged cycles begin."""
    if not 0 < beta < 1:
        raise BenchError(f"open-loop beta of {beta:.3g} can't settle")
    settle = math.ceil(math.log(SETTLED_FRACTION) / math.log(1 - beta))
    return min(max(settle + AVERAGED_CYCLES, MIN_LOOP_CYCLES), MAX_LOOP_CYCLES)


def closed_loop(run, code, v_start, phase, cycles):
    """pump_en rises half a period before the first counted ph0 edge, which arms the PFD."""
    vdd = run["vdd"]
    counted = REF_START + PRECONDITION_CYCLES * PERIOD
    arm = counted + phase - PERIOD / 2
    stop = counted + cycles * PERIOD + phase + PERIOD / 8
    body = [dll_netlist(run),
            static_inputs(vdd, code, f"pwl(0 0 {arm:.4e} 0 {arm + EDGE:.4e} {vdd})"),
            f".ic v(vctrl)={v_start:.5f}",
            ".control", "set noprogress",
            tran(LOOP_STEPS_PER_CYCLE, stop),
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata loop.dat {probes()} v(xdll.up) v(xdll.dn) v(vctrl) i(vdd)",
            "quit", ".endc", ".end"]
    deck = run["folder"] / "loop.sp"
    deck.write_text("* birch-taps closed loop on transistors\n" + "\n".join(body) + "\n")
    ngspice(deck, run)
    return measure.read_table(run["folder"] / "loop.dat"), counted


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


def main(argv):
    if argv[1:] != ["loop"]:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    run = corner()
    write_spiceinit(run["folder"])
    vdd = run["vdd"]

    # open loop
    code = choose_code(run)
    v_start, gain, phase = start_point(run, code)
    print(f"code = {code}")
    print(f"vctrl_start_v = {v_start:.4f}")
    print(f"line_gain_ns_per_v = {gain * 1e9:.4f}")

    # loop gain from the open-loop figures
    capacitance = loop_capacitance(run)
    i_up, i_dn = pump_currents(run, v_start, "pump_start")
    beta_open = 0.5 * (i_up + i_dn) * abs(gain) / capacitance
    print(f"loop_capacitance_pf = {capacitance * 1e12:.4f}")
    print(f"pump_start_ua = {0.5 * (i_up + i_dn) * 1e6:.3f}")
    print(f"beta_open = {beta_open:.4f}")
    print(f"bandwidth_open_mhz = {FREF * beta_open / (2 * math.pi) / 1e6:.3f}")
    cycles = loop_cycles(beta_open)

    # closed loop
    data, counted = closed_loop(run, code, v_start, phase, cycles)
    t = data["time"]
    errors = measure.loop_errors(rising_edges(data, vdd), PERIOD, start=counted)
    first = measure.first_pulse(t, data["v(xdll.up)"], data["v(xdll.dn)"], vdd / 2)
    t_stop = t[-1] - PERIOD / 8
    t_from = t_stop - AVERAGED_CYCLES * PERIOD
    power = measure.mean_power(t, data["i(vdd)"], vdd, t_from, t_stop)
    widths = {}
    for name in ("up", "dn"):
        pulses = measure.pulse_widths(t, data[f"v(xdll.{name})"], vdd / 2)
        widths[name] = [width for start, width in pulses if start >= t_from]
        if not widths[name]:
            raise BenchError(f"no {name} pulses in the last 20 cycles")

    v_lock = float(np.mean(data["v(vctrl)"][t >= t_from]))
    i_up, i_dn = pump_currents(run, v_lock, "pump_lock")
    e_s = measure.static_error(errors, AVERAGED_CYCLES)
    tau = measure.settling_tau(errors, e_s)

    print(f"first_pulse_dn = {1 if first == 'dn' else 0}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"cycles = {len(errors)}")
    print(f"locked_cycles = {measure.locked_cycles(errors, LOCK_TOLERANCE)}")
    print(f"static_error_ps = {e_s * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"vctrl_lock_v = {v_lock:.4f}")
    # in lock both outputs pulse every cycle, and the shorter one lasts the reset overlap
    print(f"up_pulse_ns = {np.mean(widths['up']) * 1e9:.4f}")
    print(f"dn_pulse_ns = {np.mean(widths['dn']) * 1e9:.4f}")
    print(f"reset_overlap_ns = {min(np.mean(widths['up']), np.mean(widths['dn'])) * 1e9:.4f}")
    print(f"pump_up_ua = {i_up * 1e6:.3f}")
    print(f"pump_dn_ua = {i_dn * 1e6:.3f}")
    print(f"pump_mismatch_pct = {100 * (i_up - i_dn) / (0.5 * (i_up + i_dn)):.3f}")
    print(f"settling_tau_cycles = {tau:.3f}")
    beta = 1 - math.exp(-1 / tau)
    print(f"beta_fit = {beta:.4f}")
    print(f"bandwidth_fit_mhz = {FREF * beta / (2 * math.pi) / 1e6:.3f}")
    for stem, seconds in run["cpu"].items():
        print(f"cpu_{stem}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(run['cpu'].values()):.1f}")
    np.savetxt(run["folder"] / "loop_errors.txt", errors * 1e12, fmt="%.3f",
               header="e[n] = t32[n] - t0[n+1] in ps, birch-taps closed loop at corner " + run["name"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError, subprocess.TimeoutExpired) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
