#!/usr/bin/env python3
"""Filter preset drift with the loop open"""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

REF_HZ = 37.5e6
FB_HZ = REF_HZ * 1.07
# The run starts from an operating point with the bias up and the filter held at vmid, so a short
# lead-in before the window is enough
SETTLE_CYCLES = 16
WINDOW_CYCLES = 64
STEPS_PER_CYCLE = 50
EDGE_S = 100e-12

MEASURES = ["offset_start_v", "offset_max_v", "offset_min_v", "vmid_start_v", "ivco_start_a",
            "ref_period_s", "fb_period_s", "vctrl_drift_mv"]


def clock(name, frequency, delay):
    period = 1 / frequency
    high = period / 2 - EDGE_S
    return (f"V{name} {name}_raw 0 pulse(0 {{vdd}} {delay:.4e} {EDGE_S:.3e} {EDGE_S:.3e} {high:.5e} {period:.5e})\n"
            f"X{name} {name}_raw 0 0 vdrive vdrive {name} sky130_fd_sc_hd__buf_2\n")


def deck(kitcells):
    ref_period = 1 / REF_HZ
    start = SETTLE_CYCLES * ref_period
    stop = start + WINDOW_CYCLES * ref_period
    step = ref_period / STEPS_PER_CYCLE
    threshold = spicerun.vdd() / 2
    return spicerun.deck_head("preset drift") + f""".include "{kitcells}"
.options method=trap

* supplies
Vdd vdd 0 {{vdd}}
Vdrive vdrive 0 {{vdd}}

* controls through kit buffers: bias on, PFD and pump off, filter preset
Von on_raw 0 {{vdd}}
Voff off_raw 0 0
Xen on_raw 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_2
Xpreset on_raw 0 0 vdrive vdrive preset sky130_fd_sc_hd__buf_2
Xloopen off_raw 0 0 vdrive vdrive loopen sky130_fd_sc_hd__buf_2

* reference and a feedback clock 7% fast
{clock("ref", REF_HZ, 1e-9)}{clock("fb", FB_HZ, 4e-9)}
* blocks under test
Xbias vdd 0 en icp ivco idcc vmid bias
Xpfdcp vdd 0 ref fb loopen icp vcp pfdcp
Xlf vdd 0 preset vmid vcp vctrl lf

* loads standing in for the oscillator and the corrector
Vivco ivco ivco_load 0
XMivco ivco_load ivco_load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMidcc idcc idcc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCvco vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1
tran {step:.4e} {stop:.5e} 0 {step:.4e}
let offset = v(vctrl) - v(vmid)
meas tran offset_start_v find offset at={start:.5e}
meas tran offset_max_v max offset from={start:.5e} to={stop:.5e}
meas tran offset_min_v min offset from={start:.5e} to={stop:.5e}
meas tran vmid_start_v find v(vmid) at={start:.5e}
meas tran ivco_start_a find i(Vivco) at={start:.5e}
meas tran ref_period_s trig v(ref) val={threshold:.4f} rise=10 targ v(ref) val={threshold:.4f} rise=11
meas tran fb_period_s trig v(fb) val={threshold:.4f} rise=10 targ v(fb) val={threshold:.4f} rise=11
let rise = offset_max_v - offset_start_v
let fall = offset_start_v - offset_min_v
let vctrl_drift_mv = 1000 * rise
if fall > rise
  let vctrl_drift_mv = 1000 * fall
end
echo offset_start_v = $&offset_start_v
echo offset_max_v = $&offset_max_v
echo offset_min_v = $&offset_min_v
echo vmid_start_v = $&vmid_start_v
echo ivco_start_a = $&ivco_start_a
echo ref_period_s = $&ref_period_s
echo fb_period_s = $&fb_period_s
echo vctrl_drift_mv = $&vctrl_drift_mv
.endc
.end
"""


def check(values):
    """Refuse a run whose bias, clocks or window are not what the drift figure assumes."""
    problems = []
    if not 0.6 < values["vmid_start_v"] < 1.1:
        problems.append(f"vmid is {values['vmid_start_v']:.3f} V at the window's start")
    if not 5e-6 < abs(values["ivco_start_a"]) < 20e-6:
        problems.append(f"the bias sinks {abs(values['ivco_start_a']) * 1e6:.2f} uA at ivco")
    for name, frequency in (("ref_period_s", REF_HZ), ("fb_period_s", FB_HZ)):
        if abs(values[name] * frequency - 1) > 0.01:
            problems.append(f"{name} is {values[name] * 1e9:.3f} ns, not {1e9 / frequency:.3f} ns")
    if not values["offset_min_v"] <= values["offset_start_v"] <= values["offset_max_v"]:
        problems.append("the window's extremes do not bracket its start")
    if problems:
        raise spicerun.SimulationError("; ".join(problems))


def main():
    folder = spicerun.work_folder()
    kitcells = (folder / "kitcells.spice").resolve()
    print(f"copying kit buffers to {kitcells}", file=sys.stderr, flush=True)
    subprocess.run([sys.executable, str(spicerun.ROOT / "tools" / "kitcells.py"), str(kitcells)],
                   check=True, stdout=sys.stderr)

    print(f"preset at {spicerun.corner()}: settle {SETTLE_CYCLES} reference cycles, "
          f"then watch vctrl for {WINDOW_CYCLES}", file=sys.stderr, flush=True)
    text, cpu = spicerun.run(deck(kitcells), "preset_drift", minutes=15)
    values = spicerun.figures(text, MEASURES)
    check(values)

    print(f"vctrl - vmid: {values['offset_start_v'] * 1e3:.3f} mV at the start, "
          f"{values['offset_min_v'] * 1e3:.3f} to {values['offset_max_v'] * 1e3:.3f} mV in the window",
          file=sys.stderr, flush=True)
    spicerun.report({"vctrl_drift_mv": values["vctrl_drift_mv"], "cpu_minutes": cpu / 60})


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, subprocess.CalledProcessError) as error:
        print(f"preset: {error}", file=sys.stderr)
        sys.exit(1)
