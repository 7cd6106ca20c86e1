#!/usr/bin/env python3
"""Plot the optical input channel's loss against frequency from the channel AC run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from azorx.waveform import read_wrdata  # noqa: E402

CURVES = {
    "i(vbare)": "diode into a short (9 GHz pole)",
    "i(vdiode)": "diode into 50 \u03a9",
    "i(vwire)": "diode and 0.6 nH bond wire into 50 \u03a9",
    "i(vpad)": "diode, bond wire and 150 fF pad into 50 \u03a9",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", nargs="?", default=ROOT / "build/channel/ac/channel_ac.txt",
                        help="wrdata file written by benches/channel_ac.sp")
    parser.add_argument("--run", default="benches/channel_ac.sp, ngspice AC on the channel fixture",
                        help="the run named in the caption")
    parser.add_argument("--out", default=ROOT / "doc/img/channel_loss.png")
    parser.add_argument("--fmax", type=float, default=30e9, help="highest frequency shown, Hz")
    args = parser.parse_args(argv)

    try:
        frequency, vectors = read_wrdata(args.wrdata, complex_values=True)
        missing = [name for name in CURVES if name not in vectors]
        if missing:
            raise ValueError(f"{args.wrdata}: no vector {', '.join(missing)}")
    except (OSError, ValueError) as error:
        sys.exit(f"plot_channel: {error}")

    shown = frequency <= args.fmax
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name, label in CURVES.items():
        loss = -20 * np.log10(np.abs(vectors[name][shown]))
        axes.plot(frequency[shown] / 1e9, loss, label=label)

    at = np.argmin(abs(frequency - 5e9))
    bare = -20 * np.log10(abs(vectors["i(vbare)"][at]))
    full = -20 * np.log10(abs(vectors["i(vpad)"][at]))
    axes.axvline(frequency[at] / 1e9, color="grey", linestyle=":", linewidth=1)
    axes.text(0.97, 0.95, f"at 5 GHz: {bare:.2f} dB diode, {full:.2f} dB whole channel",
              transform=axes.transAxes, ha="right", va="top", fontsize=9)

    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss, photocurrent to load current (dB)")
    axes.invert_yaxis()
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=9)
    figure.text(0.01, 0.01, f"Schematic, {args.run}", fontsize=8, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
