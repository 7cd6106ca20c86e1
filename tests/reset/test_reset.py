"""Reset test of the logic: a clean run, a planted unreset flop, and inputs that cannot run."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

from reset_test import RTL, reset_unknowns  # noqa: E402

SCRIPT = ROOT / "scripts" / "reset_test.py"
PLANTED = ROOT / "tests" / "cases" / "reset_int_code_unreset.patch"


def rtl_copy(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    return copy


def test_no_unknown_output_after_reset(tmp_path):
    assert reset_unknowns(tmp_path / "run") == 0


def test_unreset_int_code_is_counted(tmp_path):
    copy = rtl_copy(tmp_path)
    subprocess.run(["git", "apply", "-p0", str(PLANTED)], cwd=tmp_path, check=True, capture_output=True)
    assert reset_unknowns(tmp_path / "run", copy) == 10

    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "cli"), "--rtl", str(copy)],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "reset_unknowns = 10" in run.stdout


def test_rtl_that_does_not_compile_fails(tmp_path):
    copy = rtl_copy(tmp_path)
    (copy / "regs.sv").write_text("module regs (\n")
    with pytest.raises(RuntimeError, match="iverilog failed"):
        reset_unknowns(tmp_path / "run", copy)

    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "cli"), "--rtl", str(copy)],
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert "reset_unknowns" not in run.stdout


def test_missing_file_list_fails(tmp_path):
    with pytest.raises((OSError, RuntimeError)):
        reset_unknowns(tmp_path / "run", tmp_path)
