import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from colmox import blocks
from colmox.posts import PostError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# Decks and their runs

def test_inline_reads_nested_includes_relative_to_each_file(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.spice").write_text("r1 a b 1k\n.include ../leaf.spice\n")
    (tmp_path / "leaf.spice").write_text("c1 a 0 1p\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include sub/inner.spice\n.include follow_pattern.spice\n"
                    ".model m d_cosim simulation=\"$ROOT/x.so\"\n.end\n")
    text = blocks.compose(deck, Path("/h/header.spice"), Path("/h/cells.spice"), root=Path("/r"))
    assert text.splitlines() == [
        "* title", ".include /h/header.spice", ".include /h/cells.spice", "r1 a b 1k",
        "c1 a 0 1p", ".include follow_pattern.spice", ".model m d_cosim simulation=\"/r/x.so\"",
        ".end"]


def test_finish_reads_figures_and_fails_on_an_error(tmp_path):
    ok = subprocess.Popen(["sh", "-c", "true"])
    (tmp_path / "run.log").write_text("source_ua = 1.9986\nnoise: no errors\nsink_ua = 2.0001\n")
    assert blocks.finish(ok, tmp_path) == {"source_ua": 1.9986, "sink_ua": 2.0001}

    (tmp_path / "run.log").write_text("source_ua = 1.9986\nError: no such vector sink\n")
    with pytest.raises(blocks.BlockError, match="no such vector"):
        blocks.finish(subprocess.Popen(["sh", "-c", "true"]), tmp_path)

    (tmp_path / "run.log").write_text("source_ua = 1.9986\n")
    with pytest.raises(blocks.BlockError, match="exit 3"):
        blocks.finish(subprocess.Popen(["sh", "-c", "exit 3"]), tmp_path)


def test_read_print_known_listing():
    values = blocks.read_print(CASES / "print_binary.txt", 4)
    assert values.tolist() == [8.002e-07, 4.001e-07, 2.0e-07, 1.0005e-07]


def test_read_print_fails_on_short_or_garbled_listings(tmp_path):
    with pytest.raises(blocks.BlockError, match="3 rows, 4 expected"):
        blocks.read_print(CASES / "print_short.txt", 4)
    with pytest.raises(ValueError):
        blocks.read_print(CASES / "print_garbled.txt", 4)
    with pytest.raises(FileNotFoundError):
        blocks.read_print(tmp_path / "missing.txt", 4)


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError, match="SIGNOFF"):
        blocks.environment()


