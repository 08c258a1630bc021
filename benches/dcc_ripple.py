#!/usr/bin/env python3
"""Supply ripple through the corrector to clk_out"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcc_clock_post  # noqa: E402
import dcc_code_change  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402

PERIOD = dcc_code_change.PERIOD
RIPPLE_V = vco.RIPPLE_V
RIPPLE_HZ = vco.RIPPLE_HZ
START = 240e-9
TONE_PERIODS = 2.2
RUN_MINUTES = 6
CHAINS = ("clean", "ripple")
WAVES = [f"clk_{chain}" for chain in CHAINS] + [f"x{chain}.xdcc.gp" for chain in CHAINS]


class RecordError(ValueError):
    pass


def deck(kitcells, stop):
    delay = 1e-9 - 330e-12 - dcc_code_change.WIDTH
    lines = [spicerun.deck_head("Duty-cycle corrector under supply ripple"), f'.include "{kitcells}"',
             ".options method=trap klu", "", dcc_code_change.chain_subcircuit(), "",
             "* supplies, one of them with the ripple",
             "Vdd vdd_clean 0 {vdd}",
             f"Vrip vdd_ripple 0 sin({{vdd}} {RIPPLE_V} {RIPPLE_HZ:.6e})",
             "Vdrv drv 0 {vdd}", "",
             "* trim code 32 and side high through kit cells, comparator clock held low",
             "Vlow low_src 0 0", "Vhigh high_src 0 {vdd}",
             "Xhigh high_src 0 0 drv drv high sky130_fd_sc_hd__buf_2", "",
             "* ring node n1, shared by both chains",
             f"Vring n1 0 pulse(0.35 {{vdd}} {delay:.4e} 330p 215p {dcc_code_change.WIDTH:.4e} {PERIOD:.6e})", ""]
    for chain in CHAINS:
        lines += [f"* {chain} chain with its own bias on the clean supply",
                  f"Xbias_{chain} vdd_clean 0 high icp_{chain} ivco_{chain} idcc_{chain} vmid_{chain} bias",
                  f"XMicp_{chain} icp_{chain} icp_{chain} vdd_clean vdd_clean sky130_fd_pr__pfet_01v8 w=10 l=0.5 "
                  "ad=2.9 as=2.9 pd=20.58 ps=20.58",
                  f"XMivco_{chain} ivco_{chain} ivco_{chain} vdd_clean vdd_clean sky130_fd_pr__pfet_01v8 w=10 l=0.5 "
                  "ad=2.9 as=2.9 pd=20.58 ps=20.58",
                  f"X{chain} vdd_{chain} drv n1 low_src high_src high_src high_src high_src high_src high_src low_src "
                  f"din_{chain} dout_{chain} clk_{chain} cmp_{chain} idcc_{chain} vmid_{chain} vloc_{chain} "
                  "chain load=150f", ""]
    lines += [dcc_code_change.REFERENCE_START.format(chain=f"x{chain}") for chain in CHAINS]
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(f"v({name})" for name in WAVES),
              f"tran 5p {stop:.6e} 0 20p", "wrdata dcc_ripple.dat " + " ".join(f"v({name})" for name in WAVES),
              "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_shift(edges, reference, tone_hz):
    """Peak time shift in seconds at the tone, from edges paired with those of a run without it.

    A straight line and a parabola are removed with the tone, as in the oscillator's spur fit.
    """
    edges = vco.checked_edges(edges, tone_hz)
    reference = vco.checked_edges(reference, tone_hz)
    if abs(reference.size - edges.size) > 1:
        raise RecordError(f"{edges.size} edges with the tone against {reference.size} without")
    size = min(edges.size, reference.size)
    error = edges[:size] - reference[:size]
    period = float(np.median(np.diff(reference)))
    if np.max(np.abs(error)) > period / 4:
        raise RecordError(f"paired edges lie up to {np.max(np.abs(error)) * 1e12:.0f} ps apart")
    scaled = np.arange(size) / (size - 1)
    moment = reference[:size]
    basis = np.column_stack([np.ones(size), scaled, scaled ** 2,
                             np.cos(2 * np.pi * tone_hz * moment), np.sin(2 * np.pi * tone_hz * moment)])
    fit = np.linalg.lstsq(basis, error, rcond=None)[0]
    return math.hypot(fit[3], fit[4])


def figures(waves, supply):
    """Spur in dBc on each edge of clk_out, the worse of them, and each edge's shift per millivolt."""
    for chain in CHAINS:
        moved = dcc_clock_post.drift(*waves[f"x{chain}.xdcc.gp"], START, span=1 / RIPPLE_HZ,
                                     cycles=round(1 / (RIPPLE_HZ * PERIOD)))
        if abs(moved) > dcc_clock_post.GP_DRIFT:
            raise RecordError(f"gp of the {chain} chain moved {moved * 1e3:.2f} mV over a ripple period before "
                              f"{START * 1e9:.0f} ns")
    edges = {}
    for chain in CHAINS:
        time, volts = waves[f"clk_{chain}"]
        for edge in measure.EDGES:
            found = measure.crossings(time, volts, supply / 2, edge)
            edges[chain, edge] = found[found >= START]
    results = {}
    for edge in measure.EDGES:
        results[f"spur_{edge}_dbc"] = vco.spur_dbc(edges["ripple", edge], RIPPLE_HZ, reference=edges["clean", edge])
        shift = edge_shift(edges["ripple", edge], edges["clean", edge], RIPPLE_HZ)
        results[f"{edge}_ps_per_mv"] = 1e12 * shift / (1e3 * RIPPLE_V)
    results["spur_dbc"] = max(results["spur_rise_dbc"], results["spur_fall_dbc"])
    return results


def main():
    folder = spicerun.work_folder()
    kitcells = dcc_code_change.kit_cells(folder)
    stop = START + TONE_PERIODS / RIPPLE_HZ
    print(f"{RIPPLE_V * 1e3:.0f} mV at {RIPPLE_HZ / 1e6:.1f} MHz, {stop * 1e9:.0f} ns at {spicerun.corner()}",
          file=sys.stderr, flush=True)
    text, cpu = spicerun.run(deck(kitcells, stop), "dcc_ripple", minutes=RUN_MINUTES)
    waves = measure.read_wrdata(folder / "dcc_ripple.dat", WAVES)
    results = figures(waves, spicerun.vdd())
    results["cpu_seconds"] = cpu
    spicerun.report(results)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, vco.TableError, RecordError, OSError, ValueError,
            subprocess.CalledProcessError) as error:
        print(f"dcc_ripple: {error}", file=sys.stderr)
        sys.exit(1)
