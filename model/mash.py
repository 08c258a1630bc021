"""Twin of the divider-domain modulator"""

import numpy as np
from scipy import signal

WIDTH = 24
MODULUS = 1 << WIDTH
TOP = 600
STEP = 2771
HOLD_BITS = 10
INTEGER_P = 4
BASE = 16
SETTLE = 2


def _integers(values, name, low, high):
    """An integer array checked against [low, high]; anything else raises."""
    array = np.asarray(values)
    if array.dtype == bool:
        array = array.astype(np.int64)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.issubdtype(array.dtype, np.integer):
        if not np.issubdtype(array.dtype, np.floating):
            raise TypeError(f"{name} must be integers, not {array.dtype}")
        if not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
            raise ValueError(f"{name} holds values that are not integers")
    array = array.astype(np.int64)
    if array.min() < low or array.max() > high:
        raise ValueError(f"{name} must lie in {low}..{high}, found {array.min()}..{array.max()}")
    return array


def _per_edge(values, edges, name, low, high):
    array = _integers(values, name, low, high)
    if array.ndim == 0:
        return np.full(edges, int(array), dtype=np.int64)
    if array.shape != (edges,):
        raise ValueError(f"{name} has {array.size} values for {edges} edges")
    return array


def fraction(count):
    """F = 2^24 - 1 - c D for a profile count c."""
    count = _integers(count, "count", 0, TOP)
    return MODULUS - 1 - count * STEP


def triangle(cycles):
    """Counts of the profile from reset with spread on, one a cycle: 0 up to 600 and back."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive integer")
    phases = np.arange(int(cycles)) % (2 * TOP)
    return np.where(phases <= TOP, phases, 2 * TOP - phases)


def mash(fractions):
    """Corrections y of a MASH 1-1-1 started from its cleared state, one for each input F."""
    values = _integers(fractions, "fraction", 0, MODULUS - 1)
    if values.ndim != 1:
        raise ValueError("fraction must be one-dimensional")

    # Accumulate the three stages as running sums, so that each carry is the step in the sum's quotient
    carries = []
    stage = values
    for _ in range(3):
        total = np.cumsum(stage)
        quotient = total // MODULUS
        carries.append(np.diff(quotient, prepend=0))
        stage = total % MODULUS
    carry1, carry2, carry3 = carries

    # Cancel the first two stages' errors
    delayed2 = np.concatenate(([0], carry2[:-1]))
    delayed3 = np.concatenate(([0], carry3[:-1]))
    before3 = np.concatenate(([0, 0], carry3[:-2]))[: values.size]
    return carry1 + carry2 - delayed2 + carry3 - 2 * delayed3 + before3


def run(edges, fractional=1, spread=1, hold=TOP):
    """The modulator after reset, edge by edge.

    Edge 0 is the first rising edge of fb after reset is released. The inputs are scalars or
    one value for each edge, as sampled at that edge. Returns the count, F and p after each edge.
    """
    if int(edges) != edges or edges < 1:
        raise ValueError("edges must be a positive integer")
    edges = int(edges)
    fractional = _per_edge(fractional, edges, "fractional", 0, 1)
    spread = _per_edge(spread, edges, "spread", 0, 1)
    hold = _per_edge(hold, edges, "hold", 0, (1 << HOLD_BITS) - 1)

    # Two edges release reset, and two more bring each mode bit across
    effective_spread = np.zeros(edges, dtype=bool)
    effective_fractional = np.zeros(edges, dtype=bool)
    delay = SETTLE + 2
    if edges > delay:
        effective_spread[delay:] = spread[delay - 2 : edges - 2] == 1
        effective_fractional[delay:] = fractional[delay - 2 : edges - 2] == 1
    held = np.minimum(hold, TOP)

    # Step the profile, counts before and after each edge
    before = np.zeros(edges, dtype=np.int64)
    after = np.zeros(edges, dtype=np.int64)
    count, rising = 0, True
    for edge in range(edges):
        before[edge] = count
        if edge < SETTLE:
            pass
        elif not effective_spread[edge]:
            count, rising = int(held[edge]), True
        else:
            rising = True if count == 0 else False if count >= TOP else rising
            count = count + 1 if rising else count - 1
        after[edge] = count

    # Run the modulator over each stretch of fractional mode
    p = np.full(edges, INTEGER_P, dtype=np.int64)
    active = effective_fractional.astype(np.int8)
    starts = np.flatnonzero(np.diff(active, prepend=0) == 1)
    stops = np.flatnonzero(np.diff(active, append=0) == -1) + 1
    for start, stop in zip(starts, stops):
        p[start:stop] = 3 + mash(fraction(before[start:stop]))

    return {"count": after, "fraction": fraction(after), "p": p, "modulus": BASE + p}


def theory_psd(frequency, f_ref, order=3):
    """Two-sided PSD of an order-n MASH's divide ratio, in cycles^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    if not np.isfinite(f_ref) or f_ref <= 0:
        raise ValueError("f_ref must be positive")
    return (2 * np.sin(np.pi * frequency / f_ref)) ** (2 * order) / (12 * f_ref)


def ratio_psd(ratio, f_ref, segment=4096):
    """Two-sided PSD of a divide-ratio sequence from 0 to f_ref/2, in cycles^2/Hz.

    Welch's average of Hann-windowed periodograms with half overlap, the mean removed.
    """
    ratio = np.asarray(ratio)
    if ratio.ndim != 1 or not np.issubdtype(ratio.dtype, np.number) or np.iscomplexobj(ratio):
        raise ValueError("ratio must be a one-dimensional real sequence")
    ratio = ratio.astype(float)
    if not np.all(np.isfinite(ratio)):
        raise ValueError("ratio holds values that are not finite")
    if ratio.size < 2 * segment:
        raise ValueError(f"ratio has {ratio.size} samples, fewer than two segments of {segment}")
    if not np.isfinite(f_ref) or f_ref <= 0:
        raise ValueError("f_ref must be positive")
    frequency, density = signal.welch(ratio, fs=f_ref, window="hann", nperseg=segment,
                                      noverlap=segment // 2, detrend="constant", scaling="density")

    # Halve the one-sided density except at zero and f_ref/2
    density[1:-1] /= 2
    return frequency, density


def band_errors_db(frequency, measured, expected, low, high, bands=12):
    """Measured over expected PSD in dB, each averaged over one of logarithmic bands from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if not (frequency.shape == measured.shape == expected.shape) or frequency.ndim != 1:
        raise ValueError("frequency, measured and expected must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(expected))):
        raise ValueError("PSD holds values that are not finite")
    if not 0 < low < high:
        raise ValueError("bands need 0 < low < high")
    edges = np.geomspace(low, high, bands + 1)
    errors = np.empty(bands)
    for band in range(bands):
        inside = (frequency >= edges[band]) & (frequency <= edges[band + 1])
        if not inside.any():
            raise ValueError(f"no frequency between {edges[band]:.4g} and {edges[band + 1]:.4g} Hz")
        if expected[inside].mean() <= 0 or measured[inside].mean() <= 0:
            raise ValueError(f"no power between {edges[band]:.4g} and {edges[band + 1]:.4g} Hz")
        errors[band] = 10 * np.log10(measured[inside].mean() / expected[inside].mean())
    return edges, errors
