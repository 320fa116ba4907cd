# shared deck pieces: reference, run environment, open-loop line search and fit

import numpy as np
import pytest

from benches import deck

# the module imports measure under its own name, so its errors are that module's
measure = deck.measure

NS = 1e-9
PS = 1e-12
T = 4 * NS
SIGNOFF = {"SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_NETLIST": "/cells.spice", "SIGNOFF_DIR": "/run",
           "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}


# reference

@pytest.mark.parametrize("text, fref, period", [
    (None, 250e6, 4 * NS), ("250", 250e6, 4 * NS), ("200", 200e6, 5 * NS), (" 320 ", 320e6, 3.125 * NS),
    ("262.5", 262.5e6, 1 / 262.5e6),
])
def test_the_reference_sets_the_period(text, fref, period):
    environ = dict(SIGNOFF)
    if text is not None:
        environ[deck.FREF_VARIABLE] = text
    run = deck.corner(environ)
    assert run["fref"] == pytest.approx(fref, rel=1e-12)
    assert run["period"] == pytest.approx(period, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "250MHz", "2.5e8", "nan", "inf", "199", "321", "-250"])
def test_a_garbled_or_outside_reference_fails(text):
    with pytest.raises(deck.BenchError):
        deck.reference_frequency({deck.FREF_VARIABLE: text})
    with pytest.raises(deck.BenchError):
        deck.corner(dict(SIGNOFF, **{deck.FREF_VARIABLE: text}))


def test_a_run_outside_signoff_fails():
    with pytest.raises(deck.BenchError):
        deck.corner({name: value for name, value in SIGNOFF.items() if name != "SIGNOFF_VDD"})


def test_the_reference_source_and_time_step_follow_the_period():
    assert deck.reference_source(1.2, 5 * NS).startswith(
        "vref refsrc 0 pulse(1.2 0 1.0000e-10 8.0000e-11 8.0000e-11 2.420000e-09 5.000000e-09)")
    assert deck.reference_source(1.2, T).startswith(
        "vref refsrc 0 pulse(1.2 0 1.0000e-10 8.0000e-11 8.0000e-11 1.920000e-09 4.000000e-09)")
    assert deck.tran(5 * NS, 50, 20 * NS) == "tran 1.0000e-10 2.0000e-08 0 1.0000e-10"
    run = {"header": "/kit/header.spice", "netlist": "/cells.spice", "vdd": 1.2, "period": 3.125 * NS}
    assert deck.line_netlist(run).count("3.125000e-09)") == 1


# open-loop line

def fake_lines(monkeypatch, line):
    """Replace the open-loop runs by line(code, vctrl), and record the points asked for."""
    asked = []

    def point(run, code, vctrl, span=None):
        asked.append((code, round(vctrl, 4)))
        return line(code, vctrl), 0.6 * NS, 100 * PS

    monkeypatch.setattr(deck, "line_point", point)
    return asked


def linear_rate(code, vctrl, vdd=1.2):
    """Lines whose 1/line rises linearly with VCTRL, each code 15 % longer than the one below."""
    return 1.15 ** (code - 2) / (0.15e9 + 0.3e9 * vctrl / vdd)


def curved_line(code, vctrl):
    """1/line = 0.1 + 0.5 v - 0.2 v^2 per ns, a line that is not linear in 1/line."""
    return 1 / ((0.1 + 0.5 * vctrl - 0.2 * vctrl ** 2) * 1e9)


# code search

@pytest.mark.parametrize("rate, expected", [(0.5, 3), (0.7, 2), (0.2, 7), (3.0, 0)])
def test_choose_code_takes_the_largest_code_shorter_than_t(monkeypatch, rate, expected):
    # at vmid code c is (1 + rate c / 7) times a line 20 % short of T, and at vlow twice that
    def line(code, vctrl):
        base = 0.8 * T * (1 + rate * code / 7)
        return base if vctrl > 0.5 else 2 * base
    asked = fake_lines(monkeypatch, line)
    assert deck.choose_code({"vdd": 1.2, "period": T}) == expected
    assert asked[0] == (4, 0.6)
    assert len(asked) == 4


def test_choose_code_steps_up_when_short_at_vlow(monkeypatch):
    fake_lines(monkeypatch, lambda code, vctrl: 0.5 * T * (1 + code / 7))
    assert deck.choose_code({"vdd": 1.2, "period": T}) == 7
    fake_lines(monkeypatch, lambda code, vctrl: (0.9 if vctrl > 0.5 else 0.95) * T * (1 + code / 70))
    assert deck.choose_code({"vdd": 1.2, "period": T}) == 7


