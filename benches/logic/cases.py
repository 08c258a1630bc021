"""Logic around the loop plant"""

import os
import sys
from pathlib import Path

import cocotb
import numpy as np

import logic_trace as measure
from logic_loop import BAND, CONTROL, PROFILE, STATES, STATUS, TRIM, Comparator, LogicLoop, ScaledPlant, band_at, band_extremes

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import params as corner_params  # noqa: E402

CORNERS = Path(os.environ.get("LOGIC_CORNERS", ROOT / "model" / "corners"))
TARGET_HZ = 750e6

# Control register bits
ENABLE, SPREAD, RESTART, TRIM_ENABLE, BAND_OVERRIDE, CLOSED_START, TRIM_TRACK = (1 << bit for bit in range(7))
DEFAULT_CONTROL = ENABLE | SPREAD | TRIM_ENABLE | TRIM_TRACK

# Sequence lengths in reference cycles; registers take writes only once reset is released
RELEASE_CYCLES = 2
BIAS_CYCLES, PRESET_CYCLES = 32, 64
# The search starts a cycle after it is entered and reports done a cycle after its last count
SEARCH_CYCLES = 6 * (8 + 64) + 2
SIXTH_COUNT = 64
SEARCH_END = 2 + 1 + BIAS_CYCLES + PRESET_CYCLES + SEARCH_CYCLES + 2
TIMEOUT_CYCLES = 512
LOCK_LIMIT = TIMEOUT_CYCLES + 40
TRIM_CYCLES = 7 * 32
# Tracking reads the comparator every 32 cycles on alternate sides and moves the code after 4 like votes.
# A vote down comes only from the upper side and a vote up only from the lower, so two moves are at
# least 7 decisions apart.
DECISION_CYCLES = 32
MOVE_CYCLES = 7 * DECISION_CYCLES
DRIFT_CYCLES = 7500
END_DRIFT_CYCLES = 1500
CENTRED_CYCLES = 4200
TRIANGLE_CYCLES = 1200
SPREAD_MEAN = 20 - 300 * 2771 / 2**24
HOLD = 1 << 15


def corner(name):
    return corner_params.load(CORNERS / f"{name}.json")


def steady(name):
    """A corner with the oscillator's settling after settle falls left out.

    Cases that place the bank at a set offset from the target use it, because a settling drift
    would carry the ring into or out of reach while the case runs.
    """
    params = corner(name)
    params["settling"].update(start_error_pct=0.0, drift_ppm_per_us=0.0)
    return params


def check(condition, message):
    if not condition:
        raise AssertionError(message)


def say(dut, message):
    dut._log.info(message)


async def start(dut, params, scale=1.0, start_level="vmid", comparator=None):
    plant = ScaledPlant(params, scale=scale, start=start_level)
    loop = LogicLoop(dut, plant, comparator)
    await loop.reset()
    return loop


def check_sequence(loop):
    """Bias, preset and band search in order, each as long as it should be, with the controls of each."""
    trace = loop.trace
    bias, preset, search = loop.entered("bias"), loop.entered("preset"), loop.entered("search")
    check(None not in (bias, preset, search), f"states bias {bias}, preset {preset}, search {search}")
    check(preset - bias == BIAS_CYCLES, f"bias lasted {preset - bias} cycles")
    check(search - preset == PRESET_CYCLES, f"preset lasted {search - preset} cycles")
    for row in trace:
        if row["cycle"] < search:
            check(row["settle"] == 1, f"settle low at cycle {row['cycle']}, before the band search")
            check(row["preset"] == 1 and row["loop_en"] == 0, f"loop closed at cycle {row['cycle']}")
        if bias <= row["cycle"]:
            check(row["bias_en"] == 1, f"bias off at cycle {row['cycle']}")
        if row["state"] == STATES["search"]:
            check(row["settle"] == 0, f"settle high in the band search at cycle {row['cycle']}")
            check(row["p"] == 4, f"modulus {16 + row['p']} in the band search at cycle {row['cycle']}")
            check(row["preset"] == 1 and row["loop_en"] == 0, f"loop closed in the band search at cycle {row['cycle']}")
    acquire = loop.entered("acquire")
    check(acquire is not None and acquire - search == SEARCH_CYCLES,
          f"band search lasted {None if acquire is None else acquire - search} cycles")


