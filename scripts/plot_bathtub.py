#!/usr/bin/env python3
"""Plot the model's bathtub curve, error rate against sampling offset, from a params.json."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget  # noqa: E402
from model.lane_model import load_eye  # noqa: E402

FLOOR = 1e-30


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.json of a model run, or a typed-in case with eye and sampling")
    parser.add_argument("--inputs", type=float, nargs="+", default=[50e-6, 20e-6], help="input amplitudes, App")
    parser.add_argument("--out", default=ROOT / "doc/img/bathtub.png")
    args = parser.parse_args(argv)

    try:
        eye, sampling, run = load_eye(args.params)
        if any(amplitude <= 0 for amplitude in args.inputs):
            raise ValueError("input amplitudes must be positive")
        offsets = np.linspace(-budget.UI / 2, budget.UI / 2, 201)
        curves = [(amplitude, budget.error_rate(eye, sampling, offsets, amplitude / eye.ipp))
                  for amplitude in args.inputs]
    except (OSError, ValueError) as error:
        sys.exit(f"plot_bathtub: {error}")

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for amplitude, rate in curves:
        axes.semilogy(offsets * 1e12, np.maximum(rate, FLOOR), label=f"{amplitude * 1e6:g} uApp")
    axes.axhline(1e-12, color="tab:red", linestyle="--", linewidth=1, label="1e-12")
    axes.set_ylim(FLOOR, 1)
    axes.set_xlabel("sampling point from the lock point (ps)")
    axes.set_ylabel("estimated error rate")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Bathtub, model estimate: {run}", fontsize=9)
    caption = (f"{eye.source}; {sampling.noise_rms * 1e6:.2f} uA rms noise, "
               f"{sampling.offset * 1e6:.2f} uA threshold offset, {sampling.random_jitter_rms * 1e12:.2f} ps rms "
               f"random jitter, {sampling.dither_pp * 1e12:.1f} ps pp dither")
    figure.text(0.01, 0.01, caption, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
