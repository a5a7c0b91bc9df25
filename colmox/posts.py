"""Figures that the benches' post scripts compute from what a deck wrote in its run folder."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from colmox import bitstream

CLOCK_PERIOD = 1e-6

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")


class PostError(RuntimeError):
    pass


def figures(log: Path) -> dict:
    """Every 'name = number' line of an ngspice log; a later line wins."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found: dict, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise PostError(f"the log has no {', '.join(missing)}")
    return [found[name] for name in names]


def count_figures(run: Path, cycles: int = 256) -> dict:
    """Ones count of the feedback actually applied, the feedback currents, and how far each
    steering node moves."""
    (start,) = need(figures(run / "run.log"), "fb_start")
    time, columns = bitstream.read_wrdata(run / "count.data", ["snk_out", "xp", "xn", "source", "sink"])
    check_fall_aligned(time, columns["snk_out"], "the sink's steering line")
    levels = feedback_states(time, columns["snk_out"], start, cycles)
    bitstream.write(run / "bits.txt", levels, one="high")
    ones = bitstream.count_ones(run / "bits.txt", cycles, one="high")

    # Steering nodes late in each period, split by where the current went
    instants = start + 0.9 * CLOCK_PERIOD + CLOCK_PERIOD * np.arange(cycles)
    sinking = np.array([level == "1" for level in levels])
    if sinking.all() or not sinking.any():
        raise PostError("the conversion never changed state, so the steering nodes can't be compared")
    result = {"ones": ones}
    for node, on_state in (("xp", ~sinking), ("xn", sinking)):
        values = np.interp(instants, time, columns[node])
        result[f"{node}_move_mv"] = 1e3 * abs(values[on_state].mean() - values[~on_state].mean())

    # Each device's total drain current over the conversion, whichever way it is steered
    for name in ("source", "sink"):
        means = cycle_means(time, columns[name], start, cycles)
        result[f"{name}_ua"] = 1e6 * float(means.mean())
    return result


def check_fall_aligned(time, values, name: str, window=0.05) -> None:
    """Fail where a line that the CLK fall retimes changes anywhere but near a CLK fall.

    CLK rises at whole periods. The solver can carry a latch into its other state across a long
    step at a rising edge, and such a change must void the run rather than pass as a decision.
    """
    high = values > 0.5 * (values.max() + values.min())
    changes = time[1:][high[1:] != high[:-1]]
    phase = np.mod(changes / CLOCK_PERIOD, 1.0)
    stray = changes[np.abs(phase - 0.5) > window]
    if stray.size:
        raise PostError(f"{name} changed {stray.size} times away from a CLK fall, first at "
                        f"{stray[0] * 1e6:.3f} us")


def feedback_states(time, snk_out, start: float, cycles: int) -> str:
    """Feedback state of each period from start, 1 where the DAC sinks.

    Each decision steers from a CLK fall for one period; read it a quarter period in.
    """
    if start < time[0] or start + cycles * CLOCK_PERIOD > time[-1]:
        raise PostError("the waveforms do not cover every period of the conversion")
    return bitstream.sample(time, snk_out, start + CLOCK_PERIOD / 4, CLOCK_PERIOD, cycles,
                            threshold=0.5)


def idac_sweep(run: Path, codes: int = 256):
    """Current that the IDAC sinks at each code of its sweep."""
    code, columns = bitstream.read_wrdata(run / "idac.data", ["i_out"])
    if len(code) != codes or np.any(np.round(code) != np.arange(codes)):
        raise PostError(f"the sweep does not hold codes 0 to {codes - 1} once each")

    # The source holding the virtual ground delivers what the IDAC sinks.
    return -columns["i_out"]


def nonlinearity(current):
    """DNL of every step and INL of every code in LSB, against the line through the endpoints,
    and that line's LSB. dnl[k - 1] belongs to the step from code k - 1 to code k."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size < 2:
        raise PostError("a sweep needs at least 2 codes")
    if not np.all(np.isfinite(current)):
        raise PostError("the sweep holds a current that is not a number")
    lsb = (current[-1] - current[0]) / (current.size - 1)
    if lsb <= 0:
        raise PostError("the IDAC current does not rise from code 0 to the full code")
    dnl = np.diff(current) / lsb - 1
    inl = (current - current[0]) / lsb - np.arange(current.size)
    return dnl, inl, lsb


def idac_figures(run: Path, codes: int = 256) -> dict:
    """Largest |DNL| and |INL| of the IDAC's sweep, against the line through its endpoints."""
    current = idac_sweep(run, codes)
    dnl, inl, lsb = nonlinearity(current)
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "lsb_na": 1e9 * lsb,
        "zero_na": 1e9 * current[0],
    }


