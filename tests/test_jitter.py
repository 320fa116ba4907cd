# random jitter estimate: equations, loop shaping, worst picks and the bench's kick arithmetic

import math

import numpy as np
import pytest

from benches import jitter as bench
from model import jitter as model

K_BOLTZMANN = 1.380649e-23
PS = 1e-12
T = 4e-9


def open_loop(f):
    return 0.0


def closed_loop(f):
    return 1.0


def kick_source(name, tap_rows, tau, isf, white=0.0, flicker=0.0, block="test"):
    """A kicked node seen on the given taps only, with flat noise over its window."""
    rows = np.zeros((model.TAPS, len(tau)))
    for tap in tap_rows:
        rows[tap] = isf
    return {"name": name, "block": block, "tau": np.asarray(tau), "isf": rows,
            "white": np.full(len(tau), white), "flicker": np.full(len(tau), flicker)}


# known answers

def inverter_sigma(current, capacitance, vdd, gm, gamma=1.0, temp=300.0):
    """Thermal jitter of an inverter charging C with a constant current, by hand.

    A charge q at any time before the mid-supply crossing moves it by -q/I, and after it by
    nothing, so the ISF is -1/I over t_c = C vdd / 2I. With the two-sided density 2kT gamma gm,
    sigma^2 = 2kT gamma gm t_c / I^2 = kT gamma gm C vdd / I^3.
    """
    return math.sqrt(K_BOLTZMANN * temp * gamma * gm * capacitance * vdd / current ** 3)


def test_inverter_thermal_jitter_matches_hand_figure():
    current, capacitance, vdd, gm = 50e-6, 20e-15, 1.2, 0.5e-3
    crossing = capacitance * vdd / (2 * current)
    tau = np.linspace(-crossing, 2 * crossing, 301)
    isf = np.where(tau <= 0, -1 / current, 0.0)
    white = 4 * K_BOLTZMANN * 300.0 * gm
    freqs = np.geomspace(1e4, 1e10, 13)
    fitted_white, fitted_flicker = model.white_and_flicker(freqs, np.full(13, white))
    source = kick_source("inverter", [8], tau, isf, fitted_white, fitted_flicker)

    found = model.tap_jitter([source], open_loop)
    hand = inverter_sigma(current, capacitance, vdd, gm)
    assert hand == pytest.approx(0.63 * PS, rel=0.01)
    # the band 10 kHz to 125 MHz holds all but 8e-5 of the white edge noise, and the ISF's step
    # falls between grid points, which costs under 0.5 %
    assert found["rms"] == pytest.approx(hand, rel=0.005)
    assert found["worst_tap"] == 8


def test_flicker_of_a_flat_isf():
    """A flat ISF h over a window w under flicker F/f gives (h w)^2 F ln(f2/f1)."""
    current, window, flicker = 20e-6, 0.45e-9, 1e-14
    source = kick_source("pump_like", [4], [0.0, window], np.full(2, 1 / current), flicker=flicker)
    found = model.tap_jitter([source], open_loop)
    hand = (window / current) * math.sqrt(flicker * math.log(125e6 / 10e3))
    assert found["rms"] == pytest.approx(hand, rel=0.01)


def test_white_and_flicker_fit():
    freqs = np.geomspace(1e4, 1e9, 11)
    white, flicker = model.white_and_flicker(freqs, 3e-24 + 2e-17 / freqs)
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)
    assert model.white_and_flicker(freqs, np.full(11, 5e-24)) == pytest.approx((5e-24, 0.0), abs=1e-30)
    white, flicker = model.white_and_flicker(freqs, 2e-17 / freqs)
    assert white == pytest.approx(0.0, abs=1e-30) and flicker == pytest.approx(2e-17, rel=1e-6)


# the loop

def test_loop_removes_slow_line_noise_spread_along_the_line():
    """Flicker that moves tap k by k/32 of the line is corrected away below the bandwidth."""
    tau = [0.0, 100 * PS]
    rows = np.outer(np.arange(model.TAPS) / 32, np.full(2, 1e5))
    source = {"name": "line", "block": "test", "tau": np.array(tau), "isf": rows,
              "white": np.zeros(2), "flicker": np.full(2, 1e-16)}
    left = model.tap_jitter([source], closed_loop)
    kept = model.tap_jitter([source], open_loop)
    assert kept["rms"] > 0.1 * PS
    assert left["rms"] < 1e-6 * kept["rms"]
    assert kept["worst_tap"] == 28


