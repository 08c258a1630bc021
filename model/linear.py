"""Linear loop and its noise"""

import numpy as np
from scipy import optimize

from model import params as corner_params

BOLTZMANN = 1.380649e-23
JITTER_BAND_HZ = (10e3, 18.75e6)
REQUIRED_KINDS = ("vco_phase", "vco_frequency", "pump_current", "ref_phase")


class LinearLoop:
    """Small-signal loop in lock, output phase in radians at the oscillator."""

    def __init__(self, params, sampling_delay=True):
        self.params = corner_params.load(params)
        self.sampling_delay = sampling_delay
        self.f_ref = self.params["f_ref_hz"]
        self.n = self.params["n_integer"]
        self.f_out = self.n * self.f_ref
        self.icp = (self.params["icp_up_a"] + self.params["icp_dn_a"]) / 2
        self.kvco = self.params["kvco_hz_per_v"]
        loop_filter = self.params["filter"]
        self.c1, self.r2, self.c2 = loop_filter["c1_f"], loop_filter["r2_ohm"], loop_filter["c2_f"]
        self.r3, self.c3 = loop_filter["r3_ohm"], loop_filter["c3_f"]
        self.kelvin = self.params["temp_c"] + 273.15
        self.pole = self.params.get("vco_pole_hz")

    # transfers

    def admittance(self, frequency):
        """Nodal admittance matrices of C1's top plate, the pump node and vctrl, one a frequency."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        g2, g3 = 1 / self.r2, 1 / self.r3
        matrix = np.zeros((s.size, 3, 3), dtype=complex)
        matrix[:, 0, 0] = g2 + s * self.c1
        matrix[:, 0, 1] = matrix[:, 1, 0] = -g2
        matrix[:, 1, 1] = g2 + g3 + s * self.c2
        matrix[:, 1, 2] = matrix[:, 2, 1] = -g3
        matrix[:, 2, 2] = g3 + s * self.c3
        return matrix

    def impedance(self, frequency):
        """vctrl over the pump current, in ohms."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        pump_node = 1 / (s * self.c2 + 1 / (self.r2 + 1 / (s * self.c1)) + 1 / (self.r3 + 1 / (s * self.c3)))
        return pump_node / (1 + s * self.r3 * self.c3)

    def vco_input(self, frequency):
        """The oscillator's frequency over its DC gain from vctrl, through the V-to-I's pole."""
        frequency = np.asarray(frequency, dtype=float)
        if self.pole is None:
            return np.ones_like(frequency, dtype=complex)
        return 1 / (1 + 1j * frequency / self.pole)

    def open_loop(self, frequency):
        """Loop gain with the PFD's half-period sampling delay."""
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * np.pi * frequency
        delay = np.exp(-s / (2 * self.f_ref)) if self.sampling_delay else 1.0
        return self.icp * self.impedance(frequency) * self.kvco * self.vco_input(frequency) * delay / (self.n * s)

    def closed_loop(self, frequency):
        """Output phase over the phase the divider demands (1 at DC)."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def error(self, frequency):
        """Output phase over the oscillator's own phase (0 at DC)."""
        return 1 / (1 + self.open_loop(frequency))

    # figures of the loop

    def crossover_hz(self):
        magnitude = lambda f: np.log(np.abs(self.open_loop(f)))  # noqa: E731
        grid = np.geomspace(1e3, self.f_ref / 2, 400)
        values = magnitude(grid)
        below = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
        if below.size != 1:
            raise ValueError(f"loop gain crosses 1 {below.size} times below f_ref/2")
        return optimize.brentq(magnitude, grid[below[0]], grid[below[0] + 1], xtol=1e-3)

    def phase_margin_deg(self):
        crossover = self.crossover_hz()
        grid = np.geomspace(1e2, crossover, 400)
        phase = np.unwrap(np.angle(self.open_loop(grid)))
        return 180 + np.degrees(phase[-1])

    def bandwidth_hz(self):
        """Highest frequency at which the closed loop is still within 3 dB of DC."""
        level = np.sqrt(0.5)
        magnitude = lambda f: np.abs(self.closed_loop(f)) - level  # noqa: E731
        grid = np.geomspace(1e3, self.f_ref / 2, 800)
        values = magnitude(grid)
        falls = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
        if falls.size == 0:
            raise ValueError("closed loop stays within 3 dB up to f_ref/2")
        last = falls[-1]
        return optimize.brentq(magnitude, grid[last], grid[last + 1], xtol=1e-3)

    # noise

    def resistor_transfer(self, frequency):
        """vctrl over each filter resistor's series noise voltage, with the pump open."""
        matrix = self.admittance(frequency)
        drives = np.zeros((np.size(frequency), 3, 2), dtype=complex)

        # Drive each resistor's Norton current into its two nodes
        drives[:, 0, 0], drives[:, 1, 0] = -1 / self.r2, 1 / self.r2
        drives[:, 1, 1], drives[:, 2, 1] = -1 / self.r3, 1 / self.r3
        voltages = np.linalg.solve(matrix, drives)
        return {"r2": voltages[:, 2, 0], "r3": voltages[:, 2, 1]}

    def output_psd(self, kind, frequency, psd):
        """One-sided output phase density in rad^2/Hz from a source density of the given kind."""
        frequency = np.asarray(frequency, dtype=float)
        psd = np.asarray(psd, dtype=float)
        error = np.abs(self.error(frequency)) ** 2
        oscillator = (self.kvco / frequency) ** 2 * np.abs(self.vco_input(frequency)) ** 2 * error
        if kind == "vco_phase":
            return psd * error
        if kind == "vco_frequency":
            return psd / frequency ** 2 * error
        if kind == "pump_current":
            return psd * np.abs(self.impedance(frequency)) ** 2 * oscillator
        if kind == "vctrl_voltage":
            return psd * oscillator
        if kind == "ref_phase":
            return psd * self.n ** 2 * np.abs(self.closed_loop(frequency)) ** 2
        if kind == "output_phase":
            return psd
        raise ValueError(f"unknown noise kind {kind!r}")

    def resistor_psd(self, frequency):
        """Output phase density of the filter resistors' thermal noise."""
        transfer = self.resistor_transfer(frequency)
        vctrl = sum(4 * BOLTZMANN * self.kelvin * resistance * np.abs(transfer[name]) ** 2
                    for name, resistance in (("r2", self.r2), ("r3", self.r3)))
        return self.output_psd("vctrl_voltage", frequency, vctrl)

    def source_psds(self, frequency):
        """Output phase density of every noise source, by name, on a common grid."""
        frequency = np.asarray(frequency, dtype=float)
        sources = {}
        for entry in self.params.get("noise", []):
            given = np.asarray(entry["freq_hz"], dtype=float)
            if given[0] > frequency[0] * 1.0001 or given[-1] < frequency[-1] * 0.9999:
                raise ValueError(f"noise source {entry['name']} covers {given[0]:.3g} to {given[-1]:.3g} Hz, "
                                 f"not {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
            density = np.asarray(entry["psd"], dtype=float)
            interpolated = np.exp(np.interp(np.log(frequency), np.log(given), np.log(np.maximum(density, 1e-300))))
            sources[entry["name"]] = self.output_psd(entry["kind"], frequency, interpolated)
        sources["filter resistors"] = self.resistor_psd(frequency)
        return sources

    def missing_kinds(self):
        given = {entry["kind"] for entry in self.params.get("noise", [])}
        return [kind for kind in REQUIRED_KINDS if kind not in given]

    def jitter(self, band=JITTER_BAND_HZ, points=4000):
        """Integrated rms jitter in seconds over the band, in all and by source."""
        missing = self.missing_kinds()
        if missing:
            raise ValueError(f"no noise source of kind {', '.join(missing)}")
        frequency = np.geomspace(band[0], band[1], points)
        shares = {name: integrated_jitter(frequency, density, self.f_out)
                  for name, density in self.source_psds(frequency).items()}
        total = np.sqrt(sum(value ** 2 for value in shares.values()))
        return total, shares


def integrated_jitter(frequency, psd, f_out):
    """rms jitter in seconds of a one-sided phase density in rad^2/Hz at a carrier f_out."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise ValueError("frequency and psd must be equal one-dimensional arrays of two or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ValueError("frequency and psd must be finite")
    if np.any(np.diff(frequency) <= 0) or np.any(psd < 0):
        raise ValueError("frequency must rise and psd must not be negative")
    if not f_out > 0:
        raise ValueError("f_out must be positive")
    return np.sqrt(np.trapezoid(psd, frequency)) / (2 * np.pi * f_out)
