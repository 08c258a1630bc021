#!/usr/bin/env python3
"""Lock transient of the loop bench"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="settling.dat or loop.dat written by the loop bench")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    parser.add_argument("--step", type=float, default=None, help="time of the divide step in us")
    args = parser.parse_args()

    # Read the run
    with open(args.data) as handle:
        names = handle.readline().split()[1:]
    data = measure.read_wrdata(args.data, names)
    t_ref, v_ref = data["v(ref)"]
    t_fb, v_fb = data["v(fb)"]
    t_ctrl, v_ctrl = data["v(vctrl)"]
    level = 0.5 * max(v_ref)
    ref = measure.crossings(t_ref, v_ref, level, "rise")
    fb = measure.crossings(t_fb, v_fb, level, "rise")
    times, errors = measure.phase_errors(ref, fb)
    print(f"read {len(t_ref)} points, {len(ref)} reference and {len(fb)} feedback edges")

    # Draw control voltage and phase error
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(t_ctrl * 1e6, v_ctrl, linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(args.title)
    bottom.plot(times * 1e6, errors * 1e12, ".", markersize=2)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    if args.step is not None:
        for axes in (top, bottom):
            axes.axvline(args.step, color="k", linestyle=":", linewidth=0.8)
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
