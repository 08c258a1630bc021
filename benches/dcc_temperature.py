#!/usr/bin/env python3
"""Corrector trim held and tracked across the temperature range"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcc_post  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KITCELLS = ROOT / "build" / "kitcells.spice"
COLD, HOT = -40.0, 125.0
INPUTS = ("42", "58")
TRACK_LIMIT = 400
SIMULATIONS = 40
HYSTERESIS = 4
PATIENCE = 12
RUN_MINUTES = 15

RecordError = dcc_post.RecordError

CONTROL_HEAD = """
.control
set num_threads=1
save v(drv) v(din) v(clk) v(cmp) v(xchain.xdcc.gp) v(xchain.vloc)

* timing
* The reference is checked from 101 ns on, once each reference period, and each input's decisions
* start once it has settled.
let period = 1.333333e-9
let refperiod = 26.66667e-9
let calibrate = 8.2e-9
let read = 21.3333e-9 + 2*refperiod
let stop_time = read + {periods}*refperiod + 1e-9
let rise = 330e-12
let fall = 215e-12
let low = 0.35
let fall_at = 1e-9
echo "temperature {temperature}"

* run a few cycles and find the restorer's delay
stop when time > $&calibrate
tran 5p $&stop_time 0 26p
let level = v(drv)[0]
let half = level/2
let width = 0.4e-9
meas tran up when v(din)=$&half rise=2
meas tran down when v(din)=$&half fall=1 td=$&up
meas tran next when v(din)=$&half rise=1 td=$&down
let offset = (down - up)/(next - up) + width/period
{starts}
* each input in turn
foreach duty {inputs}
  let target = (offset - $duty/100)*period
  let delay = fall_at - rise - target
  alter @vring[pulse] = [ $&low $&level $&delay $&rise $&fall $&target $&period ]
  let code = start$duty
{apply_start}  let side = 1
  alter vside dc = 0

* Wait until the units' gate drive, vloc less gp, moves under 1 mV over 20 ns, a reference period
* at a time. gp alone carries about 1 mV of the local supply's ripple. A change of input moves the
* drive by a few millivolts, because the reference's switched capacitor is clocked by the input.
  let waited = 0
  let drive_move = 1
  while (drive_move ge 1e-3) and (waited lt {patience})
    let read = read + refperiod
    delete all
    stop when time > $&read
    resume
    let check_from = read - 20e-9
    let drive = v(xchain.vloc) - v(xchain.xdcc.gp)
    let drive_high = 1e9
    let drive_low = -1e9
    meas tran drive_high max drive from=$&check_from to=$&read
    meas tran drive_low min drive from=$&check_from to=$&read
    let drive_move = drive_high - drive_low
    let waited = waited + 1
  end
  echo "reference $duty $&check_from $&read $&drive_move"
"""

# written for the search, as the logic's: side high, bits from the top, then a check of the final code
SEARCH = """
  let bits = vector(6)*0
  let bits[5] = 1
  let step = 0
  while step < 7
{decide}
    let code = bits[0] + 2*bits[1] + 4*bits[2] + 8*bits[3] + 16*bits[4] + 32*bits[5]
    if step < 6
      let trial = 5 - step
      if above
        let bits[trial] = 0
      end
      if step < 5
        let bits[trial - 1] = 1
      end
      foreach k 0 1 2 3 4 5
        let inverted = level*(1 - bits[$k])
        alter vt$k dc = $&inverted
      end
    else
      let failed = ((code eq 63) and (above eq 0)) or ((code eq 0) and (above eq 1))
      let from = read - refperiod + 5e-9
      echo "trim_final $duty $&code $&failed $&from $&read"
    end
    let step = step + 1
  end
