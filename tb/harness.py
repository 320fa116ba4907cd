"""dll_ctrl closed around the phase-domain model, one clk_div cycle at a time."""

import math

import numpy as np
from cocotb.triggers import Timer

from model import Loop

from tb.measure import lock_time, on_harmonic

DIVIDE = 8
RESET_CYCLES = 2
TWO_PERIODS = 2 - 1 / 32

# register map
ADDR_CONTROL, ADDR_CODE, ADDR_FORCE, ADDR_PHASE, ADDR_STATUS, ADDR_EVENTS = range(6)


class SimulationError(RuntimeError):
    pass


def value(signal):
    """Integer value of a DUT signal, which must hold no X or Z."""
    text = str(signal.value)
    if not text or any(bit not in "01" for bit in text):
        raise SimulationError(f"{signal._name} is {text}")
    return int(text, 2)


class ClosedLoop:
    """Each falling clk edge runs the model eight reference cycles with the code, preset and
    pump_en that dll_ctrl drives, then drives tap_q, under and over from the model.

    The seed sets VCTRL before reset, the reference cycle in which reset is released (it is
    asynchronous to clk_div) and the samplers' random reads at an edge.
    """

    def __init__(self, dut, params, fref_hz, seed):
        self.dut = dut
        self.params = params
        self.fref = fref_hz
        random = np.random.default_rng(seed)
        start = random.uniform(0.0, params.vdd)
        self.release_cycles = int(random.integers(DIVIDE))
        self.loop = Loop(params, fref_hz, vctrl=start, seed=seed)
        self.times, self.errors, self.periods = [], [], []
        self.trace = []
        self.release = None

    @property
    def period(self):
        return 1.0 / self.fref

    def outputs(self):
        dut = self.dut
        return {name: value(getattr(dut, name))
                for name in ("code", "preset", "pump_en", "phase_code", "phgen_en",
                             "locked", "lol", "harmonic_err", "cal_fail", "reg_rdata")}

    def _drive_model_outputs(self):
        self.dut.tap_q.value = self.loop.tap_q
        self.dut.under.value = int(self.loop.under)
        self.dut.over.value = int(self.loop.over)

    def _step_model(self):
        out = self.outputs()
        edge = max(self.loop.next_edge, self.loop.time)
        errors = self.loop.run_cycles(DIVIDE, out["code"], out["preset"], out["pump_en"])
        for k, error in enumerate(errors):
            self.times.append(edge + k * self.period)
            self.errors.append(error)
            self.periods.append(self.period)
        out["time"] = self.loop.time
        out["vctrl"] = self.loop.vctrl
        out["line"] = self.loop.line
        out["period"] = self.period
        out["tap_q"] = self.loop.tap_q
        self.trace.append(out)
        self._drive_model_outputs()

    async def cycle(self, count=1):
        half = round(0.5e12 * DIVIDE / self.fref)
        for _ in range(count):
            self.dut.clk.value = 1
            await Timer(half, unit="ps")
            self.dut.clk.value = 0
            self._step_model()
            await Timer(half, unit="ps")

    async def run_for(self, seconds):
        end = self.loop.time + seconds
        while self.loop.time < end:
            await self.cycle()

    async def run_until(self, condition, seconds):
        """Cycles until condition(self) holds; False if it does not within the time."""
        end = self.loop.time + seconds
        while self.loop.time < end:
            await self.cycle()
            if condition(self):
                return True
        return False

    # reset and start
    async def start(self, reset_cycles=RESET_CYCLES):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.ref_ok.value = 1
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self._drive_model_outputs()
        await Timer(1, unit="ns")
        await self.cycle(reset_cycles)

        # The model has just run the eight reference cycles up to the next clk edge, and the
        # release falls release_cycles of them before that edge.
        dut.rst_n.value = 1
        self.release = self.loop.time - self.release_cycles * self.period
        await Timer(1, unit="ns")

    # register port
    async def write(self, address, data):
        # Set up ahead of the edge. Changed together with clk, the port reaches the flops directly
        # but a decode of it only a delta later, after the edge has been taken.
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await Timer(1, unit="ns")
        await self.cycle()
        self.dut.reg_we.value = 0
        self.dut.reg_wdata.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, unit="ps")
        return value(self.dut.reg_rdata)

    # reference events
    def set_reference(self, fref_hz):
        self.fref = fref_hz
        self.loop.set_reference(fref_hz)

    def idle(self, seconds):
        out = self.outputs()
        self.loop.idle(seconds, out["preset"], out["pump_en"])
        self._drive_model_outputs()

    async def drop_ref_ok(self):
        self.dut.ref_ok.value = 0
        await Timer(1, unit="ps")

    async def reference_back(self):
        """clk_div runs again for two cycles, and refdet raises ref_ok before its second edge."""
        await self.cycle()
        self.dut.ref_ok.value = 1
        await Timer(1, unit="ns")
        await self.cycle()

    # results
    def lock_time(self, start=None):
        start = self.release if start is None else start
        return lock_time(self.times, self.errors, self.periods, start, self.loop.time)

    def first(self, name, after=None):
        """Model time of the first cycle with output name high, or None."""
        after = self.release if after is None else after
        for row in self.trace:
            if row["time"] > after and row[name]:
                return row["time"]
        return None

    def first_rise(self, name, after=None):
        """Model time of the first cycle after the time where output name goes from low to high."""
        after = self.release if after is None else after
        previous = None
        for row in self.trace:
            if row["time"] > after:
                if row[name] and previous == 0:
                    return row["time"]
                previous = row[name]
        return None

    def ever(self, name, after=None):
        return self.first(name, after) is not None

    def on_harmonic(self):
        return on_harmonic(self.loop.line, self.period)

    def held_error(self, cycles):
        """Largest |e| over the last cycles reference cycles, in units of T."""
        tail = [abs(e) / p for e, p in zip(self.errors[-cycles:], self.periods[-cycles:])]
        return max((math.inf if math.isnan(e) else e) for e in tail)

    def two_period_vctrl(self, code):
        """VCTRL at which code's line is a little short of two periods, or None."""
        return self.loop.line_model.lock_vctrl(code, TWO_PERIODS * self.period, 0.0, self.params.vdd)

    def force_two_periods(self):
        """Puts the running loop on a two-period line of its present code; the VCTRL, or None.

        Forcing VCTRL alone leaves the edges already in flight on the old line, and the PFD
        reads the missing ph32 edge as a period of up, which pulls the loop straight back. We
        therefore hold the PFD in reset for two reference cycles after the force, as at a start,
        so that it re-arms on the new line. The line is set T/32 short of 2T because ph32 of a
        line of exactly 2T lands on the ph0 edge that arms the PFD, and the PFD then holds dn
        for a whole period. From 2T - T/32 the loop settles onto the two-period lock by itself.
        """
        out = self.outputs()
        vctrl = self.two_period_vctrl(out["code"])
        if vctrl is None:
            return None
        self.loop.force_vctrl(vctrl)
        edge = max(self.loop.next_edge, self.loop.time)
        errors = self.loop.run_cycles(2, out["code"], out["preset"], False)
        for k, error in enumerate(errors):
            self.times.append(edge + k * self.period)
            self.errors.append(error)
            self.periods.append(self.period)
        return vctrl
