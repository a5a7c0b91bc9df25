import shutil
from pathlib import Path

import numpy as np
import pytest

from colmox import array
from colmox.posts import PostError

CASES = Path(__file__).parent / "cases"
UNIT = 100e-9


def ideal():
    return np.full(15, 16 * UNIT), UNIT * np.array([1.0, 2.0, 4.0, 8.0])


def run_with(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


def test_ideal_segments_are_linear():
    result = array.linearity(array.code_currents(*ideal()))
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["lsb_na"] == pytest.approx(100, rel=1e-9)


def test_code_currents_follow_the_decoder():
    thermometer, binary = ideal()
    thermometer[0] = 1.7e-6
    current = array.code_currents(thermometer, binary)
    assert current[15] == pytest.approx(1.5e-6)
    assert current[16] == pytest.approx(1.7e-6)
    assert current[17] == pytest.approx(1.8e-6)
    assert current[255] == pytest.approx(25.6e-6)


def test_first_segment_high():
    # T0 turns on at code 16, so the step from 15 carries its whole excess
    thermometer, binary = ideal()
    thermometer[0] = 1.7e-6
    result = array.linearity(array.code_currents(thermometer, binary))
    lsb = 25.6e-6 / 255
    assert result["lsb_na"] == pytest.approx(1e9 * lsb)
    assert result["dnl_code"] == 15
    assert result["dnl_lsb"] == pytest.approx(0.2e-6 / lsb - 1)
    assert result["inl_lsb"] == pytest.approx(1.7e-6 / lsb - 16)


def test_swapped_binary_bits():
    thermometer, binary = ideal()
    binary[[0, 1]] = binary[[1, 0]]
    result = array.linearity(array.code_currents(thermometer, binary))
    assert result["dnl_lsb"] == pytest.approx(2.0)
    assert result["dnl_code"] % 16 == 1


@pytest.mark.parametrize("low, high", [(3, 9), (9, 3)])
def test_worst_is_the_largest_magnitude_in_either_order(low, high):
    thermometer, binary = ideal()
    thermometer[low] -= 40e-9
    thermometer[high] += 20e-9
    result = array.linearity(array.code_currents(thermometer, binary))
    lsb = (25.5e-6 - 20e-9) / 255
    assert result["dnl_code"] == 16 * (low + 1) - 1
    assert result["dnl_lsb"] == pytest.approx(abs((1.56e-6 - 1.5e-6) / lsb - 1))


def test_run_folder(tmp_path):
    result = array.array_figures(run_with(tmp_path, "array_ideal.log"))
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["unit_na"] == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("case", ["array_missing.log", "array_source.log"])
def test_broken_logs_fail(tmp_path, case):
    with pytest.raises(PostError):
        array.array_figures(run_with(tmp_path, case))


def test_flat_array_fails():
    with pytest.raises(PostError):
        array.linearity(np.zeros(256))


def test_wrong_segment_count_fails():
    with pytest.raises(PostError):
        array.code_currents(np.ones(14), np.ones(4))


def test_main(tmp_path, capsys):
    assert array.main(["array", "--run", str(run_with(tmp_path, "array_ideal.log"))]) == 0
    assert "lsb_na = 100\n" in capsys.readouterr().out
    assert array.main(["array", "--run", str(tmp_path / "none")]) == 1
    (tmp_path / "run.log").write_text("")
    assert array.main(["array", "--run", str(tmp_path)]) == 1


def write_unit_log(run, first, second):
    lines = [f"unit_a{k} = {value:.6e}" for k, value in enumerate(first)]
    lines += [f"unit_b{k} = {value:.6e}" for k, value in enumerate(second)]
    (run / "run.log").write_text("No. of Data Rows : 1\n" + "\n".join(lines) + "\ncgg_a_ff = 21.0\n")


def test_unit_spread(tmp_path):
    # eight fingers 2 % high and eight 2 % low: the spread is 2 % times sqrt(16/15)
    first = UNIT * np.array([1.02, 0.98] * 8)
    second = UNIT * np.array([1.05, 0.95] * 8)
    write_unit_log(tmp_path, first, second)
    result = array.unit_figures(tmp_path, sizes=("a", "b"))
    assert result["spread_a_pct"] == pytest.approx(2 * np.sqrt(16 / 15), rel=1e-4)
    assert result["spread_b_pct"] == pytest.approx(5 * np.sqrt(16 / 15), rel=1e-4)
    assert result["unit_a_na"] == pytest.approx(100, rel=1e-5)


def test_unit_missing_or_reversed_fails(tmp_path):
    write_unit_log(tmp_path, [UNIT] * 15, [UNIT] * 16)
    with pytest.raises(PostError):
        array.unit_figures(tmp_path, sizes=("a", "b"))
    write_unit_log(tmp_path, [UNIT] * 16, [-UNIT] * 16)
    with pytest.raises(PostError):
        array.unit_figures(tmp_path, sizes=("a", "b"))
