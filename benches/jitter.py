#!/usr/bin/env python3
"""Random jitter estimate of birch-taps from .noise at the cycle's bias points and charge kicks.

usage: python3 benches/jitter.py estimate [CODE VCTRL [GAIN_NS_PER_V]]
       python3 benches/jitter.py check CODE VCTRL SECTION_JSON
"""
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import deck  # noqa: E402
import measure  # noqa: E402
from model import jitter as model  # noqa: E402

STEPS_PER_CYCLE = 200
PRECONDITION = deck.PRECONDITION_CYCLES

# The section's edges move by 4.5, 1.4 and 0.3 ps in the launches after the third while the bias
# and the floating plates of the unused loads settle, and by under 0.15 ps from the sixth on, so
# the kick runs count from launch 6.
SETTLED = 6

KICKS = 20

# Charge of one kick. A cell node swings about 30 fC, so 0.6 fC moves its edge by a few ps and
# stays linear. The reference buffer and the tap buffers drive ten times the current, and
# smaller kicks there were lost in the 0.3 ps of numerical noise on an edge time.
CHARGES = {"refbuf": 2e-15, "entry": 0.6e-15, "cell_inner": 0.6e-15, "cell_output": 0.6e-15,
           "tapbuf_input": 1e-15, "tapbuf_output": 1e-15}

# Every eighth launch is clean, and a parabola through the clean ones is the baseline of the
# kicked ones, so that a slow drift of the section does not read as a kick.
CLEAN_EVERY = 8

# A kick is a triangle a fifth of its node's edge time wide, at least 20 ps. Narrower pulses on
# the slow nodes only add time steps.
KICK_WIDTH = 0.2
KICK_MIN = 20e-12

# Kick window around a node's own crossing, in 20 to 80 % edge times. A node's ramp starts about
# 0.8 edge times before its crossing, and the next stage has crossed about one edge time after it.
WINDOW_BEFORE = 1.5
WINDOW_AFTER = 1.0
BIAS_POINTS = 5
NOISE_SWEEP = "dec 1 1e4 1e9"

# Upper end of the PFD's budgeted reset overlap, used when the caller has no measured one.
RESET_OVERLAP = 0.6e-9

# Section of the matrix: launch, columns 0 to 7, and real tap buffers on taps 24 and 25 (column
# 7). The two cell kicks sit three columns apart so that the first has spread over the rows
# before the second starts, and the tap buffers come last.
COLUMNS = 8
MATRIX_COLUMNS = 11

# Starve gates of the whole matrix on the bias outputs, when the columns are left out, taken
# from the rest-state AC load of the matrix scaled as the earlier estimate was (0.56 of vcp's
# 4.65 pF and 0.6 of vcn's 1.59 pF).
STARVE_N_PF = 0.95
STARVE_P_PF = 2.6
PUMP_REFERENCE = "xipump ipump ipump 0 0 sg13_lv_nmos w=16u l=10u ng=8"
BUFFERED = {24: "n0_7", 25: "n1_7"}
CELL_INNER_PHASE = 5
CELL_OUTPUT_PHASE = 17
FAR = 4


class BenchError(RuntimeError):
    pass


# nodes

def node_name(phase):
    return f"n{phase % 4}_{phase // 4}"


def node_phase(name):
    match = re.fullmatch(r"n(\d)_(\d+)", name)
    return 4 * int(match.group(2)) + int(match.group(1)) if match else None


def chain(prefix="", columns=COLUMNS, buffers=None):
    """Every traced node with the node that drives it and the direction of its edge in a rising launch.

    The reference rests high, so a launch starts at its falling edge. prefix is the matrix
    instance in the loop bench's line, and buffers lists (tap, input node, inner node).
    """
    launch = prefix + "xlaunch."
    nodes = [("ref_in", None, "fall"), ("xrefbuf.a", "ref_in", "rise"), ("clk", "xrefbuf.a", "fall"),
             (launch + "clkb", "clk", "rise"), (launch + "e", launch + "clkb", "fall"),
             (launch + "early", launch + "e", "rise"), (launch + "r", launch + "early", "fall"),
             (launch + "late", launch + "r", "rise"), (launch + "eb", launch + "early", "fall"),
             (launch + "lb", launch + "late", "fall")]
    nodes += [(f"{prefix}iclk{row}", launch + "eb", "rise") for row in range(4)]
    for column in range(columns):
        for row in range(4):
            before = f"{prefix}iclk{row}" if column == 0 else f"{prefix}n{row}_{column - 1}"
            nodes.append((f"{prefix}xcol{column}.m{row}", before, "fall"))
            nodes.append((f"{prefix}n{row}_{column}", f"{prefix}xcol{column}.m{row}", "rise"))
    if buffers is None:
        buffers = [(tap, node, f"mid{tap}") for tap, node in BUFFERED.items()]
    for tap, node, inner in buffers:
        nodes.append((inner, node, "fall"))
        nodes.append((f"ph{tap}", inner, "rise"))
    return nodes


# Kicked kinds, one kick of each in every kicked cycle. Each is read where no later kick of the
# same cycle has reached yet, less what the earlier kicks brought there.
KINDS = {
    "refbuf": "clk",
    "entry": "xlaunch.early",
    "cell_inner": f"xcol{CELL_INNER_PHASE // 4}.m{CELL_INNER_PHASE % 4}",
    "cell_output": node_name(CELL_OUTPUT_PHASE),
    "tapbuf_input": "mid24",
    "tapbuf_output": "ph25",
}

