"""Build and run the logic bench (azorx_logic around the plant) in Icarus through cocotb."""

import json
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
TOP = "tb_logic"
MODULE = "logic_cases"
CASES = [
    "light_20uapp", "light_50uapp", "light_1000uapp", "step_down", "reset_under_light", "late_light",
    "los_during_lock", "dark_offset_8ua", "offset_beyond_reach", "no_band", "fast_cold_bands",
    "jitter_4mhz", "warming_slow_hot", "warming_reband", "guard_both_bands",
]


class LogicBenchError(RuntimeError):
    pass


def rtl_sources(rtl=RTL):
    listing = Path(rtl) / "files.f"
    if not listing.is_file():
        raise LogicBenchError(f"{listing} is missing")
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip()]
    return [Path(rtl) / name for name in names] + [BENCH / "tb_logic.sv"]


def run(folder, cases, params_path, extra_env=None, rtl=RTL):
    """Run the named cases in one simulation; returns their results by name.

    Raises LogicBenchError when the bench cannot be built or a case leaves no result.
    """
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicBenchError("Icarus Verilog (iverilog, vvp) not found")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(rtl), hdl_toplevel=TOP, build_dir=folder / "build",
                     timescale=("1ps", "1fs"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
    except Exception as error:
        raise LogicBenchError(f"the logic bench did not build: {error}") from error

    env = {"AZORX_PARAMS": str(Path(params_path).resolve()), "AZORX_RESULTS": str(results),
           "PYTHONPATH": os.pathsep.join([str(BENCH), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    env.update(extra_env or {})
    runner.test(hdl_toplevel=TOP, test_module=MODULE, testcase=list(cases), build_dir=folder / "build",
                test_dir=BENCH, results_xml=str(folder / "results.xml"), extra_env=env,
                log_file=folder / "sim.log", seed=1)

    found = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            found[record["case"]] = record
    missing = [case for case in cases if case not in found]
    if missing:
        raise LogicBenchError(f"no result for {', '.join(missing)}; see {folder / 'sim.log'}")
    return found
