"""The timing script's reading of OpenSTA's reports."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from timing import parse_report, register_name  # noqa: E402

REPORT = ROOT / "tests" / "cases" / "sta_report_short.txt"
SCRIPT = ROOT / "scripts" / "timing.py"


def test_worst_paths_by_check_and_group():
    paths = parse_report(REPORT.read_text())
    assert set(paths) == {("setup", "clk_word"), ("setup", "clk_ref"), ("hold", "clk_word")}
    worst = paths[("setup", "clk_word")]
    assert worst["slack"] == pytest.approx(-0.062)
    assert worst["violated"]
    assert worst["start"] == "integral/sum[3]"
    assert worst["end"] == "integral/sum_less[12]"
    assert paths[("setup", "clk_ref")]["start"] == "reg_addr[4]"
    assert paths[("hold", "clk_word")]["slack"] == pytest.approx(0.227)


def test_register_names():
    assert register_name("integral/int_code[9]_reg") == "integral/int_code[9]"
    assert register_name("\\data_word_fall[0]_reg/D") == "data_word_fall[0]"
    assert register_name("reg_addr[4]") == "reg_addr[4]"


def test_report_without_its_markers_fails():
    text = REPORT.read_text().replace("== end\n", "")
    with pytest.raises(ValueError):
        parse_report(text)


def test_slack_without_its_path_fails():
    text = REPORT.read_text().replace("Path Group: clk_ref\n", "")
    with pytest.raises(ValueError):
        parse_report(text)


def test_report_with_no_path_fails():
    with pytest.raises(ValueError):
        parse_report("== setup\nNo paths found.\n== hold\nNo paths found.\n== end\n")


def run_script(tmp_path, **env):
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run")], capture_output=True, text=True,
                          env=dict(os.environ, **env))


def test_missing_library_fails(tmp_path):
    run = run_script(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert run.returncode == 1
    assert "library" in run.stderr and "not found" in run.stderr
    assert "timing_violations" not in run.stdout


def test_missing_tool_fails(tmp_path):
    run = run_script(tmp_path, PATH=str(tmp_path))
    assert run.returncode == 1
    assert "not found" in run.stderr
    assert "timing_violations" not in run.stdout
