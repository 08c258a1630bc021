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
TRACK_LIMIT = 12
RUN_MINUTES = 4

RecordError = dcc_post.RecordError

CONTROL_HEAD = """
.control
set num_threads=1
save v(drv) {saved}

* timing
let period = 1.333333e-9
let refperiod = 26.66667e-9
let calibrate = 8.2e-9
let read = 21.3333e-9
let stop_time = read + {decisions}*refperiod + 1e-9
let rise = 330e-12
let fall = 215e-12
let low = 0.35
let fall_at = 1e-9
echo "temperature {temperature}"

* run a few cycles and find each restorer's delay
stop when time > $&calibrate
tran 5p $&stop_time 0 27p
let level = v(drv)[0]
let half = level/2
let width = 0.4e-9
{calibration}"""

# written out for each input, because ngspice reads $duty[ as an element of a list
CALIBRATION = """meas tran up when v(din{duty})=$&half rise=2
meas tran down when v(din{duty})=$&half fall=1 td=$&up
meas tran next when v(din{duty})=$&half rise=1 td=$&down
let offset = (down - up)/(next - up) + width/period
let target = (offset - {duty}/100)*period
let delay = fall_at - rise - target
alter @vring{duty}[pulse] = [ $&low $&level $&delay $&rise $&fall $&target $&period ]
"""

SEARCH = """
* trim search as the logic's, the comparator read 8 ns after ref rises
foreach duty {inputs}
  let bits = vector(6)*0
  let bits[5] = 1
  let bits$duty = bits
  foreach k 0 1 2 3 4 5
    let inverted = level*(1 - bits[$k])
    alter vt$duty$k dc = $&inverted
  end
end
let step = 0
while step < 7
  let read = read + refperiod
  delete all
  stop when time > $&read
  resume
  let n = length(v(cmp{first}))
  foreach duty {inputs}
    let above = v(cmp$duty)[n-1] gt half
    let bits = bits$duty
    let code = bits[0] + 2*bits[1] + 4*bits[2] + 8*bits[3] + 16*bits[4] + 32*bits[5]
    if step < 6
      let trial = 5 - step
      if above
        let bits[trial] = 0
      end
      if step < 5
        let bits[trial - 1] = 1
      end
      let bits$duty = bits
      foreach k 0 1 2 3 4 5
        let inverted = level*(1 - bits[$k])
        alter vt$duty$k dc = $&inverted
      end
    else
      let failed = ((code eq 63) and (above eq 0)) or ((code eq 0) and (above eq 1))
      let from = read - refperiod + 5e-9
      echo "trim_final $duty $&code $&failed $&from $&read"
    end
  end
  let step = step + 1
end
"""

TRACK = """
* tracking as the logic's in READY, one code a decision, from the codes reached at the other end
* Each chain keeps its code, last direction, reversals, end flag and failure flag.
{states}foreach duty {inputs}
  let state = state$duty
{apply_start}end
let decision = 0
let busy = {count}
while (decision < {limit}) and (busy > 0)
  let read = read + refperiod
  delete all
  stop when time > $&read
  resume
  let n = length(v(cmp{first}))
  let busy = 0
  foreach duty {inputs}
    let state = state$duty
    if state[3] eq 0
      let above = v(cmp$duty)[n-1] gt half
      let code = state[0]
      let from = read - refperiod + 5e-9
      echo "track_step $duty $&decision $&code $&above $&from $&read"
      let direction = 1 - 2*above
      if (code + direction lt 0) or (code + direction gt 63)
        let state[3] = 1
        let state[4] = 1
      else
        if (state[1] ne 0) and (direction ne state[1])
          let state[2] = state[2] + 1
        end
        let state[1] = direction
        if state[2] ge 2
          let state[3] = 1
        else
          let state[0] = code + direction
{apply_step}        end
      end
      let state$duty = state
    end
    let busy = busy + 1 - state[3]
  end
  let decision = decision + 1
end
foreach duty {inputs}
  let state = state$duty
  let ended = state[3]
  let failed = state[4]
  let code = state[0]
  echo "track_end $duty $&ended $&failed $&code"
end
"""