def test_tap_32_noise_reaches_tap_k_as_k_over_32():
    """Below the bandwidth tap k keeps n_k - (k/32) n_32, so noise of tap 32 alone lands on tap k as k/32."""
    source = kick_source("tap32", [32], [0.0, 50 * PS], np.full(2, 1e5), flicker=1e-16)
    alone = model.tap_jitter([kick_source("tap32", [12], [0.0, 50 * PS], np.full(2, 1e5), flicker=1e-16)],
                             open_loop, channels=[12])["rms"]
    for tap in (4, 12, 28):
        found = model.tap_jitter([source], closed_loop, channels=[tap])
        assert found["rms"] == pytest.approx(tap / 32 * alone, rel=1e-3)


def test_common_noise_passes_and_tap_0_is_the_next_launch():
    """Noise common to every tap (reference buffer) cancels in e = t32[n] - t0[n+1] at low frequencies.

    With the sign of tap 0 swapped, or with tap 0 taken in the same launch and no delay, tap 28 would
    keep 1 - 2 * 28/32 or exactly 1 of it at every frequency; it keeps 1 only at low frequency.
    """
    source = kick_source("common", range(model.TAPS), [0.0, 50 * PS], np.full(2, 1e5), flicker=1e-16)
    reference = model.tap_jitter([source], open_loop, channels=[28])["rms"]
    low = model.residual(source["isf"], np.array([1e3]), closed_loop)
    assert low[28, 0, 0] == pytest.approx(1e5, rel=1e-4)
    nyquist = model.residual(source["isf"], np.array([125e6]), closed_loop)
    assert nyquist[28, 0, 0].real == pytest.approx(1e5 * (1 - 2 * 28 / 32), rel=1e-6)
    found = model.tap_jitter([source], closed_loop, channels=[28])["rms"]
    assert 0.95 * reference < found < reference


def test_replica_share_moves_tap_0_too():
    gain = model.correction_gain(0.25)
    assert gain[0] == pytest.approx(0.25) and gain[32] == pytest.approx(1.25) and gain[16] == pytest.approx(0.75)


def test_first_order_loop():
    transfer = model.first_order_loop(0.2)
    assert abs(transfer(1e3)) == pytest.approx(1.0, abs=1e-4)
    assert abs(transfer(125e6)) == pytest.approx(0.2 / 1.8, rel=1e-6)
    with pytest.raises(model.JitterError):
        model.first_order_loop(0.0)


def test_pump_enters_as_loop_error():
    """Pump charge is corrected like a phase error, so tap k keeps k/32 of q/Icp below the bandwidth."""
    source = {"name": "pump", "block": "pump_bias", "entry": "error", "tau": np.array([0.0, 0.5e-9]),
              "isf": np.full(2, 1 / 20e-6), "white": np.zeros(2), "flicker": np.full(2, 1e-14)}
    whole = (0.5e-9 / 20e-6) * math.sqrt(1e-14 * math.log(125e6 / 10e3))
    assert model.tap_jitter([source], closed_loop, channels=[16])["rms"] == pytest.approx(0.5 * whole, rel=1e-3)
    assert model.tap_jitter([source], open_loop, channels=[16])["rms"] == pytest.approx(0.0, abs=1e-20)


def test_static_source():
    freqs = np.array([1e3, 1e10])
    source = {"name": "bias", "block": "pump_bias", "freqs": freqs, "psd": np.full(2, 1e-14),
              "gain": np.arange(model.TAPS) / 32 * 5e-9}
    found = model.tap_jitter([source], open_loop, channels=[8, 16])
    assert found["tap_rms"][16] == pytest.approx(2 * found["tap_rms"][8], rel=1e-9)
    assert found["tap_rms"][16] == pytest.approx(2.5e-9 * math.sqrt(1e-14 * (125e6 - 10e3)), rel=1e-6)


# worst tap and source, both orders

@pytest.mark.parametrize("big, small", [(8, 20), (20, 8)])
def test_worst_tap_both_orders(big, small):
    tau = [0.0, 100 * PS]
    sources = [kick_source("first", [big], tau, np.full(2, 3e5), white=1e-23, block="matrix"),
               kick_source("second", [small], tau, np.full(2, 2e5), white=1e-23, block="launch")]
    found = model.tap_jitter(sources, open_loop)
    assert found["worst_tap"] == big
    assert found["worst_block"] == "matrix"
    assert found["tap_rms"][small] < found["rms"]