def test_a_line_longer_than_its_run_reads_long(monkeypatch):
    fake_lines(monkeypatch, lambda code, vctrl: float("inf") if code > 1 else 0.9 * T)
    assert deck.choose_code({"vdd": 1.2, "period": T}) == 2


def test_a_point_read_too_long_runs_again_only_on_a_longer_span(monkeypatch):
    runs = []

    def line_run(run, code, vctrl, span, stem):
        runs.append((code, span))
        return (float("inf") if span < deck.FIT_SPAN else 4.6 * NS), 0.6 * NS, 100 * PS

    monkeypatch.setattr(deck, "line_run", line_run)
    run = {"vdd": 1.2, "period": T}
    assert deck.line_point(run, 5, 0.6) == (float("inf"), 0.6 * NS, 100 * PS)
    assert deck.line_point(run, 5, 0.6) == (float("inf"), 0.6 * NS, 100 * PS)
    assert deck.line_point(run, 5, 0.6, deck.FIT_SPAN)[0] == 4.6 * NS
    assert deck.line_point(run, 5, 0.6)[0] == 4.6 * NS
    assert runs == [(5, deck.SEARCH_SPAN), (5, deck.FIT_SPAN)]


# line fit

def test_two_points_give_the_straight_line_in_rate():
    volts = [0.4, 0.6]
    coefficients = deck.fit_rate(volts, [linear_rate(2, v) for v in volts])
    assert coefficients == pytest.approx([0.3e9 / 1.2, 0.15e9], rel=1e-9)
    assert deck.fitted_delay(coefficients, 0.5) == pytest.approx(linear_rate(2, 0.5), rel=1e-9)


def test_three_points_give_the_parabola_in_either_order():
    volts = [0.4, 0.6, 0.52]
    expected = [-0.2e9, 0.5e9, 0.1e9]
    for order in (volts, volts[::-1]):
        coefficients = deck.fit_rate(order, [curved_line(0, v) for v in order])
        assert coefficients == pytest.approx(expected, rel=1e-6)
    # dD/dV = -(0.5 - 0.4 v) / (1/D)^2 in ns/V
    gain = deck.fitted_gain(coefficients, 0.5)
    assert gain == pytest.approx(-(0.5 - 0.4 * 0.5) * 1e9 * curved_line(0, 0.5) ** 2, rel=1e-6)
    assert gain < 0


def test_fitted_vctrl_finds_the_one_crossing_in_range():
    coefficients = deck.fit_rate([0.4, 0.6, 0.52], [curved_line(0, v) for v in (0.4, 0.6, 0.52)])
    v = deck.fitted_vctrl(coefficients, T, 0.1, 1.1)
    assert curved_line(0, v) == pytest.approx(T, rel=1e-9)
    assert v == pytest.approx((0.5 - np.sqrt(0.25 - 0.8 * 0.15)) / 0.4, rel=1e-9)
    with pytest.raises(deck.BenchError):
        deck.fitted_vctrl(coefficients, 10 * T, 0.1, 1.1)


@pytest.mark.parametrize("volts, delays", [
    ([0.4, 0.6], [4.4 * NS, float("nan")]),
    ([0.4, 0.6], [float("inf"), 3.8 * NS]),
    ([0.4, 0.6], [4.4 * NS, -3.8 * NS]),
    ([0.4, 0.4], [4.4 * NS, 3.8 * NS]),
    ([0.4, 0.6], [3.8 * NS, 4.4 * NS]),
    ([0.4], [4.4 * NS]),
    ([0.4, 0.5, 0.6], [4.4 * NS, 3.8 * NS]),
])
def test_fit_refuses_missing_or_wrong_points(volts, delays):
    with pytest.raises(deck.BenchError):
        deck.fit_rate(volts, delays)


def test_line_fit_places_lock_and_start_on_the_fitted_line(monkeypatch):
    asked = fake_lines(monkeypatch, curved_line)
    fit = deck.line_fit({"vdd": 1.2, "period": T}, 3)
    coefficients = fit["coefficients"]
    assert [v for _, v in asked][:2] == [0.396, 0.6]
    # the third point sits where the straight line through the first two reaches T
    straight = deck.fit_rate([0.396, 0.6], [curved_line(3, 0.396), curved_line(3, 0.6)])
    assert fit["volts"][2] == pytest.approx(deck.fitted_vctrl(straight, T, 0.1, 1.2), abs=1e-4)
    for v, delay in zip(fit["volts"], fit["delays"]):
        assert deck.fitted_delay(coefficients, v) == pytest.approx(delay, rel=1e-9)
    assert curved_line(3, fit["v_start"]) == pytest.approx(T + deck.START_ERROR * T, rel=1e-9)
    assert fit["phase"] == pytest.approx(0.6 * NS)
    assert fit["rise"] == pytest.approx(100 * PS)


