import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import table  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = {
    "residual": {"max": 100, "unit": "nA"},
    "count": {"min": 190, "max": 194, "unit": "counts"},
    "idac_dnl": {"max": 0.5, "unit": "LSB"},
    "ota_gain": {"min": 60, "unit": "dB"},
}


@pytest.mark.parametrize("values", [[192, 194, 191], [191, 194, 192]])
def test_worst_of_a_window_is_nearest_its_edge(values):
    assert table.worst(values, 190, 194) == 194


@pytest.mark.parametrize("values", [[0.31, 0.42, 0.12], [0.12, 0.42, 0.31]])
def test_worst_of_a_lone_limit(values):
    assert table.worst(values, high=0.5) == 0.42
    assert table.worst(values, low=0.1) == 0.12


def test_table_known_cells():
    text = table.table(table.read_values(CASES / "values_small.csv"), LIMITS)
    lines = text.splitlines()
    assert lines[2] == ("| residual | at most 100 nA | 15.6 / 29.1 | 23.6 / 24.5 |  | "
                        "schematic, array extracted |")
    assert lines[3] == "| count | 190 to 194 counts | 192 | 191 | 194 | schematic, array extracted |"
    assert lines[4].startswith("| idac_dnl | at most 0.5 LSB | 0.42 (worst of 3 samples) |")
    assert lines[5].startswith("| ota_gain | at least 60 dB | not measured |")


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(table.TableError, match="bad line"):
        table.read_values(CASES / "values_garbled.csv")
    with pytest.raises(table.TableError, match="no such file"):
        table.read_values(tmp_path / "values.csv")


def test_a_row_without_a_view_fails():
    with pytest.raises(table.TableError, match="no view"):
        table.table(table.read_values(CASES / "values_small.csv"), {"mystery": {"max": 1}})


def test_block_is_replaced_between_markers(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"# Sheet\n\n{table.BEGIN} x -->\nold\n{table.END}\n\nAfter.\n")
    table.write_block(document, "| new |", "CI run of abc1234")
    text = document.read_text()
    assert "| new |" in text and "old" not in text and text.endswith(f"{table.END}\n\nAfter.\n")
    assert "CI run of abc1234" in text
    (tmp_path / "bare.md").write_text("# Sheet\n")
    with pytest.raises(table.TableError, match="no results block"):
        table.write_block(tmp_path / "bare.md", "| new |", "run")
