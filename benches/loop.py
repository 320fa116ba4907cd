#!/usr/bin/env python3
"""Closed-loop bench of birch-taps on transistors, run by signoff as a command bench.

usage: python3 benches/loop.py loop
"""
import os
import shutil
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
STEPS_PER_CYCLE = 200
LOOP_CYCLES = 56
START_ERROR = -PERIOD / 16
LOCK_TOLERANCE = PERIOD / 128
VMID_FRACTION = 0.50
VLOW_FRACTION = 0.33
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
    }


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.exists():
        raise BenchError(f"kit .spiceinit not found at {kit}")
    text = kit.read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + text)


def ngspice(deck, folder):
    """Run one deck in batch mode; any error or a missing output fails the bench."""
    log = deck.with_suffix(".log")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    started = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=env, timeout=NGSPICE_TIMEOUT_S)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}): " + "; ".join(bad[:3]))
    print(f"# {deck.name}: {time.monotonic() - started:.0f} s", flush=True)
    return text


# decks

def taps(first, last):
    return " ".join(f"ph{t}" for t in range(first, last))


def dll_netlist(run):
    """The DLL with its ADC loads; sources come from the caller."""
    adc = "\n".join(f"xadc{t} adc{t} ph{t} vdd_adc 0 sg13g2_inv_4\ncadc{t} adc{t} 0 100f" for t in range(33))
    return f"""\
.include {run['header']}
.include {run['netlist']}
.include {STDCELLS}
.include {ROOT}/top/matrix.spice
.include {ROOT}/top/phasegen.spice
.include {ROOT}/top/dll.spice
.options method=trap klu

vdd vdd 0 {run['vdd']}
vdd_adc vdd_adc 0 {run['vdd']}

* reference, 80 ps edges behind 200 ohm
vref refsrc 0 pulse(0 {run['vdd']} 1n 80p 80p {PERIOD / 2 - 80e-12:.6e} {PERIOD:.6e})
rref refsrc ref_in 200

xdll ref_in rst_n pump_en preset0 preset1 c0 c1 c2 p0 p1 p2 p3 p4 p5 phgen_en
+ {taps(0, 17)}
+ {taps(17, 33)}
+ phout q0 q1 q2 q3 q4 q5 q6 q7 under over clk_div ref_ok vctrl vdd 0 dll

* ADC sampling-switch drivers on their own supply
{adc}

* The operating point does not converge from gmin or source stepping with the PFD's reset
* loop undecided, so the solver is told where it sits while pump_en is low.
.nodeset v(xdll.xpfd.rstb)=0 v(xdll.xpfd.kill)=0 v(xdll.xpfd.arm)=0 v(xdll.xpfd.armn)={run['vdd']}
"""


def static_inputs(vdd, code, pump_en_pwl):
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [f"vc{bit} c{bit} 0 {vdd * bits[bit]}" for bit in range(3)]
    lines += ["vpreset0 preset0 0 0", "vpreset1 preset1 0 0", f"vrst rst_n 0 {vdd}",
              f"vphgen phgen_en 0 {vdd}"] + [f"vp{bit} p{bit} 0 0" for bit in range(6)]
    lines.append(f"vpump pump_src 0 {pump_en_pwl}\nrpump pump_src pump_en 1k")
    return "\n".join(lines)