def test_line_fit_refuses_a_rising_line(monkeypatch):
    fake_lines(monkeypatch, lambda code, vctrl: T * (0.8 + 0.3 * vctrl))
    with pytest.raises(deck.BenchError):
        deck.line_fit({"vdd": 1.2, "period": T}, 3)


def test_the_search_measures_against_the_runs_period(monkeypatch):
    # the same lines give a longer code for a longer period
    def line(code, vctrl):
        return (3.6 * NS if vctrl > 0.5 else 4.4 * NS) * (1 + code / 14)

    fake_lines(monkeypatch, line)
    assert deck.choose_code({"vdd": 1.2, "period": 4 * NS}) == 1
    fake_lines(monkeypatch, line)
    assert deck.choose_code({"vdd": 1.2, "period": 5 * NS}) == 5


def fake_runs(monkeypatch, longest):
    """Line runs that read a 5 ns line only on a span of at least longest periods, with their stems."""
    runs = []

    def line_run(run, code, vctrl, span, stem):
        runs.append((code, span, stem))
        return (5 * NS if span >= longest else float("inf")), 0.6 * NS, 100 * PS

    monkeypatch.setattr(deck, "line_run", line_run)
    return runs


def test_a_long_point_that_needs_its_length_runs_on_longer_spans(monkeypatch):
    runs = fake_runs(monkeypatch, 3.9)
    run = {"vdd": 1.2, "period": T}
    assert deck.line_delay(run, 5, 0.4, deck.FIT_SPAN)[0] == 5 * NS
    assert [span for _, span, _ in runs] == pytest.approx([2.5, 4.0])
    # a search point reads long and stays long, without another run
    assert deck.line_point(run, 6, 0.6) == (float("inf"), 0.6 * NS, 100 * PS)
    assert len(runs) == 3
    # the point asked again for its length has a stem of its own
    assert deck.line_delay(run, 6, 0.6)[0] == 5 * NS
    assert [stem for _, _, stem in runs] == ["line_c5_0", "line_c5_1", "line_c6_2", "line_c6_3", "line_c6_4"]
    assert [span for _, span, _ in runs][2:] == pytest.approx([2.0, 3.2, 5.12])


def test_a_point_still_too_long_after_two_longer_runs_fails(monkeypatch):
    runs = fake_runs(monkeypatch, 7.0)
    with pytest.raises(deck.BenchError):
        deck.line_delay({"vdd": 1.2, "period": T}, 5, 0.4, deck.FIT_SPAN)
    assert [span for _, span, _ in runs] == pytest.approx([2.5, 4.0, 6.4])


def test_a_line_fit_point_too_long_for_its_run_is_run_longer(monkeypatch):
    runs = []

    def line_run(run, code, vctrl, span, stem):
        runs.append(span)
        delay = 1 / ((0.03 + 0.3 * vctrl) * 1e9)
        # tap 0 comes 0.9 periods after its reference edge
        return (delay if delay < (span - 0.9) * T else float("inf")), 0.9 * T, 100 * PS

    monkeypatch.setattr(deck, "line_run", line_run)
    fit = deck.line_fit({"vdd": 1.2, "period": T}, 3)
    assert fit["delays"][0] == pytest.approx(1 / (0.03 + 0.3 * 0.396) * NS) and fit["delays"][0] > 1.6 * T
    assert runs == pytest.approx([2.5, 4.0, 2.5, 2.0])
    assert fit["volts"][2] == pytest.approx((0.25 - 0.03) / 0.3, abs=1e-4)


# the whole DLL's VCTRL node

def test_vctrl_capacitance_reads_the_whole_dlls_node(monkeypatch, tmp_path):
    from pathlib import Path
    run = {"header": Path("/kit/header.spice"), "netlist": Path("/cells.spice"), "vdd": 1.2, "period": T,
           "folder": tmp_path}
    monkeypatch.setattr(deck, "ngspice", lambda path, run: "Circuit: x\ncapacitance = 8.13437E-13\n")
    assert deck.vctrl_capacitance(run) == pytest.approx(0.813437e-12, rel=1e-9)
    text = (tmp_path / "vctrl_node.sp").read_text()
    # the whole DLL at mid-supply with pump_en low, not the loop capacitor alone
    assert "xdll " in text and "vhold vctrl 0 dc 0.60000 ac 1" in text and ".ic" not in text
    assert "vpump pump_src 0 pwl(0 0 1.0000e+00 0" in text