# Nodes that take a kicked kind's sensitivity, stretched to their own edge time, with the share
# of it that reaches the taps. The replica path reaches the interpolator through lb only, whose
# weights over iclk0 to iclk3 average 3/8, and eb's average 5/8.
MAPPED = {
    "refbuf_a": ("xrefbuf.a", "refbuf", 1.0),
    "launch_clkb": ("xlaunch.clkb", "refbuf", 1.0),
    "launch_e": ("xlaunch.e", "cell_inner", 1.0),
    "launch_r": ("xlaunch.r", "cell_inner", 3 / 8),
    "launch_late": ("xlaunch.late", "entry", 3 / 8),
    "launch_eb": ("xlaunch.eb", "entry", 5 / 8),
    "launch_lb": ("xlaunch.lb", "entry", 3 / 8),
}

# inputs held for each node's .noise, besides the node itself
INPUTS = {name: [driver] for name, driver, _ in chain() if driver}
INPUTS["iclk1"] = ["xlaunch.eb", "xlaunch.lb"]


# decks

def tap_loads(run):
    """The tap input stages of the loop bench's line, taken from its netlist so that both stay alike."""
    text = deck.line_netlist(run)
    found = re.search(r"\.subckt bufinput .*?\.ends bufinputs", text, re.S)
    if not found:
        raise BenchError("the loop bench's line no longer defines bufinput and bufinputs")
    return found.group(0)


def section_netlist(run, code, vctrl, bias):
    """Reference buffer, launch and a short matrix, with the bias generator or fixed starve gates.

    bias is "generator" for the transients and a pair of volts (vcn, vcp) for .noise, where the
    generator's own noise must not reach the nodes because it is counted on its own.
    """
    vdd = run["vdd"]
    lines = [tap_loads(run), "", "* reference buffer and its loads",
             "xrefbuf ref_in clk clk_ref vdd 0 refbuf", "xdivpin clk_ref vdd 0 bufinput",
             "cw_clk clk 0 20f", "cw_clk_ref clk_ref 0 10f", "", "* codes", *deck.code_sources(vdd, code)]
    share = 1 - COLUMNS / MATRIX_COLUMNS
    if bias == "generator":
        lines += ["", "* bias, with the starve gates of the columns left out as capacitors",
                  f"vforce vctrl 0 {vctrl:.5f}", "xbias vctrl vcn vcp ipump vdd 0 bias", PUMP_REFERENCE,
                  f"cstarve_n vcn 0 {STARVE_N_PF * share:.3f}p", f"cstarve_p vcp vdd {STARVE_P_PF * share:.3f}p"]
    else:
        lines += ["", "* starve gates held", f"vvcn vcn 0 {bias[0]:.5f}", f"vvcp vcp 0 {bias[1]:.5f}"]
    lines += ["", "* launch and columns", "xlaunch clk vcn vcp c0 c1 c2 iclk0 iclk1 iclk2 iclk3 vdd 0 launch",
              "cwvcn vcn 0 60f", "cwvcp vcp 0 60f"] + [f"cwc{bit} c{bit} 0 60f" for bit in range(3)]
    lines += [f"cwiclk{row} iclk{row} 0 4f" for row in range(4)]
    previous = "iclk0 iclk1 iclk2 iclk3"
    for column in range(COLUMNS):
        outputs = " ".join(f"n{row}_{column}" for row in range(4))
        lines.append(f"xcol{column} {previous} {outputs} vcn vcp c0 c1 c2 vdd 0 column")
        previous = outputs
    lines += ["", "* tap buffers with their loads, the input stage alone elsewhere, and no second string"]
    for phase in range(4 * COLUMNS):
        name = node_name(phase)
        tap = next((tap for tap, node in BUFFERED.items() if node == name), None)
        if tap is None:
            lines.append(f"xdummy{name} {name} dummy{name} vdd 0 tapbuf_input")
        else:
            lines += [f"xbuf{tap} {name} ph{tap} mid{tap} vdd 0 tapbuf", f"cwph{tap} ph{tap} 0 30f",
                      f"xinputs{tap} ph{tap} vdd 0 bufinputs"]
    lines.append(deck.adc_drivers(BUFFERED))
    return "\n".join(lines) + "\n"


def transient_head(run):
    return deck.deck_head(run, []) + "\n* A looser truncation error, as in the loop bench's line.\n.options trtol=15\n"


def noise_head(run):
    """Models and supplies without KLU, which breaks .noise."""
    includes = [run["header"], run["netlist"], deck.STDCELLS]
    return "\n".join(f".include {path}" for path in includes) + f"""

vdd vdd 0 {run['vdd']}
vdd_adc vdd_adc 0 {run['vdd']}
{deck.reference_source(run['vdd'], run['period'])}
"""


def traced_vectors(nodes=None):
    return " ".join(f"v({name})" for name, _, _ in (nodes or chain()))


def kick_source(name, node, times, charge, edge):
    width = max(KICK_MIN, KICK_WIDTH * edge)
    points = ["0 0"]
    for time in times:
        points += [f"{time - width / 2:.5e} 0", f"{time:.5e} {2 * charge / width:.5e}", f"{time + width / 2:.5e} 0"]
    return f"ikick_{name} 0 {node} pwl({' '.join(points)})"


def run_transient(run, stem, title, netlist, launches, extra="", nodes=None, steps=STEPS_PER_CYCLE):
    # a launch reaches the end of the section within two periods of its reference edge
    stop = deck.REF_START + (launches + 1) * run["period"]
    vectors = traced_vectors(nodes)
    body = [netlist, extra, ".control", "set noprogress", f"save {vectors}",
            deck.tran(run["period"], steps, stop), "set wr_singlescale", "set wr_vecnames",
            f"wrdata {stem}.dat {vectors}", "quit", ".endc", ".end"]
    path = run["folder"] / f"{stem}.sp"
    path.write_text(f"* birch-taps jitter: {title}\n" + "\n".join(body) + "\n")
    deck.ngspice(path, run)
    return measure.read_table(run["folder"] / f"{stem}.dat")


