"""Icarus unit tests of the logic's vote sign, integral rule, PRBS7 checker and gearbox."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"


def test_unit_bench(tmp_path):
    sources = [str(RTL / line.strip()) for line in (RTL / "files.f").read_text().splitlines() if line.strip()]
    image = tmp_path / "unit_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "unit_tb", "-o", str(image), *sources,
                    str(ROOT / "tests" / "rtl" / "unit_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    result = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert result, run.stdout
    assert int(result.group(2)) == 0, run.stdout
    assert int(result.group(1)) == 14