def cycle_means(time, values, start: float, cycles: int):
    """Mean of a waveform over each clock cycle from start, by the trapezoid rule."""
    means = []
    for k in range(cycles):
        low, high = start + k * CLOCK_PERIOD, start + (k + 1) * CLOCK_PERIOD
        inside = (time > low) & (time < high)
        grid = np.concatenate([[low], time[inside], [high]])
        level = np.interp(grid, time, values)
        means.append(np.trapezoid(level, grid) / CLOCK_PERIOD)
    return np.array(means)


# columns of the wake deck's wrdata line
WAKE_COLUMNS = ["idac", "source", "sink", "top", "reset", "pd", "fb_en", "fb_src", "bit"]

# decisions that a cycle's settled value is fitted on
FOLLOWED_DECISIONS = 4

# least variation of each decision apart from the others over the tail, in cycles
LEAST_VARIATION = 2.0


def wake_figures(run: Path, current_tolerance=10e-9, voltage_tolerance=0.1e-3, tail_cycles=60,
                 converting_cycles=80) -> dict:
    """Time from PD falling to the first strobe that sees settled currents and an open reset.

    A decision is valid once every current into SNS_BOT is within 10 nA of its settled value and
    SNS_TOP within 0.1 mV, and once the integrator's reset has opened. Each is taken as a mean over
    every clock cycle. The converting channel moves these means with its own feedback pattern, so
    the settled value is fitted over the tail cycles by least squares: an intercept plus one
    coefficient for each of the last four decisions, sinking against sourcing. Every cycle is then
    compared with the fit at its own four decisions (the one taken at its CLK fall and the three
    before). The forced source cycle counts as a source. A dumped decision in the reset never
    occurs in the tail. It steers nothing into SNS_BOT and leaves each device's current as one of
    the two states does, so a cycle that holds dumped decisions is compared with the range of the
    fit over both values of each. Strobes fall on whole clock periods.

    top_below_mv is how far SNS_TOP goes below its settled level (the tail's mean) at any point
    after PD falls, ripple included.

    The run fails when the fit's residuals differ by more than the tolerance between the tail's
    two halves, or when the tail does not determine every coefficient (see check_fit_determined).
    """
    time, columns = read_wake(run)
    pd_fall = crossing(time, columns["pd"], 0.5 * columns["pd"].max(), rising=False)
    release = crossing(time, columns["reset"], 0.5 * columns["reset"].max(), rising=False,
                       after=pd_fall)
    check_fall_aligned(time, columns["bit"], "BIT")
    if (time[-1] - release) / CLOCK_PERIOD < converting_cycles:
        raise PostError(f"the run converts for fewer than {converting_cycles} cycles after the reset opens")
    if tail_cycles < 2 * (FOLLOWED_DECISIONS + 1):
        raise PostError(f"a tail of {tail_cycles} cycles is too short for the fit")

    first = np.ceil(pd_fall / CLOCK_PERIOD) * CLOCK_PERIOD
    cycles = int(np.floor((time[-1] - first) / CLOCK_PERIOD))
    windows = decision_windows(time, columns, first, cycles)
    tail_windows = windows[-tail_cycles:]
    if np.any(tail_windows == 0):
        raise PostError("the feedback is dumped within the tail")
    sinking = (tail_windows == 2).astype(float)
    check_fit_determined(sinking)
    dumped = windows == 0

    settled_from = first
    below = 0.0
    half = tail_cycles // 2
    for name, tolerance in (("idac", current_tolerance), ("source", current_tolerance),
                            ("sink", current_tolerance), ("top", voltage_tolerance)):
        means = cycle_means(time, columns[name], first, cycles)
        tail = means[-tail_cycles:]
        coefficients = decision_fit(sinking, tail)
        intercept, weights = coefficients[0], coefficients[1:]
        residual = tail - intercept - sinking @ weights
        if abs(residual[:half].mean() - residual[half:].mean()) > tolerance:
            raise PostError(f"{name} has not settled by the end of the run")
        if name == "top":
            below = max(0.0, tail.mean() - columns["top"][time >= pd_fall].min())

        # range of the fit over both values of every dumped decision
        known = np.where(dumped, 0.0, windows == 2) @ weights + intercept
        low = known + np.where(dumped, np.minimum(weights, 0.0), 0.0).sum(axis=1)
        high = known + np.where(dumped, np.maximum(weights, 0.0), 0.0).sum(axis=1)
        off = (means < low - tolerance) | (means > high + tolerance)
        if off.any():
            last = np.nonzero(off)[0][-1]
            settled_from = max(settled_from, first + (last + 1) * CLOCK_PERIOD)

    # The strobe at t decides on the cycle before it, which must be settled and out of reset.
    strobe = max(settled_from + CLOCK_PERIOD, np.floor(release / CLOCK_PERIOD + 1e-9) * CLOCK_PERIOD
                 + CLOCK_PERIOD)
    return {
        "wakeup_us": (strobe - pd_fall) / 1e-6,
        "settled_us": (settled_from - pd_fall) / 1e-6,
        "release_us": (release - pd_fall) / 1e-6,
        "top_below_mv": below / 1e-3,
    }