end
"""

# tracking as the logic's in ready: side swapped at each decision, a code step after four like votes
# A decision with side high and cmp high votes down, one with side low and cmp low votes up. Two
# decisions in a row without a vote put the duty between both thresholds, where the code then stays.
# The sensing is equalised before every decision, so a decision at a code and side already simulated
# takes that outcome again, and one that the other side's outcome implies (above the upper threshold
# is above the lower, below the lower is below the upper) takes it too. Only the others are simulated,
# each in its own reference period, with the side and code of that decision.
TRACK = """
  let seen_high = vector(64)*0 - 1
  let seen_low = vector(64)*0 - 1
  let tally = 0
  let quiet = 0
  let ended = 0
  let failed = 0
  let decision = 0
  let simulated = 0
  let from = 0
  let read_at = 0
  while (decision < {limit}) and (ended eq 0) and (simulated < {simulations})
    if side eq 1
      let known = seen_high[code]
      if (known lt 0) and (seen_low[code] eq 0)
        let known = 0
      end
    else
      let known = seen_low[code]
      if (known lt 0) and (seen_high[code] eq 1)
        let known = 1
      end
    end
    let fresh = known lt 0
    if fresh
      let inverted = level*(1 - side)
      alter vside dc = $&inverted
{decide}
      let from = read - refperiod + 5e-9
      let read_at = read
      let simulated = simulated + 1
      if side eq 1
        let seen_high[code] = above
      else
        let seen_low[code] = above
      end
    else
      let above = known
    end
    echo "track_step $duty $&decision $&code $&side $&above $&fresh $&from $&read_at"
    let down = side*above
    let up = (1 - side)*(1 - above)
    let quiet = (quiet + 1)*(1 - up - down)
    let move = 0
    if up
      if tally ge {rise}
        let tally = 0
        let move = 1
      else
        let tally = (tally ge 0)*tally + 1
      end
    end
    if down
      if tally le {fall}
        let tally = 0
        let move = -1
      else
        let tally = (tally le 0)*tally - 1
      end
    end
    if (up eq 0) and (down eq 0)
      if ((side eq 1) and (tally lt 0)) or ((side eq 0) and (tally gt 0))
        let tally = 0
      end
    end
    if move ne 0
      if (code + move lt 0) or (code + move gt 63)
        let failed = 1
        let ended = 1
      else
        let code = code + move
{apply_step}      end
    end
    let side = 1 - side
    if quiet ge 2
      let ended = 1
    end
    let decision = decision + 1
  end
  echo "track_end $duty $&ended $&failed $&code"
end
"""


# one decision a reference period
DECIDE = """    let read = read + refperiod
    delete all
    stop when time > $&read
    resume
    let n = length(v(cmp))
    let above = v(cmp)[n-1] gt half"""


def indented(text, spaces):
    """Control lines moved right by a number of spaces."""
    return "".join(" " * spaces + line + "\n" for line in text.splitlines()).rstrip("\n")


def apply_code(indent):
    """Control lines that set the trim sources, inverted, from the code in the vector code."""
    lines = ["let rest = code", "foreach k 0 1 2 3 4 5", "  let inverted = level*(1 - rest + 2*floor(rest/2))",
             "  let rest = floor(rest/2)", "  alter vt$k dc = $&inverted", "end"]
    return "".join(" " * indent + line + "\n" for line in lines)

# The run stops at its last decision, so a tracking that ended early costs no more.
CONTROL_TAIL = """
wrdata {wave} v(din) v(clk)
echo "supply $&level"
rusage time
.endc
.end
"""


def ring_source():
    """The n1 source's waveform from the trim search deck."""
    text = (ROOT / "benches" / "dcc.sp").read_text()
    match = re.search(r"^Vring n1 0 (pulse\(.*\))$", text, re.M)
    if not match:
        raise spicerun.SimulationError("benches/dcc.sp holds no n1 source")
    return match[1]


def chain_subcircuit():
    """The corrector chain of the trim search deck, so all benches drive the same circuit."""
    text = (ROOT / "benches" / "dcc.sp").read_text()
    match = re.search(r"^\.subckt chain .*?^\.ends chain\s*$", text, re.M | re.S)
    if not match:
        raise spicerun.SimulationError("benches/dcc.sp holds no chain subcircuit")
    return match[0]