def line_netlist(run):
    """Reference path, bias and matrix with every tap's load set, for open-loop line delays."""
    loads = "\n".join(
        f"xmux{t} mux{t} ph{t} vdd 0 sg13g2_buf_1\nxsamp{t} samp{t} ph{t} vdd 0 sg13g2_buf_1\n"
        f"xpfd{t} pfd{t} ph{t} vdd 0 sg13g2_buf_1\nxadc{t} adc{t} ph{t} vdd_adc 0 sg13g2_inv_4\ncadc{t} adc{t} 0 100f"
        for t in range(33))
    return f"""\
.include {run['header']}
.include {run['netlist']}
.include {STDCELLS}
.include {ROOT}/top/matrix.spice
.options method=trap klu

vdd vdd 0 {run['vdd']}
vdd_adc vdd_adc 0 {run['vdd']}
vref refsrc 0 pulse(0 {run['vdd']} 1n 80p 80p {PERIOD / 2 - 80e-12:.6e} {PERIOD:.6e})
rref refsrc ref_in 200
vrst rst_n 0 {run['vdd']}
xrefbuf ref_in clk clk_ref vdd 0 refbuf
xdiv8 clk_ref rst_n clk_div vdd 0 div8
cw_clk clk 0 20f
cw_clk_ref clk_ref 0 10f
xbias vctrl vcn vcp vdd 0 bias
xmatrix clk vcn vcp c0 c1 c2
+ {taps(0, 17)}
+ {taps(17, 33)} vdd 0 matrix

* the load set of every tap in use: mux, sampler and PFD input stages, ADC driver
{loads}
"""


def line_deck(run, points, stem):
    """Open loop, VCTRL forced; one transient per (code, vctrl) point, each delay kept for reuse."""
    cache = run.setdefault("lines", {})
    new = [point for point in points if point not in cache]
    if new:
        for point, delay in zip(new, line_runs(run, new, stem)):
            cache[point] = delay
    return [cache[point] for point in points]


def line_runs(run, points, stem):
    vdd = run["vdd"]
    stop = 1e-9 + 4 * PERIOD
    step = PERIOD / STEPS_PER_CYCLE
    body = [line_netlist(run), "vc0 c0 0 0", "vc1 c1 0 0", "vc2 c2 0 0", "vforce vctrl 0 0.6",
            ".control", "set noprogress"]
    for index, (code, vctrl) in enumerate(points):
        bits = [(code >> bit) & 1 for bit in range(3)]
        body += [f"alter vc{bit} dc = {vdd * bits[bit]}" for bit in range(3)]
        body += [f"alter vforce dc = {vctrl:.5f}",
                 f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                 "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {stem}_{index}.dat v(ph0) v(ph32)", "destroy all"]
    body += ["quit", ".endc", ".end"]
    deck = run["folder"] / f"{stem}.sp"
    deck.write_text(f"* birch-taps open-loop line, {stem}\n" + "\n".join(body) + "\n")
    ngspice(deck, run["folder"])
    delays = []
    for index in range(len(points)):
        data = measure.read_table(run["folder"] / f"{stem}_{index}.dat")
        t0 = measure.crossings(data["time"], data["v(ph0)"], vdd / 2, "rise")
        t32 = measure.crossings(data["time"], data["v(ph32)"], vdd / 2, "rise")
        delays.append(measure.line_delay(t0, t32))
    return delays


def choose_code(run):
    """The search's rule: bit by bit, the largest code still shorter than T at vmid; one up if still short at vlow."""
    vdd = run["vdd"]
    code = 0
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        (delay,) = line_deck(run, [(trial, VMID_FRACTION * vdd)], f"search_c{trial}")
        print(f"line_mid_c{trial}_ns = {delay * 1e9:.4f}")
        if delay < PERIOD:
            code = trial
    (low,) = line_deck(run, [(code, VLOW_FRACTION * vdd)], "search_low")
    print(f"line_low_c{code}_ns = {low * 1e9:.4f}")
    if low < PERIOD and code < 7:
        code += 1
    return code


def start_point(run, code):
    """VCTRL that puts tap 32 about T/16 early: interpolated from vlow and vmid, then one secant step."""
    vdd = run["vdd"]
    target = PERIOD + START_ERROR
    v = [VLOW_FRACTION * vdd, VMID_FRACTION * vdd]
    d = line_deck(run, [(code, v[0]), (code, v[1])], "start")
    for step in range(2):
        gain = (d[-1] - d[-2]) / (v[-1] - v[-2])
        if gain >= 0:
            raise BenchError("line delay does not fall with VCTRL")
        v_next = min(max(v[-1] + (target - d[-1]) / gain, 0.1 * vdd), 0.95 * vdd)
        if step == 1:
            return v_next, gain
        (d_next,) = line_deck(run, [(code, v_next)], "start_refine")
        v.append(v_next)
        d.append(d_next)


