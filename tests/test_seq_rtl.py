import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def simulate(tmp_path, bench, rtl=ROOT / "rtl/colmox_seq.sv"):
    """What an Icarus bench of the sequencer prints."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    image = tmp_path / bench
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests/rtl"), "-o", str(image),
                    str(ROOT / f"tests/rtl/{bench}.sv"), str(rtl)], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout


def figure(name, output):
    found = re.search(rf"^{name} = (\d+)$", output, re.M)
    assert found, output
    return int(found.group(1))


def run_bench(tmp_path, bench, rtl=ROOT / "rtl/colmox_seq.sv"):
    """Checks and failures that an Icarus bench of the sequencer prints."""
    output = simulate(tmp_path, bench, rtl)
    return figure("checks", output), figure("failures", output), output


def patched_rtl(tmp_path, patch):
    """The sequencer with a deliberate bug applied, in a copy."""
    copy = tmp_path / "tree"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/colmox_seq.sv", copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(ROOT / patch)], check=True)
    return copy / "rtl/colmox_seq.sv"


def test_wake_hold_and_held_start(tmp_path):
    checks, failures, output = run_bench(tmp_path, "seq_wake_tb")
    assert checks >= 10
    assert failures == 0, output


def test_wake_test_catches_the_code_held_back(tmp_path):
    rtl = patched_rtl(tmp_path, "tests/cases/seq_code_at_hold_end.patch")
    _, failures, output = run_bench(tmp_path, "seq_wake_tb", rtl)
    assert failures > 0
    assert "three edges after START during the hold" in output
    assert "three edges after START in power-down" in output


def test_calibration_search_and_early_step_end(tmp_path):
    checks, failures, output = run_bench(tmp_path, "seq_cal_tb")
    assert checks >= 30
    assert failures == 0, output


def test_sequencer_bench(tmp_path):
    checks, failures, output = run_bench(tmp_path, "seq_tb")
    assert checks >= 300
    assert failures == 0, output


def test_no_unknown_output_after_reset(tmp_path):
    assert figure("reset_unknowns", simulate(tmp_path, "seq_reset_tb")) == 0


def test_reset_test_counts_an_unreset_done(tmp_path):
    rtl = patched_rtl(tmp_path, "tests/cases/seq_done_unreset.patch")
    assert figure("reset_unknowns", simulate(tmp_path, "seq_reset_tb", rtl)) > 0


def test_planted_fault_fails_the_bench(tmp_path):
    rtl = patched_rtl(tmp_path, "tests/faults/seq_count_last_decision.patch")
    _, failures, output = run_bench(tmp_path, "seq_tb", rtl)
    assert failures > 0, output


def bench_script(tmp_path, garble=None):
    """benches/seq.sh run in a copy of the tree, after garble(copy) if given."""
    copy = tmp_path / "tree"
    for folder in ("rtl", "tests/rtl", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    if garble:
        garble(copy)
    return subprocess.run(["sh", "benches/seq.sh"], cwd=copy, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "out")},
                          timeout=300)


def test_bench_script_prints_three_figures(tmp_path):
    run = bench_script(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == ["failures", "checks", "reset_unknowns"]
    assert figure("failures", run.stdout) == 0
    assert figure("checks", run.stdout) >= 300


def drop_line(path, text):
    source = path.read_text()
    assert text in source
    path.write_text("\n".join(line for line in source.splitlines() if text not in line))


@pytest.mark.parametrize("garble", [
    lambda copy: (copy / "rtl/colmox_seq.sv").write_text("module colmox_seq (\n"),
    lambda copy: drop_line(copy / "tests/rtl/seq_reset_tb.sv", '$display("reset_unknowns'),
], ids=["broken_rtl", "missing_figure"])
def test_bench_script_fails_rather_than_print_zero(tmp_path, garble):
    run = bench_script(tmp_path, garble)
    assert run.returncode != 0
    assert " = " not in run.stdout