def circuit():
    """Bias, the n1 source, the trim and side sources and a chain into 150 fF, from its running level."""
    lines = [
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vdrv drv 0 {vdd}",
        "",
        "* bias enabled through a kit buffer",
        "Vhigh high_src 0 {vdd}",
        "Xhigh high_src 0 0 drv drv high sky130_fd_sc_hd__buf_2",
        "Xbias vdd 0 high icp ivco idcc vmid bias",
        "XMicp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "",
        "* ring node n1, as in the trim search deck, and the comparator clock",
        f"Vring n1 0 {ring_source()}",
        "Vref ref_src 0 pulse(0 {vdd} 13.3333n 100p 100p 13.2333n 26.6667n)",
        "",
        "* trim code and side, set inverted by the control block",
    ]
    lines += [f"Vt{bit} t{bit}_src 0 {{vdd}}" for bit in range(6)]
    lines += [
        "Vside side_src 0 0",
        "",
        "* chain into 150 fF at the pin",
        "Xchain vdd drv n1 ref_src t0_src t1_src t2_src t3_src t4_src t5_src side_src din dout clk cmp idcc vmid "
        "chain load=150f",
        "",
        "* corrector reference near its running level",
        ".ic v(xchain.xdcc.r)=0.8 v(xchain.xdcc.q)=1.2",
    ]
    return "\n".join(lines) + "\n"


def deck(name, temperature, starts=None, inputs=INPUTS):
    """One run at a temperature: a search for each input, or tracking from the given codes."""
    header, netlist = spicerun.environment_files()
    search = starts is None
    per_input = PATIENCE + (7 if search else SIMULATIONS)
    codes = {duty: 32 for duty in inputs} if search else starts
    control = CONTROL_HEAD.format(periods=per_input * len(inputs), temperature=temperature, inputs=" ".join(inputs),
                                  starts="".join(f"let start{duty} = {codes[duty]}\n" for duty in inputs),
                                  apply_start=apply_code(2), patience=PATIENCE)
    if search:
        control += SEARCH.format(decide=DECIDE)
    else:
        control += TRACK.format(limit=TRACK_LIMIT, simulations=SIMULATIONS, rise=HYSTERESIS - 1,
                                fall=1 - HYSTERESIS, decide=indented(DECIDE, 2), apply_step=apply_code(8))
    control += CONTROL_TAIL.format(wave=f"{name}.dat")
    return "\n".join([
        f"Duty-cycle corrector at {temperature:g} C",
        f'.include "{header}"',
        f".temp {temperature:g}",
        f'.include "{netlist}"',
        f'.include "{KITCELLS}"',
        ".options method=trap klu",
        "",
        chain_subcircuit(),
        "",
        circuit(),
        control,
    ])


def read_run(text, search, track, inputs=INPUTS):
    """Search results, tracking decisions and ends of one run's output."""
    finals, steps, ends = {}, {duty: [] for duty in inputs}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("trim_final", "track_step", "track_end"):
            continue
        try:
            if words[0] == "trim_final" and len(words) == 6 and words[1] in inputs:
                finals[words[1]] = {"code": int(float(words[2])), "failed": int(float(words[3])),
                                    "window": (float(words[4]), float(words[5]))}
            elif words[0] == "track_step" and len(words) == 9 and words[1] in inputs:
                steps[words[1]].append({"code": int(float(words[3])), "side": int(float(words[4])),
                                        "above": int(float(words[5])), "fresh": int(float(words[6])),
                                        "window": (float(words[7]), float(words[8]))})
            elif words[0] == "track_end" and len(words) == 5 and words[1] in inputs:
                ends[words[1]] = {"ended": int(float(words[2])), "failed": int(float(words[3])),
                                  "code": int(float(words[4]))}
            else:
                raise RecordError(f"unparsed record: {line!r}")
        except ValueError as error:
            raise RecordError(f"unparsed record: {line!r}") from error
    for duty in inputs:
        if search and duty not in finals:
            raise RecordError(f"no trim result for input {duty}")
        if track and (duty not in ends or not steps[duty]):
            raise RecordError(f"no tracking record for input {duty}")
    dcc_post.reference_moves(text, inputs)
    return finals, steps, ends


