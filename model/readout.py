"""What a readout makes of the counts, and the model's two runs: agreement and the sweep."""

from dataclasses import dataclass

import numpy as np

from model import loop, noise

# The readout works in nominal units, because the IDAC and the feedback DAC copy the same bias.
IDAC_LSB = 100e-9
SPAN = 4e-6
FULL_SCALE = SPAN / 2

BASELINES = (10e3, 20e3, 40e3, 80e3, 160e3, 320e3)
CHANGES_PCT = (-10.0, -3.0, -1.0, -0.3, -0.1, 0.1, 0.3, 1.0, 3.0, 10.0)
SWEEP_CYCLES = 4096
SWEEP_PAIRS = 10
NOISE_BASELINE = 100e3
NOISE_REPEATS = 1000
SEED = 1


def current_estimate(code, ones, cycles):
    return code * IDAC_LSB + SPAN * np.asarray(ones) / cycles - FULL_SCALE


def ratio_estimate(code, before, after, cycles):
    """R_after / R_base from the calibrated code and both counts."""
    base = current_estimate(code, before, cycles)
    delta = SPAN * (np.asarray(after) - np.asarray(before)) / cycles
    if np.any(base + delta <= 0):
        raise loop.ModelError("a conversion after the change reads no sensor current")
    return base / (base + delta)


def agree(params, rbase, vcode, icode, gas, cycles):
    """Counts at the baseline and after the gas step (R x (1 + gas)), both at code icode."""
    if not 0 <= vcode < params.vdac_v.size:
        raise loop.ModelError(f"VDAC codes run from 0 to {params.vdac_v.size - 1}")
    if gas <= -1:
        raise loop.ModelError("gas must be above -1, where the resistance would vanish")
    point = loop.channel(params, [rbase, rbase * (1 + gas)], params.vdac_v[vcode], icode)
    ones = loop.convert(params, point, cycles).ones
    return int(ones[0]), int(ones[1])


@dataclass
class Sweep:
    """Figures of the sweep. noise_na and dr_db are estimates from .noise."""

    rerr_pct: float
    rerr_worst_rbase_ohm: float
    rerr_worst_change_pct: float
    resolution_na: float
    noise_na: float
    count_noise_na: float
    dr_db: float


def resistance_errors(params, baselines=BASELINES, changes_pct=CHANGES_PCT, pairs=SWEEP_PAIRS,
                      cycles=SWEEP_CYCLES, seed=SEED):
    """Error of the estimated R_after / R_base, in % of the baseline, at every point and pair.

    Each baseline takes its VDAC code and its calibrated IDAC code. Returns the errors with the
    baseline and change of each, all flat arrays.
    """
    baselines = np.asarray(baselines, dtype=float)
    changes = np.asarray(changes_pct, dtype=float)
    top = params.vdac_v[loop.vdac_code(params, baselines)]
    codes = loop.calibrate(params, baselines, top)

    # one entry a baseline, change and pair
    which, change, _ = (index.ravel() for index in np.meshgrid(
        np.arange(baselines.size), np.arange(changes.size), np.arange(pairs), indexing="ij"))
    before = baselines[which]
    after = before * (1 + changes[change] / 100)
    point = loop.channel(params, np.concatenate((before, after)), np.tile(top[which], 2),
                         np.tile(codes[which], 2))
    drawn = noise.draw(params, 2 * which.size, cycles, seed)
    ones = loop.convert(params, point, cycles, drawn).ones

    estimate = ratio_estimate(codes[which], ones[:which.size], ones[which.size:], cycles)
    error = 100 * np.abs(estimate - after / before)
    return error, before, changes[change]


def noise_error(params, cycles=SWEEP_CYCLES, repeats=NOISE_REPEATS, seed=SEED + 1):
    """RMS of the drawn noise's mean over a conversion, and the RMS error of the estimated current
    at 100 kOhm with noise drawn against none (that noise and the quantisation it dithers), in A.

    Both are estimates from .noise.
    """
    top = params.vdac_v[loop.vdac_code(params, NOISE_BASELINE)]
    code = loop.calibrate(params, NOISE_BASELINE, top)
    clean = loop.convert(params, loop.channel(params, NOISE_BASELINE, top, code), cycles).ones
    point = loop.channel(params, np.full(repeats, NOISE_BASELINE), top, code)
    drawn = noise.draw(params, repeats, cycles, seed)
    noisy = loop.convert(params, point, cycles, drawn).ones
    error = current_estimate(code, noisy, cycles) - current_estimate(code, clean, cycles)
    mean = drawn.mean(axis=1)
    return float(np.sqrt(np.mean(mean ** 2))), float(np.sqrt(np.mean(error ** 2)))


def sweep(params, baselines=BASELINES, changes_pct=CHANGES_PCT, pairs=SWEEP_PAIRS,
          repeats=NOISE_REPEATS) -> Sweep:
    """Largest resistance error over the sweep, and the noise estimated from .noise at 100 kOhm."""
    error, baseline, change = resistance_errors(params, baselines, changes_pct, pairs)
    worst = int(np.argmax(error))
    resolution = (params.source_a + params.sink_a) / SWEEP_CYCLES
    noise_rms, count_noise = noise_error(params, repeats=repeats)
    floor = np.sqrt(noise_rms ** 2 + resolution ** 2 / 12)
    result = Sweep(
        rerr_pct=float(error[worst]),
        rerr_worst_rbase_ohm=float(baseline[worst]),
        rerr_worst_change_pct=float(change[worst]),
        resolution_na=1e9 * resolution,
        noise_na=1e9 * noise_rms,
        count_noise_na=1e9 * count_noise,
        dr_db=float(20 * np.log10(FULL_SCALE / floor)),
    )
    if not all(np.isfinite(value) for value in vars(result).values()):
        raise loop.ModelError("the sweep gave a figure that is not finite")
    return result
