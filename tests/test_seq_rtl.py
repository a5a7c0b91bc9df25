import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, bench):
    """Checks and failures that an Icarus bench of the sequencer prints."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    image = tmp_path / bench
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests/rtl"), "-o", str(image),
                    str(ROOT / f"tests/rtl/{bench}.sv"),
                    str(ROOT / "rtl/colmox_seq.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    checks = re.search(r"^checks = (\d+)$", run.stdout, re.M)
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert checks and failures, run.stdout
    return int(checks.group(1)), int(failures.group(1)), run.stdout


def test_wake_hold_and_held_start(tmp_path):
    checks, failures, output = run_bench(tmp_path, "seq_wake_tb")
    assert checks >= 10
    assert failures == 0, output


def test_calibration_search_and_early_step_end(tmp_path):
    checks, failures, output = run_bench(tmp_path, "seq_cal_tb")
    assert checks >= 30
    assert failures == 0, output
