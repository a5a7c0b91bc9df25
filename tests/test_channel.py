import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from colmox import blocks, channel
from colmox.bitstream import BitstreamError
from colmox.posts import PostError
from model import loop
from model.params import check, load

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "model_ideal.json"
PERIOD = 1e-6


# Transistors: the post's figures

def channel_log(run, int_order=(0.70, 0.75, 1.05, 1.10), analysis=True, start=True):
    lines = [
        "count1 = 100", "count2 = 210", "vsensor1 = 0.15", "rbase_ohm = 1.000000e+04",
        "gas = 1.111111e-01", "cal_code = 144", "sim_cycles = 1000",
        f"int_min1 = {int_order[0]}", f"int_min2 = {int_order[1]}",
        f"int_max1 = {int_order[2]}", f"int_max2 = {int_order[3]}",
    ]
    if analysis:
        lines.append("cpu_s = 250.0")
    if start:
        lines.append(f"fb_start1 = {CHANNEL_START:.6e}")
    (run / "run.log").write_text("\n".join(lines) + "\n")
    write_channel_data(run)


CHANNEL_START = 480.5e-6


def write_channel_data(run, pattern="1101" * 64, idac_step=(3e-9, -5e-9), outlier=30e-9,
                       top_step=(0.4e-3, -0.2e-3), stop=None):
    """Channel waveforms: each feedback period holds the IDAC current and SNS_TOP at a level set
    by its state, and period 100 (a sinking one) carries an extra IDAC excursion."""
    stop = stop or CHANNEL_START + (len(pattern) + 3) * PERIOD
    edges = CHANNEL_START + PERIOD * np.arange(-5, len(pattern) + 5)
    time = np.concatenate([np.arange(CHANNEL_START - 5 * PERIOD, stop, 10e-9), edges - 1e-12, edges + 1e-12])
    time = np.unique(time[time < stop])
    index = np.floor((time - CHANNEL_START) / PERIOD).astype(int)
    inside = (index >= 0) & (index < len(pattern))
    bits = np.zeros(len(time), dtype=int)
    bits[inside] = np.array([int(c) for c in pattern])[index[inside]]
    idac = 15e-6 + np.where(bits == 1, idac_step[0], idac_step[1]) + np.where(index == 100, outlier, 0.0)
    top = 1.05 + np.where(bits == 1, top_step[0], top_step[1])
    np.savetxt(run / "channel.data", np.column_stack([time, 1.3 * bits, time, top, time, idac]))


def test_channel_error_against_the_conductance_step(tmp_path):
    channel_log(tmp_path)
    result = channel.channel_figures(tmp_path)
    ideal = 256 * 0.15 * 1.111111e-01 / 10e3 / 4e-6
    assert result["ideal_counts"] == pytest.approx(ideal)
    assert result["error_counts"] == pytest.approx(abs(110 - ideal))
    assert result["cpu_s_per_cycle"] == pytest.approx(0.25)
    current1 = 144 * 100e-9 + 4e-6 * 100 / 256 - 2e-6
    current2 = 144 * 100e-9 + 4e-6 * 210 / 256 - 2e-6
    assert result["dr_pct"] == pytest.approx(100 * (current1 / current2 - 1))
    assert result["dr_pct"] < 0


def test_channel_wander_and_follow(tmp_path):
    channel_log(tmp_path)
    result = channel.channel_figures(tmp_path)

    # 192 sinking and 64 sourcing periods, +30 nA more in period 100
    assert result["idac_wander_na"] == pytest.approx(3 + 30 - 286 / 256, abs=0.05)
    assert result["idac_follow_na"] == pytest.approx(8 + 30 / 192, abs=0.05)
    assert result["top_follow_uv"] == pytest.approx(600, abs=2)


def test_channel_wander_takes_the_larger_side(tmp_path):
    channel_log(tmp_path)
    write_channel_data(tmp_path, outlier=-30e-9)
    low = channel.channel_figures(tmp_path)
    assert low["idac_wander_na"] == pytest.approx(30 - 3 + 226 / 256, abs=0.05)
    write_channel_data(tmp_path, outlier=0.0, idac_step=(1e-9, -12e-9))
    source_side = channel.channel_figures(tmp_path)
    assert source_side["idac_wander_na"] == pytest.approx(12 + (192 - 768) / 256, abs=0.05)


def test_channel_follow_signs(tmp_path):
    channel_log(tmp_path)
    write_channel_data(tmp_path, outlier=0.0, idac_step=(-4e-9, 6e-9), top_step=(-0.3e-3, 0.5e-3))
    result = channel.channel_figures(tmp_path)
    assert result["idac_follow_na"] == pytest.approx(-10, abs=0.05)
    assert result["top_follow_uv"] == pytest.approx(-800, abs=2)


