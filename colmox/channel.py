"""The channel bench: the transistors calibrate and convert twice, and the model does the same."""

import sys
from pathlib import Path

import numpy as np

from colmox import bitstream, blocks
from colmox.posts import PostError, check_fall_aligned, cycle_means, feedback_states, figures, need
from model import loop, readout
from model.loop import ModelError
from model.params import ParameterError, load

FULL_SCALE = 4e-6
IDAC_LSB = 100e-9
CYCLES = 256

# Two block simulations at a time beside the transistor run, so the bench holds three cores. They
# end long before the transistors do.
BLOCK_JOBS = 2


def channel_figures(run: Path, cycles: int = CYCLES) -> dict:
    """Count difference against the sensor's conductance step, the first conversion's IDAC
    wander and decision-following parts, and the run's cost."""
    found = figures(run / "run.log")
    count1, count2, vsensor, rbase, gas, cal, sim_cycles, cpu, start = need(
        found, "count1", "count2", "vsensor1", "rbase_ohm", "gas", "cal_code", "sim_cycles", "cpu_s",
        "fb_start1")
    int_values = need(found, "int_min1", "int_min2", "int_max1", "int_max2")
    if rbase <= 0 or sim_cycles <= 0:
        raise PostError("rbase_ohm and sim_cycles must be positive")

    # The user reads the change against the sensor voltage of the first conversion.
    ideal = cycles * vsensor * gas / rbase / FULL_SCALE
    current1 = cal * IDAC_LSB + FULL_SCALE * count1 / cycles - FULL_SCALE / 2
    current2 = cal * IDAC_LSB + FULL_SCALE * count2 / cycles - FULL_SCALE / 2
    if current2 <= 0:
        raise PostError("the second conversion reads no sensor current")
    result = {
        "ideal_counts": ideal,
        "error_counts": abs(count2 - count1 - ideal),
        "dr_pct": 100 * (current1 / current2 - 1),
        "int_min": min(int_values[:2]),
        "int_max": max(int_values[2:]),
        "cpu_s_per_cycle": cpu / sim_cycles,
    }
    result.update(feedback_pattern_figures(run / "channel.data", start, cycles))
    return result


def feedback_pattern_figures(path: Path, start: float, cycles: int) -> dict:
    """What the feedback pattern leaves on the IDAC current and SNS_TOP over one conversion.

    The wander is the largest distance of an IDAC cycle mean from the conversion's mean. A
    follow figure is the mean over the periods in which the feedback sinks less the mean over
    those in which it sources, so a positive one rises with a sinking decision.
    """
    time, columns = bitstream.read_wrdata(path, ["snk_out", "top", "idac"])
    check_fall_aligned(time, columns["snk_out"], "the sink's steering line")
    sinking = np.array([level == "1" for level in feedback_states(time, columns["snk_out"], start,
                                                                  cycles)])
    if sinking.all() or not sinking.any():
        raise PostError("the conversion never changed state, so the states can't be compared")
    idac = cycle_means(time, columns["idac"], start, cycles)
    top = cycle_means(time, columns["top"], start, cycles)
    return {
        "idac_wander_na": 1e9 * float(np.max(np.abs(idac - idac.mean()))),
        "idac_follow_na": 1e9 * float(idac[sinking].mean() - idac[~sinking].mean()),
        "top_follow_uv": 1e6 * float(top[sinking].mean() - top[~sinking].mean()),
    }


def count_difference(model: tuple, transistors: tuple) -> int:
    """The larger distance between the model's and the transistors' counts, conversion by conversion."""
    if len(model) != len(transistors) or not model:
        raise ValueError("the model and the transistors must give the same conversions")
    return max(abs(int(m) - int(t)) for m, t in zip(model, transistors))


def whole(found: dict, name: str, highest: int) -> int:
    (value,) = need(found, name)
    if value != round(value) or not 0 <= value <= highest:
        raise PostError(f"{name} = {value:g} is not a whole number from 0 to {highest}")
    return int(value)


def model_figures(params, found: dict, cycles: int = CYCLES) -> dict:
    """The model's own calibrated code, and its two counts at the transistors' code with the
    transistors' sensor and step, against the transistors' counts."""
    code = whole(found, "cal_code", loop.IDAC_CODES - 1)
    counts = (whole(found, "count1", cycles), whole(found, "count2", cycles))
    rbase, gas = need(found, "rbase_ohm", "gas")
    if rbase <= 0 or gas <= -1:
        raise PostError(f"rbase_ohm = {rbase:g} and gas = {gas:g} leave no sensor")

    # The deck raises the sensor's conductance by the share gas; the model steps its resistance.
    step = 1 / (1 + gas) - 1
    top = params.vdac_v[blocks.CHANNEL_VCODE]
    with np.errstate(over="raise", invalid="raise", divide="raise"):
        calibrated = int(loop.calibrate(params, rbase, top)[0])
        model = readout.agree(params, rbase, blocks.CHANNEL_VCODE, code, step, cycles)
    return {
        "model_cal_code": calibrated,
        "model_count1": model[0],
        "model_count2": model[1],
        "count_diff": count_difference(model, counts),
    }


def bench(folder: Path, header: Path, netlist: Path, corner: str) -> list:
    """Run the transistors and the block simulations side by side, then the model; returns the
    printed lines."""
    run = folder / "transistors"
    transistors = blocks.start(blocks.BENCHES / "channel.sp", run, header, netlist)
    try:
        values = blocks.parameters(folder, header, netlist, corner, BLOCK_JOBS)
    except BaseException:
        transistors.kill()
        transistors.wait()
        raise
    path = folder / "params.json"
    blocks.write_parameters(path, values)
    found = blocks.finish(transistors, run)
    post = channel_figures(run)
    model = model_figures(load(path), found)

    # the deck's own figures as it printed them, then the post's, the model's and the blocks'
    lines = [f"{name} = {value:.10g}" for name, value in found.items()]
    lines += [f"{name} = {value:.6g}" for name, value in post.items()]
    lines.append(f"# model, corner {corner}: {CYCLES}-cycle conversions at the transistors' "
                 f"calibrated code, no noise; its own calibration runs {loop.SEARCH_BITS} steps of "
                 f"{loop.SEARCH_CYCLES} cycles, {loop.FORCED_CYCLES} of them forced")
    lines += [f"{name} = {value}" for name, value in model.items()]
    lines.append("# block simulations at the corner, the model's parameters")
    lines += [f"block_{name} = {value:.6g}" for name, value in blocks.parameter_figures(values).items()]
    return lines


def main() -> int:
    return blocks.print_lines(lambda: bench(*blocks.environment()),
                              (blocks.BlockError, PostError, bitstream.BitstreamError, ParameterError,
                               ModelError, FloatingPointError, OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
