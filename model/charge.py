"""Pump charge against phase error"""

import numpy as np

ZERO_SPAN_S = 50e-12
LEAST_POINTS = 5


def curve(entry):
    """Checked phase errors (fb minus ref, s) and charges (C, positive when sourcing) of a measured curve."""
    if not isinstance(entry, dict):
        raise ValueError("pump_charge must hold phase_error_s and charge_c")
    try:
        errors = np.asarray(entry["phase_error_s"], dtype=float)
        charges = np.asarray(entry["charge_c"], dtype=float)
    except KeyError as missing:
        raise KeyError(f"pump_charge lacks {missing}") from None
    except (TypeError, ValueError):
        raise ValueError("pump_charge holds values that are not numbers") from None
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < LEAST_POINTS:
        raise ValueError(f"pump_charge needs phase_error_s and charge_c of one length, at least {LEAST_POINTS}")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("pump_charge holds values that are not finite")
    if np.any(np.diff(errors) <= 0):
        raise ValueError("pump_charge's phase errors must rise")
    if not errors[0] < -ZERO_SPAN_S or not errors[-1] > ZERO_SPAN_S:
        raise ValueError(f"pump_charge must reach beyond {ZERO_SPAN_S * 1e12:g} ps on both sides of zero")
    if not charges[-1] > charges[0]:
        raise ValueError("pump_charge does not rise with the phase error: the pump's sign is wrong")
    return errors, charges


def gain_near_zero(errors, charges, span=ZERO_SPAN_S):
    """Secant slope of the charge from -span to +span, in A."""
    return (np.interp(span, errors, charges) - np.interp(-span, errors, charges)) / (2 * span)


def pulse_charge(error, icp_up, icp_dn, reset):
    """Charge of ideal pulses: up while fb is late and for the reset, down while fb is early and for the reset."""
    error = np.asarray(error, dtype=float)
    return icp_up * (np.maximum(error, 0) + reset) - icp_dn * (np.maximum(-error, 0) + reset)


class Excess:
    """Measured charge less the ideal pulses' charge, held at its end values beyond the measured errors."""

    def __init__(self, entry, icp_up, icp_dn, reset):
        self.errors, charges = curve(entry)
        self.values = charges - pulse_charge(self.errors, icp_up, icp_dn, reset)

    def __call__(self, error):
        return np.interp(error, self.errors, self.values)


def regated(psd, share, new_share):
    """A gated pump density moved to another conducting share: its white part, read at the top of the
    sweep, scales with the share and the rest, flicker, with its square."""
    psd = np.asarray(psd, dtype=float)
    if not (0 < share <= 1 and 0 < new_share <= 1):
        raise ValueError(f"conducting shares must be in (0, 1], not {share} and {new_share}")
    white = min(psd[-1], psd.min())
    ratio = new_share / share
    return white * ratio + (psd - white) * ratio ** 2
