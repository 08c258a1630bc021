"""Lock cycle of a cold start"""

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import logic_trace as measure  # noqa: E402
import simulate  # noqa: E402

LIMIT_CYCLES = 4000


def lock_cycle(params, start="vmid", folder=None, limit=LIMIT_CYCLES):
    """Reference cycle after reset at which locked rises, for a parameter file or dict.

    Raises when cal_fail rises first or locked never rises within the limit.
    """
    folder = Path(folder or tempfile.mkdtemp(prefix="lock_time_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(params, dict):
        path = folder / "params.json"
        path.write_text(json.dumps(params))
    else:
        path = Path(params).resolve()
        if not path.is_file():
            raise FileNotFoundError(f"no parameter file {path}")
    trace = folder / "lock_trace.txt"
    trace.unlink(missing_ok=True)

    simulator = simulate.build(folder)
    environment = {"LOGIC_PARAMS": str(path), "LOGIC_START": start, "LOGIC_LIMIT": str(limit),
                   "LOGIC_TRACE": str(trace)}
    results = measure.read_results(simulate.run(simulator, folder, "lock_run", environment), ("cold_start",))
    if results["failed"]:
        raise RuntimeError(f"the cold start run failed; see {folder / 'lock_run.log'}")
    cycles, locked, failed = measure.read_trace(trace)
    if 1 in failed:
        raise RuntimeError(f"cal_fail rose at cycle {cycles[failed.index(1)]} before lock")
    return measure.first_rise(cycles, locked)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="corner parameters (JSON)")
    parser.add_argument("--start", choices=("vmid", "zero"), default="vmid", help="filter level at reset")
    parser.add_argument("--folder", help="work folder (default: a new temporary folder)")
    arguments = parser.parse_args()
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    cycle = lock_cycle(arguments.params, arguments.start, folder)
    f_ref = json.loads(Path(arguments.params).read_text())["f_ref_hz"]
    print(f"lock_cycle = {cycle}")
    print(f"lock_time_us = {cycle / f_ref * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"lock time run failed: {error}", file=sys.stderr)
        sys.exit(1)
