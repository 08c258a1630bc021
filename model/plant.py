"""Event-driven loop plant"""


import numpy as np

from model import charge
from model import params as corner_params

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(4)
LONGEST_PIECE_S = 2e-9
SLOPE_SPAN_V = 0.05


class LoopPlant:
    """PFD, pump, filter, oscillator and divider between two events, solved in closed form.

    Reference edge k (k = 1, 2, ...) arrives at k / f_ref plus the delays; the reference and the
    divider both start counting at t = 0, so a loop started at the lock voltage is in phase.
    pfd_reset_s (or the parameter of that name) keeps both pump currents on for that long after
    the second edge of each comparison. Where the parameters hold the pump's measured charge against
    phase error (pump_charge), each comparison adds the measured charge's excess over these ideal
    pulses to the pump node at its second edge, so that the cycle's charge follows the measured curve.
    """

    def __init__(self, params, ref_delay_s=0.0, start="vmid", pfd_reset_s=None):
        self.params = corner_params.load(params)
        self.f_ref = self.params["f_ref_hz"]
        self.icp_up = self.params["icp_up_a"]
        self.icp_dn = self.params["icp_dn_a"]
        self.vmid = self.params["vmid_v"]
        self.low, self.high = self.params["control_range_v"]
        self.pfd_reset_s = float(self.params.get("pfd_reset_s", 0.0) if pfd_reset_s is None else pfd_reset_s)
        if self.pfd_reset_s < 0:
            raise ValueError("pfd_reset_s must not be negative")
        self._build_filter()
        self._build_bands()
        self._excess = None
        if self.params.get("pump_charge") is not None:
            self._excess = charge.Excess(self.params["pump_charge"], self.icp_up, self.icp_dn, self.pfd_reset_s)

        # Set the reference edges
        self.ref_delay_s = float(ref_delay_s)
        self._step_cycles = []
        self._step_delays = []
        self._next_ref = 1

        # Start the filter
        if start == "vmid":
            level = self.vmid
        elif start == "zero":
            level = 0.0
        elif start == "lock":
            level = self.params["vctrl_lock_v"]
        else:
            raise ValueError(f"start must be vmid, zero or lock, not {start!r}")
        self._z = self._level(level)

        # Clear the PFD, divider and controls
        self.t = 0.0
        self._phase = 0.0
        self._count = None
        self._up = self._dn = False
        self._up_time = self._dn_time = None
        self._reset_at = None
        self.phase_error_s = 0.0
        self.band = self.params["lock_band"]
        self.preset = False
        self.loop_en = True
        self.settle = False
        self.bias_en = True
        self.modulus = self.params["n_integer"]
        self._settle_fall = None
        self._completed = 0
        self.ref_edges, self.fb_edges, self.errors, self.output_cycles = [], [], [], []

    # filter in its modes

    def _build_filter(self):
        loop_filter = self.params["filter"]
        capacitance = np.array([loop_filter["c1_f"], loop_filter["c2_f"], loop_filter["c3_f"]])
        g2, g3 = 1 / loop_filter["r2_ohm"], 1 / loop_filter["r3_ohm"]
        conductance = np.array([[g2, -g2, 0], [-g2, g2 + g3, -g3], [0, -g3, g3]])

        # Add the V-to-I's pole as a fourth state that follows vctrl
        pole = self.params.get("vco_pole_hz")
        size = 3 if pole is None else 4
        matrix = np.zeros((size, size))
        matrix[:3, :3] = -conductance / capacitance[:, None]
        if pole is not None:
            rate = 2 * np.pi * pole
            matrix[3, 2], matrix[3, 3] = rate, -rate
        self.matrix = matrix
        self.input = np.zeros(size)
        self.input[1] = 1 / capacitance[1]
        self._sense = size - 1

        # Diagonalise; every rate is real, one of them the integrator's zero
        rates, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(rates.imag)) > 1e-9 * np.max(np.abs(rates)) or np.linalg.cond(vectors) > 1e8:
            raise ValueError("the filter and the V-to-I pole have no distinct real modes")
        rates, vectors = rates.real, vectors.real
        self._integrator = np.argmin(np.abs(rates))
        rates[self._integrator] = 0.0
        self.eigenvalues = rates
        self._divisor = np.where(rates == 0, 1.0, rates)
        self._into = np.linalg.inv(vectors)
        self._out = vectors
        self._drive = self._into @ self.input
        self._shortest = 1 / np.max(np.abs(rates))

    def _to_modes(self, voltages):
        return self._into @ voltages

    def _level(self, level):
        """Modal state with every node at one voltage."""
        return self._to_modes(np.full(self._out.shape[0], level))

    def _modes_after(self, z, current, spans):
        """Modal state after each span of constant pump current, one row a span."""
        spans = np.atleast_1d(np.asarray(spans, dtype=float))[:, None]
        product = spans * self.eigenvalues
        integral = np.expm1(product) / self._divisor
        integral[:, self._integrator] = spans[:, 0]
        return np.exp(product) * z + current * self._drive * integral

    @property
    def voltages(self):
        """Voltages of C1's top plate, the pump node and vctrl."""
        return (self._out @ self._z)[:3]

    @property
    def vctrl(self):
        return float(self.voltages[2])

    @property
    def control(self):
        """The control voltage that the oscillator follows, vctrl behind the V-to-I's pole."""
        return float(self._out[self._sense] @ self._z)

    # oscillator

    def _build_bands(self):
        table = self.params["band_table"]
        grid = np.asarray(table["vctrl_v"], dtype=float)
        rows = np.asarray(table["freq_hz"], dtype=float)
        self._bands = {}
        for code, row in zip(table["codes"], rows):
            self._bands[int(code)] = (grid, row)

        # Put the local slope around the lock voltage into the lock band
        lock = self.params["vctrl_lock_v"]
        grid, row = self._bands[self.params["lock_band"]]
        centre = np.interp(lock, grid, row)
        outside = (grid < lock - SLOPE_SPAN_V) | (grid > lock + SLOPE_SPAN_V)
        points = np.array([lock - SLOPE_SPAN_V, lock, lock + SLOPE_SPAN_V])
        values = centre + self.params["kvco_hz_per_v"] * (points - lock)
        order = np.argsort(np.concatenate([grid[outside], points]))
        self._bands[self.params["lock_band"]] = (np.concatenate([grid[outside], points])[order],
                                                 np.concatenate([row[outside], values])[order])

    def _settling(self, times):
        """Fractional frequency error, fast when positive, from the moment settle fell.

        The start error decays with tau_s and, where offset_rise_s is given, builds up with it first.
        drift_ppm_per_us times seconds is already a fraction (ppm/us is 1/s), and it runs on unbounded.
        """
        if self._settle_fall is None:
            return np.zeros_like(times)
        settling = self.params["settling"]
        elapsed = np.maximum(times - self._settle_fall, 0.0)
        start = settling["start_error_pct"] / 100 * np.exp(-elapsed / settling["tau_s"])
        if "offset_rise_s" in settling:
            start = start * -np.expm1(-elapsed / settling["offset_rise_s"])
        return start + settling["drift_ppm_per_us"] * elapsed

    def _frequency(self, vctrl, times):
        if not self.bias_en:
            return np.zeros_like(np.asarray(vctrl, dtype=float))
        grid, row = self._bands[self.band]
        clipped = np.clip(vctrl, self.low, self.high)
        return np.interp(clipped, grid, row) * (1 + self._settling(times))

    @property
    def frequency_hz(self):
        return float(self._frequency(np.array([self.control]), np.array([self.t]))[0])

    # controls and reference

    def set_controls(self, band=None, preset=None, loop_en=None, settle=None, bias_en=None, modulus=None):
        """Change the logic's outputs at the present time; None keeps a control as it is."""
        if band is not None:
            if int(band) not in self._bands:
                raise ValueError(f"band {band} is not in the band table")
            self.band = int(band)
        if preset is not None:
            self.preset = bool(preset)
            if self.preset:
                self._z = self._level(self.vmid)
        if loop_en is not None:
            self.loop_en = bool(loop_en)
            if not self.loop_en:
                self._clear_pfd()
        if settle is not None:
            if self.settle and not settle:
                self._settle_fall = self.t
            elif settle:
                self._settle_fall = None
            self.settle = bool(settle)
        if bias_en is not None:
            self.bias_en = bool(bias_en)
        if modulus is not None:
            if int(modulus) != modulus or modulus < 1:
                raise ValueError(f"modulus must be a positive integer, not {modulus!r}")
            self.modulus = int(modulus)

    def step_reference_delay(self, at_cycle, delay_s):
        """Delay reference edges k >= at_cycle by a further delay_s."""
        if int(at_cycle) != at_cycle or at_cycle < self._next_ref:
            raise ValueError(f"edge {at_cycle} has passed or is not an edge number")
        self._step_cycles.append(int(at_cycle))
        self._step_delays.append(float(delay_s))

    def reference_time(self, k):
        extra = sum(delay for cycle, delay in zip(self._step_cycles, self._step_delays) if k >= cycle)
        return k / self.f_ref + self.ref_delay_s + extra

    # PFD

    def _clear_pfd(self):
        self._up = self._dn = False
        self._up_time = self._dn_time = None
        self._reset_at = None

    def _pump_current(self):
        if not (self.loop_en and self.bias_en) or self.preset:
            return 0.0
        return self.icp_up * self._up - self.icp_dn * self._dn

    def _pair(self):
        """Record fb minus ref for a finished comparison and start the reset."""
        self.phase_error_s = self._dn_time - self._up_time
        self.errors.append((self.t, self.phase_error_s))
        if self._excess is not None and self.bias_en and not self.preset:
            self._z = self._z + float(self._excess(self.phase_error_s)) * self._drive
        if self.pfd_reset_s > 0:
            self._reset_at = self.t + self.pfd_reset_s
        else:
            self._clear_pfd()

    def _reference_edge(self):
        self.ref_edges.append(self.t)
        self.output_cycles.append(self._completed + self._phase)
        if self.loop_en and self._reset_at is None and not self._up:
            self._up, self._up_time = True, self.t
            if self._dn:
                self._pair()

    def _feedback_edge(self):
        self.fb_edges.append(self.t)
        self._completed += self._count
        self._count = None
        self._phase = 0.0
        if self.loop_en and self._reset_at is None and not self._dn:
            self._dn, self._dn_time = True, self.t
            if self._up:
                self._pair()

    # time

    def _pieces(self, span):
        """Piece boundaries over a span, short at its start where the fast modes still move."""
        bounds = [0.0]
        piece = min(self._shortest / 2, LONGEST_PIECE_S)
        while bounds[-1] < span:
            bounds.append(min(bounds[-1] + piece, span))
            piece = min(2 * piece, LONGEST_PIECE_S)
        return np.array(bounds)

    def _gauss(self, z, current, starts, stops):
        """Cycles gained over each [start, stop] of a span, by four-point Gauss-Legendre."""
        middle, half = (starts + stops) / 2, (stops - starts) / 2
        nodes = (middle[:, None] + half[:, None] * GAUSS_NODES[None, :]).ravel()
        vctrl = self._modes_after(z, current, nodes) @ self._out[self._sense]
        frequency = self._frequency(vctrl, self.t + nodes).reshape(-1, GAUSS_NODES.size)
        return half * (frequency @ GAUSS_WEIGHTS)

    def _crossing(self, z, current, start, stop, phase_start, phase_stop, target):
        """Time within [start, stop] of the span at which the phase reaches the target."""
        guess = start + (stop - start) * (target - phase_start) / (phase_stop - phase_start)
        for _ in range(40):
            gained = self._gauss(z, current, np.array([start]), np.array([guess]))[0]
            vctrl = self._modes_after(z, current, guess)[0] @ self._out[self._sense]
            rate = self._frequency(np.array([vctrl]), np.array([self.t + guess]))[0]
            if rate <= 0:
                break
            following = min(max(guess + (target - phase_start - gained) / rate, start), stop)
            if abs(following - guess) < 1e-16:
                return following
            guess = following
        return guess

    def _evolve(self, span, current):
        """Move the filter and phase on by span; return the fb edge's offset if one falls inside."""
        if span <= 0:
            return None
        bounds = self._pieces(span)
        gained = self._gauss(self._z, current, bounds[:-1], bounds[1:])
        totals = self._phase + np.concatenate(([0.0], np.cumsum(gained)))
        reached = np.flatnonzero(totals[1:] >= self._count)
        if reached.size:
            piece = reached[0]
            offset = self._crossing(self._z, current, bounds[piece], bounds[piece + 1],
                                    totals[piece], totals[piece + 1], self._count)
            self._z = self._modes_after(self._z, current, offset)[0]
            self.t += offset
            return offset
        self._z = self._modes_after(self._z, current, span)[0]
        self._phase = totals[-1]
        self.t += span
        return None

    def advance(self, t_limit):
        """Run to the first fb rising edge at or before t_limit and return its time, else run to t_limit.

        A reference edge that falls exactly at t_limit is taken before returning. The modulus in
        force when time first moves on after an fb edge sets the count to the next one, so a modulus
        written at the edge itself, as the divider's register does, takes effect at once.
        """
        if t_limit < self.t:
            raise ValueError(f"t_limit {t_limit} is before the present time {self.t}")
        while True:
            if self._count is None:
                self._count = self.modulus
            reference = self.reference_time(self._next_ref)
            ends = [reference, t_limit] + ([self._reset_at] if self._reset_at is not None else [])
            end = min(ends)

            # Hold the filter at vmid through preset
            current = self._pump_current()
            if self.preset:
                self._z = self._level(self.vmid)
            if self._evolve(end - self.t, current) is not None:
                self._feedback_edge()
                return self.t
            self.t = end

            # Take the events due now
            if self._reset_at is not None and self._reset_at <= self.t:
                self._clear_pfd()
            if reference <= self.t:
                self._next_ref += 1
                self._reference_edge()
                continue
            if self.t >= t_limit:
                return None

    def run(self, t_stop):
        """Run to t_stop through any number of fb edges."""
        while self.advance(t_stop) is not None:
            pass
