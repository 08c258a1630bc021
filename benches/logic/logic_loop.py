"""The logic in Icarus around the loop plant"""

import sys
from pathlib import Path

import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.plant import LoopPlant  # noqa: E402

PORT_WIDTHS = {
    "read_data": 16, "bias_en": 1, "settle": 1, "preset": 1, "loop_en": 1, "band": 5, "p": 4, "trim": 6,
    "trim_side": 1, "locked": 1, "ready": 1, "cal_fail": 1, "trim_fail": 1,
}
INPUTS = ("ref_in", "fb", "reset", "cmp", "address", "write_enable", "write_data")
CONTROL, STATUS, BAND, TRIM, PROFILE = range(5)
BASE_MODULUS = 16
FB_HIGH_PS = 4000

# Sequencer states as the status register shows them
STATES = {"idle": 0, "bias": 1, "preset": 2, "search": 3, "acquire": 4, "trim": 5, "ready": 6, "failed": 7}


class ScaledPlant(LoopPlant):
    """The plant with every band's frequency multiplied by scale, which may change during a run."""

    def __init__(self, params, scale=1.0, **options):
        super().__init__(params, **options)
        self.scale = scale

    def _frequency(self, vctrl, times):
        return super()._frequency(vctrl, times) * self.scale


def band_extremes(params):
    """Fastest frequency of the bank (its fastest band at the top of the control range) and slowest."""
    table = params["band_table"]
    grid = np.asarray(table["vctrl_v"], dtype=float)
    rows = np.asarray(table["freq_hz"], dtype=float)
    low, high = params["control_range_v"]
    reachable = np.array([np.interp([low, high], grid, row) for row in rows])
    return reachable.max(), reachable.min()


def band_at(params, code, vctrl):
    table = params["band_table"]
    row = table["freq_hz"][list(table["codes"]).index(code)]
    return float(np.interp(vctrl, table["vctrl_v"], row))


class Comparator:
    """Duty sensed through a lagging integrator; cmp is high while the sensed duty is above the threshold
    that side selects, half plus delta with side high and half less delta with side low.

    The input duty can drift in a straight line, one share of the change at each clock.
    """

    def __init__(self, input_duty=0.5, step=0.0027, lag_cycles=6.0, delta=0.0035, stuck=None):
        self.input_duty = input_duty
        self.step = step
        self.lag_cycles = lag_cycles
        self.delta = delta
        self.stuck = stuck
        self.sensed = input_duty
        self.drift = 0.0
        self.drift_cycles = 0

    def ramp(self, change, cycles):
        """Move the input duty by change over a number of further clocks."""
        if cycles < 1:
            raise ValueError(f"a ramp needs at least one clock, not {cycles}")
        self.drift = change / cycles
        self.drift_cycles = int(cycles)

    def duty(self, code):
        return self.input_duty + self.step * (code - 32)

    def best(self):
        """The code, not rounded, that would give exactly half at the present input duty."""
        return 32 + (0.5 - self.input_duty) / self.step

    def threshold(self, side):
        if side not in (0, 1):
            raise ValueError(f"side must be 0 or 1, not {side}")
        return 0.5 + self.delta if side else 0.5 - self.delta

    def clock(self, code, side):
        threshold = self.threshold(side)
        if self.drift_cycles > 0:
            self.input_duty += self.drift
            self.drift_cycles -= 1
        self.sensed += (self.duty(code) - self.sensed) / self.lag_cycles
        if self.stuck is not None:
            return self.stuck
        return int(self.sensed > threshold)


def level(signal, name):
    """Integer value of a port; an unknown bit is a failure."""
    value = signal.value
    text = str(value)
    if not set(text) <= set("01"):
        raise AssertionError(f"{name} is {text}")
    return int(text, 2)