@pytest.mark.parametrize("scale, worst", [((3e5, 2e5), "matrix"), ((2e5, 3e5), "launch")])
def test_worst_source_both_orders(scale, worst):
    tau = [0.0, 100 * PS]
    sources = [kick_source("first", [12], tau, np.full(2, scale[0]), white=1e-23, block="matrix"),
               kick_source("second", [12], tau, np.full(2, scale[1]), white=1e-23, block="launch")]
    found = model.tap_jitter(sources, open_loop)
    assert found["worst_block"] == worst
    assert found["rms"] == pytest.approx(math.hypot(*found["block_rms"].values()))


# sensitivity along the line

def test_line_isf_by_distance_and_far_field():
    distances = list(range(-1, 7))
    values = np.array([[10.0 * d] for d in distances])
    isf = model.line_isf(values, distances, phase=9)
    assert isf[5, 0] == pytest.approx(0.0)          # tap 5 is phase 9 itself: distance 0
    assert isf[4, 0] == pytest.approx(-10.0)        # one phase upstream
    assert isf[3, 0] == 0.0                          # two upstream, not reached
    assert isf[11, 0] == pytest.approx(60.0)        # distance 6, the last measured
    assert isf[12, 0] == pytest.approx(30.0)        # distance 7 takes the row of distance 3
    assert isf[32, 0] == pytest.approx(30.0)        # distance 27 takes distance 3
    assert isf[31, 0] == pytest.approx(60.0)        # distance 26 takes distance 6


# missing or garbled inputs

def test_bad_inputs_fail():
    freqs = np.geomspace(1e4, 1e9, 6)
    with pytest.raises(model.JitterError):
        model.white_and_flicker(freqs, np.full(5, 1e-24))
    with pytest.raises(model.JitterError):
        model.white_and_flicker(freqs, np.array([1e-24, np.nan, 1e-24, 1e-24, 1e-24, 1e-24]))
    with pytest.raises(model.JitterError):
        model.white_and_flicker(freqs, np.full(6, -1e-24))
    with pytest.raises(model.JitterError):
        model.tap_jitter([], open_loop)
    source = kick_source("a", [4], [0.0, 1e-10], np.ones(2), white=1e-24)
    with pytest.raises(model.JitterError):
        model.tap_jitter([source, dict(source)], open_loop)
    with pytest.raises(model.JitterError):
        model.tap_jitter([{"name": "x", "block": "y"}], open_loop)
    with pytest.raises(model.JitterError):
        model.tap_jitter([dict(source, tau=np.array([1e-10, 0.0]))], open_loop)
    with pytest.raises(model.JitterError):
        model.tap_jitter([dict(source, isf=np.ones((5, 2)))], open_loop)
    with pytest.raises(model.JitterError):
        model.line_isf(np.ones((3, 2)), [0, 2, 3], phase=4)
    with pytest.raises(model.JitterError):
        model.tap_jitter([source], open_loop, channels=[32])


def test_estimate_needs_a_whole_lock_point():
    run = {"vdd": 1.2}
    for corner in ({}, {"code": 4, "vctrl": 0.55}, {"code": 4, "vctrl": "x", "gain": 5e-9},
                   {"code": 9, "vctrl": 0.55, "gain": 5e-9}):
        with pytest.raises(bench.BenchError):
            bench.estimate(run, corner, open_loop)


# the bench's kick arithmetic

def test_launch_plan():
    plan = bench.launch_plan(20, 8)
    assert plan.count(True) == 20 and not plan[0] and not plan[-1]
    assert [index for index, kick in enumerate(plan) if not kick] == [0, 8, 16, 23]


def test_shifts_against_a_drifting_baseline():
    plan = bench.launch_plan(6, 3)
    launches = np.arange(len(plan))
    drift = 0.1 * PS * launches + 0.02 * PS * launches ** 2
    kicked = np.zeros(len(plan))
    shifts = [2 * PS, -1 * PS, 0.5 * PS, 0.0, 3 * PS, -2 * PS]
    kicked[np.array(plan)] = shifts
    edges = {"node": 1e-9 + launches * T + drift + kicked}
    delta, found_drift, residual = bench.shifts(edges, plan, T)
    assert delta["node"] == pytest.approx(shifts, abs=1e-18)
    assert found_drift == pytest.approx(drift[-1], rel=1e-6)
    assert residual == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(bench.BenchError):
        bench.shifts({"node": edges["node"][:-1]}, plan, T)
    with pytest.raises(bench.BenchError):
        bench.shifts(edges, [True] * len(plan), T)


def test_launch_edges_follow_the_chain_and_fail_on_a_missing_node():
    with pytest.raises(bench.BenchError):
        bench.launch_edges({"time": np.linspace(0, 1e-8, 10), "v(ref_in)": np.zeros(10)}, 1.2, T, 1)