# edges

def launch_edges(data, vdd, period, launches, nodes=None, first=PRECONDITION):
    """Crossing time of every traced node for each launch from `first` on.

    Each launch is followed down the chain, every node's crossing after its driver's. The
    launches out of rest are left out, because their edge can die in the line.
    """
    t = data["time"]
    edges = {}
    for name, driver, direction in (nodes or chain()):
        column = f"v({name})"
        if column not in data:
            raise BenchError(f"{name} was not saved")
        crossings = measure.crossings(t, data[column], vdd / 2, direction)
        times = []
        for launch in range(first, launches):
            after = (deck.REF_START + launch * period - deck.EDGE) if driver is None \
                else edges[driver][launch - first] - period / 8
            later = crossings[crossings > after]
            if not len(later) or (times and later[0] <= times[-1]):
                raise BenchError(f"launch {launch} never reaches {name}")
            times.append(later[0])
        edges[name] = np.array(times)
    return edges


def edge_time(t, v, vdd, around, direction):
    """20 to 80 % time of the edge nearest to a crossing."""
    levels = (0.2 * vdd, 0.8 * vdd) if direction == "rise" else (0.8 * vdd, 0.2 * vdd)
    first, second = (measure.crossings(t, v, level, direction) for level in levels)
    start = first[first <= around]
    end = second[second >= around]
    if not len(start) or not len(end):
        raise BenchError(f"no whole edge around {around * 1e9:.3f} ns")
    return end[0] - start[-1]