def check_band(loop, params):
    """The search must stop where the bank crosses the target.

    The chosen band, as the ring ran through the sixth count, may be slow of the target by no more
    than two count steps, and the next slower band, at the same settling and scale, may be fast of it
    by no more than two. A bank's steps reach 5%, so the chosen band itself may be a step fast.
    """
    states = loop.column("state")
    searched = np.flatnonzero(states == STATES["search"])
    check(searched.size >= SIXTH_COUNT, "no band search traced")
    last = searched[-1]
    check(np.all(states[last - SIXTH_COUNT + 1:last + 1] == STATES["search"]), "the last search was cut short")
    frequency = loop.column("frequency")[last - SIXTH_COUNT + 1:last + 1].mean()
    band = loop.trace[last]["band"]
    error = frequency / TARGET_HZ - 1
    check(error > -2 / 64, f"band {band} ran {100 * error:+.2f}% from the target on its last count")
    if band < 31:
        ratio = frequency / band_at(params, band, params["vmid_v"])
        slower = band_at(params, band + 1, params["vmid_v"]) * ratio / TARGET_HZ - 1
        check(slower < 2 / 64, f"band {band + 1} would run {100 * slower:+.2f}% from the target, "
                               f"band {band} {100 * error:+.2f}%")
    return band, error


async def cold_start(dut, name):
    params = corner(name)
    loop = await start(dut, params)
    say(dut, f"{name}: cold start, lock band {params['lock_band']} in the table")

    # Run to lock and through the trim
    await loop.run(SEARCH_END + LOCK_LIMIT + TRIM_CYCLES, stop=lambda out: out["ready"] == 1 or out["cal_fail"] == 1)
    check_sequence(loop)
    locked, ready = loop.first("locked"), loop.first("ready")
    check(loop.first("cal_fail") is None, f"cal_fail at cycle {loop.first('cal_fail')}")
    check(locked is not None, "never locked")
    check(ready is not None, "never ready")
    check(loop.trace[-1]["trim_fail"] == 0, "trim_fail")
    band, error = check_band(loop, params)
    check(loop.trace[-1]["band"] == band, f"band {loop.trace[-1]['band']} in use, {band} found")
    check(loop.visits("search") == 1, f"the search ran {loop.visits('search')} times")
    say(dut, f"{name}: band {band} ({100 * error:+.2f}% on the sixth count), locked at cycle {locked}, "
             f"ready at cycle {ready}")

    # Hold lock with spread on for a whole triangle
    hold = TRIANGLE_CYCLES + 100 if name == "tt" else 300
    edges = loop.fb_edges
    await loop.run(hold)
    check(np.all(loop.column("locked")[-hold:] == 1), "lost lock with spread on")
    check(loop.trace[-1]["losses"] == 0, f"{loop.trace[-1]['losses']} losses of lock")
    low, high = params["control_range_v"]
    check(low <= loop.plant.vctrl <= high, f"vctrl {loop.plant.vctrl:.3f} V out of the control range")
    if name == "tt":
        moduli = np.array(loop.moduli[edges + 50:edges + 50 + TRIANGLE_CYCLES])
        check(abs(moduli.mean() - SPREAD_MEAN) < 0.005, f"mean modulus {moduli.mean():.4f} over a triangle")
        check(moduli.min() >= 16 and moduli.max() <= 23, f"modulus from {moduli.min()} to {moduli.max()}")
        say(dut, f"{name}: mean modulus {moduli.mean():.4f} over one triangle, {SPREAD_MEAN:.4f} expected")
    say(dut, f"{name}: held lock for {hold} cycles, vctrl {loop.plant.vctrl:.3f} V")


