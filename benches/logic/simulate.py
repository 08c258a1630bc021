"""Icarus runs of the logic through cocotb"""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TOP = "sscg_logic"


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise FileNotFoundError(f"no {TOP}.sv in {ROOT / 'rtl'}")
    return found


def runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RuntimeError("cocotb is not installed (pip install cocotb)") from error
    return get_runner("icarus")


def build(folder):
    """Compile the logic for Icarus into folder/sim."""
    folder = Path(folder).resolve()
    simulator = runner()
    simulator.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim", timescale=("1ns", "1ps"),
                    build_args=["-Wall", "-Wno-timescale"], always=True, log_file=folder / "build.log")
    return simulator


def run(simulator, folder, module, environment=None):
    """Run one cocotb module and return its JUnit results file."""
    folder = Path(folder).resolve()
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    paths = [str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")]
    extra = {"PYTHONPATH": os.pathsep.join(path for path in paths if path)}
    extra.update(environment or {})
    simulator.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                   results_xml=str(results), extra_env=extra, log_file=folder / f"{module}.log")
    if not results.is_file():
        raise RuntimeError(f"the {module} run left no results; see {folder / (module + '.log')}")
    return results
