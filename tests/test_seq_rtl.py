import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_wake_hold_and_held_start(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    image = tmp_path / "seq_wake"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/rtl/seq_wake_tb.sv"),
                    str(ROOT / "rtl/colmox_seq.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    checks = re.search(r"^checks = (\d+)$", run.stdout, re.M)
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert checks and failures, run.stdout
    assert int(checks.group(1)) >= 10
    assert int(failures.group(1)) == 0, run.stdout
