"""Run environment, deck pieces and open-loop line runs shared by the birch-taps bench scripts."""
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NGSPICE_TIMEOUT_S = 3600

# reference
FREF_VARIABLE = "BIRCH_FREF_MHZ"
FREF_MHZ = 250
WINDOW_MHZ = (200, 320)
REF_START = 0.1e-9
EDGE = 80e-12

PRECONDITION_CYCLES = 3
LINE_STEPS_PER_CYCLE = 50
TRACED_TAPS = (0, 8, 16, 24, 32)
VMID_FRACTION = 0.50
VLOW_FRACTION = 0.33

# Open-loop runs stop this many periods after the first counted reference edge. Tap 0 comes 0.4
# to 0.8 periods after its reference edge, so a search run tells a line of about 1.1 T from a
# longer one, and a fit run measures lines up to about 1.6 T.
SEARCH_SPAN = 2.0
FIT_SPAN = 2.5

# A point that must have a length and reads longer than its run is run again on a span this
# much longer, at most this many times, as the range bench does.
LONGER_SPAN = 1.6
LONGER_RUNS = 2

# The closed-loop runs start this far from the lock point, in periods, with tap 32 early.
START_ERROR = -1 / 16


class BenchError(RuntimeError):
    pass


# run environment

def reference_frequency(environ=os.environ):
    """The reference in Hz, from BIRCH_FREF_MHZ when it is set and 250 MHz otherwise."""
    text = environ.get(FREF_VARIABLE, "").strip()
    if not text:
        return FREF_MHZ * 1e6
    try:
        mhz = float(text)
    except ValueError:
        raise BenchError(f"{FREF_VARIABLE}={text!r} is not a frequency in MHz") from None
    low, high = WINDOW_MHZ
    if not low <= mhz <= high:
        raise BenchError(f"{FREF_VARIABLE}={text!r} is outside the {low} to {high} MHz window")
    return mhz * 1e6


def corner(environ=os.environ):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: missing " + ", ".join(missing))
    fref = reference_frequency(environ)
    return {
        "header": Path(environ["SIGNOFF_HEADER"]),
        "netlist": Path(environ["SIGNOFF_NETLIST"]),
        "folder": Path(environ["SIGNOFF_DIR"]),
        "vdd": float(environ["SIGNOFF_VDD"]),
        "name": environ["SIGNOFF_CORNER"],
        "fref": fref,
        "period": 1.0 / fref,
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
    # The child is reaped with wait4, so its own CPU time is read even when two decks run at once.
    with open(log, "w") as out:
        child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run["folder"], stdout=out,
                                 stderr=subprocess.STDOUT, env=env)
        while True:
            pid, status, usage = os.wait4(child.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - started > NGSPICE_TIMEOUT_S:
                child.kill()
                os.wait4(child.pid, 0)
                child.returncode = -9
                raise BenchError(f"ngspice timed out on {deck.name} after {NGSPICE_TIMEOUT_S} s")
            time.sleep(0.2)
    child.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower()]
    if child.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} (exit {child.returncode}): " + "; ".join(bad[:3]))
    cpu = usage.ru_utime + usage.ru_stime
    run["cpu"][deck.stem] = cpu
    print(f"# {deck.name}: {time.monotonic() - started:.0f} s wall, {cpu:.0f} s CPU", flush=True)
    return text


def print_cpu(run):
    print("# CPU time of every deck")
    for stem, seconds in run["cpu"].items():
        print(f"cpu_{stem}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(run['cpu'].values()):.1f}")


# decks

def taps(first, last):
    return " ".join(f"ph{t}" for t in range(first, last))


def probes():
    return " ".join(f"v(ph{t})" for t in TRACED_TAPS)