def test_model_command_fails_outside_signoff():
    run = subprocess.run([sys.executable, "-m", "colmox.sweep"], cwd=ROOT,
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode == 1
    assert "not set" in run.stderr


# Follow pattern

@pytest.mark.parametrize("current", [-1.5e-6, -0.556e-6, 0.0, 1.0e-6])
def test_decision_pattern_density(current):
    states = blocks.decision_pattern(current, 400)
    assert states[0] == 0
    assert sum(states) == pytest.approx(400 * (current + 2e-6) / 4e-6, abs=1.0)


def test_follow_source_switches_after_each_fall():
    text = blocks.follow_source([0, 1, 1, 0], gm=2e-4)
    assert ".param follow_stop=4.5e-06 gm=0.0002" in text
    values = [float(x) for x in text.split("pwl(")[1].rstrip(")\n").split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[:3] == [(0.0, 2e-6), (0.5e-6, 2e-6), (0.52e-6, 2e-6)]
    assert points[3:5] == [(1.5e-6, 2e-6), (1.52e-6, -2e-6)]
    assert points[-1] == (3.52e-6, 2e-6)


def write_follow(path, states, top_sink, top_source, idac_sink, idac_source):
    """A wrdata file whose SNS_TOP and IDAC current take one level a state, from each CLK fall."""
    time = np.arange(0, len(states) + 0.5, 0.01) * 1e-6
    index = np.clip(np.floor(time / 1e-6 - 0.5).astype(int), 0, len(states) - 1)
    sinking = np.array(states)[index] == 1
    top = np.where(sinking, top_sink, top_source)
    # the deck writes the current through its 0 V source, which is minus the sunk current
    current = -np.where(sinking, idac_sink, idac_source)
    np.savetxt(path, np.column_stack([time, top, time, current]))


@pytest.mark.parametrize("top_sink, top_source, idac_sink, idac_source", [
    (1.0450, 1.0465, 15.000e-6, 15.004e-6),
    (1.0465, 1.0450, 15.004e-6, 15.000e-6),
])
def test_follow_parts_known_levels(tmp_path, top_sink, top_source, idac_sink, idac_source):
    states = blocks.decision_pattern(-0.556e-6, 60)
    write_follow(tmp_path / "follow.data", states, top_sink, top_source, idac_sink, idac_source)
    parts = blocks.follow_parts(tmp_path / "follow.data", states, 10)
    assert parts["sns_top_follow_v"] == pytest.approx(top_sink - top_source, rel=0.02)
    assert parts["idac_follow_a"] == pytest.approx(idac_sink - idac_source, rel=0.02)


def test_follow_parts_fail_on_a_short_run_or_a_still_pattern(tmp_path):
    states = blocks.decision_pattern(-0.556e-6, 60)
    write_follow(tmp_path / "follow.data", states[:40], 1.045, 1.046, 15e-6, 15e-6)
    with pytest.raises(blocks.BlockError, match="before the pattern"):
        blocks.follow_parts(tmp_path / "follow.data", states, 10)
    still = [0] * 60
    write_follow(tmp_path / "still.data", still, 1.045, 1.046, 15e-6, 15e-6)
    with pytest.raises(blocks.BlockError, match="never changes state"):
        blocks.follow_parts(tmp_path / "still.data", still, 10)


def test_idac_at_adds_segments_and_bits():
    values = {"idac_thermometer_a": [1.6e-6 + k * 1e-9 for k in range(15)],
              "idac_binary_a": [0.8e-6, 0.4e-6, 0.2e-6, 0.1e-6]}
    expected = sum(1.6e-6 + k * 1e-9 for k in range(9)) + 0.4e-6 + 0.2e-6
    assert blocks.idac_at(values, 150) == pytest.approx(expected)
    assert blocks.idac_at(values, 1) == pytest.approx(0.1e-6)
    assert blocks.idac_at(values, 16) == pytest.approx(1.6e-6)


def test_parameter_figures_in_the_report_units():
    values = json.loads((CASES / "model_ideal.json").read_text())
    values.update(ota_gain=1e4, comparator_offset_v=-1.5e-3, sns_top_follow_v=-8.5e-4,
                  idac_follow_a=-1.4e-9)
    found = blocks.parameter_figures(values)
    assert list(found) == ["source_ua", "sink_ua", "ota_gain_db", "ota_gm_us", "c_int_pf",
                           "leakage_na", "comparator_offset_mv", "top_follow_uv", "idac_follow_na",
                           "idac_code150_ua", "vdac12_v"]
    assert found["ota_gain_db"] == pytest.approx(80)
    assert found["c_int_pf"] == pytest.approx(20)
    assert found["comparator_offset_mv"] == pytest.approx(-1.5)
    assert found["top_follow_uv"] == pytest.approx(-850)
    assert found["idac_follow_na"] == pytest.approx(-1.4)
    assert found["idac_code150_ua"] == pytest.approx(15.0)
    assert found["vdac12_v"] == pytest.approx(values["vdac_v"][12])


# The coarse ramp spans 22 mV either side of VREF, and each flip sits half the hysteresis from the
# offset
@pytest.mark.parametrize("offset, hysteresis", [
    (5.0e-3, 0.06e-3), (-4.0e-3, 0.06e-3), (21.5e-3, 0.8e-3), (-21.5e-3, -0.8e-3), (0.0, 43e-3)])
def test_comparator_offset_inside_the_ramp(offset, hysteresis):
    found = {"comparator_offset_v": offset, "hysteresis_v": hysteresis}
    assert blocks.comparator_offset(found) == offset


@pytest.mark.parametrize("offset, hysteresis", [
    (22.1e-3, 0.0), (-22.1e-3, 0.0), (-21.5e-3, 1.2e-3), (21.5e-3, -1.2e-3), (4e-3, 40e-3),
    (-4e-3, -40e-3), (float("nan"), 0.1e-3), (1e-3, float("nan"))])
def test_comparator_offset_outside_the_ramp_fails(offset, hysteresis):
    with pytest.raises(blocks.BlockError, match="outside the ramp"):
        blocks.comparator_offset({"comparator_offset_v": offset, "hysteresis_v": hysteresis})


def test_comparator_offset_needs_the_hysteresis():
    with pytest.raises(PostError):
        blocks.comparator_offset({"comparator_offset_v": 1e-3})