def apply_code(indent):
    """Control lines that set a chain's trim sources, inverted, from the code in state[0]."""
    lines = ["let rest = state[0]", "foreach k 0 1 2 3 4 5",
             "  let inverted = level*(1 - rest + 2*floor(rest/2))", "  let rest = floor(rest/2)",
             "  alter vt$duty$k dc = $&inverted", "end"]
    return "".join(" " * indent + line + "\n" for line in lines)


CONTROL_TAIL = """
wrdata {wave} {written}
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


def circuit(inputs=INPUTS):
    """Bias, an n1 source and a chain into 150 fF for each input, with their trim sources."""
    ring = ring_source()
    lines = [
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vdrv drv 0 {vdd}",
        "",
        "* bias, any second corrector on the oscillator's copy of idcc",
        "Vhigh high_src 0 {vdd}",
        "Xhigh high_src 0 0 drv drv high sky130_fd_sc_hd__buf_2",
        "Xbias vdd 0 high icp ivco idcc vmid bias",
        "XMicp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "",
        "* ring nodes n1, as in the trim search deck, and the comparator clock",
    ]
    lines += [f"Vring{duty} n1_{duty} 0 {ring}" for duty in inputs]
    lines += [
        "Vref ref_src 0 pulse(0 {vdd} 13.3333n 100p 100p 13.2333n 26.6667n)",
        "",
        "* trim codes, set inverted by the control block, Vt<input><bit>",
    ]
    for duty in inputs:
        lines += [f"Vt{duty}{bit} t{bit}_{duty} 0 {{vdd}}" for bit in range(6)]
    lines += ["", "* chains into 150 fF at the pin"]
    for duty, bias in zip(inputs, ("idcc", "ivco")):
        trims = " ".join(f"t{bit}_{duty}" for bit in range(6))
        lines.append(f"X{duty} vdd drv n1_{duty} ref_src {trims} din{duty} dout{duty} clk{duty} cmp{duty} "
                     f"{bias} vmid chain load=150f")
    lines += ["", "* sensing integrators at their running level"]
    for duty in inputs:
        lines.append(f".ic v(x{duty}.xdcc.s1)={{vdd/2}} v(x{duty}.xdcc.s2)={{vdd/2}} v(x{duty}.xdcc.sense)={{vdd/2}}")
    return "\n".join(lines) + "\n"


def deck(name, temperature, search, start=None, inputs=INPUTS):
    """One run at a temperature: a search, tracking from the given codes, or both in turn."""
    header, netlist = spicerun.environment_files()
    decisions = (7 if search else 0) + (TRACK_LIMIT if start else 0)
    calibration = "".join(CALIBRATION.format(duty=duty) for duty in inputs)
    saved = " ".join(f"v({node}{duty})" for duty in inputs for node in ("din", "clk", "cmp"))
    control = CONTROL_HEAD.format(decisions=decisions, temperature=temperature, calibration=calibration, saved=saved)
    names = {"inputs": " ".join(inputs), "first": inputs[0], "count": len(inputs)}
    if search:
        control += SEARCH.format(**names)
    if start:
        states = "".join(f"let state{duty} = vector(5)*0\nlet state{duty}[0] = {start[duty]}\n" for duty in inputs)
        control += TRACK.format(states=states, limit=TRACK_LIMIT, apply_start=apply_code(2),
                               apply_step=apply_code(10), **names)
    written = " ".join(f"v({node}{duty})" for duty in inputs for node in ("din", "clk"))
    control += CONTROL_TAIL.format(wave=f"{name}.dat", written=written)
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
        circuit(inputs),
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
            elif words[0] == "track_step" and len(words) == 7 and words[1] in inputs:
                steps[words[1]].append({"code": int(float(words[3])), "above": int(float(words[4])),
                                        "window": (float(words[5]), float(words[6]))})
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
    return finals, steps, ends


def swing(steps):
    """The two codes that tracking toggles between at its end, each with its latest window.

    With one decision only, both are that decision's code.
    """
    last = steps[-1]
    other = next((step for step in reversed(steps[:-1]) if step["code"] != last["code"]), last)
    return last, other


def track_figures(steps, end, output, direction, duty):
    """Held duty, duty after the swing and its codes for one input at one end.

    output is the cycles, the waveform and the half-supply level of the pin. Returns the figures, whether
    tracking failed at an end of the bank, and the windows in which the pin had stopped.
    """
    held, stopped = dcc_post.case_duty(*output, steps[0]["window"])
    first, second = swing(steps)
    duties = {}
    for step in (first, second):
        duties[step["code"]], held_pin = dcc_post.case_duty(*output, step["window"])
        stopped += held_pin
    worst_code = max(duties, key=lambda code: abs(duties[code] - 50.0))
    return {
        f"duty_held_{direction}_{duty}_pct": held,
        f"duty_track_{direction}_{duty}_pct": duties[worst_code],
        f"code_track_{direction}_{duty}": worst_code,
        f"track_steps_{direction}_{duty}": len(steps),
    }, end["failed"], stopped


def simulate(name, temperature, duty, search, start=None):
    """Run one chain's deck and read its record and waveforms."""
    inputs = (duty,)
    start = None if start is None else {duty: start}
    text, cpu = spicerun.run(deck(name, temperature, search, start, inputs), name, minutes=RUN_MINUTES)
    record = read_run(text, search, start is not None, inputs)
    supply = dcc_post.supply_level(text)
    waves = measure.read_wrdata(spicerun.work_folder() / f"{name}.dat", [f"din{duty}", f"clk{duty}"])
    outputs = {}
    for duty in inputs:
        wave = waves[f"clk{duty}"]
        outputs[duty] = (dcc_post.cycle_duties(*wave, supply / 2), wave, supply / 2)

        # the input over the run's last decision window
        steps = record[1][duty]
        last = steps[-1]["window"] if steps else record[0][duty]["window"]
        dcc_post.input_duty(dcc_post.cycle_duties(*waves[f"din{duty}"], supply / 2), last, float(duty))
    return record, outputs, cpu


