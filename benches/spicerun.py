"""ngspice runs for the command benches"""

import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|mismatched XSPICE/co-simulator|Undefined parameter|Too (few|many) parameters", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def environment_files():
    """The model header and cell netlist that signoff hands a command bench."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing file {path}")
    return Path(header), Path(netlist)


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def deck_head(title, extra_includes=()):
    """Title, models, cells and any levels above them, as a deck's first lines."""
    header, netlist = environment_files()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in extra_includes]
    return "\n".join(lines) + "\n"


def cpu_limit(minutes):
    """A child's limit on its own processor time, and the limit in seconds.

    Processor time, not wall time, so that a loaded machine does not stop a run.
    """
    seconds = max(1, round(minutes * 60))

    def apply():
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 5))

    return apply, seconds


def stopped(returncode, cpu, seconds):
    """Whether a child was stopped by its processor-time limit."""
    return returncode == -signal.SIGXCPU or (returncode == -signal.SIGKILL and cpu >= seconds)


def run(deck, name, minutes=30):
    """Run a deck in batch mode and return its output; any ngspice error is fatal.

    A run that takes more than the given CPU minutes is stopped and fails.
    """
    folder = work_folder()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    before = os.times()
    print(f"running {name} in {folder}", file=sys.stderr, flush=True)
    limit, seconds = cpu_limit(minutes)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          preexec_fn=limit)
    after = os.times()
    text = done.stdout + done.stderr
    log.write_text(text)
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if stopped(done.returncode, cpu, seconds):
        raise SimulationError(f"{name}: ngspice ran past {minutes} CPU minutes; see {log}")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    bad = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0][:200]}; see {log}")
    return text, cpu


def figures(text, wanted):
    """The named values that a deck printed; every wanted name must be there."""
    found = {name.lower(): float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise SimulationError(f"the deck printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in wanted}


def report(values):
    """Print figures as signoff reads them."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