@cocotb.test()
async def cold_start_tt(dut):
    await cold_start(dut, "tt")


@cocotb.test()
async def cold_start_ss(dut):
    await cold_start(dut, "ss")


@cocotb.test()
async def cold_start_ff(dut):
    await cold_start(dut, "ff")


async def bank_end(dut, code):
    """Slide the tt bank so that the band at one end is the right one, and lock on it."""
    params = steady("tt")
    vmid = params["vmid_v"]

    # Put code 0 just slow of the target, so no slower code passes, or code 31 just fast of it
    offset = -0.005 if code == 0 else 0.01
    scale = TARGET_HZ * (1 + offset) / band_at(params, code, vmid)
    loop = await start(dut, params, scale=scale)
    say(dut, f"band {code} runs {100 * offset:+.1f}% from the target at vmid")
    await loop.run(SEARCH_END + LOCK_LIMIT, stop=lambda out: out["locked"] == 1 or out["cal_fail"] == 1)
    check(loop.first("cal_fail") is None, f"cal_fail at cycle {loop.first('cal_fail')}")
    check(loop.trace[-1]["band"] == code, f"search chose band {loop.trace[-1]['band']}")
    check(loop.first("locked") is not None, "never locked")
    say(dut, f"band {code} chosen, locked at cycle {loop.first('locked')}, vctrl {loop.plant.vctrl:.3f} V")


@cocotb.test()
async def bank_end_fast(dut):
    await bank_end(dut, 0)


@cocotb.test()
async def bank_end_slow(dut):
    await bank_end(dut, 31)


async def cannot_calibrate(dut, miss):
    """The whole bank misses the target by a fraction at its reachable end: cal_fail, and never locked."""
    params = steady("tt")
    fastest, slowest = band_extremes(params)
    scale = TARGET_HZ * (1 - miss) / fastest if miss > 0 else TARGET_HZ * (1 - miss) / slowest
    loop = await start(dut, params, scale=scale)
    say(dut, f"every band scaled by {scale:.4f}: the bank ends {100 * abs(miss):.0f}% "
             f"{'slow' if miss > 0 else 'fast'} of the target at the end of the control range")

    # Expect cal_fail from the sixth count, then keep the loop parked open
    await loop.run(SEARCH_END + 2, stop=lambda out: out["cal_fail"] == 1)
    failed = loop.first("cal_fail")
    check(failed is not None and failed <= SEARCH_END, f"no cal_fail by cycle {SEARCH_END}")
    check(loop.trace[-1]["band"] == (0 if miss > 0 else 31), f"search ended on band {loop.trace[-1]['band']}")
    await loop.run(600)
    check(loop.first("locked") is None, f"locked at cycle {loop.first('locked')}")
    last = loop.trace[-1]
    check(last["state"] == STATES["failed"] and last["cal_fail"] == 1, f"state {last['state']} at the end")
    check(last["loop_en"] == 0 and last["preset"] == 1, "the loop is not parked open")
    say(dut, f"cal_fail at cycle {failed}, still parked open at cycle {last['cycle']}")


@cocotb.test()
async def bank_slow_3(dut):
    await cannot_calibrate(dut, 0.03)


@cocotb.test()
async def bank_slow_8(dut):
    await cannot_calibrate(dut, 0.08)


@cocotb.test()
async def bank_fast_3(dut):
    await cannot_calibrate(dut, -0.03)


@cocotb.test()
async def bank_fast_8(dut):
    await cannot_calibrate(dut, -0.08)


