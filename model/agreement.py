"""Model against transistors after a step"""

import numpy as np

from model import mash
from model.plant import LoopPlant

GROUP = 8
BEFORE = 64


def _errors(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0 or not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} must be a one-dimensional numeric sequence")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def deviation(errors, step_cycle, groups, group=GROUP, before=BEFORE):
    """Group means of the phase error after the step, less the straight line through those before it.

    errors holds one phase error a reference cycle; step_cycle is the first cycle the step reaches.
    """
    errors = _errors(errors, "errors")
    if before % group or before < 2 * group:
        raise ValueError("before must be a multiple of the group, at least two groups")
    if step_cycle < before:
        raise ValueError(f"the step at cycle {step_cycle} leaves fewer than {before} cycles before it")
    if step_cycle + groups * group > errors.size:
        raise ValueError(f"{errors.size} cycles hold fewer than {groups} groups after the step")

    # Fit the pre-step trajectory on whole groups
    pre = errors[step_cycle - before: step_cycle].reshape(-1, group).mean(axis=1)
    pre_centres = np.arange(-before // group, 0) + 0.5
    line = np.polyfit(pre_centres, pre, 1)

    # Average the groups after the step
    post = errors[step_cycle: step_cycle + groups * group].reshape(-1, group).mean(axis=1)
    return post - np.polyval(line, np.arange(groups) + 0.5)


def step_difference_pct(reference, model, step_cycle, step_s=None, group=GROUP, before=BEFORE):
    """Largest difference of the model's deviation from the reference's, as a percentage of the step.

    Both hold one phase error (fb minus ref) a reference cycle, on one cycle count. step_s is the size
    of the step in seconds; without it, the reference's largest deviation stands for it, as for a
    divide step.
    """
    reference = _errors(reference, "reference")
    model = _errors(model, "model")
    groups = (min(reference.size, model.size) - step_cycle) // group
    if groups < 2:
        raise ValueError("fewer than two groups after the step")
    ours = deviation(reference, step_cycle, groups, group, before)
    theirs = deviation(model, step_cycle, groups, group, before)
    scale = np.max(np.abs(ours)) if step_s is None else abs(float(step_s))
    if not scale > 0:
        raise ValueError("the step has no size")
    return 100 * np.max(np.abs(ours - theirs)) / scale


def paired_errors(ref_edges, fb_edges):
    """fb minus ref for each reference edge, from the nearest fb edge; NaN where none is within half a period."""
    ref = _errors(ref_edges, "ref_edges")
    fb = _errors(fb_edges, "fb_edges")
    if ref.size < 2 or np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise ValueError("edge times must rise, with at least two reference edges")
    half = np.median(np.diff(ref)) / 2
    index = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1) if fb.size > 1 else np.zeros(ref.size, int)
    candidates = np.stack([fb[index - 1], fb[index]]) if fb.size > 1 else fb[index][None, :]
    nearest = candidates[np.argmin(np.abs(candidates - ref), axis=0), np.arange(ref.size)]
    return np.where(np.abs(nearest - ref) <= half, nearest - ref, np.nan)


def drive(params, moduli, cycles, first_modulus=mash.BASE + mash.INTEGER_P, ref_delay_s=0.0, start="lock",
          delay_steps=(), pfd_reset_s=None):
    """Run the plant with the divider set by a logged modulus sequence.

    moduli[i] is written at fb edge i (the first is edge 0), as the divider's register is, so it sets
    the count to edge i + 1; first_modulus sets the count from the start. delay_steps lists
    (reference edge, delay) pairs. Returns reference edges, fb edges and fb minus ref a reference cycle.
    """
    moduli = np.asarray(moduli)
    if moduli.ndim != 1 or moduli.size == 0 or not np.issubdtype(moduli.dtype, np.integer):
        raise ValueError("moduli must be a one-dimensional integer sequence")
    if moduli.min() < 1:
        raise ValueError("moduli must be positive")
    plant = LoopPlant(params, ref_delay_s=ref_delay_s, start=start, pfd_reset_s=pfd_reset_s)
    for cycle, delay in delay_steps:
        plant.step_reference_delay(cycle, delay)
    plant.set_controls(modulus=int(first_modulus))

    # Run half a period past the last reference edge, so that a lagging fb edge still pairs with it
    stop = plant.reference_time(cycles) + 0.5 / plant.f_ref

    # Write each modulus at its fb edge
    for modulus in moduli:
        if plant.advance(stop) is None:
            break
        plant.set_controls(modulus=int(modulus))
    else:
        if plant.advance(stop) is not None:
            raise ValueError(f"{moduli.size} moduli run out before reference edge {cycles}")
    ref, fb = np.array(plant.ref_edges[:cycles]), np.array(plant.fb_edges)
    return {"ref": ref, "fb": fb, "errors": paired_errors(ref, fb), "plant": plant}


def lock_cycle(errors, tolerance_s, hold):
    """First reference cycle from which the phase error stays within tolerance for hold cycles."""
    errors = _errors(errors, "errors")
    if not tolerance_s > 0 or int(hold) != hold or hold < 1:
        raise ValueError("tolerance must be positive and hold a positive integer")
    inside = np.abs(errors) <= tolerance_s
    run = 0
    for cycle, good in enumerate(inside):
        run = run + 1 if good else 0
        if run == hold:
            return cycle - hold + 1
    raise ValueError(f"the error never stays within {tolerance_s:.3g} s for {hold} cycles")