def timing(run, code, vctrl):
    """Crossings and edge times of the first counted launch, which place the kick windows.

    This run only places windows, so it takes half the time steps of the kick run.
    """
    data = run_transient(run, "timing", "clean section for the kick windows",
                         transient_head(run) + section_netlist(run, code, vctrl, "generator"), PRECONDITION + 1,
                         steps=STEPS_PER_CYCLE // 2)
    edges = launch_edges(data, run["vdd"], run["period"], PRECONDITION + 1)
    counted = {name: times[0] for name, times in edges.items()}
    directions = {name: direction for name, _, direction in chain()}
    rise = {name: edge_time(data["time"], data[f"v({name})"], run["vdd"], counted[name], directions[name])
            for name in counted}
    return counted, rise


def windows(counted, rise):
    offsets = {}
    for kind, node in KINDS.items():
        offsets[kind] = np.linspace(-WINDOW_BEFORE * rise[node], WINDOW_AFTER * rise[node], KICKS)
    return offsets


# sensitivities

def launch_plan(kicks=KICKS, every=CLEAN_EVERY):
    """Which counted launches carry kicks: a clean one first, one every `every`, and a clean one last."""
    plan = []
    while plan.count(True) < kicks:
        plan.append(len(plan) % every != 0)
    plan.append(False)
    return plan


def kick_run(run, code, vctrl, counted, rise, offsets):
    """One transient whose counted launches each kick every kind once, with clean launches between.

    Edges are counted from launch SETTLED, the first clean one. The kicks are placed from the
    timing run, and their offsets are then taken again from the clean crossings of this run.
    """
    period = run["period"]
    plan = launch_plan()
    kicked = [SETTLED + index for index, kick in enumerate(plan) if kick]
    sources, times = [], {}
    for kind, node in KINDS.items():
        start = counted[node] - PRECONDITION * period
        times[kind] = np.array([start + launch * period + offset for launch, offset in zip(kicked, offsets[kind])])
        sources.append(kick_source(kind, node, times[kind], CHARGES[kind], rise[node]))
    data = run_transient(run, "kicks", f"{KICKS} charge kicks on each kind",
                         transient_head(run) + section_netlist(run, code, vctrl, "generator"),
                         SETTLED + len(plan), "* charge kicks\n" + "\n".join(sources) + "\n")
    edges = launch_edges(data, run["vdd"], period, SETTLED + len(plan), first=SETTLED)
    delta, drift, residual = shifts(edges, plan, period)
    clean = {name: times[0] for name, times in edges.items()}
    actual = {kind: times[kind] - clean[node] - (np.array(kicked) - SETTLED) * period for kind, node in KINDS.items()}
    return delta, drift, residual, data, clean, actual


def shifts(edges, plan, period):
    """Edge shift of every node in each kicked launch, against a parabola through the clean launches.

    Returns the shifts, the largest drift between the first and last clean launch, and the
    largest rms distance of the clean launches from their parabola.
    """
    plan = np.asarray(plan, dtype=bool)
    clean = np.flatnonzero(~plan)
    kicked = np.flatnonzero(plan)
    if len(clean) < 2 or not len(kicked):
        raise BenchError(f"a kick run needs clean launches around its kicks, got {plan.tolist()}")
    result, drift, residual = {}, 0.0, 0.0
    for name, times in edges.items():
        if len(times) != len(plan):
            raise BenchError(f"{name} has {len(times)} launches for a plan of {len(plan)}")
        phases = times - np.arange(len(times)) * period
        fit = np.polyfit(clean, phases[clean], min(2, len(clean) - 1))
        drift = max(drift, abs(phases[clean[-1]] - phases[clean[0]]))
        residual = max(residual, float(np.sqrt(np.mean((np.polyval(fit, clean) - phases[clean]) ** 2))))
        result[name] = phases[kicked] - np.polyval(fit, kicked)
    return result, drift, residual


def sensitivities(delta, counted, offsets, charges=CHARGES):
    """Each kind's sensitivity (s/C) where the taps feel it, from the shifts of one kick run.

    refbuf (read at the launch's first starved node) and entry (read at the interpolator outputs)
    move every tap alike. The cells give the shift of each node by its distance in phases from
    the kicked cell, and the tap buffers their own tap against their input node.
    """
    iclk = np.mean([delta[f"iclk{row}"] for row in range(4)], axis=0)
    result = {
        "refbuf": delta["xlaunch.e"] / charges["refbuf"],
        "entry": (iclk - delta["xlaunch.e"]) / charges["entry"],
    }

    starts = {kind: counted[node] + offsets[kind][0] for kind, node in KINDS.items()}
    tapbuf_start = min(starts["tapbuf_input"], starts["tapbuf_output"])
    phases = sorted((node_phase(name), name) for name in counted if node_phase(name) is not None)

    inner = [(phase, name) for phase, name in phases if starts["cell_inner"] <= counted[name] < starts["cell_output"]]
    result["cell_inner"] = by_distance(inner, CELL_INNER_PHASE, lambda phase, name: delta[name] - iclk,
                                       charges["cell_inner"])

    def incoming(phase):
        same_row = [name for other, name in inner if other % 4 == phase % 4]
        if not same_row:
            raise BenchError(f"no node of row {phase % 4} settles before the output kick")
        return delta[same_row[-1]]

    output = [(phase, name) for phase, name in phases if starts["cell_output"] <= counted[name] < tapbuf_start]
    result["cell_output"] = by_distance(output, CELL_OUTPUT_PHASE,
                                        lambda phase, name: delta[name] - incoming(phase), charges["cell_output"])

    for kind, tap in zip(("tapbuf_input", "tapbuf_output"), BUFFERED):
        result[kind] = (delta[f"ph{tap}"] - delta[BUFFERED[tap]]) / charges[kind]
    return result


def by_distance(nodes, kicked, shift, charge):
    if len(nodes) < FAR + 2:
        raise BenchError(f"only {len(nodes)} nodes read for the cell kicked at phase {kicked}")
    distances = [phase - kicked for phase, _ in nodes]
    if distances != list(range(distances[0], distances[0] + len(distances))):
        raise BenchError(f"the nodes read for the cell at phase {kicked} are not consecutive: {distances}")
    return {"distances": distances, "isf": np.array([shift(phase, name) / charge for phase, name in nodes])}


def local_shift(cell):
    """A cell's own delay change per kick: its shift summed over the four rows once it has spread."""
    return np.sum(cell["isf"][-FAR:], axis=0)


# noise

def noise_nodes():
    nodes = {kind: node for kind, node in KINDS.items()}
    nodes.update({name: node for name, (node, _, _) in MAPPED.items()})
    nodes["iclk"] = "iclk1"
    return nodes


def bias_points(data, counted, rise, offsets):
    """Node and input voltages at BIAS_POINTS times across each noise node's kick window, in a clean launch."""
    t = data["time"]
    points = {}
    for name, node in noise_nodes().items():
        span = stretched_offsets(name, rise, offsets)
        times = counted[node] + np.linspace(span[0], span[-1], BIAS_POINTS)
        held = list(dict.fromkeys([node] + INPUTS[node] + noise_block(node)[1]))
        points[name] = {"offsets": times - counted[node],
                        "volts": [{net: float(np.interp(time, t, data[f"v({net})"])) for net in held} for time in times]}
    return points


def source_kind(name):
    if name in KINDS:
        return name, 1.0
    if name == "iclk":
        return "cell_output", 1.0
    return MAPPED[name][1], MAPPED[name][2]


def stretched_offsets(name, rise, offsets):
    kind, _ = source_kind(name)
    node = noise_nodes()[name]
    return offsets[kind] * rise[node] / rise[KINDS[kind]]


def noise_block(node):
    """The one block instance that a noise node's own devices sit in, and the block ports held with it.

    A held node's noise current comes from the devices on it alone, so each block is read on its
    own, which keeps every operating point small. Its ports are held as well, so that the
    averaging resistors carry the current they carry in the launch.
    """
    if node.startswith("xrefbuf.") or node == "clk":
        return "xrefbuf ref_in clk clk_ref vdd 0 refbuf", ["ref_in", "clk"]
    if node.startswith("xlaunch.") or node.startswith("iclk"):
        iclk = [f"iclk{row}" for row in range(4)]
        return f"xlaunch clk vcn vcp c0 c1 c2 {' '.join(iclk)} vdd 0 launch", ["clk"] + iclk
    if node.startswith("mid") or node.startswith("ph"):
        tap = int(re.search(r"\d+", node).group(0))
        return f"xbuf{tap} {BUFFERED[tap]} ph{tap} mid{tap} vdd 0 tapbuf", [BUFFERED[tap], f"ph{tap}"]
    match = re.fullmatch(r"(?:xcol(\d+)\.m\d|n\d_(\d+))", node)
    if not match:
        raise BenchError(f"no block for noise node {node}")
    column = int(match.group(1) or match.group(2))
    inputs = [f"iclk{row}" if column == 0 else f"n{row}_{column - 1}" for row in range(4)]
    outputs = [f"n{row}_{column}" for row in range(4)]
    return f"xcol{column} {' '.join(inputs + outputs)} vcn vcp c0 c1 c2 vdd 0 column", inputs + outputs


def node_noise(run, code, bias, points):
    """Norton noise density at each noise node for each of its bias points.

    The node, the inputs of its stage and the ports of its block are held at their voltages in
    the clean launch, through 1 ohm noiseless resistors. The input-referred density of a
    current probe at the node is then the node's own noise current. The starve gates are held
    too, because the bias generator's noise is counted on its own.
    """
    result = {}
    for name, point in points.items():
        node = noise_nodes()[name]
        instance, block_inputs = noise_block(node)
        nets = list(dict.fromkeys([node] + INPUTS[node] + block_inputs))
        lines = [noise_head(run), *deck.code_sources(run["vdd"], code),
                 f"vvcn vcn 0 {bias[0]:.5f}", f"vvcp vcp 0 {bias[1]:.5f}", instance,
                 f"iprobe 0 {node} dc 0 ac 1"]
        for index, net in enumerate(nets):
            lines += [f"vhold{index} hold{index} 0 0", f"rhold{index} {net} hold{index} 1 noisy=0"]
        lines += [".control", "set noprogress", "set wr_singlescale", "set wr_vecnames"]
        for number, volts in enumerate(point["volts"]):
            lines += [f"alter vhold{index} dc = {volts[net]:.5f}" for index, net in enumerate(nets)]
            lines += [f"noise v({node}, hold0) iprobe {NOISE_SWEEP}",
                      "setplot noise1", "let density = inoise_spectrum * inoise_spectrum",
                      f"wrdata noise_{name}_{number}.dat density", "destroy all"]
        lines += ["quit", ".endc", ".end"]
        path = run["folder"] / f"noise_{name}.sp"
        path.write_text(f"* birch-taps jitter: noise of {node} at the bias points of a clean launch\n"
                        + "\n".join(lines) + "\n")
        deck.ngspice(path, run)

        white, flicker = [], []
        for number in range(len(point["volts"])):
            table = measure.read_table(run["folder"] / f"noise_{name}_{number}.dat")
            w, f = model.white_and_flicker(table["frequency"], table["density"])
            white.append(w)
            flicker.append(f)
        result[name] = {"offsets": point["offsets"], "white": np.array(white), "flicker": np.array(flicker)}
    return result


def delay_shares(counted):
    """Shares of a cell's delay set by its N starve (inner node falling) and its P starve (output rising).

    Taken from the clean crossings of columns 2 to 5, away from the ends of the section.
    """
    falling = rising = 0.0
    for column in range(2, 6):
        for row in range(4):
            inner = counted[f"xcol{column}.m{row}"]
            stages = (inner - counted[f"n{row}_{column - 1}"], counted[f"n{row}_{column}"] - inner)
            if min(stages) <= 0:
                raise BenchError(f"column {column} row {row} has stage delays {stages}")
            falling += stages[0]
            rising += stages[1]
    return falling / (falling + rising), rising / (falling + rising)


def combined_bias_density(gains, shares, vcn, vcp, difference):
    """Density of the delay-weighted bias noise, as a VCTRL noise.

    A change of vcn moves the N-limited share of every delay, and vcp the P-limited share, each
    as the same change of VCTRL through its own gain would. The cross term of the two outputs
    comes from the density of their difference.
    """
    a, b = shares[0] / gains[0], shares[1] / gains[1]
    vcn, vcp = np.asarray(vcn), np.asarray(vcp)
    cross = (vcn + vcp - np.asarray(difference)) / 2
    if np.any(np.abs(cross) > np.sqrt(vcn * vcp) * (1 + 1e-3)):
        raise BenchError("the bias outputs' difference is noisier than the two outputs allow")
    density = a * a * vcn + b * b * vcp + 2 * a * b * cross
    if np.any(density <= 0):
        raise BenchError("the combined bias noise density is not positive")
    return density


def bias_noise(run, vctrl, shares):
    """Starve gate voltages, and the bias generator's noise as a VCTRL noise: the estimate and a bound.

    The outputs' noise keeps the roll-off of the output nodes, which the line sees. The bound
    takes the larger of the two outputs, each over its own gain, as moving every starved delay.
    """
    lines = [noise_head(run), f"vforce vctrl 0 dc {vctrl:.5f} ac 1", "xbias vctrl vcn vcp ipump vdd 0 bias",
             PUMP_REFERENCE, f"cstarve_n vcn 0 {STARVE_N_PF}p", f"cstarve_p vcp vdd {STARVE_P_PF}p",
             ".control", "set noprogress", "set wr_singlescale", "set wr_vecnames", "op",
             "echo bias_vcn = $&v(vcn)", "echo bias_vcp = $&v(vcp)", "ac lin 1 1e4 1e4",
             "let gain_vcn = real(v(vcn))", "let gain_vcp = real(v(vcp))",
             "echo bias_gain_vcn = $&gain_vcn", "echo bias_gain_vcp = $&gain_vcp", "destroy all"]
    for name, output in (("vcn", "v(vcn)"), ("vcp", "v(vcp)"), ("difference", "v(vcn, vcp)")):
        lines += [f"noise {output} vforce dec 5 1e4 1e9", "setplot noise1",
                  "let density = onoise_spectrum * onoise_spectrum",
                  f"wrdata bias_{name}.dat density", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    path = run["folder"] / "bias_noise.sp"
    path.write_text(f"* birch-taps jitter: bias generator noise at {vctrl:.4f} V\n" + "\n".join(lines) + "\n")
    text = deck.ngspice(path, run)
    printed = {}
    for line in text.splitlines():
        for name in ("vcn", "vcp", "gain_vcn", "gain_vcp"):
            if line.startswith(f"bias_{name} = "):
                printed[name] = float(line.split("=")[1])
    if len(printed) != 4 or printed["gain_vcn"] == 0 or printed["gain_vcp"] == 0:
        raise BenchError(f"bias generator outputs and gains not printed: {printed}")
    gains = (printed["gain_vcn"], printed["gain_vcp"])
    tables = {name: measure.read_table(run["folder"] / f"bias_{name}.dat") for name in ("vcn", "vcp", "difference")}
    freqs = tables["vcn"]["frequency"]
    densities = [tables[name]["density"] for name in ("vcn", "vcp", "difference")]
    estimate = combined_bias_density(gains, shares, *densities)
    bound = np.maximum(densities[0] / gains[0] ** 2, densities[1] / gains[1] ** 2)
    return (printed["vcn"], printed["vcp"]), freqs, estimate, bound


def pump_noise(run, vctrl):
    """Noise current density of the pump into VCTRL with up and dn both on, as in the reset overlap."""
    vdd = run["vdd"]
    lines = [noise_head(run), f"vhold hold 0 {vctrl:.5f}", "rhold vctrl hold 1 noisy=0",
             "iprobe 0 vctrl dc 0 ac 1", f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0",
             "vpreset0 preset0 0 0", "vpreset1 preset1 0 0",
             f"vmid vmid 0 {deck.VMID_FRACTION * vdd}", f"vlow vlow 0 {deck.VLOW_FRACTION * vdd}",
             "xbias vctrl vcn vcp ipump vdd 0 bias", "xcp up upb dn dnb preset0 preset1 vmid vlow vctrl ipump vdd 0 cp",
             ".control", "set noprogress", "set wr_singlescale", "set wr_vecnames",
             f"noise v(vctrl, hold) iprobe {NOISE_SWEEP}",
             "setplot noise1", "let density = inoise_spectrum * inoise_spectrum",
             "wrdata pump_noise.dat density", "quit", ".endc", ".end"]
    path = run["folder"] / "pump_noise.sp"
    path.write_text(f"* birch-taps jitter: pump noise at {vctrl:.4f} V\n" + "\n".join(lines) + "\n")
    deck.ngspice(path, run)
    table = measure.read_table(run["folder"] / "pump_noise.dat")
    return model.white_and_flicker(table["frequency"], table["density"])


# sources

def sources(measured, offsets, noise, rise, directions, gain, replica_share, pump, bias):
    """Every noise source of the DLL as the model takes it."""
    result = []
    common = {"refbuf": measured["refbuf"], "entry": measured["entry"],
              "cell_inner": local_shift(measured["cell_inner"]), "cell_output": local_shift(measured["cell_output"])}

    def everywhere(values):
        return np.tile(values, (model.TAPS, 1))

    def add(name, block, isf, tau, node_noise):
        result.append({"name": name, "block": block, "tau": tau, "isf": isf,
                       "white": np.interp(tau, node_noise["offsets"], node_noise["white"]),
                       "flicker": np.interp(tau, node_noise["offsets"], node_noise["flicker"])})

    # reference buffer and launch, common to every tap
    add("refbuf_clk", "refbuf", everywhere(common["refbuf"]), offsets["refbuf"], noise["refbuf"])
    add("launch_early", "launch", everywhere(common["entry"]), offsets["entry"], noise["entry"])
    for name, (node, kind, weight) in MAPPED.items():
        tau = stretched_offsets(name, rise, offsets)
        sign = 1.0 if directions[node] == directions[KINDS[kind]] else -1.0
        block = "refbuf" if name.startswith("refbuf") else "launch"
        add(name, block, everywhere(sign * weight * common[kind]), tau, noise[name])

    # The interpolator outputs sit on the averaging string a column ahead of column 0, so they
    # take the cell output's sensitivity by distance.
    output = measured["cell_output"]
    iclk_tau = stretched_offsets("iclk", rise, offsets)
    for row in range(4):
        isf = model.line_isf(output["isf"], output["distances"], row - 4)
        add(f"launch_iclk{row}", "launch", isf, iclk_tau, noise["iclk"])

    # matrix, every cell alike
    for kind, label in (("cell_inner", "inner"), ("cell_output", "output")):
        cell = measured[kind]
        for phase in range(4 * MATRIX_COLUMNS):
            isf = model.line_isf(cell["isf"], cell["distances"], phase)
            add(f"matrix_{label}_{node_name(phase)}", "matrix", isf, offsets[kind], noise[kind])

    # tap buffers, each on its own tap
    for kind in ("tapbuf_input", "tapbuf_output"):
        for tap in range(model.TAPS):
            isf = np.zeros((model.TAPS, KICKS))
            isf[tap] = measured[kind]
            add(f"{kind}_{tap}", "tapbuf", isf, offsets[kind], noise[kind])

    # bias generator, a slow VCTRL-like source that moves every starved delay
    bias_freqs, bias_density = bias
    result.append({"name": "bias", "block": "pump_bias", "freqs": bias_freqs, "psd": bias_density,
                   "gain": model.correction_gain(replica_share) * gain})

    # pump, charge into VCTRL during the reset overlap read as loop error
    current, overlap, (white, flicker) = pump["current"], pump["overlap"], pump["noise"]
    result.append({"name": "pump", "block": "pump_bias", "entry": "error", "tau": np.array([0.0, overlap]),
                   "isf": np.full(2, 1 / current), "white": np.full(2, white), "flicker": np.full(2, flicker)})
    return result


# entry point

def estimate(run, corner, loop_transfer):
    """Random jitter estimate at one corner, in figures for the model bench.

    run is the bench's run (deck.corner()); corner holds the lock point: code, vctrl (V) and
    gain, |dD/dVCTRL| of the line from tap 0 to tap 32 (s/V), and may hold reset_overlap (s).
    loop_transfer(f) is the loop's correction at offset f.
    """
    try:
        code, vctrl, gain = int(corner["code"]), float(corner["vctrl"]), abs(float(corner["gain"]))
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"lock point incomplete: {error}") from error
    if not (0 <= code <= 7 and 0 < vctrl < run["vdd"] and gain > 0):
        raise BenchError(f"lock point out of range: code {code}, {vctrl} V, {gain} s/V")
    overlap = float(corner.get("reset_overlap", RESET_OVERLAP))

    counted, rise = timing(run, code, vctrl)
    offsets = windows(counted, rise)
    delta, drift, residual, data, clean, offsets = kick_run(run, code, vctrl, counted, rise, offsets)
    measured = sensitivities(delta, clean, offsets)

    starve, bias_freqs, bias_density, bias_bound = bias_noise(run, vctrl, delay_shares(clean))
    noise = node_noise(run, code, starve, bias_points(data, clean, rise, offsets))
    i_up, i_dn = deck.pump_currents(run, vctrl, "jitter_pump")
    pump = {"current": 0.5 * (i_up + i_dn), "overlap": overlap, "noise": pump_noise(run, vctrl)}

    # Every starved stage from the launch clock to tap 0 moves with a correction, tap 0 too.
    replica_share = (counted["n0_1"] - counted["clk"]) / run["period"]
    directions = {name: direction for name, _, direction in chain()}
    noise_sources = sources(measured, offsets, noise, rise, directions, gain, replica_share, pump,
                            (bias_freqs, bias_density))
    found = model.tap_jitter(noise_sources, loop_transfer, replica_share)
    kinds = by_kind(found["source_rms"])

    figures = {
        "jitter_rms_ps": found["rms"] * 1e12,
        "jitter_worst_tap": found["worst_tap"],
        "jitter_worst_source": max(kinds, key=kinds.get),
        "jitter_worst_block": found["worst_block"],
        "jitter_kick_drift_ps": drift * 1e12,
        "jitter_kick_baseline_ps": residual * 1e12,
        "jitter_replica_share": replica_share,
        "jitter_pump_ua": pump["current"] * 1e6,
    }
    figures.update({f"jitter_{block}_ps": value * 1e12 for block, value in found["block_rms"].items()})
    figures.update({f"jitter_source_{kind}_ps": value * 1e12 for kind, value in kinds.items()})
    held = model.tap_jitter(noise_sources, loop_transfer, 0.0)
    figures["jitter_tap0_held_ps"] = held["rms"] * 1e12
    bound = [source for source in noise_sources if source["name"] != "bias"] + [
        {"name": "bias", "block": "pump_bias", "freqs": bias_freqs, "psd": bias_bound,
         "gain": model.correction_gain(replica_share) * gain}]
    bounded = model.tap_jitter(bound, loop_transfer, replica_share)
    figures["jitter_bias_bound_ps"] = bounded["source_rms"]["bias"] * 1e12
    figures["jitter_rms_bias_bound_ps"] = bounded["rms"] * 1e12
    figures.update({f"jitter_tap{tap}_ps": value * 1e12 for tap, value in found["tap_rms"].items()})
    record(run, measured, offsets, noise, found, figures)
    return figures


def by_kind(source_rms):
    """rms at the worst tap of each kind of source, every node of a kind together."""
    kinds = {}
    for name, value in source_rms.items():
        kind = re.sub(r"(_n\d_\d+|_\d+|\d)$", "", name)
        kinds[kind] = kinds.get(kind, 0.0) + value ** 2
    return {kind: math.sqrt(value) for kind, value in kinds.items()}


def record(run, measured, offsets, noise, found, figures):
    """Sensitivities, noise and figures of the run, for the plot and the notes."""
    data = {"corner": run["name"], "figures": figures, "freqs": found["freqs"].tolist(),
            "worst_tap_psd": {k: v.tolist() for k, v in found["block_psd"].items()},
            "source_rms_ps": {k: v * 1e12 for k, v in found["source_rms"].items()},
            "offsets": {k: v.tolist() for k, v in offsets.items()},
            "noise": {k: {field: np.asarray(v[field]).tolist() for field in v} for k, v in noise.items()},
            "isf": {k: (v.tolist() if isinstance(v, np.ndarray) else
                        {"distances": v["distances"], "isf": v["isf"].tolist()}) for k, v in measured.items()}}
    (run["folder"] / "jitter.json").write_text(json.dumps(data, indent=1) + "\n")


# standalone run

def lock_point(run, argv):
    """Code and VCTRL as given, or by the loop bench's search and line fit, with the line's gain there."""
    if len(argv) == 3:
        return {"code": int(argv[0]), "vctrl": float(argv[1]), "gain": float(argv[2]) * 1e-9}
    if argv:
        code, vctrl = int(argv[0]), float(argv[1])
        low, high = deck.VLOW_FRACTION * run["vdd"], deck.VMID_FRACTION * run["vdd"]
        volts = [low, high, vctrl]
        delays = [deck.line_delay(run, code, v, deck.FIT_SPAN)[0] for v in volts]
        coefficients = deck.fit_rate(volts, delays)
    else:
        code = deck.choose_code(run)
        fit = deck.line_fit(run, code)
        coefficients = fit["coefficients"]
        vctrl = deck.fitted_vctrl(coefficients, run["period"], 0.1 * run["vdd"], 0.95 * run["vdd"])
    return {"code": code, "vctrl": vctrl, "gain": abs(deck.fitted_gain(coefficients, vctrl))}


def main(argv):
    if len(argv) < 2 or argv[1] not in ("estimate", "check") or (argv[1] == "check" and len(argv) != 5):
        print("\n".join(__doc__.strip().splitlines()[-2:]), file=sys.stderr)
        return 2
    run = deck.corner()
    deck.write_spiceinit(run["folder"])
    if argv[1] == "check":
        return check(run, {"code": int(argv[2]), "vctrl": float(argv[3])}, argv[4])

    point = lock_point(run, argv[2:5])
    print(f"code = {point['code']}")
    print(f"vctrl_lock_v = {point['vctrl']:.4f}")
    print(f"line_gain_ns_per_v = {point['gain'] * 1e9:.4f}")
    # the pump charges the whole VCTRL node, as in the model
    capacitance = deck.vctrl_capacitance(run)
    print(f"vctrl_capacitance_pf = {capacitance * 1e12:.4f}")
    i_up, i_dn = deck.pump_currents(run, point["vctrl"], "pump_lock")
    beta = 0.5 * (i_up + i_dn) * point["gain"] / capacitance
    print(f"beta = {beta:.4f}")
    print(f"bandwidth_mhz = {deck.bandwidth_mhz(beta, run['fref']):.3f}")
    setup = sum(run["cpu"].values())
    run["cpu"].clear()

    figures = estimate(run, point, model.first_order_loop(beta))
    print("# random jitter, an estimate from .noise at the bias points and charge kicks, schematic")
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"# {name}: {value}")
        else:
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_lock_point_s = {setup:.1f}")
    for stem, seconds in run["cpu"].items():
        print(f"cpu_{stem}_s = {seconds:.1f}")
    print(f"cpu_estimate_s = {sum(run['cpu'].values()):.1f}")
    return 0


