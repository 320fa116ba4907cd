"""Line delay, tap 0 to tap 32, against VCTRL for every load code."""

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from .parameters import CODES


def code_weights(delay):
    """w_c of D_c(V) = D_0(V) + w_c (D_7(V) - D_0(V)), fitted where the code and both ends were measured.

    NaN for a code that shares no such point.
    """
    span = delay[CODES - 1] - delay[0]
    weights = np.full(CODES, np.nan)
    weights[0], weights[CODES - 1] = 0.0, 1.0
    for code in range(1, CODES - 1):
        shared = ~np.isnan(delay[code]) & ~np.isnan(span)
        if shared.any():
            excess = delay[code][shared] - delay[0][shared]
            weights[code] = float(np.dot(excess, span[shared]) / np.dot(span[shared], span[shared]))
    return weights


class Line:
    """1/D is interpolated with a monotone cubic, and straight beyond the last points.

    Where a code was not measured but codes 0 and 7 were, it takes their shape: the separable
    form plus its own misfit, interpolated between the points it has. Every measured point is
    kept exactly, and a code's curve passes through its own points only where there is nothing
    to fill from.
    """

    def __init__(self, params):
        grid = params.line_vctrl
        measured_delay = params.line_delay
        self.weights = code_weights(measured_delay)
        self.residual = np.zeros(CODES)
        # per code: (1/D interpolator, lowest and highest point, end slopes), None below two points
        self.curves = []
        ends = ~np.isnan(measured_delay[0]) & ~np.isnan(measured_delay[CODES - 1])
        for code in range(CODES):
            row = measured_delay[code].copy()
            own = ~np.isnan(row)
            shared = own & ends
            if shared.any():
                separable = measured_delay[0] + self.weights[code] * (measured_delay[CODES - 1] - measured_delay[0])
                misfit = row[shared] - separable[shared]
                self.residual[code] = float(np.max(np.abs(misfit) / row[shared]))
                fill = ends & ~own
                row[fill] = separable[fill] + np.interp(grid[fill], grid[shared], misfit)
            known = ~np.isnan(row)
            if known.sum() < 2:
                self.curves.append(None)
                continue
            if np.any(row[known] <= 0):
                raise ValueError(f"a line delay of code {code} is not positive")
            volts = grid[known]
            rate = PchipInterpolator(volts, 1.0 / row[known])
            slope = rate.derivative()
            self.curves.append((rate, volts[0], volts[-1], float(slope(volts[0])), float(slope(volts[-1]))))
        if all(curve is None for curve in self.curves):
            raise ValueError("no code has two line points")

    def usable(self, code):
        return self.curves[code] is not None

    def _rate(self, code, v):
        if self.curves[code] is None:
            raise ValueError(f"code {code} has fewer than two line points")
        rate, low, high, slope_low, slope_high = self.curves[code]
        if v < low:
            value = rate(low) + slope_low * (v - low)
        elif v > high:
            value = rate(high) + slope_high * (v - high)
        else:
            value = rate(v)
        # a starved line stops well before VCTRL reaches ground
        return max(float(value), 0.02 * float(rate(low)))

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