@pytest.mark.parametrize("left_out, named", [("start", "fb_start1"), ("analysis", "cpu_s")])
def test_channel_without_feedback_start_or_analysis_time_fails(tmp_path, left_out, named):
    channel_log(tmp_path, **{left_out: False})
    with pytest.raises(PostError, match=named):
        channel.channel_figures(tmp_path)


def test_channel_without_waveforms_fails(tmp_path):
    channel_log(tmp_path)
    (tmp_path / "channel.data").unlink()
    with pytest.raises(OSError):
        channel.channel_figures(tmp_path)


def test_channel_with_short_or_garbled_waveforms_fails(tmp_path):
    channel_log(tmp_path)
    write_channel_data(tmp_path, stop=CHANNEL_START + 200 * PERIOD)
    with pytest.raises(PostError, match="cover"):
        channel.channel_figures(tmp_path)
    data = np.loadtxt(tmp_path / "channel.data")
    np.savetxt(tmp_path / "channel.data", data[:, :4])
    with pytest.raises(BitstreamError, match="columns"):
        channel.channel_figures(tmp_path)
    (tmp_path / "channel.data").write_text("0 1 0 x\n")
    with pytest.raises(BitstreamError):
        channel.channel_figures(tmp_path)


def test_channel_that_never_switches_fails(tmp_path):
    channel_log(tmp_path)
    write_channel_data(tmp_path, pattern="1" * 256)
    with pytest.raises(PostError, match="never changed"):
        channel.channel_figures(tmp_path)


def test_channel_int_range_in_both_orders(tmp_path):
    channel_log(tmp_path, (0.70, 0.75, 1.05, 1.10))
    first = channel.channel_figures(tmp_path)
    channel_log(tmp_path, (0.75, 0.70, 1.10, 1.05))
    second = channel.channel_figures(tmp_path)
    assert first["int_min"] == second["int_min"] == 0.70
    assert first["int_max"] == second["int_max"] == 1.10


def test_channel_with_missing_count_fails(tmp_path):
    channel_log(tmp_path)
    text = (tmp_path / "run.log").read_text().replace("count2 = 210\n", "")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(PostError, match="count2"):
        channel.channel_figures(tmp_path)


# Count difference

def test_count_difference_picks_the_larger_in_both_orders():
    assert channel.count_difference((92, 194), (91, 191)) == 3
    assert channel.count_difference((92, 194), (95, 193)) == 3
    assert channel.count_difference((90, 190), (90, 190)) == 0


def test_count_difference_needs_both_conversions():
    with pytest.raises(ValueError):
        channel.count_difference((92,), (92, 194))
    with pytest.raises(ValueError):
        channel.count_difference((), ())


# Model beside the transistors

def ideal():
    return load(IDEAL)


def transistor_figures(**changes):
    found = {"cal_code": 146.0, "count1": 118.0, "count2": 220.0, "rbase_ohm": 1e4,
             "gas": 1 / 0.9 - 1}
    found.update(changes)
    return found


def test_model_counts_at_the_transistors_code():
    # 10 kOhm at VDAC code 12 is 14.44 uA; code 146 leaves -0.16 uA, and 1.44 uA once the
    # conductance rises by 1 / 0.9
    params = ideal()
    sensor = (params.vdac_v[12] - params.vref_v) / 10e3
    result = channel.model_figures(params, transistor_figures())
    assert abs(result["model_count1"] - 256 * (sensor - 14.6e-6 + 2e-6) / 4e-6) <= 1
    assert abs(result["model_count2"] - 256 * (sensor / 0.9 - 14.6e-6 + 2e-6) / 4e-6) <= 1
    assert result["model_count2"] - result["model_count1"] > 90

    # a lower code leaves 1.6 uA more, 102 counts
    lower = channel.model_figures(params, transistor_figures(cal_code=130.0))
    assert abs(lower["model_count1"] - result["model_count1"] - 102) <= 1


def test_model_calibrates_on_its_own():
    # the search keeps a bit while the input stays above the forced cycles' charge spread over
    # the step, so the code leaves a residual within one LSB above that threshold
    params = ideal()
    threshold = -params.source_a * loop.FORCED_CYCLES / loop.SEARCH_CYCLES
    raw = json.loads(IDEAL.read_text())
    raw["vdac_v"] = [0.9 + 0.5 * k / 31 for k in range(32)]
    codes = []
    for case in (params, check(raw)):
        code = channel.model_figures(case, transistor_figures())["model_cal_code"]
        residual = (case.vdac_v[12] - case.vref_v) / 10e3 - loop.idac_current(case, code)
        assert threshold - 1e-9 < residual < threshold + 100e-9 + 1e-9
        codes.append(code)

    # 14.44 and 19.35 uA
    assert codes[1] - codes[0] == pytest.approx(49, abs=1)


