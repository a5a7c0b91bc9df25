import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import loop, noise, params, readout
from model.cli import main

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.json"
ROOT = Path(__file__).parent.parent
THRESHOLD = -2e-6 * 1 / 39.5


def ideal_with(**changes):
    raw = json.loads(IDEAL.read_text())
    raw.update(changes)
    return params.check(raw)


def counts(p, current, cycles, code=32, resistance=100e3):
    """Counts for input currents into SNS_BOT, set through SNS_TOP at a fixed IDAC code."""
    current = np.atleast_1d(np.asarray(current, dtype=float))
    top = p.vref_v + (current + loop.idac_current(p, code)) * resistance
    return loop.convert(p, loop.channel(p, resistance, top, code), cycles).ones


def expected(current, cycles, source=2e-6, sink=2e-6):
    return cycles * (np.asarray(current) + source) / (source + sink)


def ideal_search(p, sensor_current):
    """The search's result where a bit is kept while the input is above -50.6 nA."""
    kept = 0
    for bit in reversed(range(8)):
        trial = kept | (1 << bit)
        margin = sensor_current - loop.idac_current(p, trial) - THRESHOLD
        assert abs(margin) > 0.1e-9, "a trial sits on the threshold, so the test can't decide"
        if margin > 0:
            kept = trial
    return kept


# Ideal loop

@pytest.mark.parametrize("cycles", [256, 4096])
def test_ideal_loop_counts(cycles):
    current = np.array([-1.7e-6, -1.0e-6, -0.35e-6, 0.0, 0.42e-6, 1.0e-6, 1.9e-6])
    ones = counts(ideal_with(), current, cycles)
    assert np.all(np.abs(ones - expected(current, cycles)) <= 1)


def test_one_microamp_in_256_cycles():
    assert counts(ideal_with(), 1.000e-6, 256)[0] == 192


# Feedback DAC levels

@pytest.mark.parametrize("source, sink", [(2.1e-6, 2.0e-6), (1.9e-6, 2.0e-6), (2.0e-6, 2.1e-6),
                                          (2.0e-6, 1.9e-6)])
@pytest.mark.parametrize("current", [0.5e-6, -0.7e-6])
def test_source_and_sink_errors(source, sink, current):
    ones = counts(ideal_with(source_a=source, sink_a=sink), current, 4096)[0]
    assert abs(ones - expected(current, 4096, source, sink)) <= 1
    # swapped levels and a doubled error each land far away
    assert abs(ones - expected(current, 4096, sink, source)) > 50
    assert abs(ones - expected(current, 4096, 2 * source - 2e-6, 2 * sink - 2e-6)) > 30


# Other errors

@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_finite_gain(offset):
    # INT sits near the offset, so SNS_BOT moves by -offset / A and the sensor follows it.
    current = np.linspace(-0.2e-6, 0.2e-6, 5)
    stiff = counts(ideal_with(comparator_offset_v=offset), current, 4096, resistance=10e3)
    loose = counts(ideal_with(comparator_offset_v=offset, ota_gain=300.0), current, 4096,
                   resistance=10e3)
    shift = 4096 * offset / (300.0 * 10e3) / 4e-6
    assert np.all(np.abs(loose - stiff - shift) < 0.2 * abs(shift))


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_comparator_offset(offset):
    # INT ends near the threshold, which leaves C_int x offset of charge: 1 count for 0.2 V
    current = np.linspace(-1.5e-6, 1.5e-6, 301)
    shift = counts(ideal_with(comparator_offset_v=offset), current, 256) - counts(ideal_with(), current, 256)
    assert shift.mean() == pytest.approx(20e-12 * offset / (1e-6 * 4e-6), abs=0.2)


def excursion(p, current, resistance=100e3, code=32):
    """INT's largest distance from VREF over a 256-cycle conversion."""
    top = p.vref_v + (current + loop.idac_current(p, code)) * resistance
    trace = loop.convert(p, loop.channel(p, resistance, top, code), 256, trace=True)
    return float(np.max(np.abs(trace.level - p.vref_v)))


@pytest.mark.parametrize("follow", [0.4e-3, -0.4e-3])
def test_sns_top_follow(follow):
    # The follow moves with I_c, so the count holds and INT swings by the node's new loading:
    # SNS_TOP 0.4 mV lower when sinking is k = 100 Ohm, 1 % at 10 kOhm.
    p = ideal_with(sns_top_follow_v=follow)
    ones = counts(p, 0.5e-6, 4096, resistance=10e3)[0]
    assert abs(ones - expected(0.5e-6, 4096)) <= 1
    ratio = excursion(p, 0.5e-6, 10e3) / excursion(ideal_with(), 0.5e-6, 10e3)
    assert ratio == pytest.approx(1 / (1 + follow / 4e-6 / 10e3), rel=2e-3)