async def parked(dut, miss):
    """Lock detection alone, on an overridden band parked at a rail a fraction off the target."""
    params = steady("tt")
    band = params["lock_band"]
    low, high = params["control_range_v"]
    end = high if miss > 0 else low
    scale = TARGET_HZ * (1 - miss) / band_at(params, band, end)
    loop = await start(dut, params, scale=scale)
    say(dut, f"band {band} overridden, {100 * abs(miss):.0f}% {'slow' if miss > 0 else 'fast'} at {end} V")
    await loop.run(RELEASE_CYCLES)
    loop.write(BAND, band)
    loop.write(CONTROL, DEFAULT_CONTROL | BAND_OVERRIDE | RESTART)

    # Expect three timeouts, then cal_fail
    limit = 3 + BIAS_CYCLES + 3 * (PRESET_CYCLES + TIMEOUT_CYCLES) + 10
    await loop.run(limit, stop=lambda out: out["cal_fail"] == 1)
    check(loop.first("locked") is None, f"locked at cycle {loop.first('locked')}")
    check(loop.first("cal_fail") is not None, f"no cal_fail by cycle {limit}")
    check(loop.visits("acquire") == 3, f"{loop.visits('acquire')} lock attempts")
    check(loop.visits("search") == 0, "searched although the band is overridden")
    await loop.run(200)
    check(loop.first("locked") is None, f"locked at cycle {loop.first('locked')}")
    say(dut, f"three attempts, cal_fail at cycle {loop.first('cal_fail')}, vctrl {loop.plant.vctrl:.2f} V")


@cocotb.test()
async def parked_slow(dut):
    await parked(dut, 0.02)


@cocotb.test()
async def parked_fast(dut):
    await parked(dut, -0.02)


@cocotb.test()
async def loss_and_relock(dut):
    """Lose lock to a ring that slows past the control range, then search again and relock."""
    params = steady("tt")
    loop = await start(dut, params)
    await loop.run(SEARCH_END + LOCK_LIMIT + TRIM_CYCLES, stop=lambda out: out["ready"] == 1)
    check(loop.first("ready") is not None, "never ready")
    band = loop.trace[-1]["band"]

    # Slow the ring until its band falls short at the top of the control range
    high = params["control_range_v"][1]
    loop.plant.scale = 0.97 * TARGET_HZ / band_at(params, band, high)
    slowed = loop.cycle
    say(dut, f"ready on band {band}; ring scaled by {loop.plant.scale:.4f} at cycle {slowed}")
    await loop.run(200, stop=lambda out: out["locked"] == 0)
    lost = loop.trace[-1]
    check(lost["locked"] == 0, "lock held on a band that cannot reach the target")
    await loop.run(1, stop=None)
    check(loop.trace[-1]["state"] == STATES["preset"], f"state {loop.trace[-1]['state']} after the loss")
    check(loop.trace[-1]["settle"] == 1 and loop.trace[-1]["preset"] == 1, "preset state without settle and preset")

    # Search again and relock
    await loop.run(PRESET_CYCLES + SEARCH_CYCLES + LOCK_LIMIT + TRIM_CYCLES, stop=lambda out: out["ready"] == 1)
    last = loop.trace[-1]
    check(last["ready"] == 1, "never ready again")
    check(last["band"] < band, f"relocked on band {last['band']}, not faster than {band}")
    check(last["losses"] == 1, f"status counts {last['losses']} losses")
    check(check_band(loop, params)[0] == last["band"], "relocked off the band found")

    # Hold the trim code from the loss until the next search begins
    retrim = next(row["cycle"] for row in loop.trace if row["cycle"] > lost["cycle"] and row["state"] == STATES["trim"])
    codes = sorted({row["trim"] for row in loop.trace if lost["cycle"] <= row["cycle"] <= retrim})
    check(len(codes) == 1, f"trim codes {codes} between the loss and the next search")
    say(dut, f"lost lock at cycle {lost['cycle']}, ready again at cycle {last['cycle']} on band {last['band']}")


