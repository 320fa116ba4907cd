"""The DLL cycle by cycle: ph0 and ph32 edges, a tri-state PFD, the pump, presets and samplers."""

import bisect
import math
from collections import deque

import numpy as np

from .line import Line

PRESET_RELEASED, PRESET_VDD, PRESET_VMID, PRESET_VLOW = 0, 1, 2, 3
SAMPLED_TAPS = (4, 8, 12, 16, 20, 24, 28, 32)
CELLS = 8
HELD_STEP = 1e-9


class Loop:
    """VCTRL moves by the pump's charge over the loop capacitor, and the line follows VCTRL
    through the bias generator's first-order lag. An edge launched at ph0 crosses the eight
    cells one after another, each at the lagged VCTRL of its moment, so a line that is still
    moving is read as it is during the flight.

    Tap 0 itself comes after starved cells (the launch's replica and the first columns), so
    ph0 moves with VCTRL too, by tap0_share of the line's move.

    The PFD compares ph32 (a, dn) with ph0 (b, up). Both rise on their own edge and clear
    together a reset overlap after the later one, so each comparison adds (I_up - I_dn) times
    the overlap to the charge of the pulse that led.

    The pump's replica takes a few hundred nanoseconds to come back after the VDD preset is
    released, so each comparison also adds the release run's charge error at its time since
    that release.
    """

    def __init__(self, params, fref_hz, vctrl, seed=1, aperture=5e-12):
        self.params = params
        self.line_model = Line(params)
        self.period = 1.0 / fref_hz
        self.vctrl = float(vctrl)
        self.lagged = float(vctrl)
        self.time = 0.0
        self.next_edge = 0.0
        self.code = 0
        self.random = np.random.default_rng(seed)
        self.aperture = aperture
        self.tap0_share = params.tap0_share

        self.launches = deque(maxlen=8)
        self.arrivals = []
        self.armed = False
        self.up_since = None
        self.dn_since = None
        self.pump_en = False
        self.preset = PRESET_VDD
        self.released_at = None

        self.tap_q = 0
        self.error = math.nan
        self.charge_log = []

    # levels and currents
    def target(self, preset):
        p = self.params
        return {PRESET_VDD: p.vdd, PRESET_VMID: p.vmid, PRESET_VLOW: p.vlow}.get(preset)

    def currents(self, v):
        p = self.params
        return float(np.interp(v, p.pump_vctrl, p.pump_up)), float(np.interp(v, p.pump_vctrl, p.pump_dn))

    def recovery_charge(self):
        """Charge error of the pump's replica at this time since the release from the VDD preset."""
        p = self.params
        if self.released_at is None or p.release_time is None:
            return 0.0
        return float(np.interp(self.time - self.released_at, p.release_time, p.release_charge, right=0.0))

    @property
    def under(self):
        return self.vctrl < self.params.under

    @property
    def over(self):
        return self.vctrl > self.params.over

    @property
    def line(self):
        return self.line_model.delay(self.code, self.lagged)

    # continuous state
    def _evolve(self, v0, w0, current, preset, dt):
        """(VCTRL, lagged VCTRL) after dt with a constant pump current and an optional preset."""
        p = self.params
        lag = p.bias_lag
        slope = current / p.capacitance
        target = self.target(preset)
        if target is None:
            v = v0 + slope * dt
            w = v0 + slope * dt - slope * lag + (w0 - v0 + slope * lag) * math.exp(-dt / lag)
            return v, w
        tau = p.preset_tau
        if abs(tau - lag) < 1e-3 * lag:
            tau = lag * 1.001
        final = target + slope * tau
        x0 = v0 - final
        share = tau / (tau - lag)
        v = final + x0 * math.exp(-dt / tau)
        w = final + (w0 - final - x0 * share) * math.exp(-dt / lag) + x0 * share * math.exp(-dt / tau)
        return v, w

    def _held_current(self):
        if not self.pump_en:
            return 0.0
        up, dn = self.currents(self.vctrl)
        return (up if self.up_since is not None else 0.0) - (dn if self.dn_since is not None else 0.0)

    def _advance(self, until):
        while self.time < until:
            current = self._held_current()
            step = until - self.time
            if current != 0.0:
                step = min(step, HELD_STEP)
            self.vctrl, self.lagged = self._evolve(self.vctrl, self.lagged, current, self.preset, step)
            if current != 0.0 and not 0.0 <= self.vctrl <= self.params.vdd:
                self.vctrl = min(max(self.vctrl, 0.0), self.params.vdd)
            self.time += step

    def _flight(self, share=1.0):
        """Delay of share of the line for an edge starting now, cell by cell on the projected lagged VCTRL."""
        length = share * self.line_model.delay(self.code, self.lagged)
        for _ in range(3):
            total = 0.0
            for cell in range(CELLS):
                dt = (cell + 0.5) * length / CELLS
                _, w = self._evolve(self.vctrl, self.lagged, 0.0, self.preset, dt)
                total += share * self.line_model.delay(self.code, w) / CELLS
            length = total
        return length

    # PFD
    def _clear_pfd(self):
        self.armed = False
        self.up_since = None
        self.dn_since = None

    def _pfd_edge(self, side):
        if side == "a" and self.dn_since is None:
            self.dn_since = self.time
        elif side == "b" and self.up_since is None:
            self.up_since = self.time
        if self.up_since is not None and self.dn_since is not None:
            up, dn = self.currents(self.vctrl)
            overlap = self.params.reset_overlap
            charge = (up - dn) * overlap + self.recovery_charge()
            self.vctrl += charge / self.params.capacitance
            self.charge_log.append((self.time, self.time - self.up_since, self.time - self.dn_since))
            self.up_since = None
            self.dn_since = None

    def _take_arrivals(self, until):
        while self.arrivals and self.arrivals[0] <= until:
            arrival = self.arrivals.pop(0)
            self._advance(arrival)
            if self.armed:
                self._pfd_edge("a")

    # samplers
    def _sample(self, now):
        bits = 0
        for k, tap in enumerate(SAMPLED_TAPS):
            high = False
            uncertain = False
            for launch, length, period in self.launches:
                rise = launch + tap * length / 32
                fall = rise + period / 2
                if abs(now - rise) < self.aperture or abs(now - fall) < self.aperture:
                    uncertain = True
                if rise <= now < fall:
                    high = True
            if uncertain:
                high = bool(self.random.integers(2))
            bits |= int(high) << k
        return bits

    # controls
    def _controls(self, code, preset, pump_en):
        if self.preset == PRESET_VDD and int(preset) == PRESET_RELEASED:
            self.released_at = max(self.next_edge, self.time)
        self.code = int(code)
        self.preset = int(preset)
        self.pump_en = bool(pump_en)
        if not self.pump_en:
            self._clear_pfd()

    def run_cycles(self, count, code, preset, pump_en):
        self._controls(code, preset, pump_en)
        errors = []
        for _ in range(count):
            # the starved cells between the reference and tap 0
            reference = max(self.next_edge, self.time)
            self._take_arrivals(reference)
            self._advance(reference)
            edge = reference + (self._flight(self.tap0_share) if self.tap0_share else 0.0)
            self._take_arrivals(edge)
            self._advance(edge)

            if self.pump_en and not self.armed:
                self.armed = True
            elif self.armed:
                self._pfd_edge("b")

            self.tap_q = self._sample(edge)
            if self.launches:
                launch, length, _ = self.launches[-1]
                self.error = launch + length - edge
            else:
                self.error = math.nan
            errors.append(self.error)

            length = self._flight()
            self.launches.append((edge, length, self.period))
            bisect.insort(self.arrivals, edge + length)
            self.next_edge = reference + self.period
        return errors

    def set_reference(self, fref_hz):
        self.period = 1.0 / fref_hz

    def idle(self, seconds, preset, pump_en):
        """The reference stopped: edges in flight still arrive, and a held pulse keeps pumping."""
        self._controls(self.code, preset, pump_en)
        end = self.time + seconds
        self._take_arrivals(end)
        self._advance(end)
        self.next_edge = end

    def force_vctrl(self, volts):
        self.vctrl = float(volts)
        self.lagged = float(volts)
