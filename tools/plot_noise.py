"""Phase noise by source

Plots the model's output phase noise of each source and their sum, in integer mode, from one
corner's parameter file, into doc/img/phase_noise_CORNER.png.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params as corner_params  # noqa: E402
from model.linear import JITTER_BAND_HZ, LinearLoop, integrated_jitter  # noqa: E402


def plot(params_path, out_path=None):
    params = corner_params.load(params_path)
    corner = params.get("corner", "unknown")
    out_path = Path(out_path) if out_path else ROOT / "doc" / "img" / f"phase_noise_{corner}.png"
    loop = LinearLoop(params)
    if loop.missing_kinds():
        raise ValueError(f"{params_path} holds no noise source of kind {', '.join(loop.missing_kinds())}")
    frequency = np.geomspace(*JITTER_BAND_HZ, 2000)
    sources = loop.source_psds(frequency)
    total = sum(sources.values())

    # Draw each source as L(f), half the one-sided phase density
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, density in sources.items():
        jitter = integrated_jitter(frequency, density, loop.f_out) * 1e12
        print(f"{name}: {jitter:.2f} ps rms")
        axes.semilogx(frequency, 10 * np.log10(density / 2), label=f"{name} ({jitter:.2f} ps)")
    jitter = integrated_jitter(frequency, total, loop.f_out) * 1e12
    print(f"total: {jitter:.2f} ps rms")
    axes.semilogx(frequency, 10 * np.log10(total / 2), "k", linewidth=2, label=f"total ({jitter:.2f} ps)")

    axes.set_xlabel("offset from 750 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source at {corner}, integer mode (estimate)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.text(0.99, 0.98, params.get("source", ""), transform=axes.transAxes, ha="right", va="top", fontsize=7)
    figure.tight_layout()
    out_path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out_path, dpi=110)
    print(f"wrote {out_path}")
    return out_path


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="corner parameter file (JSON)")
    parser.add_argument("--out", help="PNG to write, default doc/img/phase_noise_CORNER.png")
    arguments = parser.parse_args()
    try:
        plot(arguments.params, arguments.out)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        sys.exit(1)
