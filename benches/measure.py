"""Waveform measurements"""

import re
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


def _array(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or infinite value")
    return array


def _times(values, name, minimum=2):
    array = _array(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v, minimum=2):
    t = _times(t, "time", minimum)
    v = _array(v, "value", minimum)
    if v.size != t.size:
        raise ValueError(f"time has {t.size} points and value {v.size}")
    return t, v


def _bare(name):
    """Vector name without a v() wrapper, for comparing headers."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match[1] if match else name


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {name: (t, v)}.

    Both layouts are accepted: a time and value pair for every vector (the default) and one time
    column followed by the values (wr_singlescale). A name row (wr_vecnames) must match names.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # check the name row, if there is one
    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header, lines = lines[0], lines[1:]
    if len(lines) < 2:
        raise ValueError(f"{path} holds {len(lines)} data rows")

    count = len(lines[0])
    if count == 2 * len(names):
        paired = True
    elif count == len(names) + 1:
        paired = False
    else:
        raise ValueError(f"{path} has {count} columns, which fits neither layout for {len(names)} vectors")
    if header is not None:
        # the scale column keeps its own name (time, v-sweep, frequency)
        scales = header[0::2] if paired else header[:1]
        found = header[1::2] if paired else header[1:]
        matched = [_bare(name) for name in found] == [_bare(name) for name in names]
        if len(header) != count or len(set(scales)) != 1 or not matched:
            raise ValueError(f"{path} names {' '.join(header)}, expected {' '.join(names)}")

    # parse every row, any bad one is fatal
    rows = np.empty((len(lines), count))
    for number, fields in enumerate(lines):
        if len(fields) != count:
            raise ValueError(f"{path}: row {number + 1} has {len(fields)} columns, expected {count}")
        try:
            rows[number] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: row {number + 1} is not numeric: {' '.join(fields)[:80]}") from None

    result = {}
    for index, name in enumerate(names):
        if paired:
            t, v = rows[:, 2 * index], rows[:, 2 * index + 1]
        else:
            t, v = rows[:, 0], rows[:, index + 1]
        try:
            result[name] = _waveform(t, v)
        except ValueError as error:
            raise ValueError(f"{path}, {name}: {error}") from None
    return result


def crossings(t, v, level, edge):
    """Interpolated times where v crosses level in the given direction ("rise" or "fall")."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _waveform(t, v)
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    # a sample exactly at the level counts as above it
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if edge == "rise" else index[~above[index + 1]]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_times(edges, "edges"))


def tie(edges, period=None):
    """Time interval error of every edge against an ideal clock.

    Without a period the ideal clock is the least-squares line through edge number and time. With
    one, only its offset is fitted.
    """
    edges = _times(edges, "edges", 3)
    index = np.arange(edges.size, dtype=float)
    if period is None:
        slope, offset = np.polyfit(index, edges, 1)
        return edges - (offset + slope * index)
    period = float(period)
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, not {period}")
    residual = edges - period * index
    return residual - residual.mean()


def tie_pp(edges, period=None):
    """Peak-to-peak time interval error."""
    return float(np.ptp(tie(edges, period)))


def phase_errors(ref_edges, fb_edges):
    """Feedback edge time minus its nearest reference edge, positive when fb lags.

    A feedback edge more than half a reference period outside the reference record has no
    trustworthy partner, so it is dropped. Returns (reference times, errors).
    """
    ref = _times(ref_edges, "reference edges")
    fb = _times(fb_edges, "feedback edges", 1)
    first, last = ref[0] - 0.5 * (ref[1] - ref[0]), ref[-1] + 0.5 * (ref[-1] - ref[-2])
    fb = fb[(fb >= first) & (fb <= last)]
    if fb.size == 0:
        raise ValueError("no feedback edge lies within the reference record")

    # nearest of the two reference edges around each feedback edge
    after = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    before = after - 1
    nearest = np.where(fb - ref[before] <= ref[after] - fb, before, after)
    return ref[nearest], fb - ref[nearest]


def lock_error(ref_edges, fb_edges, cycles=32):
    """Largest absolute phase error over the last cycles reference cycles.

    The window ends at the last reference edge that has a feedback partner, so a record that stops
    between a reference edge and its lagging feedback edge still counts whole cycles.
    """
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    ref = _times(ref_edges, "reference edges")
    ref_times, errors = phase_errors(ref, fb_edges)
    number = np.searchsorted(ref, ref_times)
    last = number[-1]
    if last + 1 < cycles:
        raise ValueError(f"{last + 1} reference cycles with feedback, {cycles} needed")
    window = number > last - cycles
    if window.sum() < cycles:
        raise ValueError(f"only {window.sum()} feedback edges in the last {cycles} reference cycles")
    return float(np.max(np.abs(errors[window])))