@pytest.mark.parametrize("answer", ["Circuit: x\ncapacitance = -1e-13\n", "Circuit: x\n",
                                    "capacitance = 1e-13\ncapacitance = 2e-13\n",
                                    "capacitance = one\n"])
def test_vctrl_capacitance_refuses_a_missing_or_garbled_answer(monkeypatch, tmp_path, answer):
    from pathlib import Path
    run = {"header": Path("/kit/header.spice"), "netlist": Path("/cells.spice"), "vdd": 1.2, "period": T,
           "folder": tmp_path}
    monkeypatch.setattr(deck, "ngspice", lambda path, run: answer)
    with pytest.raises((deck.BenchError, ValueError)):
        deck.vctrl_capacitance(run)


# pump alone, inputs in phase

KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* slow
.lib {KIT}/cornerMOSlv.lib mos_ss
.lib {KIT}/cornerMOShv.lib mos_ss
.lib {KIT}/cornerRES.lib res_wcs
.lib {KIT}/cornerCAP.lib cap_wcs
.lib {KIT}/cornerHBT.lib hbt_wcs
.lib {KIT}/cornerDIO.lib dio_ss
.include {KIT}/sg13g2_bondpad.lib
.option seed=1 
.temp 125
.param vdd=1.14
"""


@pytest.mark.parametrize("seed", [1, 6])
def test_mismatch_header_is_a_signoff_sample(seed):
    # as signoff wrote sample 2 of the pump bench at slow, with the seed of the sample asked for
    text = deck.mismatch_header(HEADER, seed)
    assert text == HEADER.replace("mos_ss\n", "mos_ss_mismatch\n").replace("res_wcs", "res_wcs_mismatch") \
        .replace("cap_wcs", "cap_wcs_mismatch").replace("hbt_wcs", "hbt_wcs_mismatch") \
        .replace(".option seed=1 ", f".option seed={seed}")
    assert "dio_ss\n" in text and "dio_ss_mismatch" not in text


@pytest.mark.parametrize("header, seed", [
    (HEADER, 0), (HEADER, 1.0), (HEADER, None),
    (HEADER.replace(".option seed=1 \n", ""), 1),
    (HEADER.replace(f".lib {KIT}/cornerCAP.lib cap_wcs\n", ""), 1),
    (HEADER.replace("cap_wcs", "cap_wcs_mismatch"), 1),
    (HEADER + f".lib {KIT}/cornerRES.lib res_bcs\n", 1),
    (HEADER + ".option seed=4\n", 1),
])
def test_mismatch_header_refuses_a_header_it_cannot_turn(header, seed):
    with pytest.raises(deck.BenchError):
        deck.mismatch_header(header, seed)


def instances(text):
    """(name, cell) of every subcircuit instance, in order."""
    return [(words[0].lower(), words[-1].lower()) for words in (line.split() for line in text.splitlines())
            if words and words[0][0] in "xX"]


def test_inphase_pump_places_the_pump_benchs_devices_in_its_order():
    # the seeds draw the pump bench's samples only while its instances come in the same order
    run = {"netlist": "/cells.spice", "vdd": 1.14, "period": T}
    text = deck.inphase_pump_netlist(run, "/kit/header_seed2.spice", 0.4475)
    pump_bench = (deck.ROOT / "benches" / "pump.sp").read_text()
    assert instances(text) == instances(pump_bench)
    assert ".include /kit/header_seed2.spice\n" in text
    assert "vhold hold 0 0.44750\n" in text and "vcharge hold vctrl 0\n" in text
    assert "xbias hold vcn vcp ipump vdd 0 bias" in text
    assert "ra clk a 200\nrb clk b 200\n" in text


@pytest.mark.parametrize("period", [T, 5 * NS])
def test_inphase_pump_follows_the_period(period):
    text = deck.inphase_pump_netlist({"netlist": "/cells.spice", "vdd": 1.2, "period": period}, "/h.spice", 0.6)
    assert f"pulse(0 1.2 {0.49 * period:.4e} 8.0000e-11 8.0000e-11 {period / 2 - 80e-12:.4e} {period:.6e})" in text
    assert f"pwl(0 0 {0.625 * period:.4e} 0 " in text
