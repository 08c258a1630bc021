"""Figures of the logic bench"""

import xml.etree.ElementTree as ElementTree
from pathlib import Path

TRACE_HEADER = "# cycle locked cal_fail"
KNOWN = set("01")
LEVELS = set("01xXzZuUwWlLhH-")


def read_trace(path):
    """Reference cycles and the locked and cal_fail levels after each, from a lock-time trace."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != TRACE_HEADER:
        raise ValueError(f"{path}: first line is not the header '{TRACE_HEADER}'")
    cycles, locked, failed = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3 or any(field not in ("0", "1") for field in fields[1:]):
            raise ValueError(f"{path}:{number}: expected a cycle and two levels, found '{line}'")
        try:
            cycles.append(int(fields[0]))
        except ValueError:
            raise ValueError(f"{path}:{number}: cycle is not an integer: '{line}'") from None
        locked.append(int(fields[1]))
        failed.append(int(fields[2]))
    if not cycles:
        raise ValueError(f"{path}: no cycles traced")
    return cycles, locked, failed


def first_rise(cycles, levels):
    """Cycle at which a level first goes from 0 to 1; a trace that never rises raises."""
    if len(cycles) != len(levels) or not cycles:
        raise ValueError("cycles and levels must be equal, non-empty lists")
    if any(later <= earlier for earlier, later in zip(cycles, cycles[1:])):
        raise ValueError("cycles must rise")
    if any(level not in (0, 1) for level in levels):
        raise ValueError("levels must be 0 or 1")
    if levels[0] != 0:
        raise ValueError(f"the level is already high at cycle {cycles[0]}")
    for cycle, before, level in zip(cycles[1:], levels, levels[1:]):
        if before == 0 and level == 1:
            return cycle
    raise ValueError(f"the level never rises in cycles {cycles[0]} to {cycles[-1]}")


def unknown_bits(values, widths):
    """Output bits that are not 0 or 1; every port must be there, at its width, in a known notation."""
    missing = sorted(set(widths) - set(values))
    if missing:
        raise KeyError(f"no value for {', '.join(missing)}")
    extra = sorted(set(values) - set(widths))
    if extra:
        raise KeyError(f"values for unknown ports {', '.join(extra)}")
    unknown = 0
    for name, width in widths.items():
        text = str(values[name])
        if len(text) != width:
            raise ValueError(f"{name} has {len(text)} bits, expected {width}")
        if not set(text) <= LEVELS:
            raise ValueError(f"{name} is not a logic vector: '{text}'")
        unknown += sum(1 for bit in text if bit not in KNOWN)
    return unknown


def read_results(path, expected):
    """Cases run and failed, from a JUnit file; a case that is expected and absent counts as failed."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path} is not XML: {error}") from None
    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ValueError(f"{path}: a test case has no name")
        if name in outcomes:
            raise ValueError(f"{path}: case {name} appears twice")
        failed = any(child.tag in ("failure", "error", "skipped") for child in case)
        outcomes[name] = not failed
    absent = [name for name in expected if name not in outcomes]
    unexpected = [name for name in outcomes if name not in expected]
    if unexpected:
        raise ValueError(f"{path}: unexpected cases {', '.join(unexpected)}")
    failed = [name for name, passed in outcomes.items() if not passed] + absent
    return {"cases": len(expected), "failed": failed, "absent": absent}


def code_moves(cycles, codes, top=63):
    """Cycle and signed size of every change of a code; a trace that is uneven, unordered or out of range raises."""
    if len(cycles) != len(codes) or not len(cycles):
        raise ValueError("cycles and codes must be equal, non-empty lists")
    if any(later <= earlier for earlier, later in zip(cycles, cycles[1:])):
        raise ValueError("cycles must rise")
    for cycle, code in zip(cycles, codes):
        if int(code) != code or not 0 <= code <= top:
            raise ValueError(f"code {code} at cycle {cycle} is not a code from 0 to {top}")
    return [(int(cycle), int(code) - int(before))
            for cycle, before, code in zip(cycles[1:], codes, codes[1:]) if code != before]


def least_spacing(moves):
    """Fewest cycles between two successive moves, or None with fewer than two."""
    gaps = [later[0] - earlier[0] for earlier, later in zip(moves, moves[1:])]
    return min(gaps) if gaps else None


LOG_HEADER = "# time_ps bias_en settle preset loop_en band p trim locked ready cal_fail trim_fail"
LOG_FIELDS = LOG_HEADER[2:].split()
LOG_LIMITS = {"band": 31, "p": 15, "trim": 63}


def read_logic_log(path):
    """Rows of the d_cosim wrapper's output log, as dicts of integers with time in seconds."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != LOG_HEADER:
        raise ValueError(f"{path}: first line is not the header '{LOG_HEADER}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(LOG_FIELDS):
            raise ValueError(f"{path}:{number}: expected {len(LOG_FIELDS)} fields, found '{line}'")
        try:
            row = dict(zip(LOG_FIELDS, (int(field) for field in fields)))
        except ValueError:
            raise ValueError(f"{path}:{number}: unknown or garbled value in '{line}'") from None
        for name, value in row.items():
            if name != "time_ps" and not 0 <= value <= LOG_LIMITS.get(name, 1):
                raise ValueError(f"{path}:{number}: {name} = {value} is out of range")
        row["time"] = row.pop("time_ps") * 1e-12
        if rows and row["time"] < rows[-1]["time"]:
            raise ValueError(f"{path}:{number}: time goes back")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no output changes logged")
    return rows