def check_tracking(steps, end, start):
    """Fails unless the deck's tracking from a start code followed the logic to its recorded end."""
    code, ended, failed = replay(steps, start)
    if (code, int(ended), int(failed)) != (end["code"], end["ended"], end["failed"]):
        raise RecordError(f"tracking from code {start} ended at {end['code']}, ended {end['ended']}, failed "
                          f"{end['failed']}, where the logic reaches {code}, {int(ended)}, {int(failed)}")


def replay(steps, start):
    """The logic's tracking over the recorded decisions, which the deck must have followed.

    A decision that was not simulated must repeat the outcome simulated at its code and side, or the
    one that the other side's outcome implies. Returns the code reached, whether two decisions in a
    row cast no vote, and whether the code ran off an end of the bank.
    """
    code, side, tally, quiet = start, 1, 0, 0
    seen = {}
    for number, step in enumerate(steps):
        if step["code"] != code or step["side"] != side:
            raise RecordError(f"tracking decision {number} has code {step['code']} and side {step['side']} "
                              f"where the logic has {code} and {side}")
        if step.get("fresh", 1):
            seen[code, side] = step["above"]
        else:
            known = seen.get((code, side))
            if known is None and seen.get((code, 1 - side)) == 1 - side:
                known = 1 - side
            if known != step["above"]:
                raise RecordError(f"tracking decision {number} at code {code} was not simulated, and no "
                                  f"earlier outcome gives its cmp of {step['above']}")
        down = side and step["above"]
        up = not side and not step["above"]
        quiet = 0 if up or down else quiet + 1
        move = 0
        if up:
            move, tally = (1, 0) if tally == HYSTERESIS - 1 else (0, max(tally, 0) + 1)
        elif down:
            move, tally = (-1, 0) if tally == 1 - HYSTERESIS else (0, min(tally, 0) - 1)
        elif (side and tally < 0) or (not side and tally > 0):
            tally = 0
        if not 0 <= code + move <= 63:
            return code, True, True
        code += move
        side = 1 - side
        if quiet >= 2:
            return code, True, False
    return code, False, False


def simulated(steps):
    """The decisions that were simulated, each with its own window."""
    fresh = [step for step in steps if step.get("fresh", 1)]
    if not fresh:
        raise RecordError("no tracking decision was simulated")
    return fresh


def end_codes(steps, end):
    """The code tracking ended on, or every code of its last two steps where it ran to its limit.

    A dead band narrower than a code's step keeps the logic stepping between two codes for good.
    """
    if end["ended"]:
        return [end["code"]]
    return sorted({step["code"] for step in steps[-4 * HYSTERESIS:]})


def latest_at(steps, code):
    """The latest simulated decision at a code, or None where none was simulated there."""
    return next((step for step in reversed(simulated(steps)) if step["code"] == code), None)


def track_figures(steps, end, output, direction, duty):
    """Held duty, the worst duty at the codes tracking ends on, and that code, for one input at one end.

    output is the cycles, the waveform and the half-supply level of the pin. Returns the figures, whether
    tracking failed at an end of the bank, and the windows in which the pin had stopped.
    """
    held, stopped = dcc_post.case_duty(*output, simulated(steps)[0]["window"])
    duties = {}
    for code in end_codes(steps, end):
        step = latest_at(steps, code)
        if step is None:
            raise RecordError(f"tracking ended at code {code} with no decision simulated there")
        duties[code], held_pin = dcc_post.case_duty(*output, step["window"])
        stopped += held_pin
    worst_code = max(duties, key=lambda code: abs(duties[code] - 50.0))
    return {
        f"duty_held_{direction}_{duty}_pct": held,
        f"duty_track_{direction}_{duty}_pct": duties[worst_code],
        f"code_track_{direction}_{duty}": worst_code,
        f"track_steps_{direction}_{duty}": len(steps),
        f"track_simulated_{direction}_{duty}": len(simulated(steps)),
    }, end["failed"], stopped


