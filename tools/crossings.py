#!/usr/bin/env python3
"""Block benches at the crossing corners"""

import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tools/crossings.toml"
PROJECT_CONFIG = ROOT / "signoff" / "sscg.toml"
LIMITS = ROOT / "signoff" / "sscg.limits.toml"
CROSSINGS = ["ss_cold", "ff_hot", "ff_rc_high", "ss_rc_low"]

# Each block's shortest bench, with the ngspice runs it keeps going at once
BENCHES = {"preset": 1, "divider": 1, "vco_start": 1, "vco": 2, "model": 2}
PROCESSES = 2

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<figures>\w+=\S+(?:, \w+=\S+)*)"
                     r"(?: and (?P<more>\d+) more)?$")
PRINTED = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")
ROW = re.compile(r"^row (?P<row>[\w.+-]+), (?P<status>[^:]+): (?P<result>.*)$")
RESULT = re.compile(r"^(?P<value>.+?) \((?P<limit>[^)]*)\) at (?P<corner>\w+)")


def log(message):
    print(message, file=sys.stderr, flush=True)


def bench_figures(text, shown, more):
    """Every figure from the bench's own log, where signoff sim's summary line left some out."""
    if text is None:
        raise ValueError(f"the summary leaves out {more} figures and the bench's log is missing")
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            figures[match["name"]] = float(match["value"])
    # The summary rounds to five significant digits
    agree = all(name in figures and math.isclose(figures[name], value, rel_tol=1e-4, abs_tol=1e-12)
                for name, value in shown.items())
    if len(figures) != len(shown) + more or not agree:
        raise ValueError("the bench's log does not hold the figures of signoff sim's summary")
    return figures


def parse(text, bench, corner, bench_log=None):
    """Figures and row verdicts that signoff sim printed for one bench at one corner.

    signoff sim shortens a long summary line to "... and N more"; the whole set then comes from
    the bench's own log, which must agree with the part shown.
    """
    figures, rows = None, {}
    for line in text.splitlines():
        line = line.strip()
        match = FIGURES.match(line)
        if match and match["bench"] == bench and match["corner"] == corner:
            if figures is not None:
                raise ValueError(f"{bench} at {corner}: figures printed twice")
            figures = {}
            for pair in match["figures"].split(", "):
                name, value = pair.split("=")
                figures[name] = float(value)
            if match["more"]:
                figures = bench_figures(bench_log, figures, int(match["more"]))
            continue
        match = ROW.match(line)
        if not match:
            continue
        if match["status"] == "not measured":
            rows[match["row"]] = {"status": match["status"], "value": match["result"], "limit": ""}
            continue
        result = RESULT.match(match["result"])
        if not result:
            raise ValueError(f"unreadable verdict of row {match['row']}: {match['result']}")
        if result["corner"] != corner:
            raise ValueError(f"row {match['row']} judged at {result['corner']}, not {corner}")
        rows[match["row"]] = {"status": match["status"], "value": result["value"], "limit": result["limit"]}
    if figures is None:
        raise ValueError(f"{bench} at {corner}: no figures printed")
    return figures, rows


def project_benches():
    with PROJECT_CONFIG.open("rb") as handle:
        return {bench["name"] for bench in tomllib.load(handle).get("bench", [])}


def stretch_rows():
    """Rows that are printed and gate nothing, from the project's configuration and its limits."""
    names = set()
    for path in (PROJECT_CONFIG, LIMITS):
        with path.open("rb") as handle:
            names |= {row["name"] for row in tomllib.load(handle).get("spec", []) if row.get("stretch")}
    return names


def bench_log(folder, bench, corner):
    if folder is None:
        return None
    path = folder / "spec" / bench / corner / "command.log"
    return path.read_text() if path.is_file() else None


def judge(record, text, stretch, folder=None):
    """Read one run's output into its record. A run fails when it prints no figures, or when signoff
    sim exits non-zero with no gating row missed to say why."""
    record.pop("failure", None)
    try:
        record["figures"], record["rows"] = parse(text, record["bench"], record["corner"],
                                                  bench_log(folder, record["bench"], record["corner"]))
    except ValueError as error:
        record["failure"] = str(error)
        return record
    for row, verdict in record["rows"].items():
        verdict["stretch"] = row in stretch
    if record["exit"] != 0 and not missed_rows(record):
        record["failure"] = f"signoff sim exited with {record['exit']}"
    return record


def missed_rows(record):
    return [row for row, verdict in record.get("rows", {}).items()
            if verdict["status"].startswith(("missed", "not measured")) and not verdict.get("stretch")]


def run(bench, corner, out, stretch):
    """One signoff sim run; returns its record, with the failure where there is one."""
    folder = out / f"{bench}-{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder.relative_to(ROOT))]
    log(f"start {bench} at {corner}")
    started = time.time()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(text)
    record = {"bench": bench, "corner": corner, "run": " ".join(command), "exit": done.returncode,
              "wall_minutes": (time.time() - started) / 60}
    judge(record, text, stretch, folder)
    log(f"done {bench} at {corner}: {record.get('failure', 'figures read')}"
        + (f", missed {', '.join(missed_rows(record))}" if missed_rows(record) else ""))
    return record


