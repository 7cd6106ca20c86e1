#!/usr/bin/env python3
"""Logic bench: azorx_logic trained on the plant in every case, and the reset test.

Prints failures, cases and reset_unknowns as `name = number`. A case that
fails is counted; a case that cannot run, or a missing reset test, exits non-zero.
"""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from azorx import logic_sim  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "lane_typ.json"


def log(message):
    print(message, file=sys.stderr, flush=True)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        from reset_test import reset_unknowns
    except ImportError as error:
        log(f"the reset test cannot be loaded: {error}")
        return 1

    try:
        results = logic_sim.run(folder / "cases", logic_sim.CASES, PARAMS,
                                extra_env={"AZORX_TRACE": str(folder / "trace_50uapp.json")})
    except logic_sim.LogicBenchError as error:
        log(str(error))
        return 1

    failures = 0
    for case in logic_sim.CASES:
        record = results[case]
        verdict = "pass" if record["passed"] else "FAIL"
        log(f"{case:22s} {verdict}  {record['words']} words, ends in {record['state']}  {record['figures']}")
        for miss in record["misses"]:
            log(f"{'':22s} miss: {miss}")
        failures += not record["passed"]

    try:
        unknowns = reset_unknowns(folder / "reset")
    except RuntimeError as error:
        log(f"the reset test did not run: {error}")
        return 1

    log(f"logic bench CPU time: {cpu_seconds():.1f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(logic_sim.CASES)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