def simulate(name, temperature, starts=None):
    """Run one deck and read its record and the pin's waveform."""
    text, cpu = spicerun.run(deck(name, temperature, starts), name, minutes=RUN_MINUTES)
    record = read_run(text, starts is None, starts is not None)
    supply = dcc_post.supply_level(text)
    waves = measure.read_wrdata(spicerun.work_folder() / f"{name}.dat", ["din", "clk"])
    wave = waves["clk"]
    output = (dcc_post.cycle_duties(*wave, supply / 2), wave, supply / 2)

    # each input over its last decision window
    inputs = dcc_post.cycle_duties(*waves["din"], supply / 2)
    for duty in INPUTS:
        steps = record[1][duty]
        last = simulated(steps)[-1]["window"] if steps else record[0][duty]["window"]
        dcc_post.input_duty(inputs, last, float(duty))
    print(f"cpu_seconds_{name} = {cpu:.4g}", flush=True)
    return record, output, cpu


def main():
    try:
        if not KITCELLS.is_file():
            raise spicerun.SimulationError(f"missing {KITCELLS} (make kit)")
        print(f"trim at {COLD:g} C, track at {HOT:g} C and back, corner {spicerun.corner()}", file=sys.stderr)
        results, swings = {}, []
        counts = {"seconds": 0.0, "steps": 0, "limited": 0, "toggling": 0, "track_fails": 0, "trim_fails": 0,
                  "stopped": 0}

        print("trim cold", file=sys.stderr)
        (cold, _, _), output, used = simulate("dcc_cold_trim", COLD)
        counts["seconds"] += used
        for duty in INPUTS:
            results[f"code_cold_{duty}"] = cold[duty]["code"]
            value, stopped = dcc_post.case_duty(*output, cold[duty]["window"])
            results[f"duty_trim_cold_{duty}_pct"] = value
            counts["stopped"] += stopped
            counts["trim_fails"] += cold[duty]["failed"]

        # hold the cold codes hot and track, then hold the codes reached there cold and track back
        starts = {duty: cold[duty]["code"] for duty in INPUTS}
        for direction, temperature in (("hot", HOT), ("cold", COLD)):
            print(f"hold codes {starts} at {temperature:g} C and track", file=sys.stderr)
            (_, steps, ends), output, used = simulate(f"dcc_{direction}_track", temperature, starts)
            counts["seconds"] += used
            for duty in INPUTS:
                check_tracking(steps[duty], ends[duty], starts[duty])
                figures, failed, stopped = track_figures(steps[duty], ends[duty], output, direction, duty)
                results.update(figures)
                swings.append(figures[f"duty_track_{direction}_{duty}_pct"])
                counts["track_fails"] += int(bool(failed))
                if not ends[duty]["ended"]:
                    used_up = len(simulated(steps[duty])) >= SIMULATIONS
                    counts["limited" if used_up else "toggling"] += 1
                counts["stopped"] += stopped
                counts["steps"] = max(counts["steps"], len(steps[duty]))
            starts = {duty: ends[duty]["code"] for duty in INPUTS}
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"dcc_temperature: {error}", file=sys.stderr)
        return 1

    results["duty_swing_pct"] = dcc_post.worst(swings)
    results["track_steps_max"] = counts["steps"]
    results["track_limited"] = counts["limited"]
    results["track_toggling"] = counts["toggling"]
    results["track_fails"] = counts["track_fails"]
    results["trim_fails"] = counts["trim_fails"]
    results["stopped_windows"] = counts["stopped"]
    results["cpu_seconds"] = counts["seconds"]
    results["cpu_minutes"] = counts["seconds"] / 60
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