def duty(t, v, level):
    """Duty cycle in percent over whole periods, from rising edge to rising edge."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges, at least 2 needed for a whole period")

    # exactly one falling edge inside every period
    start, stop = rises[:-1], rises[1:]
    first = np.searchsorted(falls, start, side="right")
    count = np.searchsorted(falls, stop, side="left") - first
    if np.any(count != 1):
        raise ValueError(f"a period holds {count[count != 1][0]} falling edges instead of one")
    high = falls[first] - start
    return float(100 * high.sum() / (stop[-1] - start[0]))


def supply_power(t, i, vdd, start, stop):
    """Average power delivered by a supply between start and stop.

    i is the current through the ngspice voltage source, negative while the source delivers
    power, so a working supply gives a positive result. vdd is a number or a waveform on t.
    """
    t, i = _waveform(t, i)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(np.isfinite(vdd)):
        raise ValueError("vdd holds a NaN or infinite value")
    start, stop = float(start), float(stop)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")

    # integrate power over the window with its ends interpolated
    power = -vdd * i
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (stop - start))


def print_figures(results):
    """Print figures as signoff reads them, name = value."""
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def settled_offset(errors, start, stop):
    """Mean phase error over the cycles from start up to stop, none of which may miss its fb edge."""
    errors = np.asarray(errors, dtype=float)
    start, stop = int(start), int(stop)
    if errors.ndim != 1 or not 0 <= start < stop <= errors.size:
        raise ValueError(f"cycles {start} to {stop} are not inside a record of {errors.size}")
    window = errors[start:stop]
    if not np.all(np.isfinite(window)):
        raise ValueError(f"a cycle from {start} to {stop} has no phase error")
    return float(np.mean(window))


def tail_bound(start_error, settled, response, start, stop):
    """Largest share of a start left in a window, from a unit step response.

    response[k] is the error k cycles after a step, as a share of the step (response[0] is about
    1). A start that far from the settled error leaves at most this much in cycles start to stop.
    """
    response = _array(response, "step response")
    start, stop = int(start), int(stop)
    if not 0 <= start < stop <= response.size:
        raise ValueError(f"cycles {start} to {stop} are not inside a response of {response.size}")
    if not (np.isfinite(start_error) and np.isfinite(settled)):
        raise ValueError("the start and settled errors must be finite")
    if not 0.5 < response[0] < 1.5:
        raise ValueError(f"the step response starts at {response[0]:.3g}, not at about 1")
    return float(abs(start_error - settled) * np.max(np.abs(response[start:stop])))


def divider_residual(moduli, ratios):
    """Output cycles by which each fb edge is ahead of a divider with the ideal ratio, counted from the first.

    moduli[k] and ratios[k] set the period that fb edge k starts, so entry k is the sum of
    moduli - ratios over the periods before edge k (entry 0 is zero).
    """
    moduli = _array(moduli, "moduli", 1)
    ratios = _array(ratios, "ratios", 1)
    if moduli.size != ratios.size:
        raise ValueError(f"{moduli.size} moduli and {ratios.size} ratios")
    if np.any(moduli != np.round(moduli)) or np.any(moduli < 1):
        raise ValueError("moduli must be positive whole numbers")
    if np.any(ratios < 1):
        raise ValueError("ratios must be at least 1")
    return np.concatenate(([0.0], np.cumsum(moduli - ratios)[:-1]))


def ramp_error(errors, start, stop, offset, model_share=0.0):
    """Mean phase error over cycles start to stop, less a static offset and less the share of the
    window that a model run of the same stimulus puts down to the divider's pattern and the start."""
    if not (np.isfinite(offset) and np.isfinite(model_share)):
        raise ValueError("the offset and the model's share must be finite")
    return settled_offset(errors, start, stop) - float(offset) - float(model_share)


def fitted_settled_error(errors, first, tau_guess=40.0):
    """Settled error of a record still creeping, from a constant and one exponential fitted from cycle first on.

    Returns the constant, the time constant in cycles and the share of the exponential left at the
    last cycle. A record with too few finite cycles after first, or a fit that does not converge, fails.
    """
    from scipy.optimize import curve_fit

    errors = _array(errors, "phase errors", 1)
    first = int(first)
    cycles = np.arange(errors.size, dtype=float)
    late = (cycles >= first) & np.isfinite(errors)
    if late.sum() < 16:
        raise ValueError(f"{late.sum()} finite cycles from cycle {first}, at least 16 needed")

    def tail(k, settled, size, tau):
        return settled + size * np.exp(-(k - first) / tau)

    x, y = cycles[late], errors[late]
    guess = (y[-1], y[0] - y[-1], float(tau_guess))
    try:
        (settled, size, tau), _ = curve_fit(tail, x, y, p0=guess, maxfev=2000)
    except RuntimeError as error:
        raise ValueError(f"the tail fit did not converge: {error}") from error
    if not (np.isfinite(settled) and tau > 0):
        raise ValueError(f"the tail fit gave a settled error of {settled} and a time constant of {tau}")
    return float(settled), float(tau), float(size * np.exp(-(x[-1] - first) / tau))
