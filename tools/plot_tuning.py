#!/usr/bin/env python3
"""Oscillator tuning curves"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_bands(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2 or rows[0][0] != "code":
        raise SystemExit(f"{path} is not a band table")
    volts = [float(name.split("_")[1].rstrip("v")) for name in rows[0][1:]]
    bands = {int(row[0]): [float(value) for value in row[1:]] for row in rows[1:]}
    return volts, bands


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="vco_bands.csv written by the vco bench")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    # Read the table
    volts, bands = read_bands(args.table)
    print(f"read {len(bands)} bands at {len(volts)} control voltages")

    # Draw one curve a band
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for code, frequencies in sorted(bands.items()):
        axes.plot(volts, frequencies, color="tab:blue" if code % 2 else "tab:orange", linewidth=0.8)
    axes.axhspan(600, 900, color="0.9", zorder=0, label="600 to 900 MHz")
    axes.axhline(750, color="k", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(args.title)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