@pytest.mark.parametrize("follow", [40e-9, -40e-9])
def test_idac_follow(follow):
    # an IDAC 40 nA higher when sinking is a share of -1 %, so INT swings 1 % more
    p = ideal_with(idac_follow_a=follow)
    assert abs(counts(p, 0.5e-6, 4096)[0] - expected(0.5e-6, 4096)) <= 1
    ratio = excursion(p, 0.5e-6) / excursion(ideal_with(), 0.5e-6)
    assert ratio == pytest.approx(1 / (1 - follow / 4e-6), rel=2e-3)
    # an IDAC that is off follows nothing
    assert excursion(p, 0.5e-6, code=0) == pytest.approx(excursion(ideal_with(), 0.5e-6, code=0))


@pytest.mark.parametrize("leakage", [10e-9, -10e-9])
def test_leakage(leakage):
    ones = counts(ideal_with(leakage_a=leakage), 0.5e-6, 4096)[0]
    assert abs(ones - expected(0.5e-6 - leakage, 4096)) <= 1


def test_virtual_ground_loading_keeps_the_count():
    # 1 / gm is 7 kOhm against the 10 kOhm sensor, which scales input and feedback alike
    current = np.array([-1.2e-6, 0.3e-6, 1.1e-6])
    ones = counts(ideal_with(ota_gm_s=1.4e-4), current, 4096, resistance=10e3)
    assert np.all(np.abs(ones - expected(current, 4096)) <= 1)


def test_sensor_shunt_charge_cancels():
    p = ideal_with(ota_gm_s=1.4e-4)
    point = loop.channel(p, 10e3, p.vref_v + 3.2e-6 * 10e3 + 0.4e-6 * 10e3, 32)
    conversion = loop.convert(p, point, 4096, trace=True)
    shunt = conversion.shunt[:, 0]

    # SNS_BOT moves by 4 uA / (gm + 1 / R) where the feedback changes state, and only there
    sinking = np.concatenate(([False], conversion.level[:-1, 0] < p.vref_v))
    step = 20e-12 * 4e-6 / (1.4e-4 + 1 / 10e3)
    change = np.diff(sinking.astype(int))
    assert np.abs(change).sum() > 1000
    assert shunt[1:] == pytest.approx(-step * change, abs=1e-6 * step)

    # a move of SNS_BOT down pushes the shunt's charge into C_int, so INT falls further
    current = (0.4e-6 + np.where(sinking, -2e-6, 2e-6)) / (1 + 1 / (1.4e-4 * 10e3))
    rise = np.diff(conversion.level[:, 0])
    assert rise == pytest.approx(-(current[1:] * 1e-6 - shunt[1:]) / 20e-12, abs=1e-9)

    # over the conversion only the first and last moves are left
    assert abs(shunt.sum()) < step


# Calibration search

@pytest.mark.parametrize("resistance", [10e3, 20e3, 40e3, 80e3, 160e3, 320e3])
def test_search_with_nominal_segments(resistance):
    p = ideal_with()
    top = p.vdac_v[loop.vdac_code(p, resistance)]
    assert loop.calibrate(p, resistance, top)[0] == ideal_search(p, (top[0] - p.vref_v) / resistance)


@pytest.mark.parametrize("margin, code", [(2e-9, 16), (-2e-9, 15)])
def test_search_threshold(margin, code):
    # 1.6 uA less 50.6 nA keeps code 16 when the sensor gives 2 nA more and drops it for 2 nA less
    p = ideal_with()
    sensor = 1.6e-6 + THRESHOLD + margin
    assert loop.calibrate(p, 100e3, p.vref_v + sensor * 100e3)[0] == code


def test_search_follows_a_segment_mismatch():
    # 14.44 uA at 10 kOhm: code 144 with nominal segments, 143 when the ninth is 1.9 uA
    segments = [1.6e-6] * 15
    segments[8] = 1.9e-6
    p = ideal_with(idac_thermometer_a=segments)
    top = p.vdac_v[12]
    assert loop.calibrate(ideal_with(), 10e3, top)[0] == 144
    assert loop.calibrate(p, 10e3, top)[0] == 143 == ideal_search(p, (top - p.vref_v) / 10e3)


