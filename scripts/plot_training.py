#!/usr/bin/env python3
"""Training trace: runs the logic bench's 50 uApp case and plots codes and ring frequency."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from azorx import logic_sim  # noqa: E402

CASE = "light_50uapp"
STATES = {0: "BAND", 1: "TRIM", 2: "WAIT_LIGHT", 3: "LOCK", 4: "DATA", 5: "FAIL", 7: "RESET"}


def plot(trace, output, run):
    rows = np.array(trace["rows"], dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(trace["columns"]) or len(rows) < 2:
        raise ValueError("the trace holds no rows of the expected columns")
    columns = {name: rows[:, k] for k, name in enumerate(trace["columns"])}
    time_us = columns["time_s"] * 1e6

    figure, (ring, integral, dac) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=100)
    ring.plot(time_us, columns["ring_hz"] / 1e9, color="tab:blue", lw=1)
    for limit in (0.998, 1.002):
        ring.axhline(2.5 * limit, color="grey", lw=0.6, ls="--")
    ring.set_ylabel("ring (GHz)")

    integral.plot(time_us, columns["int_code"], color="tab:green", lw=1, label="integral code")
    integral.set_ylabel("integral code")
    bands = integral.twinx()
    bands.step(time_us, columns["band"], where="post", color="tab:red", lw=1)
    bands.set_ylabel("band", color="tab:red")

    dac.plot(time_us, columns["dac_code"], color="tab:purple", lw=1)
    dac.set_ylabel("DAC code")
    dac.set_xlabel("time (us)")

    # state changes along the top
    state = columns["state"].astype(int)
    changes = np.nonzero(np.diff(state))[0] + 1
    for index in np.concatenate(([0], changes)):
        for axis in (ring, integral, dac):
            axis.axvline(time_us[index], color="lightgrey", lw=0.6, zorder=0)
        ring.annotate(STATES.get(state[index], "?"), (time_us[index], 1.0), xycoords=("data", "axes fraction"),
                      fontsize=7, rotation=90, va="top", ha="right")

    figure.suptitle(f"Training trace: {run}", fontsize=10)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trace", help="trace JSON of an earlier run, in place of a new run")
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "training.png"))
    args = parser.parse_args(argv)

    if args.trace:
        path = Path(args.trace)
    else:
        folder = ROOT / "build" / "plots-training"
        path = folder / "trace_50uapp.json"
        logic_sim.run(folder, [CASE], ROOT / "tests" / "cases" / "lane_typ.json",
                      extra_env={"AZORX_TRACE": str(path)})
    trace = json.loads(path.read_text())
    plot(trace, Path(args.output), f"logic bench case {trace['case']}, model plant, typical parameters")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