def schedule(jobs, out, processes, stretch):
    """Run (bench, corner) jobs, keeping at most processes ngspice runs going."""
    pending = list(jobs)
    records = []
    with ThreadPoolExecutor(max_workers=processes) as pool:
        running = {}
        while pending or running:
            used = sum(BENCHES[bench] for bench, _ in running.values())
            job = next((job for job in pending if used + min(BENCHES[job[0]], processes) <= processes), None)
            if job:
                pending.remove(job)
                running[pool.submit(run, job[0], job[1], out, stretch)] = job
                continue
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                records.append(future.result())
                del running[future]
    return records


def source():
    """The commit the runs start from, and the circuit and bench files that differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "signoff", "tools"],
                             cwd=ROOT, capture_output=True, text=True)
    return {"commit": head.stdout.strip(), "changed": [line[3:] for line in changed.stdout.splitlines()]}


def table(records, corners):
    """Markdown tables: every row verdict, then every figure, by corner."""
    lines = ["| Bench | Row or figure | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for bench in BENCHES:
        mine = {record["corner"]: record for record in records if record["bench"] == bench}
        if not mine:
            continue
        failed = [corner for corner in corners if "failure" in mine.get(corner, {"failure": "not run"})]
        if failed:
            cells = [mine[corner].get("failure", "ran") if corner in mine else "not run" for corner in corners]
            lines.append(f"| {bench} | run | " + " | ".join(cells) + " |")
        rows = sorted({row for record in mine.values() for row in record.get("rows", {})})
        for row in rows:
            cells = []
            for corner in corners:
                verdict = mine.get(corner, {}).get("rows", {}).get(row)
                cells.append(f"{verdict['value']} ({verdict['status']})" if verdict else "")
            limit = next(record["rows"][row]["limit"] for record in mine.values() if row in record.get("rows", {}))
            stretch = any(record["rows"][row].get("stretch") for record in mine.values() if row in record.get("rows", {}))
            lines.append(f"| {bench} | row {row}{' (stretch)' * stretch}, {limit} | " + " | ".join(cells) + " |")
        names = []
        for record in mine.values():
            names += [name for name in record.get("figures", {}) if name not in names]
        for name in names:
            cells = [f"{mine[corner]['figures'][name]:.4g}" if name in mine.get(corner, {}).get("figures", {})
                     else "" for corner in corners]
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="only these benches")
    parser.add_argument("--corner", action="append", choices=CROSSINGS, help="only these crossings")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs and the tables")
    parser.add_argument("--processes", type=int, default=PROCESSES, choices=[1, 2],
                        help="ngspice runs at once")
    parser.add_argument("--report", action="store_true",
                        help="judge the kept runs' logs again and write the tables, running nothing")
    arguments = parser.parse_args()

    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    corners = arguments.corner or CROSSINGS
    defined = project_benches()
    benches = []
    for bench in arguments.bench or list(BENCHES):
        if bench in defined:
            benches.append(bench)
        else:
            log(f"{bench}: no such bench in {PROJECT_CONFIG.relative_to(ROOT)}, not run")

    # Run the longest benches first so that the short ones fill the gaps
    stretch = stretch_rows()
    results = out / "results.json"
    kept = json.loads(results.read_text()) if results.is_file() else []
    if arguments.report:
        records = []
        for record in kept:
            folder = out / f"{record['bench']}-{record['corner']}"
            judge(record, (folder / "sim.log").read_text(), stretch, folder)
    else:
        jobs = [(bench, corner) for bench in reversed(benches) for corner in corners]
        tree = source()
        log(f"runs start from {tree['commit']}"
            + (f", with {', '.join(tree['changed'])} changed" if tree["changed"] else ""))
        records = schedule(jobs, out, arguments.processes, stretch)
        for record in records:
            record["source"] = tree

    # Keep the records of earlier invocations for the benches and corners not run again
    done = {(record["bench"], record["corner"]) for record in records}
    everything = [record for record in kept if (record["bench"], record["corner"]) not in done] + records
    everything.sort(key=lambda record: (list(BENCHES).index(record["bench"]), CROSSINGS.index(record["corner"])))
    results.write_text(json.dumps(everything, indent=1) + "\n")
    text = table(everything, CROSSINGS)
    (out / "table.md").write_text(text)
    print(text)
    judged = everything if arguments.report else records
    failures = [record for record in judged if "failure" in record]
    missed = [(record["bench"], record["corner"], row) for record in judged for row in missed_rows(record)]
    log(f"{len(judged)} runs, {len(failures)} failed, {len(missed)} gating rows missed; tables in {out}")
    for bench, corner, row in missed:
        log(f"missed: {row} at {corner} ({bench})")
    if failures or missed or len(benches) < len(arguments.bench or BENCHES):
        sys.exit(1)


if __name__ == "__main__":
    main()
