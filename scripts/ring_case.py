#!/usr/bin/env python3
"""Ring tuning table as a test case, from the params.json of a model bench run."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ring  # noqa: E402

TARGET = 2.5e9


def centred_code(table, target=TARGET):
    """(band, integral code) that holds `target` nearest the middle of the integral range."""
    held = [(band, ring.integral_code(target, low, high)) for band, (low, high) in enumerate(table.bands)]
    held = [(band, code) for band, code in held if code is not None]
    if not held:
        raise ValueError(f"no band holds {target / 1e9} GHz")
    return min(held, key=lambda pair: abs(pair[1] - (ring.INT_CODES - 1) / 2))


def step_ppm(table, band, target=TARGET):
    """One integral step of `band` in ppm of `target`."""
    low, high = table.bands[band]
    return (high - low) / (ring.INT_CODES - 1) / target * 1e6


def case_text(source, corner, table):
    """The case file's text, one band a line."""
    bands = ",\n".join(f"  [{round(low)}, {round(high)}]" for low, high in table.bands)
    return (f'{{\n "source": {json.dumps(source)},\n "corner": {json.dumps(corner)},\n'
            f' "bands_hz": [\n{bands}\n ]\n}}\n')


def read_table(path):
    content = json.loads(Path(path).read_text())
    try:
        corner, bands = content["params"]["corner"], content["params"]["table"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path} holds no model parameters with a ring table") from error
    return corner, ring.TuningTable(bands)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.json of a model bench run")
    parser.add_argument("--source", required=True, help="the run that made the table, for the case's source line")
    parser.add_argument("--out", help="case file (default tests/cases/ring_table_CORNER.json)")
    args = parser.parse_args()

    corner, table = read_table(args.params)
    band, code = centred_code(table)
    out = Path(args.out or ROOT / "tests" / "cases" / f"ring_table_{corner}.json")
    out.write_text(case_text(args.source + " Written by scripts/ring_case.py.", corner, table))
    print(f"{corner}: {table.lowest() / 1e9:.4f} to {table.highest() / 1e9:.4f} GHz, "
          f"least overlap {table.least_overlap() / 1e6:.1f} MHz, 2.5 GHz at band {band} code {code}, "
          f"step {step_ppm(table, band):.0f} ppm; wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