# closed loop

def closed_loop(run, code, v_start):
    vdd = run["vdd"]
    stop = 1e-9 + LOOP_CYCLES * PERIOD
    step = PERIOD / STEPS_PER_CYCLE
    body = [dll_netlist(run),
            static_inputs(vdd, code, f"pwl(0 0 0.5n 0 0.58n {vdd})"),
            f".ic v(vctrl)={v_start:.5f}",
            ".control", "set noprogress",
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata loop.dat v(ph0) v(ph32) v(xdll.up) v(xdll.dn) v(vctrl) i(vdd)",
            "quit", ".endc", ".end"]
    deck = run["folder"] / "loop.sp"
    deck.write_text("* birch-taps closed loop on transistors\n" + "\n".join(body) + "\n")
    ngspice(deck, run["folder"])
    return measure.read_table(run["folder"] / "loop.dat")


def pump_mismatch(run, v_lock):
    """Up and down currents into VCTRL held at the lock point."""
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
    deck = run["folder"] / "pump.sp"
    deck.write_text("* birch-taps pump currents at the lock point\n" + "\n".join(body) + "\n")
    text = ngspice(deck, run["folder"])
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

    code = choose_code(run)
    v_start, gain = start_point(run, code)
    print(f"code = {code}")
    print(f"vctrl_start_v = {v_start:.4f}")
    print(f"line_gain_ns_per_v = {gain * 1e9:.4f}")

    data = closed_loop(run, code, v_start)
    t = data["time"]
    t0 = measure.crossings(t, data["v(ph0)"], vdd / 2, "rise")
    t32 = measure.crossings(t, data["v(ph32)"], vdd / 2, "rise")
    errors = measure.loop_errors(t0, t32, PERIOD)
    first = measure.first_pulse(t, data["v(xdll.up)"], data["v(xdll.dn)"], vdd / 2)
    t_stop = t32[-1]
    t_from = t_stop - 20 * PERIOD
    power = measure.mean_power(t, data["i(vdd)"], vdd, t_from, t_stop)
    widths = {}
    for name in ("up", "dn"):
        pulses = measure.pulse_widths(t, data[f"v(xdll.{name})"], vdd / 2)
        widths[name] = [width for start, width in pulses if start >= t_from]
        if not widths[name]:
            raise BenchError(f"no {name} pulses in the last 20 cycles")

    v_lock = float(np.mean(data["v(vctrl)"][t >= t_from]))
    i_up, i_dn = pump_mismatch(run, v_lock)

    print(f"first_pulse_dn = {1 if first == 'dn' else 0}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"cycles = {len(errors)}")
    print(f"locked_cycles = {measure.locked_cycles(errors, LOCK_TOLERANCE)}")
    print(f"static_error_ps = {measure.static_error(errors, 20) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"vctrl_lock_v = {v_lock:.4f}")
    # in lock both outputs pulse every cycle, and the shorter one lasts the reset overlap
    print(f"up_pulse_ns = {np.mean(widths['up']) * 1e9:.4f}")
    print(f"dn_pulse_ns = {np.mean(widths['dn']) * 1e9:.4f}")
    print(f"reset_overlap_ns = {min(np.mean(widths['up']), np.mean(widths['dn'])) * 1e9:.4f}")
    print(f"pump_up_ua = {i_up * 1e6:.3f}")
    print(f"pump_dn_ua = {i_dn * 1e6:.3f}")
    print(f"pump_mismatch_pct = {100 * (i_up - i_dn) / (0.5 * (i_up + i_dn)):.3f}")
    print(f"settling_tau_cycles = {measure.settling_tau(errors, measure.static_error(errors, 20)):.3f}")
    np.savetxt(run["folder"] / "loop_errors.txt", errors * 1e12, fmt="%.3f",
               header="e[n] = t32[n] - t0[n+1] in ps, birch-taps closed loop at corner " + run["name"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError, subprocess.TimeoutExpired) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
