"""Comparator bitstreams: sampling a bench waveform, the file format, and the ones count."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MAGIC = "colmox bitstream"
POLARITIES = ("high", "low")


class BitstreamError(ValueError):
    pass


@dataclass
class Bitstream:
    cycles: int
    one: str
    levels: str

    def ones(self) -> int:
        wanted = "1" if self.one == "high" else "0"
        return self.levels.count(wanted)


def write(path, levels: str, one: str = "high") -> None:
    if one not in POLARITIES:
        raise BitstreamError(f"polarity must be one of {POLARITIES}, not {one!r}")
    if set(levels) - {"0", "1"}:
        raise BitstreamError("levels must be 0 and 1 only")
    rows = [levels[i:i + 64] for i in range(0, len(levels), 64)]
    text = [MAGIC, f"cycles {len(levels)}", f"one {one}", "levels", *rows]
    Path(path).write_text("\n".join(text) + "\n")


def read(path) -> Bitstream:
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if len(lines) < 4 or lines[0] != MAGIC:
        raise BitstreamError(f"{path}: not a bitstream file")

    cycles_field = lines[1].split()
    if len(cycles_field) != 2 or cycles_field[0] != "cycles" or not cycles_field[1].isdigit():
        raise BitstreamError(f"{path}: bad cycles line {lines[1]!r}")
    one_field = lines[2].split()
    if len(one_field) != 2 or one_field[0] != "one" or one_field[1] not in POLARITIES:
        raise BitstreamError(f"{path}: bad polarity line {lines[2]!r}")
    if lines[3] != "levels":
        raise BitstreamError(f"{path}: missing levels section")

    levels = "".join(lines[4:])
    if set(levels) - {"0", "1"}:
        raise BitstreamError(f"{path}: levels hold characters other than 0 and 1")
    return Bitstream(int(cycles_field[1]), one_field[1], levels)


def count_ones(path, cycles: int, one: str = "high") -> int:
    """Ones in a bitstream file, which must be exactly what was asked for."""
    stream = read(path)
    if stream.cycles != cycles:
        raise BitstreamError(f"{path}: {stream.cycles} cycles, {cycles} asked for")
    if stream.one != one:
        raise BitstreamError(f"{path}: a one is {stream.one}, {one} asked for")
    if len(stream.levels) != stream.cycles:
        raise BitstreamError(f"{path}: {len(stream.levels)} levels for {stream.cycles} cycles")
    return stream.ones()


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, which holds a time and a value for each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BitstreamError(f"{path}: unreadable wrdata file ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise BitstreamError(f"{path}: {data.shape[1]} columns, {2 * len(names)} expected")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise BitstreamError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def sample(time, values, start: float, period: float, cycles: int, threshold: float) -> str:
    """Line levels at start + k * period, k = 0 .. cycles - 1, as a string of 0 and 1."""
    instants = start + period * np.arange(cycles)
    if cycles < 1 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise BitstreamError("sampling instants fall outside the waveform")
    levels = np.interp(instants, time, values) > threshold
    return "".join("1" if level else "0" for level in levels)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m colmox.bitstream")
    parser.add_argument("file")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--one", choices=POLARITIES, default="high")
    args = parser.parse_args(argv)
    try:
        ones = count_ones(args.file, args.cycles, args.one)
    except (BitstreamError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ones = {ones}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