def test_sensitivities_subtract_what_came_before():
    """Each kind is read less the earlier kicks' shift, and the tap buffers against their input node."""
    kicks = 2
    counted = {name: index * 50e-12 for index, (name, _, _) in enumerate(bench.chain())}
    offsets = {kind: np.array([-1e-12, 1e-12]) for kind in bench.KINDS}
    delta = {name: np.zeros(kicks) for name in counted}
    q = bench.CHARGES
    names = list(counted)

    def after(node, shift):
        for name in names[names.index(node):]:
            delta[name] = delta[name] + shift

    after("xlaunch.e", np.array([1.0, -1.0]) * PS)          # reference buffer kick
    after("iclk0", np.array([2.0, 3.0]) * PS)               # entry kick, on every later node
    delta["n2_2"] = delta["n2_2"] + 4 * PS                   # inner cell kick at phase 5, distance 5
    delta["ph25"] = delta["ph25"] + 5 * PS                   # tap buffer output on tap 25
    found = bench.sensitivities(delta, counted, offsets)
    assert found["refbuf"] == pytest.approx(np.array([1.0, -1.0]) * PS / q["refbuf"])
    assert found["entry"] == pytest.approx(np.array([2.0, 3.0]) * PS / q["entry"])
    inner = found["cell_inner"]
    assert inner["isf"][inner["distances"].index(5)] == pytest.approx(np.full(kicks, 4 * PS / q["cell_inner"]))
    assert inner["isf"][inner["distances"].index(4)] == pytest.approx(np.zeros(kicks), abs=1e-3)
    assert found["tapbuf_output"] == pytest.approx(np.full(kicks, 5 * PS / q["tapbuf_output"]))
    assert found["tapbuf_input"] == pytest.approx(np.zeros(kicks), abs=1e-3)


def test_sources_grouped_by_kind():
    kinds = bench.by_kind({"matrix_inner_n0_1": 3.0, "matrix_inner_n3_10": 4.0, "tapbuf_input_12": 1.0,
                           "launch_iclk0": 1.0, "launch_iclk3": 1.0, "bias": 2.0})
    assert kinds == pytest.approx({"matrix_inner": 5.0, "tapbuf_input": 1.0, "launch_iclk": math.sqrt(2), "bias": 2.0})


def test_noise_blocks():
    instance, held = bench.noise_block("xcol4.m1")
    assert instance.startswith("xcol4 n0_3 n1_3 n2_3 n3_3 n0_4") and held[:4] == ["n0_3", "n1_3", "n2_3", "n3_3"]
    assert bench.noise_block("n1_0")[1][:4] == ["iclk0", "iclk1", "iclk2", "iclk3"]
    assert bench.noise_block("ph25")[1] == ["n1_7", "ph25"]
    assert bench.noise_block("xlaunch.eb")[1][0] == "clk"
    with pytest.raises(bench.BenchError):
        bench.noise_block("vctrl")


def test_bias_noise_that_moves_like_vctrl_is_vctrl_noise():
    """Outputs driven by one VCTRL-like noise x give back x whatever the delay split."""
    x = np.array([1e-12, 4e-14])
    gains = (0.4, -0.7)
    vcn, vcp, difference = gains[0] ** 2 * x, gains[1] ** 2 * x, (gains[0] - gains[1]) ** 2 * x
    for shares in ((0.5, 0.5), (0.3, 0.7)):
        assert bench.combined_bias_density(gains, shares, vcn, vcp, difference) == pytest.approx(x)
    # independent outputs add by their shares, each over its own gain
    found = bench.combined_bias_density(gains, (0.5, 0.5), vcn, np.zeros(2) + 1e-30, vcn)
    assert found == pytest.approx(0.25 * x, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.combined_bias_density(gains, (0.5, 0.5), vcn, vcp, 10 * difference)
    with pytest.raises(bench.BenchError):
        bench.combined_bias_density(gains, (0.5, 0.5), vcn, vcp, np.zeros(2))


def test_delay_shares():
    counted = {}
    for column in range(1, 6):
        for row in range(4):
            start = column * 500e-12 + row * 125e-12
            counted[f"n{row}_{column}"] = start
            counted[f"xcol{column}.m{row}"] = start - 300e-12
    assert bench.delay_shares(counted) == pytest.approx((0.4, 0.6))
    counted["xcol3.m1"] = counted["n1_3"] + 1e-9
    with pytest.raises(bench.BenchError):
        bench.delay_shares(counted)
