"""The loop linearised at its lock point: beta, the cycle-to-cycle state space, bandwidth."""

import numpy as np

from .line import Line
from .parameters import CODES


def lock_points(params, fref_hz, line=None):
    """(code, VCTRL) of every code whose line is one period inside the window."""
    line = line or Line(params)
    period = 1.0 / fref_hz
    points = []
    for code in range(CODES):
        if not line.usable(code):
            continue
        v = line.lock_vctrl(code, period, params.under, params.over)
        if v is not None:
            points.append((code, v))
    return points


def beta(params, code, vctrl, line=None):
    """Fraction of a line error removed in one cycle: Icp |dL/dV| / C at the lock point."""
    line = line or Line(params)
    up = np.interp(vctrl, params.pump_vctrl, params.pump_up)
    dn = np.interp(vctrl, params.pump_vctrl, params.pump_dn)
    return 0.5 * (up + dn) * abs(line.gain(code, vctrl)) / params.capacitance


def state_space(params, code, vctrl, fref_hz, line=None):
    """x = (VCTRL, lagged VCTRL, tap-0 delay) just after the pump's charge at a ph0 edge.

    e[n+1] = c x[n] + d[n] and x[n+1] = A x[n] + B d[n], with d a disturbance of the line or
    of the reference period. The edge's cells see the lagged VCTRL relaxing towards VCTRL
    during the flight, so the line takes (1 - g) of VCTRL and g of the lagged value, where g
    is the mean of exp(-t/lag) over one period. The starved cells ahead of tap 0 (a share s
    of the line) run in the last s of the period before the next ph0, where the lagged value
    weighs h, and a later tap 0 makes the error smaller:
    e[n+1] = L[n] + D0[n] - D0[n+1] - T.
    """
    line = line or Line(params)
    period = 1.0 / fref_hz
    lag = params.bias_lag
    share = params.tap0_share
    a = np.exp(-period / lag)
    g = lag / period * (1 - a)
    h = (lag / (share * period) * (np.exp(-(1 - share) * period / lag) - a)) if share > 0 else 0.0
    gain = line.gain(code, vctrl)
    up = np.interp(vctrl, params.pump_vctrl, params.pump_up)
    dn = np.interp(vctrl, params.pump_vctrl, params.pump_dn)
    k = 0.5 * (up + dn) / params.capacitance
    ahead = share * gain * np.array([1 - h, h])
    c = np.array([gain * (1 - g) - ahead[0], gain * g - ahead[1], 1.0])
    A = np.array([[1 + k * c[0], k * c[1], k * c[2]],
                  [1 - a, a, 0.0],
                  [ahead[0], ahead[1], 0.0]])
    B = np.array([k, 0.0, 0.0])
    return A, B, c


def loop_transfer(params, code, fref_hz, vctrl=None, line=None):
    """f -> share of a line or reference disturbance at offset f that the loop corrects."""
    line = line or Line(params)
    if vctrl is None:
        vctrl = line.lock_vctrl(code, 1.0 / fref_hz, params.under, params.over)
        if vctrl is None:
            raise ValueError(f"code {code} does not lock at {fref_hz / 1e6:.1f} MHz inside the window")
    A, B, c = state_space(params, code, vctrl, fref_hz, line)

    def transfer(f_hz):
        f = np.atleast_1d(np.asarray(f_hz, dtype=float))
        z = np.exp(2j * np.pi * f / fref_hz)
        out = np.empty(f.shape, dtype=complex)
        for i, zi in enumerate(z):
            out[i] = -c @ np.linalg.solve(zi * np.eye(len(B)) - A, B)
        return out if np.ndim(f_hz) else out[0]

    return transfer


def bandwidth_hz(params, code, fref_hz, vctrl=None, line=None, points=4000):
    """Lowest offset frequency at which the corrected share falls to 1/sqrt(2)."""
    transfer = loop_transfer(params, code, fref_hz, vctrl, line)
    f = np.linspace(fref_hz / points, fref_hz / 2, points)
    magnitude = np.abs(transfer(f))
    below = np.nonzero(magnitude < 2 ** -0.5)[0]
    if len(below) == 0:
        return fref_hz / 2
    i = below[0]
    if i == 0:
        return f[0]
    f0, f1 = f[i - 1], f[i]
    m0, m1 = magnitude[i - 1], magnitude[i]
    return f0 + (f1 - f0) * (m0 - 2 ** -0.5) / (m0 - m1)


def peaking_db(params, code, fref_hz, vctrl=None, line=None, points=2000):
    """Largest gain of the correction transfer over offsets up to half the reference, in dB."""
    transfer = loop_transfer(params, code, fref_hz, vctrl, line)
    f = np.linspace(fref_hz / points, fref_hz / 2, points)
    return float(20 * np.log10(np.max(np.abs(transfer(f)))))
