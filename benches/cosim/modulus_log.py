"""Reader for the modulus log of the d_cosim modulator"""

from pathlib import Path

import numpy as np

HEADER = "# cycle time_ps p modulus"
BASE = 16


def read(path):
    """Cycle numbers, edge times in seconds, p and modulus of every logged fb edge."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise ValueError(f"{path}: first line is not the header '{HEADER}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected 4 fields, found '{line}'")
        try:
            rows.append([int(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not integers: '{line}'") from None
    if not rows:
        raise ValueError(f"{path}: no edges logged")
    table = np.array(rows, dtype=np.int64)
    cycle, time_ps, p, modulus = table.T

    # Reject a log that skips, repeats or misreports an edge
    if np.any(np.diff(cycle) != 1) or cycle[0] != 1:
        raise ValueError(f"{path}: cycle numbers are not consecutive from 1")
    if np.any(np.diff(time_ps) <= 0):
        raise ValueError(f"{path}: edge times do not increase")
    if np.any((p < 0) | (p > 15)) or np.any(modulus != BASE + p):
        raise ValueError(f"{path}: modulus is not 16 + p on every line")
    return {"cycle": cycle, "time": time_ps * 1e-12, "p": p, "modulus": modulus}