def test_idac_current_of_each_part():
    segments = [1.6e-6 + 1e-9 * i for i in range(15)]
    p = ideal_with(idac_thermometer_a=segments, idac_binary_a=[801e-9, 402e-9, 203e-9, 104e-9])
    assert loop.idac_current(p, 0) == 0
    assert loop.idac_current(p, 16 * 3) == pytest.approx(3 * 1.6e-6 + 3e-9)
    assert loop.idac_current(p, 8) == pytest.approx(801e-9)
    assert loop.idac_current(p, 1) == pytest.approx(104e-9)
    assert loop.idac_current(p, 255) == pytest.approx(sum(segments) + 1510e-9)
    with pytest.raises(loop.ModelError):
        loop.idac_current(p, 256)


# VDAC code

def test_vdac_code_choice():
    p = ideal_with()
    assert list(loop.vdac_code(p, [10e3, 30e3, 320e3, 100.0])) == [12, 28, 31, 0]
    # at exactly 15 uA the code is still allowed
    exact = (p.vdac_v[10] - p.vref_v) / 15e-6
    assert (p.vdac_v[10] - p.vref_v) / exact == 15e-6
    assert loop.vdac_code(p, exact)[0] == 10
    assert loop.vdac_code(p, exact * (1 - 1e-6))[0] == 9


def test_vdac_code_without_a_choice_fails():
    p = ideal_with(vdac_v=[0.95 + 0.01 * code for code in range(32)])
    with pytest.raises(loop.ModelError, match="15 uA"):
        loop.vdac_code(p, 100.0)


# Resistance estimate

def test_resistance_error_ideal():
    result = readout.sweep(ideal_with(), pairs=1, repeats=10)
    assert result.rerr_pct < 0.1
    assert result.resolution_na == pytest.approx(4000 / 4096)
    assert result.noise_na < 1e-6
    assert result.dr_db == pytest.approx(20 * np.log10(2e-6 / (4e-6 / 4096 / np.sqrt(12))))


def test_resistance_error_span_two_percent_high():
    # The readout's nominal 4 uA span reads every change 2 % small: 0.22 % of R at +10 %.
    p = ideal_with(source_a=2.04e-6, sink_a=2.04e-6)
    result = readout.sweep(p, pairs=1, repeats=10)
    assert result.rerr_pct > 0.18
    assert abs(result.rerr_worst_change_pct) == 10


@pytest.mark.parametrize("changes", [(-10.0, 10.0), (10.0, -10.0)])
def test_worst_point_in_either_order(changes):
    p = ideal_with(source_a=2.04e-6, sink_a=2.04e-6)
    result = readout.sweep(p, baselines=(10e3,), changes_pct=changes, pairs=1, repeats=10)
    assert result.rerr_worst_change_pct == 10
    assert result.rerr_worst_rbase_ohm == 10e3


def test_ratio_estimate_known_answer():
    # code 100 and 2048 of 4096 ones read 10 uA, and 4096 more counts read 4 uA more
    assert readout.current_estimate(100, 2048, 4096) == pytest.approx(10e-6)
    assert readout.ratio_estimate(100, 2048, 2048 + 4096, 4096) == pytest.approx(10 / 14)


# Noise

def test_flat_noise_variance():
    density = 3e-11
    p = ideal_with(noise_frequency_hz=[1.0, 1e6], noise_density_a=[density, density])
    drawn = noise.draw(p, 200, 4096, seed=5)
    assert drawn.var() == pytest.approx(density ** 2 * 1e6 / 2, rel=0.03)
    # a conversion's mean carries the band below 1 / (2 N T)
    means = noise.draw(p, 4000, 4096, seed=6).mean(axis=1)
    assert means.var() == pytest.approx(density ** 2 / (2 * 4096e-6), rel=0.08)


def test_flicker_noise_band_powers():
    # S^2 = 1e-20 / f from 1 Hz to 10 kHz, then flat at 1e-24 A^2/Hz
    p = ideal_with(noise_frequency_hz=[1.0, 1e4, 1e6], noise_density_a=[1e-10, 1e-12, 1e-12])
    drawn = noise.draw(p, 4000, 4096, seed=7)
    assert drawn.var() == pytest.approx(1e-20 * np.log(1e4) + 1e-24 * (5e5 - 1e4), rel=0.03)
    assert drawn.mean(axis=1).var() == pytest.approx(1e-20 * np.log(1e6 / 4096 / 2), rel=0.08)


def test_same_seed_same_draw():
    p = ideal_with(noise_density_a=[3e-11, 3e-11])
    assert np.array_equal(noise.draw(p, 3, 256, seed=11), noise.draw(p, 3, 256, seed=11))
    assert not np.array_equal(noise.draw(p, 3, 256, seed=11), noise.draw(p, 3, 256, seed=12))


