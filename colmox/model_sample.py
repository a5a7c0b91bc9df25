"""The model on one mismatch sample's block parameters: the count bench's source and the channel's step."""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from colmox import blocks
from colmox.posts import PostError
from model import loop, readout
from model.loop import ModelError
from model.params import ParameterError, load

CYCLES = 256
SOURCE = 1.000e-6
STEP = -0.1

# The count bench's source: 100 GOhm to ground and 1 pF on SNS_BOT
SOURCE_RESISTANCE = 100e9
SOURCE_SHUNT = 1e-12

# One block simulation at a time, so that signoff's -j sets the cores the samples take
BLOCK_JOBS = 1


def source_count(params, current: float = SOURCE, cycles: int = CYCLES) -> int:
    """Ones count of a bench current source into SNS_BOT with the IDAC off."""
    # The source is the sensor's Norton form, so SNS_TOP sits at I R above ground.
    bench = dataclasses.replace(params, c_sensor_f=SOURCE_SHUNT)
    point = loop.channel(bench, SOURCE_RESISTANCE, current * SOURCE_RESISTANCE, 0)
    return int(loop.convert(bench, point, cycles).ones[0])


def step_figures(params, rbase: float = blocks.CHANNEL_RBASE, step: float = STEP,
                 cycles: int = CYCLES) -> dict:
    """The channel bench's sequence: calibrate at the baseline, then convert before and after the
    resistance step."""
    top = params.vdac_v[blocks.CHANNEL_VCODE]
    code = int(loop.calibrate(params, rbase, top)[0])
    count1, count2 = readout.agree(params, rbase, blocks.CHANNEL_VCODE, code, step, cycles)
    ideal = cycles * (top - params.vref_v) / rbase * (1 / (1 + step) - 1) / readout.SPAN
    ratio = readout.ratio_estimate(code, count1, count2, cycles)
    return {
        "cal_code": code,
        "count1": count1,
        "count2": count2,
        "ideal_counts": float(ideal),
        "error_counts": float(abs(count2 - count1 - ideal)),
        "dr_pct": float(100 * (ratio - 1)),
    }


def model_lines(params) -> list:
    with np.errstate(over="raise", invalid="raise", divide="raise"):
        ones = source_count(params)
        step = step_figures(params)
    if not all(np.isfinite(value) for value in step.values()):
        raise ModelError("the step gave a figure that is not finite")
    lines = [f"# model, corner {params.corner}: {CYCLES}-cycle conversions, no noise; "
             f"{SOURCE * 1e6:.3f} uA from a bench source with the IDAC off, then calibration and "
             f"a {100 * STEP:g} % step at {blocks.CHANNEL_RBASE / 1e3:g} kOhm",
             f"ones = {ones}"]
    lines += [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in step.items()]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m colmox.model_sample")
    parser.add_argument("--params", type=Path,
                        help="a parameter file to run the model on, in place of the block simulations")
    args = parser.parse_args(argv)

    def lines() -> list:
        if args.params:
            return model_lines(load(args.params))
        folder, header, netlist, corner = blocks.environment()
        values = blocks.parameters(folder, header, netlist, corner, BLOCK_JOBS)
        path = folder / "params.json"
        blocks.write_parameters(path, values)
        blocks.print_parameters(values)
        return model_lines(load(path))

    return blocks.print_lines(lines, (blocks.BlockError, PostError, ParameterError, ModelError,
                                      FloatingPointError, OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