def check(run, point, section):
    """The cell output's kicks on the whole line against the section's sensitivity by distance.

    The node is n1_4 of the loop bench's line (phase 17, tap 13), read at the tap buffer outputs,
    with the same kick grid rule as the section. What matters for the estimate is the integral
    of h^2 (white noise) and of h (flicker) at each tap.
    """
    period = run["period"]
    prefix = "xmatrix."
    phase = 17
    nodes = chain(prefix, MATRIX_COLUMNS, [(tap, f"{prefix}{node_name(tap + 4)}", f"{prefix}mid{node_name(tap + 4)[1:]}")
                                           for tap in range(model.TAPS)])
    kicked = prefix + node_name(phase)
    netlist = deck.line_netlist(run) + "\n".join(deck.code_sources(run["vdd"], point["code"])) + \
        f"\nvforce vctrl 0 {point['vctrl']:.5f}\n"

    data = run_transient(run, "check_timing", "clean line for the check", netlist, PRECONDITION + 1, nodes=nodes)
    edges = launch_edges(data, run["vdd"], period, PRECONDITION + 1, nodes)
    counted = edges[kicked][0]
    rise = edge_time(data["time"], data[f"v({kicked})"], run["vdd"], counted, "rise")
    offsets = np.linspace(-WINDOW_BEFORE * rise, WINDOW_AFTER * rise, KICKS)

    plan = launch_plan()
    launches = [SETTLED + index for index, kick in enumerate(plan) if kick]
    start = counted - PRECONDITION * period
    charge = CHARGES["cell_output"]
    kicks = kick_source("cell_output", kicked, [start + launch * period + offset
                                                for launch, offset in zip(launches, offsets)], charge, rise)
    data = run_transient(run, "check_kicks", f"{KICKS} kicks on the cell output in the whole line", netlist,
                         SETTLED + len(plan), "* charge kicks\n" + kicks + "\n", nodes)
    delta, drift, residual = shifts(launch_edges(data, run["vdd"], period, SETTLED + len(plan), nodes, SETTLED), plan, period)

    recorded = json.loads(Path(section).read_text())
    cell = recorded["isf"]["cell_output"]
    section_isf = model.line_isf(np.array(cell["isf"]), cell["distances"], phase)
    section_tau = np.array(recorded["offsets"]["cell_output"])
    weights_line = model._trapezoid_weights(offsets)
    weights_section = model._trapezoid_weights(section_tau)
    rows = []
    for tap in range(phase - 4, model.TAPS):
        line = delta[f"ph{tap}"] / charge
        rows.append((tap, np.sqrt(np.sum(line ** 2 * weights_line)), np.sqrt(np.sum(section_isf[tap] ** 2 * weights_section)),
                     np.sum(line * weights_line), np.sum(section_isf[tap] * weights_section)))
    print(f"check_drift_ps = {drift * 1e12:.3f}")
    print(f"check_baseline_ps = {residual * 1e12:.3f}")
    print("# tap, rms sensitivity of the whole line and the section (s/C times root s), mean sensitivity of each (s^2/C)")
    for tap, white_line, white_section, mean_line, mean_section in rows:
        print(f"check_tap{tap} = {white_line:.4e} {white_section:.4e} {mean_line:.4e} {mean_section:.4e}")
    total_line = math.sqrt(sum(row[1] ** 2 for row in rows))
    total_section = math.sqrt(sum(row[2] ** 2 for row in rows))
    print(f"check_white_ratio = {total_line / total_section:.4f}")
    print(f"check_flicker_ratio = {sum(row[3] for row in rows) / sum(row[4] for row in rows):.4f}")
    for stem, seconds in run["cpu"].items():
        print(f"cpu_{stem}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, deck.BenchError, measure.MeasureError, model.JitterError) as failure:
        print(f"jitter bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