def read_wake(run: Path):
    """Time and columns of the wake deck's wake.data."""
    try:
        time, columns = bitstream.read_wrdata(run / "wake.data", WAKE_COLUMNS)
    except bitstream.BitstreamError as error:
        raise PostError(str(error)) from None
    if not all(np.all(np.isfinite(values)) for values in [time, *columns.values()]):
        raise PostError("wake.data holds a value that is not a number")
    return time, columns


def decision_windows(time, columns, first: float, cycles: int):
    """Feedback states of the last four decisions at each cycle from first, its own decision first.

    A cycle runs from one CLK rise to the next. Its first half holds the decision taken at the
    previous cycle's CLK fall and its second half the one taken at its own, so each decision is
    read three quarters into the cycle that takes it.
    """
    # before the run starts np.interp holds the first sample, which is in power-down
    back = FOLLOWED_DECISIONS - 1
    states = feedback_state_codes(time, columns, first - (back - 0.75) * CLOCK_PERIOD, cycles + back)
    return np.lib.stride_tricks.sliding_window_view(states, FOLLOWED_DECISIONS)[:, ::-1]


def check_fit_determined(sinking) -> None:
    """Fail unless the tail determines every weight of the fit.

    A decision's variation apart from the others is what is left of its 0/1 sequence over the
    tail once it is fitted on the other decisions and a constant, as a sum of squares in cycles.
    It must be at least 2. A decision that never varies, or a pattern of period 3 that makes the
    lagged decisions collinear, leaves 0.
    """
    design = np.column_stack([np.ones(len(sinking)), sinking])
    for lag in range(sinking.shape[1]):
        others = np.delete(design, lag + 1, axis=1)
        column = design[:, lag + 1]
        apart = column - others @ np.linalg.lstsq(others, column, rcond=None)[0]
        if apart @ apart < LEAST_VARIATION:
            decision = "the cycle's own decision" if lag == 0 else f"the decision {lag} back"
            raise PostError(f"the tail does not determine the fit: {decision} varies apart from "
                            f"the others over only {apart @ apart:.2g} cycles")


def decision_fit(sinking, values):
    """Least-squares intercept and one weight for each decision that sinks."""
    design = np.column_stack([np.ones(len(sinking)), sinking])
    return np.linalg.lstsq(design, values, rcond=None)[0]


def feedback_state_codes(time, columns, start: float, cycles: int):
    """Feedback DAC state once a period from start: 2 sinks, 1 sources, 0 dumped."""
    instants = start + CLOCK_PERIOD * np.arange(cycles)
    high = {name: np.interp(instants, time, columns[name]) > 0.5 * columns[name].max()
            for name in ("fb_en", "fb_src", "bit")}
    sinking = high["fb_en"] & ~high["fb_src"] & high["bit"]
    sourcing = high["fb_src"] | (high["fb_en"] & ~high["bit"])
    return np.where(sinking, 2, np.where(sourcing, 1, 0))


def crossing(time, values, level, rising: bool, after: float = -np.inf) -> float:
    """First time after `after` that a waveform crosses level in the given direction."""
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for index in edges:
        if above[index + 1] == rising and time[index + 1] > after:
            t0, t1 = time[index], time[index + 1]
            v0, v1 = values[index], values[index + 1]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise PostError("a waveform never makes the crossing that was looked for")


POSTS = {"count": count_figures, "idac": idac_figures, "wake": wake_figures}


def run_folder(given) -> Path:
    """The run folder named on the command line, else $SIGNOFF_DIR; None when there is none."""
    run = Path(given or os.environ.get("SIGNOFF_DIR", ""))
    return run if run.is_dir() else None


def post_main(prog: str, table: dict, errors: tuple, argv=None) -> int:
    """Command line of a post: compute one bench's figures and print them as name = value."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("bench", choices=sorted(table))
    parser.add_argument("--run", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    run = run_folder(args.run)
    if run is None:
        print("error: no run folder", file=sys.stderr)
        return 1
    try:
        result = table[args.bench](run)
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None) -> int:
    return post_main("python3 -m colmox.posts", POSTS, (PostError, bitstream.BitstreamError, OSError), argv)


if __name__ == "__main__":
    sys.exit(main())
