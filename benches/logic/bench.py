"""Logic bench: reset test and the cases around the loop plant"""

import json
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import logic_trace as measure  # noqa: E402
import simulate  # noqa: E402
from logic_loop import PORT_WIDTHS  # noqa: E402

CASES = (
    "cold_start_tt", "cold_start_ss", "cold_start_ff", "bank_end_fast", "bank_end_slow",
    "bank_slow_3", "bank_slow_8", "bank_fast_3", "bank_fast_8", "parked_slow", "parked_fast",
    "loss_and_relock", "empty_filter", "duty_low", "duty_high", "comparator_stuck_low",
    "comparator_stuck_high", "registers", "held_profile", "track_drift", "track_steady", "track_end_top",
    "track_end_bottom", "track_held", "track_centred",
)


def report(message):
    print(message, file=sys.stderr, flush=True)


def main():
    start = os.times()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    report(f"building sscg_logic for Icarus in {folder}")
    simulator = simulate.build(folder)

    # Reset with no clock
    report("running the reset test")
    values_path = folder / "reset_values.json"
    values_path.unlink(missing_ok=True)
    simulate.run(simulator, folder, "reset_check", {"LOGIC_RESET_VALUES": str(values_path)})
    unknown = measure.unknown_bits(json.loads(values_path.read_text()), PORT_WIDTHS)
    report(f"{unknown} output bits unknown after reset")

    # Cases around the plant
    report(f"running {len(CASES)} cases around the loop plant")
    began = time.time()
    results = measure.read_results(simulate.run(simulator, folder, "cases"), CASES)
    report(f"cases took {time.time() - began:.0f} s")
    for name in results["failed"]:
        report(f"failed: {name}{' (did not run)' if name in results['absent'] else ''}")

    end = os.times()
    cpu = (end.user - start.user + end.system - start.system
           + end.children_user - start.children_user + end.children_system - start.children_system)
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {results['cases']}")
    print(f"failures = {len(results['failed'])}")
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        report(f"logic bench failed: {error}")
        sys.exit(1)