@cocotb.test()
async def empty_filter(dut):
    """A start with every filter capacitor at 0 V must find the band of a precharged start."""
    params = corner("tt")
    bands = {}
    for level in ("vmid", "zero"):
        loop = await start(dut, params, start_level=level)
        await loop.run(SEARCH_END, stop=lambda out: out["state"] in (STATES["acquire"], STATES["failed"]))
        check(loop.trace[-1]["state"] == STATES["acquire"], f"{level} start: state {loop.trace[-1]['state']}")
        bands[level] = loop.trace[-1]["band"]
        say(dut, f"{level} start: band {bands[level]}")
    check(bands["zero"] == bands["vmid"], f"band {bands['zero']} from 0 V, {bands['vmid']} from vmid")


async def closed_start(dut, comparator):
    """Write the band and restart straight into lock detection, then run the duty trim."""
    params = steady("tt")
    loop = await start(dut, params, comparator=comparator)
    await loop.run(RELEASE_CYCLES)
    loop.write(BAND, params["lock_band"])
    loop.write(CONTROL, DEFAULT_CONTROL | BAND_OVERRIDE | CLOSED_START | RESTART)
    await loop.run(LOCK_LIMIT + TRIM_CYCLES, stop=lambda out: out["state"] == STATES["ready"])
    check(loop.entered("preset") is None and loop.entered("search") is None, "closed start went through preset")
    check(loop.trace[-1]["state"] == STATES["ready"], f"state {loop.trace[-1]['state']} at the end")
    return loop


async def duty(dut, input_duty):
    comparator = Comparator(input_duty)
    loop = await closed_start(dut, comparator)
    last = loop.trace[-1]
    found = await loop.read(TRIM) >> 8
    duty_found = comparator.duty(last["trim"])
    upper = comparator.threshold(1)
    check(last["ready"] == 1 and last["trim_fail"] == 0, "trim failed")
    check(found == last["trim"], f"trim register shows {found}, port {last['trim']}")
    check(abs(duty_found - upper) <= comparator.step,
          f"duty {100 * duty_found:.2f}% after a search on the upper threshold at {100 * upper:.2f}%")
    say(dut, f"input duty {100 * input_duty:.0f}%: code {last['trim']}, duty {100 * duty_found:.2f}%")


@cocotb.test()
async def duty_low(dut):
    await duty(dut, 0.42)


@cocotb.test()
async def duty_high(dut):
    await duty(dut, 0.58)


async def stuck(dut, level):
    loop = await closed_start(dut, Comparator(0.5, stuck=level))
    last = loop.trace[-1]
    check(last["trim_fail"] == 1 and last["ready"] == 0, "no trim_fail with the comparator stuck")
    check(last["trim"] == (0 if level else 63), f"trim ended at code {last['trim']}")
    check(last["locked"] == 1, "lock dropped")
    say(dut, f"comparator stuck at {level}: code {last['trim']}, trim_fail")


@cocotb.test()
async def comparator_stuck_low(dut):
    await stuck(dut, 0)


@cocotb.test()
async def comparator_stuck_high(dut):
    await stuck(dut, 1)


@cocotb.test()
async def registers(dut):
    """Reset values, a read-only status, restart and disable."""
    params = steady("tt")
    loop = await start(dut, params)
    expected = {CONTROL: DEFAULT_CONTROL, BAND: 16 << 8 | 16, TRIM: 32 << 8 | 32, PROFILE: 0}
    for address, value in expected.items():
        found = await loop.read(address)
        check(found == value, f"register {address} reads {found:#06x} after reset, {value:#06x} expected")
    await loop.run(40)

    # Status ignores writes; restart reads back as 0
    before = await loop.read(STATUS)
    loop.write(STATUS, 0xFFFF)
    loop.write(BAND, 0x1F05)
    loop.write(TRIM, 0x3F2A)
    loop.write(PROFILE, 0xFFFF)
    await loop.run(4)
    check((await loop.read(STATUS)) == before, "status changed on a write")
    check((await loop.read(PROFILE)) == HOLD | 0x3FF, f"profile reads {await loop.read(PROFILE):#06x}")
    check((await loop.read(BAND)) & 0x1F == 5 and (await loop.read(TRIM)) & 0x3F == 42, "override values not held")
    check((await loop.read(BAND)) >> 8 == 16, "the search result is writable")

    # Disable parks every control; restart begins the bias state again
    loop.write(CONTROL, 0)
    await loop.run(3)
    last = loop.trace[-1]
    check(last["state"] == STATES["idle"] and last["bias_en"] == 0 and last["loop_en"] == 0, "disable ignored")
    check(last["settle"] == 1 and last["preset"] == 1, "idle state without settle and preset")
    loop.write(CONTROL, DEFAULT_CONTROL | RESTART)
    await loop.run(3)
    check(loop.trace[-1]["state"] == STATES["bias"], f"state {loop.trace[-1]['state']} after restart")
    check((await loop.read(CONTROL)) == DEFAULT_CONTROL, "restart does not read back as 0")


