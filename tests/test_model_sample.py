import json
from pathlib import Path

import pytest

from colmox import blocks, model_sample
from model.params import check

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.json"


def ideal_with(**changes):
    raw = json.loads(IDEAL.read_text())
    raw.update(changes)
    return check(raw)


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if not line.startswith("#"))}


def test_ideal_source_counts_192():
    assert model_sample.source_count(ideal_with()) == 192


@pytest.mark.parametrize("source, sink, ones", [(4e-6, 4e-6, 160), (2.1e-6, 2e-6, 194),
                                                (2e-6, 2.1e-6, 187)])
def test_source_count_follows_the_feedback_levels(source, sink, ones):
    # 256 (I + source) / (source + sink) for 1 uA
    assert abs(model_sample.source_count(ideal_with(source_a=source, sink_a=sink)) - ones) <= 1


def test_ideal_step_reads_minus_ten_percent():
    step = model_sample.step_figures(ideal_with())
    sensor = (ideal_with().vdac_v[blocks.CHANNEL_VCODE] - 0.9) / 10e3
    assert step["ideal_counts"] == pytest.approx(256 * sensor * (1 / 0.9 - 1) / 4e-6)
    assert step["count2"] - step["count1"] == pytest.approx(step["ideal_counts"], abs=1)
    assert step["error_counts"] <= 1
    assert step["dr_pct"] == pytest.approx(-10, abs=0.1)


def test_command_on_a_parameter_file(capsys):
    assert model_sample.main(["--params", str(IDEAL)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["ones"] == 192
    assert list(found) == ["ones", "cal_code", "count1", "count2", "ideal_counts", "error_counts",
                           "dr_pct"]


@pytest.mark.parametrize("name", ["model_garbled.json", "model_missing_key.json",
                                  "model_not_json.json", "no_such_file.json"])
def test_command_fails_on_a_bad_parameter_file(capsys, name):
    assert model_sample.main(["--params", str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error:")


def test_command_fails_outside_signoff(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_sample.main([]) == 1
    assert "run this through signoff" in capsys.readouterr().err


def test_command_fails_when_a_block_simulation_fails(capsys, monkeypatch, tmp_path):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")

    def failed(*args):
        raise blocks.BlockError("fbdac: ngspice error: singular matrix")

    monkeypatch.setattr(blocks, "parameters", failed)
    assert model_sample.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "singular matrix" in captured.err


def test_command_fails_when_the_model_overflows(capsys, tmp_path):
    raw = json.loads(IDEAL.read_text())
    raw["c_int_f"] = 1e-300
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    assert model_sample.main(["--params", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("error:")