@pytest.mark.parametrize("offsets, expected", [
    ((1, -3), 3), ((-3, 1), 3), ((2, 2), 2), ((-1, 0), 1), ((0, 0), 0),
])
def test_count_diff_takes_the_larger_side(offsets, expected):
    params = ideal()
    model = channel.model_figures(params, transistor_figures())
    found = transistor_figures(count1=model["model_count1"] + offsets[0],
                               count2=model["model_count2"] + offsets[1])
    assert channel.model_figures(params, found)["count_diff"] == expected


@pytest.mark.parametrize("changes, message", [
    ({"cal_code": None}, "cal_code"),
    ({"count2": None}, "count2"),
    ({"gas": None}, "gas"),
    ({"cal_code": 146.5}, "whole number"),
    ({"cal_code": 256.0}, "from 0 to 255"),
    ({"count1": -1.0}, "from 0 to 256"),
    ({"count2": 300.0}, "from 0 to 256"),
    ({"rbase_ohm": 0.0}, "no sensor"),
    ({"gas": -1.0}, "no sensor"),
])
def test_model_fails_on_missing_or_garbled_transistor_figures(changes, message):
    found = transistor_figures(**changes)
    found = {name: value for name, value in found.items() if value is not None}
    with pytest.raises(PostError, match=message):
        channel.model_figures(ideal(), found)


# The command

@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(blocks, "parameters", lambda *args: json.loads(IDEAL.read_text()))
    return tmp_path


def fake_transistors(monkeypatch, edit=None):
    """The transistor run replaced by its log and waveforms, edited by edit."""
    def start(deck, folder, header, netlist):
        assert deck.name == "channel.sp"
        folder.mkdir(parents=True)
        channel_log(folder)
        if edit:
            edit(folder / "run.log")
        return subprocess.Popen(["true"])
    monkeypatch.setattr(blocks, "start", start)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()
            if " = " in line and not line.startswith("#")}


def test_command_prints_every_figure(signoff_environment, monkeypatch, capsys):
    fake_transistors(monkeypatch)
    assert channel.main() == 0
    found = printed(capsys.readouterr().out)
    deck = ["count1", "count2", "vsensor1", "rbase_ohm", "gas", "cal_code", "sim_cycles",
            "int_min1", "int_min2", "int_max1", "int_max2", "cpu_s", "fb_start1"]
    post = ["ideal_counts", "error_counts", "dr_pct", "int_min", "int_max", "cpu_s_per_cycle",
            "idac_wander_na", "idac_follow_na", "top_follow_uv"]
    model = ["model_cal_code", "model_count1", "model_count2", "count_diff"]
    blocks_ = [f"block_{name}" for name in blocks.parameter_figures(json.loads(IDEAL.read_text()))]
    assert list(found) == deck + post + model + blocks_
    assert found["cpu_s_per_cycle"] == pytest.approx(0.25)
    assert found["count_diff"] == max(abs(found["model_count1"] - 100),
                                      abs(found["model_count2"] - 210))
    assert found["block_source_ua"] == pytest.approx(2.0)
    assert load(signoff_environment / "params.json").corner == "ideal"


@pytest.mark.parametrize("edit", [
    lambda log: log.write_text(log.read_text().replace("cal_code = 144", "cal_code = 14x")),
    lambda log: log.write_text(log.read_text().replace("count1 = 100\n", "")),
    lambda log: log.write_text(log.read_text() + "Error: no such vector idac_out\n"),
    lambda log: (log.parent / "channel.data").unlink(),
])
def test_command_fails_on_a_broken_transistor_run(signoff_environment, monkeypatch, capsys, edit):
    fake_transistors(monkeypatch, edit)
    assert channel.main() == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("error:")
    assert "count_diff" not in captured.out


def test_failed_block_simulation_stops_the_transistors(signoff_environment, monkeypatch, capsys):
    running = []

    def start(deck, folder, header, netlist):
        running.append(subprocess.Popen(["sleep", "60"]))
        return running[-1]

    def parameters(*args):
        raise blocks.BlockError("fbdac: ngspice exit 1")

    monkeypatch.setattr(blocks, "start", start)
    monkeypatch.setattr(blocks, "parameters", parameters)
    assert channel.main() == 1
    assert "fbdac" in capsys.readouterr().err
    assert running[0].poll() is not None


def test_command_fails_outside_signoff():
    run = subprocess.run([sys.executable, "-m", "colmox.channel"], cwd=ROOT, capture_output=True,
                         text=True, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode == 1
    assert "not set" in run.stderr