def test_noise_figure_known_answer():
    # 3 nA rms over a 4096-cycle conversion, well above the count's 0.28 nA
    density = 3e-9 * np.sqrt(2 * 4096e-6)
    p = ideal_with(noise_frequency_hz=[1.0, 1e6], noise_density_a=[density, density])
    mean, counted = readout.noise_error(p, repeats=1000)
    assert mean == pytest.approx(3e-9, rel=0.08)
    assert counted == pytest.approx(3e-9, rel=0.08)


# Parameter file

@pytest.mark.parametrize("name, message", [
    ("model_missing_key.json", "missing key sink_a"),
    ("model_garbled.json", "ota_gain holds"),
    ("model_short_list.json", "vdac_v holds 31 values, 32 expected"),
    ("model_unknown_key.json", "unknown key ota_gm_a"),
    ("model_not_json.json", "not JSON"),
    ("no_such_file.json", "no_such_file"),
])
def test_load_rejects(name, message):
    with pytest.raises(params.ParameterError, match=message):
        params.load(CASES / name)


@pytest.mark.parametrize("key, value, message", [
    ("source_a", 0.0, "positive"),
    ("c_int_f", -20e-12, "positive"),
    ("ota_gain", float("nan"), "not finite"),
    ("ota_gm_s", True, "not a number"),
    ("idac_binary_a", [8e-7, 4e-7, 2e-7, -1e-7], "positive"),
    ("idac_thermometer_a", [1.6e-6] * 16, "16 values"),
    ("noise_frequency_hz", [1.0, 1.0], "does not rise"),
    ("noise_density_a", [1e-12, 0.0], "positive"),
    ("noise_density_a", [1e-12, 1e-12, 1e-12], "differ in length"),
    ("corner", 3, "corner"),
])
def test_check_rejects(key, value, message):
    raw = json.loads(IDEAL.read_text())
    raw[key] = value
    with pytest.raises(params.ParameterError, match=message):
        params.check(raw)


def test_signed_values_load():
    p = ideal_with(leakage_a=-1e-10, comparator_offset_v=-2e-3, sns_top_follow_v=-8e-4,
                   idac_follow_a=-1.4e-9)
    assert p.leakage_a == -1e-10 and p.idac_follow_a == -1.4e-9


# Command line

def test_agree_command(capsys):
    assert main(["agree", str(IDEAL), "--rbase", "10e3", "--vcode", "12", "--icode", "150",
                 "--gas", "-0.1", "--cycles", "256"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                 if not line.startswith("#"))
    p = ideal_with()
    sensor = (p.vdac_v[12] - p.vref_v) / 10e3
    before = expected(sensor - 15.0e-6, 256)
    after = expected(sensor / 0.9 - 15.0e-6, 256)
    assert abs(int(lines["model_count_before"]) - before) <= 1
    assert abs(int(lines["model_count_after"]) - after) <= 1
    assert int(lines["model_count_after"]) - int(lines["model_count_before"]) > 90


def test_sweep_command_prints_every_figure():
    run = subprocess.run([sys.executable, "-m", "model", "sweep", str(IDEAL)], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines() if " = " in line
             and not line.startswith("#")]
    assert names == ["rerr_pct", "rerr_worst_rbase_ohm", "rerr_worst_change_pct", "resolution_na",
                     "noise_na", "count_noise_na", "dr_db"]
    assert "estimates from .noise" in run.stdout


@pytest.mark.parametrize("name", ["model_missing_key.json", "model_garbled.json",
                                  "model_short_list.json", "model_unknown_key.json",
                                  "model_not_json.json"])
@pytest.mark.parametrize("command", [["sweep"], ["agree", "--rbase", "1e4", "--vcode", "12",
                                                  "--icode", "150", "--gas", "-0.1"]])
def test_commands_fail_on_a_bad_file(capsys, name, command):
    assert main([command[0], str(CASES / name), *command[1:]]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error:")


@pytest.mark.parametrize("option, value", [("--vcode", "32"), ("--icode", "256"), ("--gas", "-1"),
                                           ("--rbase", "0")])
def test_agree_fails_outside_its_range(capsys, option, value):
    arguments = {"--rbase": "1e4", "--vcode": "12", "--icode": "150", "--gas": "-0.1"}
    arguments[option] = value
    assert main(["agree", str(IDEAL), *[item for pair in arguments.items() for item in pair]]) == 1
    assert capsys.readouterr().err.startswith("error:")
