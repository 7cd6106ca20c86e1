#!/usr/bin/env python3
"""Plot the model's jitter tolerance against sinusoidal jitter frequency from a params.json."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import NullFormatter, ScalarFormatter

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import cdr  # noqa: E402
from model.lane_model import JTOL_FREQUENCY, load_loop  # noqa: E402

REQUIRED_UIPP = 0.3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.json of a model run, or a typed-in case with a loop section")
    parser.add_argument("--low", type=float, default=0.1e6, help="lowest jitter frequency, Hz")
    parser.add_argument("--high", type=float, default=40e6, help="highest jitter frequency, Hz")
    parser.add_argument("--points", type=int, default=13, help="frequencies, spaced logarithmically")
    parser.add_argument("--out", default=ROOT / "doc/img/jitter_tolerance.png")
    args = parser.parse_args(argv)

    try:
        loop, run = load_loop(args.params)
        if not 0 < args.low < args.high or args.points < 2:
            raise ValueError("need 0 < low < high and at least two points")
        frequency = np.geomspace(args.low, args.high, args.points)
        tolerance = cdr.jitter_tolerance(loop, frequency)
        at_spec = float(cdr.jitter_tolerance(loop, JTOL_FREQUENCY)[0])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_jtol: {error}")

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    capped = tolerance >= cdr.JTOL_CAP
    axes.loglog(frequency / 1e6, tolerance, "o-", color="tab:blue", label="model, no sample outside the open width")
    if capped.any():
        axes.loglog(frequency[capped] / 1e6, tolerance[capped], "^", color="tab:orange",
                    label=f"passes at the search cap of {cdr.JTOL_CAP:g} UIpp")
    axes.loglog([JTOL_FREQUENCY / 1e6], [at_spec], "s", color="tab:green",
                label=f"{at_spec:.2f} UIpp at {JTOL_FREQUENCY / 1e6:g} MHz")
    axes.loglog([JTOL_FREQUENCY / 1e6], [REQUIRED_UIPP], "x", color="tab:red", markersize=10,
                label=f"specification, {REQUIRED_UIPP} UIpp at {JTOL_FREQUENCY / 1e6:g} MHz")
    axes.set_yticks([0.2, 0.3, 0.5, 1, 2, 3, 5, 10])
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ScalarFormatter())
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("jitter tolerance (UIpp)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Jitter tolerance, model: {run}", fontsize=9)
    longest = max(cdr.JTOL_BITS, int(np.ceil(1.25 / (frequency.min() * loop.ui))))
    caption = (f"PRBS7, {cdr.JTOL_BITS} to {longest} bits a run counted after {cdr.SETTLE_BITS} settling, "
               f"seed {cdr.SEED}, "
               f"{cdr.JTOL_ITERATIONS} bisection steps; open width {loop.open_width * 1e12:.1f} ps, "
               f"timing noise {loop.timing_noise * 1e12:.2f} ps rms")
    figure.text(0.01, 0.01, caption, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
