import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from colmox import posts
from colmox.bitstream import BitstreamError
from model.params import load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

maker = importlib.util.spec_from_file_location("make_plots_run", CASES / "make_plots_run.py")
make_plots_run = importlib.util.module_from_spec(maker)
maker.loader.exec_module(make_plots_run)


@pytest.fixture
def spec(tmp_path):
    """A fixture run written for this test, free to break."""
    make_plots_run.main(tmp_path / "signoff")
    return tmp_path / "signoff" / "colmox" / "spec"


def test_integrator_loop_margin_at_the_last_fall(spec):
    # exact answers from tests/cases/make_plots_run.py; the rising crossing sits near 10 Hz
    loops = plots.ota_loops(spec)
    assert loops["tt"].margin_deg == pytest.approx(59.29, abs=0.2)
    assert loops["tt"].crossing_hz == pytest.approx(781.5e3, rel=0.01)
    assert loops["ss_cold"].margin_deg == pytest.approx(71.95, abs=0.2)
    assert loops["ff_hot"].margin_deg == pytest.approx(48.07, abs=0.2)


def test_vbuf_lowest_margin(spec):
    loops = plots.vbuf_loops(spec, "tt")
    assert len(loops) == 6
    worst = plots.worst_loop(loops)
    assert worst.name == "320 kOhm, code 14"
    assert worst.margin_deg == pytest.approx(67.69, abs=0.2)
    assert worst.crossing_hz == pytest.approx(370.0e3, rel=0.01)
    assert plots.worst_loop(loops[::-1]) is worst


def test_phase_margin_of_a_loop_below_unity_fails():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(plots.PlotError, match="never falls"):
        plots.phase_margin(frequency, np.full(61, -3.0), np.full(61, -90.0))


def test_idac_worst_sample(spec):
    samples = plots.idac_samples(spec)
    assert list(samples) == [1, 2]
    assert plots.worst_sample(samples) == 2
    dnl, inl = samples[1]
    assert dnl[39] == pytest.approx(0.45, abs=1e-6)
    assert dnl[40] == pytest.approx(-0.45, abs=1e-6)
    assert np.max(np.abs(samples[2][1])) == pytest.approx(0.6, abs=1e-3)

    # the same errors under swapped numbers
    assert plots.worst_sample({1: samples[2], 2: samples[1]}) == 1


def test_count_points_and_model_transfer(spec):
    assert plots.count_points(spec) == {"tt": 192, "ss_cold": 191, "ff_hot": 193}
    params = plots.model_parameters(spec)
    assert list(params) == ["tt"]
    counts = plots.model_transfer(params["tt"], [-1e-6, 0.0, 1e-6, 1.5e-6])
    assert list(counts) == [64, 128, 192, 224]
    assert plots.ideal_count(1e-6) == 192


def test_noise_contributors_referred_to_the_input(spec):
    found = plots.noise_densities(spec / "noise" / "tt" / "noise.raw")
    assert [plots.device_label(device) for device, _, _ in found.parts] == [
        "xa.xm1", "xa.xm2", "xb.x8", "xb.x7", "xc.xm5", "rsensor"]
    assert found.parts[0][2] == pytest.approx(np.full(13, 4e-12), rel=1e-6)
    assert found.parts[5][2] == pytest.approx(np.full(13, 0.8e-12), rel=1e-6)
    groups = plots.grouped_parts(found.parts)
    assert [len(devices) for devices, _, _ in groups] == [1, 1, 2, 1, 1]


def test_wake_waveforms_from_pd_falling(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    pd = np.where(time < 5e-6, 1.8, 0.0)
    columns = {name: np.zeros_like(time) for name in posts.WAKE_COLUMNS}
    columns["pd"] = pd
    folder = tmp_path / "wake" / "tt"
    folder.mkdir(parents=True)
    data = np.column_stack([part for name in posts.WAKE_COLUMNS for part in (time, columns[name])])
    np.savetxt(folder / "wake.data", data)
    wake = plots.wake_waveforms(tmp_path)
    assert wake.pd_fall == pytest.approx(5e-6, abs=10e-9)

    np.savetxt(folder / "wake.data", data[time < 20e-6])
    with pytest.raises(plots.PlotError, match="ends before"):
        plots.wake_waveforms(tmp_path)

    data[:, 2 * posts.WAKE_COLUMNS.index("pd") + 1] = 1.8
    np.savetxt(folder / "wake.data", data)
    with pytest.raises(plots.PlotError, match="PD never falls"):
        plots.wake_waveforms(tmp_path)


@pytest.mark.parametrize("missing, reader", [
    ("ota/ss_cold/ota_loop.data", lambda spec: plots.ota_loops(spec)),
    ("vbuf/tt_rbase_320000.0/vbuf_loop_code31.data", lambda spec: plots.vbuf_loops(spec, "tt")),
    ("count/ff_hot/post.log", lambda spec: plots.count_points(spec)),
    ("idac/tt_sample_2/idac.data", lambda spec: plots.idac_samples(spec)),
    ("noise/tt/noise.raw", lambda spec: plots.noise_densities(spec / "noise" / "tt" / "noise.raw")),
    ("wake/tt/wake.data", lambda spec: plots.wake_waveforms(spec)),
])
def test_missing_input_fails(spec, missing, reader):
    path = spec / missing
    if path.exists():
        path.unlink()
    with pytest.raises(plots.PlotError, match="no such file"):
        reader(spec)


def test_missing_runs_fail(spec):
    shutil.rmtree(spec / "vbuf")
    with pytest.raises(plots.PlotError, match="no run at tt"):
        plots.vbuf_loops(spec, "tt")
    shutil.rmtree(spec / "model")
    with pytest.raises(plots.PlotError, match="no corner"):
        plots.model_parameters(spec)
    shutil.rmtree(spec / "idac")
    with pytest.raises(plots.PlotError, match="no mismatch samples"):
        plots.idac_samples(spec)


def test_count_log_without_ones_fails(spec):
    (spec / "count" / "ss_cold" / "post.log").write_text("xp_move_mv = 6.7\n")
    with pytest.raises(plots.PlotError, match="ones"):
        plots.count_points(spec)


def test_params_of_another_corner_fail(spec):
    path = spec / "model" / "tt" / "params.json"
    path.write_text(path.read_text().replace('"tt"', '"ff_hot"'))
    assert load(path).corner == "ff_hot"
    with pytest.raises(plots.PlotError, match="corner ff_hot"):
        plots.model_parameters(spec)


def test_garbled_loop_fails(spec):
    path = spec / "ota" / "tt" / "ota_loop.data"
    path.write_text(path.read_text().replace("e+05", "e+0x", 1))
    with pytest.raises(BitstreamError):
        plots.ota_loops(spec)


def test_command_line_with_an_incomplete_run_fails(spec, tmp_path, capsys):
    out = tmp_path / "plots"
    assert plots.main(["--runs", str(spec.parents[1]), "--out", str(out), "--label", "test"]) == 1
    assert "no run at ss_cold" in capsys.readouterr().err
    assert not out.exists()