class LogicLoop:
    """Reference and fb edges from the plant into the logic, the logic's controls back into the plant."""

    def __init__(self, dut, plant, comparator=None, log=None):
        self.dut = dut
        self.plant = plant
        self.comparator = comparator or Comparator()
        self.log = log or dut._log
        self.cycle = 0
        self.writes = []
        self.trace = []
        self.origin_ps = 0
        self.fb_falls_ps = None
        self.ref_falls_ps = None
        self.fb_edges = 0
        self.moduli = []

    # simulator time

    def _now(self):
        return int(round(get_sim_time("ps")))

    async def _until(self, time_ps):
        """Wait until an absolute time, at least one picosecond on."""
        delay = max(int(time_ps) - self._now(), 1)
        await Timer(delay, "ps")

    def _at(self, seconds):
        return self.origin_ps + int(round(seconds * 1e12))

    # reset and registers

    async def reset(self):
        """Raise reset with no clock running, release it, and hand the reset outputs to the plant."""
        dut = self.dut
        for name in INPUTS:
            getattr(dut, name).value = 0
        dut.address.value = STATUS
        await Timer(1, "ns")
        dut.reset.value = 1
        await Timer(1, "ns")
        dut.reset.value = 0
        await Timer(1, "ns")
        self.origin_ps = self._now()
        self._apply()

    def write(self, address, data):
        """Queue a register write for the next reference edge."""
        self.writes.append((address, data))

    async def read(self, address):
        """Read a register between edges."""
        self.dut.address.value = address
        await Timer(1, "ps")
        value = level(self.dut.read_data, "read_data")
        self.dut.address.value = STATUS
        return value

    # one cycle at a time

    def outputs(self):
        names = ("bias_en", "settle", "preset", "loop_en", "band", "trim", "trim_side", "p", "locked", "ready",
                 "cal_fail", "trim_fail")
        return {name: level(getattr(self.dut, name), name) for name in names}

    def _apply(self):
        out = self.outputs()
        self.plant.set_controls(band=out["band"], preset=out["preset"], loop_en=out["loop_en"],
                                settle=out["settle"], bias_en=out["bias_en"])
        return out

    async def _fall(self, before_ps):
        """Let fb and the reference fall before the next rising edge."""
        for attribute, port in (("fb_falls_ps", "fb"), ("ref_falls_ps", "ref_in")):
            falls = getattr(self, attribute)
            if falls is not None and falls <= before_ps:
                await self._until(falls)
                getattr(self.dut, port).value = 0
                setattr(self, attribute, None)

    async def _feedback_edge(self, time_ps):
        await self._fall(time_ps)
        await self._until(time_ps)
        self.dut.fb.value = 1
        self.fb_falls_ps = self._now() + FB_HIGH_PS
        await Timer(1, "ps")
        p = level(self.dut.p, "p")
        self.plant.set_controls(modulus=BASE_MODULUS + p)
        self.fb_edges += 1
        self.moduli.append(BASE_MODULUS + p)

    async def _reference_edge(self, time_ps):
        dut = self.dut
        await self._fall(time_ps - 1)
        if self.writes:
            address, data = self.writes.pop(0)
            dut.address.value = address
            dut.write_data.value = data
            dut.write_enable.value = 1
        await self._until(time_ps)
        dut.ref_in.value = 1
        self.ref_falls_ps = self._now() + int(round(0.5e12 / self.plant.f_ref))
        await Timer(1, "ps")
        dut.write_enable.value = 0
        dut.address.value = STATUS
        await Timer(1, "ps")
        self.cycle += 1
        out = self._apply()
        status = level(dut.read_data, "read_data")
        dut.cmp.value = self.comparator.clock(out["trim"], out["trim_side"])
        out.update(cycle=self.cycle, time=self.plant.t, best_trim=self.comparator.best(), vctrl=self.plant.vctrl, frequency=self.plant.frequency_hz,
                   state=(status >> 8) & 0xF, losses=(status >> 4) & 0xF, status=status)
        self.trace.append(out)
        return out

    async def run(self, cycles, stop=None):
        """Run up to a number of further reference cycles, or until stop(outputs) holds after an edge."""
        last = self.cycle + cycles
        while self.cycle < last:
            t_ref = self.plant.reference_time(self.cycle + 1)
            t_fb = self.plant.advance(t_ref)
            if t_fb is not None:
                await self._feedback_edge(self._at(t_fb))
                continue
            out = await self._reference_edge(self._at(t_ref))
            if stop is not None and stop(out):
                return out
        return self.trace[-1] if self.trace else None

    # trace queries

    def column(self, name):
        return np.array([row[name] for row in self.trace])

    def first(self, name, value=1):
        """First traced cycle at which a column takes a value, or None."""
        for row in self.trace:
            if row[name] == value:
                return row["cycle"]
        return None

    def entered(self, state):
        """First traced cycle in a sequencer state, or None."""
        return self.first("state", STATES[state])

    def visits(self, state):
        """How many times the trace enters a sequencer state."""
        states = self.column("state")
        code = STATES[state]
        entries = (states == code) & np.concatenate(([True], states[:-1] != code))
        return int(np.count_nonzero(entries))
