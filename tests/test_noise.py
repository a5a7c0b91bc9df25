import numpy as np
import pytest

from colmox import noise


def write_raw(path, vectors, points, flags="real"):
    """An ascii raw file in ngspice's layout: a header, the variables, then each point's values."""
    names = list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for k in range(points):
        lines.append(f" {k}\t{vectors[names[0]][k]:.12e}")
        lines += [f"\t{vectors[name][k]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def flat_run(path, first=3e-12, second=1e-12, gain=5.0):
    """Two devices of flat input-referred density, their parts, a resistor, and the totals."""
    frequency = np.linspace(1.0, 1001.0, 201)
    flat = np.ones_like(frequency)
    total = np.sqrt(first ** 2 + second ** 2 + 0.5e-12 ** 2)
    vectors = {
        "frequency": frequency,
        "inoise_spectrum": total * flat,
        "onoise_spectrum": gain * total * flat,
        "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8": gain * first * flat,
        "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id": gain * first * flat,
        "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf": 0.0 * flat,
        "onoise.m.xb.xm2.msky130_fd_pr__pfet_01v8": gain * second * flat,
        "onoise.m.xb.xm2.msky130_fd_pr__pfet_01v8.id": gain * second * flat,
        "onoise_rsensor": gain * 0.5e-12 * flat,
        "onoise_rsensor_thermal": gain * 0.5e-12 * flat,
    }
    write_raw(path, vectors, len(frequency))


def test_contributors_known_answer(tmp_path):
    flat_run(tmp_path / "noise.raw")
    total, ranked = noise.contributors(tmp_path / "noise.raw", conversion_time=1e-9)
    assert [device for _, device in ranked] == [
        "m.xa.xm1.msky130_fd_pr__nfet_01v8", "m.xb.xm2.msky130_fd_pr__pfet_01v8", "rsensor"]
    assert ranked[0][0] == pytest.approx(3e-12 * np.sqrt(1000), rel=1e-4)
    assert ranked[1][0] == pytest.approx(1e-12 * np.sqrt(1000), rel=1e-4)
    assert total == pytest.approx(np.sqrt(10.25) * 1e-12 * np.sqrt(1000), rel=1e-4)


def test_contributors_in_either_order(tmp_path):
    flat_run(tmp_path / "noise.raw", first=1e-12, second=3e-12)
    _, ranked = noise.contributors(tmp_path / "noise.raw", conversion_time=1e-9)
    assert ranked[0][1] == "m.xb.xm2.msky130_fd_pr__pfet_01v8"
    assert ranked[0][0] == pytest.approx(3e-12 * np.sqrt(1000), rel=1e-4)


def test_conversion_weight_cuts_high_frequencies(tmp_path):
    flat_run(tmp_path / "noise.raw")
    _, ranked = noise.contributors(tmp_path / "noise.raw", conversion_time=1e-3)
    # sinc^2 of a 1 ms window integrates to about 1/(2 x 1 ms) = 500 Hz
    assert ranked[0][0] == pytest.approx(3e-12 * np.sqrt(500), rel=0.1)


def test_figure_names():
    assert noise.figure_name("m.xidac.xarray.xmref.msky130_fd_pr__nfet_01v8") == "contrib_m_xidac_xarray_xmref_na"
    assert noise.figure_name("rsensor") == "contrib_rsensor_na"


def test_missing_values_section_fails(tmp_path):
    flat_run(tmp_path / "noise.raw")
    text = (tmp_path / "noise.raw").read_text().replace("Values:", "Numbers:")
    (tmp_path / "noise.raw").write_text(text)
    with pytest.raises(noise.NoiseError, match="Values"):
        noise.contributors(tmp_path / "noise.raw")


def test_truncated_raw_fails(tmp_path):
    flat_run(tmp_path / "noise.raw")
    lines = (tmp_path / "noise.raw").read_text().splitlines()
    (tmp_path / "noise.raw").write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(noise.NoiseError, match="expected"):
        noise.contributors(tmp_path / "noise.raw")


def test_garbled_value_fails(tmp_path):
    flat_run(tmp_path / "noise.raw")
    text = (tmp_path / "noise.raw").read_text()
    index = text.rindex("e-")
    (tmp_path / "noise.raw").write_text(text[:index] + "x-" + text[index + 2:])
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.contributors(tmp_path / "noise.raw")


def test_without_device_vectors_fails(tmp_path):
    frequency = np.linspace(1.0, 10.0, 4)
    write_raw(tmp_path / "noise.raw", {"frequency": frequency, "inoise_spectrum": frequency,
                                       "onoise_spectrum": frequency}, 4)
    with pytest.raises(noise.NoiseError, match="per-device"):
        noise.contributors(tmp_path / "noise.raw")


def test_command_without_raw_fails(tmp_path):
    assert noise.main(["--run", str(tmp_path)]) == 1
