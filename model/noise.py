"""Input-referred current noise of the channel, drawn from the density that .noise gives.

Every figure drawn from it is an estimate from .noise.
"""

import numpy as np

POINTS_PER_DECADE = 200


def density(params, frequency):
    """Density in A/sqrt(Hz), interpolated in log-log and held at the spectrum's end values."""
    known = params.noise_frequency_hz
    where = np.clip(np.asarray(frequency, dtype=float), known[0], known[-1])
    return np.exp(np.interp(np.log(where), np.log(known), np.log(params.noise_density_a)))


def cumulative_power(params, frequency):
    """Integral of the squared density from 0 to each frequency, in A^2.

    The density is zero below the spectrum's first frequency, where the .noise run starts, and
    held at its last value above its last frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    first, last = params.noise_frequency_hz[0], params.noise_frequency_hz[-1]
    top = max(last, float(frequency.max()))
    points = int(POINTS_PER_DECADE * np.log10(top / first)) + 2
    grid = np.unique(np.concatenate((params.noise_frequency_hz, np.geomspace(first, top, points))))
    squared = density(params, grid) ** 2
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (squared[1:] + squared[:-1]) / 2)))
    return np.interp(frequency, grid, cumulative, left=0.0)


def draw(params, conversions: int, cycles: int, seed: int):
    """Per-cycle mean noise current of each conversion, shaped (conversions, cycles), in A.

    Unit white Gaussian noise is shaped in the frequency domain up to half the clock rate. Each
    bin of the transform carries the noise power of its own band, so a flat density S gives a
    per-cycle variance of S^2 x f_s / 2, and a conversion's mean carries the power below
    1 / (2 N T). Each conversion is drawn on its own.
    """
    rate = 1 / params.period_s
    step = rate / cycles
    frequency = np.fft.rfftfreq(cycles, d=params.period_s)
    low = np.clip(frequency - step / 2, 0, rate / 2)
    high = np.clip(frequency + step / 2, 0, rate / 2)
    power = cumulative_power(params, high) - cumulative_power(params, low)

    # DC, and the bin at half the clock rate when N is even, have no mirror image.
    share = np.full(frequency.size, 2.0)
    share[0] = 1.0
    if cycles % 2 == 0:
        share[-1] = 1.0
    gain = np.sqrt(cycles * power / share)

    white = np.random.default_rng(seed).standard_normal((conversions, cycles))
    return np.fft.irfft(np.fft.rfft(white, axis=1) * gain, n=cycles, axis=1)