def main():
    try:
        if not KITCELLS.is_file():
            raise spicerun.SimulationError(f"missing {KITCELLS} (make kit)")
        print(f"trim at {COLD:g} C, track at {HOT:g} C and back, corner {spicerun.corner()}", file=sys.stderr)
        results, swings = {}, []
        counts = {"seconds": 0.0, "steps": 0, "limited": 0, "track_fails": 0, "trim_fails": 0, "stopped": 0}

        def tracked(steps, ends, outputs, end, duty):
            figures, failed, stopped = track_figures(steps[duty], ends[duty], outputs[duty], end, duty)
            results.update(figures)
            swings.append(figures[f"duty_track_{end}_{duty}_pct"])
            counts["track_fails"] += int(bool(failed))
            counts["limited"] += int(not ends[duty]["ended"])
            counts["stopped"] += stopped
            counts["steps"] = max(counts["steps"], len(steps[duty]))

        # Run each input's chain alone, so that a chain that has settled stops its run.
        for duty in INPUTS:
            print(f"input {duty}%: trim cold", file=sys.stderr)
            (cold, _, _), outputs, used = simulate(f"dcc_cold_trim_{duty}", COLD, duty, search=True)
            counts["seconds"] += used
            results[f"code_cold_{duty}"] = cold[duty]["code"]
            value, stopped = dcc_post.case_duty(*outputs[duty], cold[duty]["window"])
            results[f"duty_trim_cold_{duty}_pct"] = value
            counts["stopped"] += stopped
            counts["trim_fails"] += cold[duty]["failed"]

            # hold the cold code hot and track
            print(f"input {duty}%: hold code {cold[duty]['code']} hot and track", file=sys.stderr)
            (_, steps, ends), outputs, used = simulate(f"dcc_hot_track_{duty}", HOT, duty, search=False,
                                                      start=cold[duty]["code"])
            counts["seconds"] += used
            tracked(steps, ends, outputs, "hot", duty)

            # hold the code reached hot at the cold end and track back
            print(f"input {duty}%: hold code {ends[duty]['code']} cold and track", file=sys.stderr)
            (_, steps, ends), outputs, used = simulate(f"dcc_cold_track_{duty}", COLD, duty, search=False,
                                                      start=ends[duty]["code"])
            counts["seconds"] += used
            tracked(steps, ends, outputs, "cold", duty)
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"dcc_temperature: {error}", file=sys.stderr)
        return 1

    results["duty_swing_pct"] = dcc_post.worst(swings)
    results["track_steps_max"] = counts["steps"]
    results["track_limited"] = counts["limited"]
    results["track_fails"] = counts["track_fails"]
    results["trim_fails"] = counts["trim_fails"]
    results["stopped_windows"] = counts["stopped"]
    results["cpu_minutes"] = counts["seconds"] / 60
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
