"""Line delay, tap 0 to tap 32, against VCTRL for every load code."""

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from .parameters import CODES


def code_weights(delay):
    """w_c of D_c(V) = D_0(V) + w_c (D_7(V) - D_0(V)), fitted to each code's measured points."""
    span = delay[CODES - 1] - delay[0]
    weights = np.zeros(CODES)
    weights[CODES - 1] = 1.0
    for code in range(1, CODES - 1):
        measured = ~np.isnan(delay[code])
        if not measured.any():
            raise ValueError(f"code {code} has no measured point")
        excess = delay[code][measured] - delay[0][measured]
        weights[code] = float(np.dot(excess, span[measured]) / np.dot(span[measured], span[measured]))
    return weights


class Line:
    """1/D is interpolated with a monotone cubic, and straight beyond the last points.

    A code with points missing takes the shape of codes 0 and 7 between its own points: the
    separable form plus its own misfit, interpolated between the points it has. So every
    measured point is kept exactly.
    """

    def __init__(self, params):
        self.vctrl = params.line_vctrl
        self.weights = code_weights(params.line_delay)
        delay = params.line_delay.copy()
        self.residual = np.zeros(CODES)
        for code in range(CODES):
            separable = delay[0] + self.weights[code] * (delay[CODES - 1] - delay[0])
            measured = ~np.isnan(delay[code])
            misfit = delay[code][measured] - separable[measured]
            self.residual[code] = float(np.max(np.abs(misfit) / delay[code][measured]))
            if not measured.all():
                delay[code] = separable + np.interp(self.vctrl, self.vctrl[measured], misfit)
        if np.any(delay <= 0):
            raise ValueError("a line delay is not positive")
        self.delay_table = delay
        self.rate = [PchipInterpolator(self.vctrl, 1.0 / row) for row in delay]
        self.slope_low = [float(r.derivative()(self.vctrl[0])) for r in self.rate]
        self.slope_high = [float(r.derivative()(self.vctrl[-1])) for r in self.rate]

    def _rate(self, code, v):
        low, high = self.vctrl[0], self.vctrl[-1]
        if v < low:
            value = self.rate[code](low) + self.slope_low[code] * (v - low)
        elif v > high:
            value = self.rate[code](high) + self.slope_high[code] * (v - high)
        else:
            value = self.rate[code](v)
        # a starved line stops well before VCTRL reaches ground
        return max(float(value), 0.02 * float(self.rate[code](low)))

    def delay(self, code, v):
        return 1.0 / self._rate(code, v)

    def gain(self, code, v, dv=1e-4):
        """dL/dVCTRL in s/V (negative: the line shortens as VCTRL rises)."""
        return (self.delay(code, v + dv) - self.delay(code, v - dv)) / (2 * dv)

    def lock_vctrl(self, code, period, low, high):
        """VCTRL at which the code's line is one period, or None outside [low, high]."""
        f_low = self.delay(code, low) - period
        f_high = self.delay(code, high) - period
        if f_low < 0 or f_high > 0:
            return None
        return brentq(lambda v: self.delay(code, v) - period, low, high, xtol=1e-7)
