#!/usr/bin/env python3
"""Plot the eye at the latch inputs from a wrdata file of the lane run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from azorx.measure import eye_height_mv  # noqa: E402
from azorx.prbs import SEED, lane_bits  # noqa: E402
from azorx.waveform import read_wrdata  # noqa: E402


def differential(vectors, names):
    """One vector as it is, or the first of two less the second."""
    if not names:
        names = list(vectors)
        if len(names) not in (1, 2):
            raise ValueError(f"{len(names)} vectors in the file, name one or two with --vectors")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"no vector {', '.join(map(str, missing))}")
    if len(names) == 1:
        return vectors[names[0]], str(names[0])
    return vectors[names[0]] - vectors[names[1]], f"{names[0]} - {names[1]}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="wrdata file with the latch input vectors")
    parser.add_argument("--run", required=True, help="the run named in the caption")
    parser.add_argument("--vectors", nargs="+", help="one differential vector, or the P and N vectors")
    parser.add_argument("--ui", type=float, default=100e-12, help="unit interval, s")
    parser.add_argument("--start", type=float, default=0.0, help="leave out traces before this time, s")
    parser.add_argument("--first-bit", type=float,
                        help="time of the first sent bit at the latch inputs, s; adds the inner eye height")
    parser.add_argument("--prbs-length", type=int, default=127)
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=SEED)
    parser.add_argument("--out", default=ROOT / "doc/img/eye_latch.png")
    args = parser.parse_args(argv)

    try:
        time, vectors = read_wrdata(args.wrdata)
        volts, label = differential(vectors, args.vectors)
        eye = None
        if args.first_bit is not None:
            bits = lane_bits(args.prbs_length, args.seed)
            eye = eye_height_mv(time, volts, bits, args.ui, args.first_bit)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_eye: {error}")

    # Each trace spans two UI with the best sampling phase, or else the bit centre, in the middle.
    ui = args.ui
    if eye is not None:
        origin = args.first_bit + eye.phase - ui
    elif args.first_bit is not None:
        origin = args.first_bit - ui / 2
    else:
        origin = 0.0
    first = int(np.ceil((max(args.start, time[0]) - origin) / ui))
    last = int(np.floor((time[-1] - origin) / ui)) - 2
    if last < first:
        sys.exit("plot_eye: waveform shorter than two UI")

    grid = np.linspace(0, 2 * ui, 201)
    traces = [np.column_stack((grid / 1e-12, 1e3 * np.interp(origin + k * ui + grid, time, volts)))
              for k in range(first, last + 1)]

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.add_collection(LineCollection(traces, linewidths=0.6, colors="tab:blue", alpha=0.3))
    axes.autoscale()
    axes.set_xlim(0, 2 * ui / 1e-12)
    axes.set_xlabel("time within two UI (ps)")
    axes.set_ylabel(f"{label} (mV)")
    axes.grid(True, alpha=0.3)

    caption = f"{args.run}: latch inputs, {len(traces)} UI overlaid"
    if eye is not None:
        axes.axvline(ui / 1e-12, color="tab:red", linestyle="--", linewidth=1)
        caption += f", inner eye height {eye.height_mv:.0f} mV at {eye.phase / 1e-12:.0f} ps into the bit"
    figure.text(0.01, 0.01, caption, fontsize=8, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
