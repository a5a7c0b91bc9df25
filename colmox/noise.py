"""Largest contributors to the input-referred noise of a .noise run, weighted like a conversion."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from colmox.posts import run_folder

CONVERSION_TIME = 4096e-6


class NoiseError(RuntimeError):
    pass


def read_ascii_raw(path):
    """Vector names and values of a real-valued ngspice raw file written with filetype=ascii."""
    lines = Path(path).read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("Flags", "") or index == len(lines):
        raise NoiseError(f"{path}: not a real-valued ascii raw file")

    names = []
    for line in lines[index + 1:index + 1 + variables]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit():
            raise NoiseError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    values_at = index + 1 + variables
    if values_at >= len(lines) or not lines[values_at].startswith("Values:"):
        raise NoiseError(f"{path}: no Values section")

    # Each point is its index followed by one value a variable.
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != (variables + 1) * points:
        raise NoiseError(f"{path}: {len(tokens)} fields, {(variables + 1) * points} expected")
    try:
        data = np.array(tokens, dtype=float).reshape(points, variables + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if np.any(data[:, 0] != np.arange(points)):
        raise NoiseError(f"{path}: the points are not numbered in order")
    data = data[:, 1:]
    return names, data.reshape(points, variables)


def device_totals(names):
    """Per-device total vectors, onoise.DEVICE (or onoise_DEVICE), without their parts."""
    devices = {name[len("onoise") + 1:]: name for name in names
               if name[:len("onoise") + 1] in ("onoise.", "onoise_") and name != "onoise_spectrum"}
    return sorted((device, name) for device, name in devices.items()
                  if not any(device.rsplit(separator, 1)[0] in devices
                             for separator in "._" if separator in device))


def contributors(path, conversion_time=CONVERSION_TIME):
    """Input-referred rms current of each device over one conversion, largest first, and the total."""
    names, data = read_ascii_raw(path)
    column = {name: data[:, i] for i, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in column:
            raise NoiseError(f"{path}: no {needed} vector")
    frequency = column["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: the frequencies do not rise")
    if np.any(column["inoise_spectrum"] <= 0):
        raise NoiseError(f"{path}: the input noise is not positive everywhere")

    # Each output density is referred to the input through the same gain as the total.
    gain = column["onoise_spectrum"] / column["inoise_spectrum"]
    x = np.pi * frequency * conversion_time
    weight = (np.sin(x) / x) ** 2

    def rms(output_density):
        return float(np.sqrt(np.trapezoid((output_density / gain) ** 2 * weight, frequency)))

    devices = device_totals(names)
    if not devices:
        raise NoiseError(f"{path}: no per-device noise vectors")
    ranked = sorted(((rms(column[name]), device) for device, name in devices), reverse=True)
    total = float(np.sqrt(np.trapezoid(column["inoise_spectrum"] ** 2 * weight, frequency)))
    return total, ranked


def figure_name(device: str) -> str:
    """A figure name from a device path: the instance path, without the model's name."""
    path = device.split(".")
    if len(path) > 1 and path[-1].startswith(("msky130", "rsky130", "csky130", "xsky130")):
        path = path[:-1]
    return "contrib_" + re.sub(r"[^A-Za-z0-9_]", "_", "_".join(path)) + "_na"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m colmox.noise")
    parser.add_argument("--run", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--top", type=int, default=6)
    args = parser.parse_args(argv)
    run = run_folder(args.run)
    if run is None:
        print("error: no run folder", file=sys.stderr)
        return 1
    try:
        total, ranked = contributors(run / "noise.raw")
    except (NoiseError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"noise_sum_na = {total * 1e9:.6g}")
    for value, device in ranked[:args.top]:
        print(f"{figure_name(device)} = {value * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
