from pathlib import Path

import numpy as np
import pytest

from colmox import bitstream

CASES = Path(__file__).parent / "cases"


def test_known_count():
    assert bitstream.count_ones(CASES / "bits_192_of_256.txt", 256, "high") == 192


def test_inverted_file_is_refused():
    with pytest.raises(bitstream.BitstreamError, match="a one is low"):
        bitstream.count_ones(CASES / "bits_inverted.txt", 256, "high")


def test_inverted_file_counts_when_its_polarity_is_asked():
    assert bitstream.count_ones(CASES / "bits_inverted.txt", 256, "low") == 192


def test_truncated_file_is_refused():
    with pytest.raises(bitstream.BitstreamError, match="200 levels for 256"):
        bitstream.count_ones(CASES / "bits_truncated.txt", 256, "high")


def test_garbled_file_is_refused():
    with pytest.raises(bitstream.BitstreamError, match="other than 0 and 1"):
        bitstream.count_ones(CASES / "bits_garbled.txt", 256, "high")


def test_other_length_asked_is_refused():
    with pytest.raises(bitstream.BitstreamError, match="4096 asked"):
        bitstream.count_ones(CASES / "bits_192_of_256.txt", 4096, "high")


def test_missing_file_fails():
    with pytest.raises(OSError):
        bitstream.count_ones(CASES / "no_such_file.txt", 256, "high")


def test_write_then_read(tmp_path):
    bitstream.write(tmp_path / "b.txt", "1100" * 64, one="high")
    assert bitstream.count_ones(tmp_path / "b.txt", 256) == 128


def test_command_line(tmp_path, capsys):
    assert bitstream.main([str(CASES / "bits_192_of_256.txt"), "--cycles", "256"]) == 0
    assert capsys.readouterr().out.strip() == "ones = 192"
    assert bitstream.main([str(CASES / "bits_truncated.txt"), "--cycles", "256"]) == 1


def square_levels(pattern, period=1e-6, start=0.5e-6, step=1e-9):
    """A line that takes pattern[k] from start + k * period, with 1 ns edges."""
    time = np.arange(0, start + (len(pattern) + 1) * period, step)
    index = np.floor((time - start) / period).astype(int)
    values = np.where((index >= 0) & (index < len(pattern)),
                      np.array([int(c) for c in pattern] + [0])[np.clip(index, 0, len(pattern))], 0)
    return time, 1.2 * values


def test_sample_reads_each_period():
    pattern = "1101001110"
    time, values = square_levels(pattern)
    assert bitstream.sample(time, values, 0.75e-6, 1e-6, len(pattern), 0.5) == pattern


def test_sample_half_period_early_reads_the_previous_decision():
    pattern = "1101001110"
    time, values = square_levels(pattern)
    assert bitstream.sample(time, values, 0.25e-6, 1e-6, len(pattern), 0.5) == "0" + pattern[:-1]


def test_sample_outside_the_waveform_fails():
    time, values = square_levels("10")
    with pytest.raises(bitstream.BitstreamError):
        bitstream.sample(time, values, 0.75e-6, 1e-6, 50, 0.5)


def test_wrdata_with_wrong_columns_fails(tmp_path):
    (tmp_path / "w.data").write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(bitstream.BitstreamError, match="columns"):
        bitstream.read_wrdata(tmp_path / "w.data", ["a", "b", "c"])
    (tmp_path / "g.data").write_text("0 1\nnot numbers\n")
    with pytest.raises(bitstream.BitstreamError):
        bitstream.read_wrdata(tmp_path / "g.data", ["a"])