def reference_source(vdd, period):
    """The reference, 80 ps edges behind 200 ohm, resting high until REF_START."""
    return (f"vref refsrc 0 pulse({vdd} 0 {REF_START:.4e} {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.6e} {period:.6e})\n"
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
{reference_source(vdd, run["period"])}
"""


def adc_drivers(tap_numbers):
    return "\n* ADC sampling-switch drivers on their own supply\n" + "\n".join(
        f"xadc{t} adc{t} ph{t} vdd_adc 0 sg13g2_inv_4\ncadc{t} adc{t} 0 100f" for t in tap_numbers)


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
xbias vctrl vcn vcp ipump vdd 0 bias
xipump ipump ipump 0 0 sg13_lv_nmos w=16u l=10u ng=8
xmatrix clk vcn vcp c0 c1 c2
+ {taps(0, 17)}
+ {taps(17, 33)} vdd 0 matrix

* tap inputs
{loads}
"""


def code_sources(vdd, code):
    return [f"vc{bit} c{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(3)]


def tran(period, steps_per_cycle, stop):
    step = period / steps_per_cycle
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


# open-loop line

def line_point(run, code, vctrl, span=SEARCH_SPAN):
    """Line delay, tap-0 phase after the reference fall and tap-0 rise time, with VCTRL forced.

    span is the run's length in periods. A point runs once, and again only if a longer run is
    asked for one that read as too long.
    """
    cache = run.setdefault("lines", {})
    key = (code, round(vctrl, 4))
    if key not in cache or (math.isinf(cache[key][0][0]) and cache[key][1] < span):
        number = run.get("line_runs", 0)
        run["line_runs"] = number + 1
        cache[key] = line_run(run, code, vctrl, span, f"line_c{code}_{number}"), span
    return cache[key][0]


def line_delay(run, code, vctrl, span=SEARCH_SPAN):
    """line_point for a point whose length is needed, run on longer spans while it reads too long."""
    result = line_point(run, code, vctrl, span)
    for _ in range(LONGER_RUNS):
        if math.isfinite(result[0]):
            break
        span *= LONGER_SPAN
        result = line_point(run, code, vctrl, span)
    if not math.isfinite(result[0]):
        raise BenchError(f"the line of code {code} at {vctrl:.4f} V is longer than a run of {span:.2f} periods shows")
    return result


def line_run(run, code, vctrl, span, stem):
    vdd = run["vdd"]
    period = run["period"]
    counted = REF_START + PRECONDITION_CYCLES * period
    body = [line_netlist(run), *code_sources(vdd, code), f"vforce vctrl 0 {vctrl:.5f}",
            ".control", "set noprogress", f"save {probes()}",
            tran(period, LINE_STEPS_PER_CYCLE, counted + span * period),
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
        starts, delays = measure.line_delays(rising_edges(data, vdd), period, start=counted)
    except measure.MeasureError:
        t0 = measure.crossings(t, data["v(ph0)"], vdd / 2, "rise")
        print(f"# {name}: no counted launch edge reached tap 32 in the run, so the line is longer than it shows",
              flush=True)
        return math.inf, (t0[-1] - REF_START) % period, rise
    print(f"{name}_ns = {delays[0] * 1e9:.4f}", flush=True)
    return delays[0], (starts[0] - REF_START) % period, rise


def choose_code(run):
    """The search's rule: bit by bit, the largest code still shorter than T at vmid; one up if still short at vlow."""
    vdd = run["vdd"]
    period = run["period"]
    code = 0
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        if line_point(run, trial, VMID_FRACTION * vdd)[0] < period:
            code = trial
    if line_point(run, code, VLOW_FRACTION * vdd, FIT_SPAN)[0] < period and code < 7:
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
    period = run["period"]
    low, high = 0.1 * vdd, 0.95 * vdd
    volts = [VLOW_FRACTION * vdd, VMID_FRACTION * vdd]
    points = [line_delay(run, code, v, FIT_SPAN) for v in volts]
    straight = fit_rate(volts, [delay for delay, _, _ in points])
    v_lock = fitted_vctrl(straight, period, low, high)
    volts.append(v_lock)
    points.append(line_delay(run, code, v_lock))
    delays = [delay for delay, _, _ in points]
    coefficients = fit_rate(volts, delays)
    for v, delay in zip(volts, delays):
        print(f"fit_point_{round(v * 1000)}mv_ns = {delay * 1e9:.4f}")
    v_start = fitted_vctrl(coefficients, period + START_ERROR * period, low, high)
    return {
        "code": code,
        "coefficients": coefficients,
        "volts": volts,
        "delays": delays,
        "v_start": v_start,
        "phase": points[-1][1],
        "rise": points[-1][2],
    }


# pump and loop capacitor

# the whole DLL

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


def pump_enable(vdd, arm):
    return f"vpump pump_src 0 pwl(0 0 {arm:.4e} 0 {arm + EDGE:.4e} {vdd})\nrpump pump_src pump_en 1k"


def static_inputs(vdd, code, arm):
    lines = code_sources(vdd, code)
    lines += ["vpreset0 preset0 0 0", "vpreset1 preset1 0 0", f"vrst rst_n 0 {vdd}",
              f"vphgen phgen_en 0 {vdd}"] + [f"vp{bit} p{bit} 0 0" for bit in range(6)]
    lines.append(pump_enable(vdd, arm))
    return "\n".join(lines)


def ac_capacitance(run, circuit, stem, title):
    """Capacitance into node vctrl, held at mid-supply by vhold, from a 1 MHz AC run of circuit."""
    body = [circuit, f"vhold vctrl 0 dc {0.5 * run['vdd']:.5f} ac 1", ".control", "ac lin 1 1meg 1meg",
            "let farads = -imag(i(vhold))/(2*pi*1e6)", "echo capacitance = $&farads", "quit", ".endc", ".end"]
    deck = run["folder"] / f"{stem}.sp"
    deck.write_text(f"* birch-taps {title}\n" + "\n".join(body) + "\n")
    text = ngspice(deck, run)
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("capacitance = ")]
    if len(values) != 1 or not values[0] > 0:
        raise BenchError(f"{title}: capacitance not printed")
    return values[0]


def vctrl_capacitance(run, code=4):
    """Capacitance of the whole DLL's VCTRL node at mid-supply, from a 1 MHz AC run with pump_en low.

    The pump charges this whole node: the loop capacitor and, beside it, the pump's output, the
    bias generator's input, the window comparators and the preset switches, which at fast add
    a fifth to the loop capacitor alone. It moves by 3 % from 0.36 to 0.63 VDD at fast.
    """
    circuit = dll_netlist(run) + static_inputs(run["vdd"], code, 1.0)
    return ac_capacitance(run, circuit, "vctrl_node", "VCTRL node of the whole DLL")


def loop_capacitance(run):
    """Capacitance of the loop capacitor alone, from a 1 MHz AC run at the corner."""
    circuit = "\n".join([f".include {run['header']}", f".include {run['netlist']}",
                         f"vdd vdd 0 {run['vdd']}", "xloopcap vctrl vdd 0 loopcap"])
    return ac_capacitance(run, circuit, "loopcap", "loop capacitor")


def pump_currents(run, v_lock, stem):
    """Up and down currents into VCTRL held at the given voltage."""
    vdd = run["vdd"]
    states = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    body = [f".include {run['header']}", f".include {run['netlist']}",
            f"vdd vdd 0 {vdd}", f"vhold vctrl 0 {v_lock:.5f}",
            "vup up 0 0", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 0",
            "vpreset0 preset0 0 0", "vpreset1 preset1 0 0",
            f"vmid vmid 0 {VMID_FRACTION * vdd}", f"vlow vlow 0 {VLOW_FRACTION * vdd}",
            "xbias vctrl vcn vcp ipump vdd 0 bias", "xcp up upb dn dnb preset0 preset1 vmid vlow vctrl ipump vdd 0 cp",
            ".control"]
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


# pump alone, inputs in phase

# Kit libraries whose sections have a _mismatch twin. The diodes' have none.
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


def mismatch_header(text, seed):
    """The corner's header turned into one of signoff's mismatch samples.

    signoff writes a sample's header with the _mismatch twin of each section above and
    .option seed=N, N counting samples from 1, so seed N here draws that sample's devices
    in a deck that places them in the same order.
    """
    if not (isinstance(seed, int) and seed >= 1):
        raise BenchError(f"a mismatch seed counts from 1, got {seed!r}")
    lines, found, seeded = [], set(), False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_LIBRARIES:
            library = Path(words[1]).name
            if words[2].endswith("_mismatch") or library in found:
                raise BenchError(f"the header already has a mismatch or second section of {library}")
            found.add(library)
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif words[:1] and words[0].lower() == ".option" and any(w.lower().startswith("seed=") for w in words[1:]):
            if seeded:
                raise BenchError("the header sets the seed twice")
            seeded = True
            line = f".option seed={seed}"
        lines.append(line)
    missing = [library for library in MISMATCH_LIBRARIES if library not in found]
    if missing:
        raise BenchError("the header has no section of " + ", ".join(missing))
    if not seeded:
        raise BenchError("the header sets no seed")
    return "\n".join(lines) + "\n"


def inphase_pump_netlist(run, header, v_hold):
    """The pump bench's switched pump: both PFD inputs from one source through 200 ohm with 80 ps
    edges, and VCTRL and the bias generator's input held at v_hold through an ammeter (vcharge).

    The pump bench's static part stands idle ahead of it, with its devices in the same order,
    because ngspice draws mismatch instance by instance and the seeds must draw the same
    devices as that bench's samples.
    """
    vdd = run["vdd"]
    period = run["period"]
    return "\n".join(f".include {path}" for path in (header, run["netlist"], STDCELLS)) + f"""
.options method=trap klu
.option rshunt=1e12

vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}
vddbias vddbias 0 {vdd}
vdrv vdrv 0 {vdd}

* static part of the pump bench, idle
vsweep vs 0 {0.5 * vdd:.5f}
vmeter vs vctrl_dc 0
vselup selup 0 0
vseldn seldn 0 0
xuupb upb_dc selup vdrv 0 sg13g2_inv_1
xuup up_dc upb_dc vdrv 0 sg13g2_inv_1
xudnb dnb_dc seldn vdrv 0 sg13g2_inv_1
xudn dn_dc dnb_dc vdrv 0 sg13g2_inv_1
xwin vctrl_dc under over vmid vlow vdd 0 vwin
xdc up_dc upb_dc dn_dc dnb_dc 0 0 vmid vlow vctrl_dc ipump_dc vddcp 0 cp
cwvctrl_dc vctrl_dc 0 30f
vref ref_dc 0 {0.5 * vdd:.5f}
xbias_dc ref_dc vcn_dc vcp_dc ipump_dc vddbias 0 bias
cstarve_n_dc vcn_dc 0 0.3p
cstarve_p_dc vcp_dc vddbias 0.8p

* switched pump
vclk clk 0 pulse(0 {vdd} {0.49 * period:.4e} {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.4e} {period:.6e})
ra clk a 200
rb clk b 200
ven en 0 pwl(0 0 {0.625 * period:.4e} 0 {0.625 * period + EDGE:.4e} {vdd})
vhold hold 0 {v_hold:.5f}
vcharge hold vctrl 0
vddpfd vddpfd 0 {vdd}
xpfd a b en up upb dn dnb vddpfd 0 pfd
xsw up upb dn dnb 0 0 vmid vlow vctrl ipump vdd 0 cp
xcap vctrl vdd 0 loopcap
xbias hold vcn vcp ipump vdd 0 bias
cstarve_n vcn 0 0.3p
cstarve_p vcp vdd 0.8p
cwup up 0 10f
cwupb upb 0 10f
cwdn dn 0 10f
cwdnb dnb 0 10f
cwvctrl vctrl 0 30f
"""


def bandwidth_mhz(beta, fref):
    return fref * beta / (2 * math.pi) / 1e6
