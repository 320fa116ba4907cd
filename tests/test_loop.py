# loop bench: code search, start point, cycle count and decks

from pathlib import Path

import numpy as np
import pytest

from benches import loop

NS = 1e-9
T = loop.PERIOD


def fake_lines(monkeypatch, line):
    """Replace the open-loop runs by line(code, vctrl), and record the points asked for."""
    asked = []

    def point(run, code, vctrl):
        asked.append((code, round(vctrl, 4)))
        return line(code, vctrl), 0.6 * NS

    monkeypatch.setattr(loop, "line_point", point)
    return asked


def linear_rate(code, vctrl, vdd=1.2):
    """Lines whose 1/line rises linearly with VCTRL, each code 15 % longer than the one below."""
    return 1.15 ** (code - 2) / (0.15e9 + 0.3e9 * vctrl / vdd)


@pytest.mark.parametrize("rate, expected", [(0.5, 3), (0.7, 2), (0.2, 7), (3.0, 0)])
def test_choose_code_takes_the_largest_code_shorter_than_t(monkeypatch, rate, expected):
    # at vmid code c is (1 + rate c / 7) times a line 20 % short of T, and at vlow twice that
    def line(code, vctrl):
        base = 0.8 * T * (1 + rate * code / 7)
        return base if vctrl > 0.5 else 2 * base
    asked = fake_lines(monkeypatch, line)
    assert loop.choose_code({"vdd": 1.2}) == expected
    assert asked[0] == (4, 0.6)
    assert len(asked) == 4


def test_choose_code_steps_up_when_short_at_vlow(monkeypatch):
    fake_lines(monkeypatch, lambda code, vctrl: 0.5 * T * (1 + code / 7))
    assert loop.choose_code({"vdd": 1.2}) == 7
    fake_lines(monkeypatch, lambda code, vctrl: (0.9 if vctrl > 0.5 else 0.95) * T * (1 + code / 70))
    assert loop.choose_code({"vdd": 1.2}) == 7


def test_start_point_hits_t16_early(monkeypatch):
    fake_lines(monkeypatch, linear_rate)
    v_start, gain, phase = loop.start_point({"vdd": 1.2}, 2)
    target = T + loop.START_ERROR
    assert linear_rate(2, v_start) == pytest.approx(target, rel=1e-9)
    # d(line)/dV at the start point, negative since the line shortens as VCTRL rises
    slope = -(0.3e9 / 1.2) * target ** 2
    assert gain == pytest.approx(slope, rel=1e-6)
    assert phase == pytest.approx(0.6 * NS)


def test_start_point_refuses_a_rising_line(monkeypatch):
    fake_lines(monkeypatch, lambda code, vctrl: T * (0.8 + 0.3 * vctrl))
    with pytest.raises(loop.BenchError):
        loop.start_point({"vdd": 1.2}, 3)


def test_start_point_refuses_a_point_outside_the_bias(monkeypatch):
    fake_lines(monkeypatch, lambda code, vctrl: 3 * linear_rate(code, vctrl))
    with pytest.raises(loop.BenchError):
        loop.start_point({"vdd": 1.2}, 0)


@pytest.mark.parametrize("beta, cycles", [(0.3, 60), (0.1, 64), (0.075, 80), (0.06, 95), (0.047, 100)])
def test_loop_cycles(beta, cycles):
    assert loop.loop_cycles(beta) == cycles


@pytest.mark.parametrize("beta", [0.0, -0.1, 1.0, float("nan")])
def test_loop_cycles_refuse_a_loop_that_cannot_settle(beta):
    with pytest.raises(loop.BenchError):
        loop.loop_cycles(beta)


def test_both_decks_share_one_head():
    run = {"header": Path("/kit/header.spice"), "netlist": Path("/cells.spice"), "vdd": 1.2}
    dll, line = loop.dll_netlist(run), loop.line_netlist(run)
    for text in (dll, line):
        assert text.count("sg13g2_inv_4") == 33
        assert "pulse(1.2 0 " in text
        assert text.count("rref refsrc ref_in 200") == 1
    assert "xdll " in dll and "xdll " not in line
    assert line.count("sg13g2_buf_1") == 99
