"""Cycle-by-cycle model of the channel: sensor, IDAC, integrator, comparator and feedback DAC."""

from dataclasses import dataclass

import numpy as np

BASELINE_LIMIT = 15e-6
IDAC_CODES = 256
SEARCH_BITS = 8
SEARCH_CYCLES = 40
FORCED_CYCLES = 1


class ModelError(RuntimeError):
    pass


def idac_current(params, code):
    """IDAC current of each code = 16 t + b, from the segments' own currents."""
    code = np.asarray(code)
    if np.any((code < 0) | (code >= IDAC_CODES)):
        raise ModelError(f"IDAC codes run from 0 to {IDAC_CODES - 1}")
    thermometer = np.concatenate(([0.0], np.cumsum(params.idac_thermometer_a)))
    current = thermometer[code >> 4]
    for bit, cell in zip((3, 2, 1, 0), params.idac_binary_a):
        current = current + cell * ((code >> bit) & 1)
    return current


def vdac_code(params, resistance):
    """Highest VDAC code whose baseline current is at most 15 uA."""
    resistance = np.atleast_1d(np.asarray(resistance, dtype=float))
    if np.any(~np.isfinite(resistance) | (resistance <= 0)):
        raise ModelError("a baseline resistance must be positive")
    current = (params.vdac_v[None, :] - params.vref_v) / resistance[:, None]
    allowed = current <= BASELINE_LIMIT
    if not allowed.any(axis=1).all():
        raise ModelError("every VDAC code draws more than 15 uA from a baseline")
    last = params.vdac_v.size - 1
    return last - np.argmax(allowed[:, ::-1], axis=1)


@dataclass
class Channel:
    """Operating points of many conversions, one entry each."""
    resistance: np.ndarray
    top: np.ndarray
    idac: np.ndarray
    idac_follow: np.ndarray


def channel(params, resistance, top, code) -> Channel:
    resistance, top, code = (np.atleast_1d(array).ravel() for array in np.broadcast_arrays(
        np.asarray(resistance, dtype=float), np.asarray(top, dtype=float), np.asarray(code)))
    if np.any(~np.isfinite(resistance) | (resistance <= 0)):
        raise ModelError("a sensor resistance must be positive")
    if np.any(~np.isfinite(top)):
        raise ModelError("SNS_TOP must be finite")
    code = code.astype(int)

    # An IDAC that is off has no part that follows the decision.
    follow = np.where(code > 0, params.idac_follow_a, 0.0)
    return Channel(resistance, top, idac_current(params, code), follow)


def integrator_current(params, point: Channel, level, feedback, noise=0.0):
    """Current I_c into C_int over one cycle.

    SNS_BOT sits at VREF - (INT - VREF) / A + I_c / gm, and the sensor takes the difference from
    SNS_TOP. The parts of SNS_TOP and of the IDAC current that follow the decision move with the
    integrator's current, which the decision sets: each is its dc value plus k I_c, with k its
    sink-less-source difference over the step of I_c between the two states, -(I_source +
    I_sink). They load the node like the sensor does, so they cancel over a conversion as far as
    the sum of I_c does.
    """
    vref = params.vref_v
    resistance = point.resistance
    step = -(params.source_a + params.sink_a)
    top_share = params.sns_top_follow_v / step
    idac_share = point.idac_follow / step
    sensor = (point.top - vref) / resistance + (level - vref) / (params.ota_gain * resistance)
    loading = 1 + 1 / (params.ota_gm_s * resistance) - top_share / resistance + idac_share
    return (sensor - point.idac + feedback - params.leakage_a + noise) / loading


class Integrator:
    """INT and SNS_BOT's move of many conversions, from the end of a reset."""

    def __init__(self, params, point: Channel):
        self.params = params
        self.point = point

        # The OTA carries the input through the reset switch, so SNS_BOT has moved already.
        self.level = np.full(point.resistance.size, params.vref_v)
        self.node = integrator_current(params, point, self.level, 0.0) / params.ota_gm_s

    def step(self, feedback, noise=0.0, share=1.0):
        """One cycle, or a share of one; returns the charge that the move of SNS_BOT put on the
        sensor's shunt."""
        params = self.params
        current = integrator_current(params, self.point, self.level, feedback, noise)
        node = current / params.ota_gm_s
        shunt = params.c_sensor_f * (node - self.node)
        self.node = node
        self.level = self.level - (current * params.period_s * share - shunt) / params.c_int_f
        return shunt

    def decision(self):
        return self.level < self.params.vref_v + self.params.comparator_offset_v


@dataclass
class Conversion:
    ones: np.ndarray
    level: np.ndarray | None = None
    shunt: np.ndarray | None = None


def convert(params, point: Channel, cycles: int, noise=None, trace=False) -> Conversion:
    """Ones count of N-cycle conversions, one a channel entry.

    The first cycle is a forced source, counted as a zero, and each later cycle follows the
    decision strobed at the end of the one before. noise holds each conversion's per-cycle
    input current noise, shaped (conversions, cycles). With trace, INT at every strobe and the
    shunt's charge of every cycle come back too, shaped (cycles, conversions).
    """
    size = point.resistance.size
    if cycles < 2:
        raise ModelError("a conversion needs at least 2 cycles")
    if noise is not None:
        noise = np.asarray(noise, dtype=float)
        if noise.shape != (size, cycles):
            raise ModelError(f"noise shaped {noise.shape}, {(size, cycles)} expected")
        # one row a cycle
        noise = np.ascontiguousarray(noise.T)

    integrator = Integrator(params, point)
    sinking = np.zeros(size)
    ones = np.zeros(size, dtype=int)
    levels, shunts = [], []
    for cycle in range(cycles):
        feedback = np.where(sinking > 0, -params.sink_a, params.source_a)
        shunt = integrator.step(feedback, 0.0 if noise is None else noise[cycle])
        if trace:
            levels.append(integrator.level)
            shunts.append(shunt)
        if cycle < cycles - 1:
            decision = integrator.decision()
            sinking = decision.astype(float)
            ones += decision

    if not np.all(np.isfinite(integrator.level)):
        raise ModelError("INT is not finite at the end of a conversion")
    if trace:
        return Conversion(ones, np.array(levels), np.array(shunts))
    return Conversion(ones)


def calibrate(params, resistance, top):
    """IDAC code from the binary search, MSB first, run without noise.

    Each step resets the integrator, forces the feedback to source for the first of its 40
    cycles and leaves it off after. The reset opens on a CLK fall, so the comparator strobes half
    a cycle into each cycle, and the step's last strobe comes after 39.5 cycles: a bit is kept
    while the input is above -2 uA / 39.5, about -50.6 nA. The trial bit is kept unless a strobe
    after the forced cycles sees INT at or above the comparator's threshold, where the sequencer
    ends the step.
    """
    resistance, top = (np.atleast_1d(array).ravel() for array in np.broadcast_arrays(
        np.asarray(resistance, dtype=float), np.asarray(top, dtype=float)))
    kept = np.zeros(resistance.size, dtype=int)
    for bit in reversed(range(SEARCH_BITS)):
        trial = kept | (1 << bit)
        integrator = Integrator(params, channel(params, resistance, top, trial))
        rejected = np.zeros(resistance.size, dtype=bool)

        # half cycles, with a strobe at the end of each even one
        for half in range(2 * SEARCH_CYCLES - 1):
            forced = half < 2 * FORCED_CYCLES
            integrator.step(params.source_a if forced else 0.0, share=0.5)
            if not forced and half % 2 == 0:
                rejected |= ~integrator.decision()
        kept = np.where(rejected, kept, trial)
    return kept
