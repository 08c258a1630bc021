#!/usr/bin/env python3
# Flow report reading

import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "sscg_logic"
VARIANT = "base"
TIMED_CORNERS = ("slow", "fast")
POWER_CORNER = "typical"


class ReportError(Exception):
    pass


class Paths:
    def __init__(self, work_home):
        self.work_home = Path(work_home)
        self.logs = self.work_home / "logs" / PLATFORM / DESIGN / VARIANT
        self.reports = self.work_home / "reports" / PLATFORM / DESIGN / VARIANT
        self.results = self.work_home / "results" / PLATFORM / DESIGN / VARIANT

    @property
    def route_log(self):
        return self.logs / "5_2_route.log"

    @property
    def final_sdc(self):
        return self.results / "6_final.sdc"

    def final(self, corner):
        return self.reports / f"final_{corner}.rpt"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, source):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"unparsed number {text!r} in {source}") from None


def route_violations(route_log):
    # Add the detailed router's last count to the last antenna check's
    total = 0
    for what, pattern in (
        ("violation count", r"Number of violations = (\S+)"),
        ("antenna count", r"Found (\S+) net violations"),
    ):
        counts = re.findall(pattern, route_log)
        if not counts:
            raise ReportError(f"no {what} in the detailed routing log")
        total += number(counts[-1].rstrip("."), "the detailed routing log")
    return int(total)


def corner_slacks(text, corner):
    # Read one corner's worst setup and hold slack
    found = re.findall(r"^corner (\S+)$", text, re.MULTILINE)
    if found != [corner]:
        raise ReportError(f"the {corner} report names corner {found}")
    slacks = {}
    for kind, key in (("max", "setup"), ("min", "hold")):
        lines = re.findall(rf"^worst slack {kind} (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise ReportError(f"{len(lines)} worst {kind} slack lines in the {corner} report")
        slacks[key] = number(lines[0].strip(), f"the {corner} report")
    return slacks


def worst_slacks(per_corner):
    # Pick the least setup and hold slack over the corners
    if not per_corner:
        raise ReportError("no corner timed")
    return (
        min(slacks["setup"] for slacks in per_corner.values()),
        min(slacks["hold"] for slacks in per_corner.values()),
    )


def derate_pct(sdc_text):
    # Take the least derate that the written SDC holds on cells and nets, early and late
    margins = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        timing = [word for word in words if word in ("-early", "-late")]
        kinds = [word for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        if len(timing) != 1:
            raise ReportError(f"unparsed derate line {line!r}")
        value = number(words[-1], "the written SDC")
        margin = 1.0 - value if timing[0] == "-early" else value - 1.0

        # A line that names no kind holds for cells and nets alike
        for kind in kinds or ["-cell_delay", "-net_delay"]:
            key = (timing[0], kind)
            margins[key] = min(margins.get(key, margin), margin)
    needed = [(timing, kind) for timing in ("-early", "-late") for kind in ("-cell_delay", "-net_delay")]
    missing = [" ".join(key) for key in needed if key not in margins]
    if missing:
        raise ReportError(f"no derate for {', '.join(missing)} in the written SDC")
    return 100.0 * min(margins[key] for key in needed)


def power_mw(text):
    # Take the total from the power report, in watts
    lines = [line for line in text.splitlines() if line.startswith("Total")]
    if len(lines) != 1:
        raise ReportError(f"{len(lines)} total lines in the power report")
    words = lines[0].split()
    if len(words) < 5:
        raise ReportError(f"unparsed power line {lines[0]!r}")
    return 1000.0 * number(words[4], "the power report")


def design_size(text):
    # Count the logic cells and their area
    cells = re.findall(r"^logic cells (\S+)$", text, re.MULTILINE)
    area = re.findall(r"^logic area_um2 (\S+)$", text, re.MULTILINE)
    if len(cells) != 1 or len(area) != 1:
        raise ReportError("no cell count or area in the typical report")
    return number(cells[0], "the typical report"), number(area[0], "the typical report")


def read_figures(paths):
    figures = {
        "route_violations": route_violations(read_text(paths.route_log)),
    }
    per_corner = {corner: corner_slacks(read_text(paths.final(corner)), corner) for corner in TIMED_CORNERS}
    figures["setup_slack_ns"], figures["hold_slack_ns"] = worst_slacks(per_corner)
    for corner, slacks in per_corner.items():
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    figures["derate_pct"] = derate_pct(read_text(paths.final_sdc))
    typical = read_text(paths.final(POWER_CORNER))
    corner_slacks(typical, POWER_CORNER)
    figures["power_mw"] = power_mw(typical)
    figures["cells"], figures["area_um2"] = design_size(typical)
    return figures


def main(arguments):
    if len(arguments) != 1:
        print("usage: report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        figures = read_figures(Paths(arguments[0]))
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