def held_mean(count):
    """Mean modulus with the profile held at count."""
    return 19 + (2**24 - 1 - count * 2771) / 2**24


async def held_moduli(loop, count, edges=512, skip=8):
    """Hold the profile at count and return the moduli of the following fb edges, past the synchroniser."""
    loop.write(PROFILE, HOLD | count)
    first = loop.fb_edges
    await loop.run(edges + 2 * skip)
    check(loop.fb_edges >= first + skip + edges, f"{loop.fb_edges - first} fb edges after the write")
    return np.array(loop.moduli[first + skip:first + skip + edges])


@cocotb.test()
async def held_profile(dut):
    """A held count sets a fixed fraction over the spread triangle, and clearing the hold gives the triangle back."""
    params = steady("tt")
    loop = await closed_start(dut, None)
    check(loop.trace[-1]["locked"] == 1, "not locked after the closed start")

    # Two held counts, with spread enabled
    for count in (600, 137):
        moduli = await held_moduli(loop, count)
        expected = held_mean(count)
        check(abs(moduli.mean() - expected) < 0.004, f"mean modulus {moduli.mean():.4f} held at {count}, "
                                                     f"{expected:.4f} expected")
        check(moduli.min() >= 16 and moduli.max() <= 23, f"modulus from {moduli.min()} to {moduli.max()}")
        say(dut, f"held at {count}: mean modulus {moduli.mean():.5f}, {expected:.5f} expected")
    check(np.all(loop.column("locked")[-600:] == 1), "lost lock with the profile held")
    check((await loop.read(PROFILE)) == HOLD | 137, "profile register does not read back")

    # Clear the hold, and the triangle runs again
    loop.write(PROFILE, 137)
    edges = loop.fb_edges
    await loop.run(TRIANGLE_CYCLES + 100)
    moduli = np.array(loop.moduli[edges + 50:edges + 50 + TRIANGLE_CYCLES])
    check(abs(moduli.mean() - SPREAD_MEAN) < 0.005, f"mean modulus {moduli.mean():.4f} over a triangle after the hold")
    low, high = params["control_range_v"]
    check(low <= loop.plant.vctrl <= high, f"vctrl {loop.plant.vctrl:.3f} V out of the control range")
    say(dut, f"hold cleared: mean modulus {moduli.mean():.4f} over one triangle, {SPREAD_MEAN:.4f} expected")


def check_tracking(loop, since):
    """From cycle since on, the sequencer stays ready and every move of the trim code is one code,
    at least a whole tally of votes after the one before."""
    rows = [row for row in loop.trace if row["cycle"] >= since]
    away = next((row for row in rows if row["state"] != STATES["ready"] or row["locked"] == 0), None)
    check(away is None, f"state {away and away['state']}, locked {away and away['locked']} at cycle "
                        f"{away and away['cycle']}")
    moves = measure.code_moves([row["cycle"] for row in rows], [row["trim"] for row in rows])
    jump = next((move for move in moves if abs(move[1]) != 1), None)
    check(jump is None, f"the trim code moved by {jump and jump[1]} at cycle {jump and jump[0]}")
    spacing = measure.least_spacing(moves)
    check(spacing is None or spacing >= MOVE_CYCLES, f"two moves of the trim code {spacing} cycles apart")
    return moves


