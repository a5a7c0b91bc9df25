"""Writes a small sign-off run folder for the datasheet plots' readers (tests/test_plots.py
builds one for each test)."""

import json
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def loop_gain(frequency, plateau, zero_hz, poles_hz):
    """Loop gain with a zero at DC (a DC path closed around the loop), a pole at zero_hz and
    the given higher poles."""
    s = 2j * np.pi * np.asarray(frequency)
    gain = plateau * (s / (2 * np.pi * zero_hz)) / (1 + s / (2 * np.pi * zero_hz))
    for pole in poles_hz:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def exact_margin(plateau, zero_hz, poles_hz):
    """Unity-gain frequency and phase margin at the upper crossing, by bisection."""
    low, high = 10 * zero_hz, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(loop_gain(middle, plateau, zero_hz, poles_hz)) > 1:
            low = middle
        else:
            high = middle
    phase = np.degrees(np.angle(loop_gain(low, plateau, zero_hz, poles_hz)))
    return low, 180 + phase


def write_loop(path, frequency, gain):
    path.parent.mkdir(parents=True, exist_ok=True)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    np.savetxt(path, np.column_stack([frequency, magnitude, frequency, phase]), fmt="%.8e")


def write_raw(path, vectors, points):
    """An ascii raw file in ngspice's layout."""
    names = list(vectors)
    lines = ["Title: plots fixture", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for k in range(points):
        lines.append(f" {k}\t{vectors[names[0]][k]:.8e}")
        lines += [f"\t{vectors[name][k]:.8e}" for name in names[1:]]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(root: Path):
    shutil.rmtree(root, ignore_errors=True)
    spec = root / "colmox" / "spec"

    # count bench
    for corner, ones in (("tt", 192), ("ss_cold", 191), ("ff_hot", 193)):
        folder = spec / "count" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"ones = {ones}\nxp_move_mv = 6.7\n")

    # IDAC: sample 1 has the larger DNL, sample 2 the larger INL and the larger error of all
    code = np.arange(256)
    first = 100e-9 * code.astype(float)
    first[40] += 45e-9
    second = 100e-9 * (code + 0.6 * np.sin(np.pi * code / 255))
    for number, current in ((1, first), (2, second)):
        folder = spec / "idac" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        np.savetxt(folder / "idac.data", np.column_stack([code, -current]), fmt="%.10e")

    # integrator loop, 10 points a decade
    frequency = np.logspace(0, 8, 81)
    for corner, second_pole in (("tt", 1e6), ("ss_cold", 2e6), ("ff_hot", 0.5e6)):
        poles = (1e5, second_pole)
        write_loop(spec / "ota" / corner / "ota_loop.data", frequency,
                   loop_gain(frequency, 10.0, 100.0, poles))
        crossing, margin = exact_margin(10.0, 100.0, poles)
        print(f"ota {corner}: {margin:.3f} deg at {crossing:.6g} Hz")

    # VDAC buffer at tt, the least margin at 320 kOhm and code 14
    frequency = np.logspace(2, 8, 61)
    for resistance, poles in (("10000.0", {0: 3e6, 14: 2.5e6, 31: 2.8e6}),
                              ("320000.0", {0: 1.5e6, 14: 0.9e6, 31: 1.2e6})):
        for vcode, pole in poles.items():
            write_loop(spec / "vbuf" / f"tt_rbase_{resistance}" / f"vbuf_loop_code{vcode}.data",
                       frequency, loop_gain(frequency, 2000.0, 1e-3, (200.0, pole)))
            crossing, margin = exact_margin(2000.0, 1e-3, (200.0, pole))
            print(f"vbuf {resistance} code {vcode}: {margin:.3f} deg at {crossing:.6g} Hz")

    # noise: flat input-referred densities, an output gain of 5, two devices of equal size
    frequency = np.logspace(0, 6, 13)
    flat = np.ones_like(frequency)
    densities = {"m.xa.xm1.msky130_fd_pr__nfet_01v8": 4e-12, "m.xa.xm2.msky130_fd_pr__pfet_01v8": 3e-12,
                 "m.xb.x7.msky130_fd_pr__nfet_01v8": 2e-12, "m.xb.x8.msky130_fd_pr__nfet_01v8": 2e-12,
                 "m.xc.xm5.msky130_fd_pr__nfet_01v8": 1e-12, "rsensor": 0.8e-12,
                 "m.xd.xm9.msky130_fd_pr__pfet_01v8": 0.5e-12}
    total = np.sqrt(sum(value ** 2 for value in densities.values()))
    vectors = {"frequency": frequency, "inoise_spectrum": total * flat,
               "onoise_spectrum": 5 * total * flat}
    for device, value in densities.items():
        vectors[f"onoise.{device}" if device.startswith("m.") else f"onoise_{device}"] = 5 * value * flat
        if device.startswith("m."):
            vectors[f"onoise.{device}.id"] = 5 * value * flat
    write_raw(spec / "noise" / "tt" / "noise.raw", vectors, frequency.size)

    # model at tt alone
    params = json.loads((HERE / "model_ideal.json").read_text())
    params["corner"] = "tt"
    folder = spec / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    main(Path(sys.argv[1]))
