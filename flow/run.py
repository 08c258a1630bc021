#!/usr/bin/env python3
# sscg_logic flow run

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PROJECT_DIR = FLOW_DIR.parent
sys.path.insert(0, str(FLOW_DIR))

import report  # noqa: E402

NUM_CORES = 2
LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}

# Switching activity for power, transitions per clock cycle on every net that is not a clock
POWER_ACTIVITY = 0.5


def run_logged(command, log_path, env):
    print(f"flow: {' '.join(str(part) for part in command)} > {log_path}", flush=True)
    with open(log_path, "w") as log:
        return subprocess.call(command, stdout=log, stderr=subprocess.STDOUT, env=env)


def main():
    out_dir = Path(os.environ.get("SIGNOFF_DIR", PROJECT_DIR / "build" / "flow")).resolve()
    work_home = out_dir / "orfs"
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("flow: FLOW_HOME does not hold OpenROAD-flow-scripts", file=sys.stderr)
        return 1

    # Start from an empty work folder so that make runs every step
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work_home), NUM_CORES=str(NUM_CORES))
    start = time.time()

    # Synthesis to routing and extraction
    paths = report.Paths(work_home)
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work_home}",
        f"NUM_CORES={NUM_CORES}",
        str(paths.logs / "6_report.log"),
        str(paths.final_sdc),
    ]
    if run_logged(command, out_dir / "flow.log", env) != 0:
        print(f"flow: the OpenROAD flow failed, see {out_dir / 'flow.log'}", file=sys.stderr)
        return 1
    print(f"flow: routed in {time.time() - start:.0f} s", flush=True)

    # Time each corner alone, and take power at the typical one
    for corner, liberty in CORNER_LIBERTY.items():
        corner_env = dict(
            env,
            SSCG_CORNER=corner,
            SSCG_RESULTS=str(paths.results),
            SSCG_LIBERTY=str(Path(os.environ["PDK_ROOT"], LIBERTY_DIR, liberty)),
        )
        if corner == "typical":
            corner_env["SSCG_POWER"] = str(POWER_ACTIVITY)
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW_DIR / "final.tcl")]
        if run_logged(command, paths.final(corner), corner_env) != 0:
            print(f"flow: final timing at the {corner} corner failed, see {paths.final(corner)}", file=sys.stderr)
            return 1

    try:
        figures = report.read_figures(paths)
    except report.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    seconds = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        seconds += usage.ru_utime + usage.ru_stime
    figures["cpu_minutes"] = seconds / 60.0
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