def check_side(loop, since):
    """The side is high through every trim search, and from cycle since on it swaps at every decision."""
    low = next((row for row in loop.trace if row["state"] == STATES["trim"] and row["trim_side"] != 1), None)
    check(low is None, f"side low in the trim search at cycle {low and low['cycle']}")
    rows = [row for row in loop.trace if row["cycle"] >= since]
    swaps = [cycle for cycle, _ in measure.code_moves([row["cycle"] for row in rows],
                                                      [row["trim_side"] for row in rows])]
    gaps = sorted(set(np.diff(swaps).tolist()))
    check(len(swaps) >= (len(rows) - 1) // DECISION_CYCLES - 1, f"{len(swaps)} side swaps in {len(rows)} cycles")
    check(gaps == [DECISION_CYCLES], f"side swaps {gaps} cycles apart")
    return len(swaps)


def follow_limit(comparator):
    """Furthest the code may sit from the best one while tracking: one code plus the dead band."""
    return 1 + comparator.delta / comparator.step


def check_follows(loop, since):
    """From cycle since on, the trim code is within one code plus the dead band of the best."""
    worst = max((row for row in loop.trace if row["cycle"] >= since),
                key=lambda row: abs(row["trim"] - row["best_trim"]))
    miss = worst["trim"] - worst["best_trim"]
    limit = follow_limit(loop.comparator)
    check(abs(miss) <= limit, f"code {worst['trim']} at cycle {worst['cycle']}, {miss:+.2f} from the best, "
                              f"{limit:.2f} allowed")
    return miss


async def tracked_start(dut, input_duty):
    """Closed start and duty trim on an input duty, which must end ready."""
    comparator = Comparator(input_duty)
    loop = await closed_start(dut, comparator)
    last = loop.trace[-1]
    check(last["ready"] == 1 and last["trim_fail"] == 0, "trim failed")
    say(dut, f"input duty {100 * input_duty:.1f}%: ready at cycle {last['cycle']} on code {last['trim']}")
    return loop, comparator


@cocotb.test()
async def track_drift(dut):
    """A raw duty that falls by 1% over 7500 cycles (200 us) is followed within one code and the dead band."""
    loop, comparator = await tracked_start(dut, 0.47)
    began, searched = loop.cycle, loop.trace[-1]["trim"]
    comparator.ramp(-0.01, DRIFT_CYCLES)
    await loop.run(DRIFT_CYCLES + 4 * MOVE_CYCLES)
    moves = check_tracking(loop, began)
    miss = check_follows(loop, began)
    check_side(loop, began)
    last = loop.trace[-1]
    check(last["ready"] == 1 and last["trim_fail"] == 0, "ready fell while tracking")
    found = await loop.read(TRIM) >> 8
    await loop.run(1)
    check(found == loop.trace[-1]["trim"], f"trim register shows {found}, port {loop.trace[-1]['trim']}")
    say(dut, f"code {searched} to {last['trim']} in {len(moves)} moves, worst {miss:+.2f} from the best code")


@cocotb.test()
async def track_steady(dut):
    """A steady input over 3000 cycles in ready keeps the code within one of the search's."""
    loop, _ = await tracked_start(dut, 0.455)
    began, searched = loop.cycle, loop.trace[-1]["trim"]
    await loop.run(3000)
    moves = check_tracking(loop, began)
    codes = sorted({row["trim"] for row in loop.trace if row["cycle"] >= began})
    check(len(codes) <= 2 and codes[0] >= searched - 1 and codes[-1] <= searched + 1,
          f"codes {codes} after the search ended on {searched}")
    say(dut, f"search ended on {searched}, then codes {codes} in {len(moves)} moves")


async def track_end(dut, input_duty, change, end):
    """A drift past one end of the range stops tracking there with trim_fail, ready low and lock held."""
    loop, comparator = await tracked_start(dut, input_duty)
    began = loop.cycle
    comparator.ramp(change, END_DRIFT_CYCLES)
    await loop.run(END_DRIFT_CYCLES + 2 * MOVE_CYCLES, stop=lambda out: out["trim_fail"] == 1)
    failed = loop.first("trim_fail")
    check(failed is not None, f"no trim_fail by cycle {loop.cycle}, code {loop.trace[-1]['trim']}")
    check_tracking(loop, began)
    check(loop.trace[-1]["trim"] == end, f"trim_fail on code {loop.trace[-1]['trim']}")

    # Hold the end code through the rest of the drift and beyond
    await loop.run(max(END_DRIFT_CYCLES - (loop.cycle - began), 0) + 600)
    after = [row for row in loop.trace if row["cycle"] >= failed]
    check(all(row["trim"] == end and row["trim_fail"] == 1 and row["ready"] == 0 for row in after),
          "the code left its end, trim_fail fell or ready rose")
    check(all(row["locked"] == 1 for row in after), "lock dropped")
    say(dut, f"trim_fail at cycle {failed} on code {end}, held to cycle {loop.cycle}, "
             f"best code {comparator.best():.1f}")


@cocotb.test()
async def track_end_top(dut):
    await track_end(dut, 0.425, -0.02, 63)


@cocotb.test()
async def track_end_bottom(dut):
    await track_end(dut, 0.575, 0.02, 0)


@cocotb.test()
async def track_held(dut):
    """With tracking off the code holds through a 2% drift, and once it is on again the code walks after it."""
    loop, comparator = await tracked_start(dut, 0.47)
    searched = loop.trace[-1]["trim"]
    loop.write(CONTROL, DEFAULT_CONTROL & ~TRIM_TRACK)
    await loop.run(2)
    check(await loop.read(CONTROL) == DEFAULT_CONTROL & ~TRIM_TRACK, "tracking bit does not read back")
    held = loop.cycle
    comparator.ramp(-0.02, 1000)
    await loop.run(1200)
    rows = [row for row in loop.trace if row["cycle"] >= held]
    check(all(row["trim"] == searched for row in rows), "the code moved with tracking off")
    check(all(row["ready"] == 1 and row["trim_fail"] == 0 for row in rows), "ready fell with tracking off")
    say(dut, f"code held at {searched} with the best code at {comparator.best():.1f}")

    # Track again
    loop.write(CONTROL, DEFAULT_CONTROL)
    resumed = loop.cycle
    await loop.run(1500)
    moves = check_tracking(loop, resumed)
    check(abs(loop.trace[-1]["trim"] - comparator.best()) <= follow_limit(comparator),
          f"code {loop.trace[-1]['trim']} after tracking again, best {comparator.best():.1f}")
    say(dut, f"tracking again: code {loop.trace[-1]['trim']} in {len(moves)} moves")


@cocotb.test()
async def track_centred(dut):
    """An input whose best code lies midway between 31 and 32 keeps one code for 4200 cycles in ready."""
    loop, comparator = await tracked_start(dut, 0.5 + Comparator().step / 2)
    began, searched = loop.cycle, loop.trace[-1]["trim"]
    check(abs(comparator.best() - 31.5) < 1e-9, f"best code {comparator.best():.3f}, not midway between 31 and 32")
    check(searched in (31, 32), f"the search ended on code {searched}, not beside the carry from 31 to 32")
    await loop.run(CENTRED_CYCLES)
    moves = check_tracking(loop, began)
    check(not moves, f"the code moved {len(moves)} times, first at cycle {moves and moves[0][0]}")
    swaps = check_side(loop, began)
    check(loop.trace[-1]["ready"] == 1 and loop.trace[-1]["trim_fail"] == 0, "ready fell while tracking")
    say(dut, f"code {searched} held for {CENTRED_CYCLES} cycles with the best at {comparator.best():.2f}, "
             f"{swaps} side swaps")
