"""Command line of the model: agree and sweep."""

import argparse
import sys

import numpy as np

from model import loop, readout
from model.params import ParameterError, load


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)

    agree = commands.add_parser("agree", help="counts before and after a gas step, no noise")
    agree.add_argument("params")
    agree.add_argument("--rbase", type=float, required=True, help="baseline resistance, Ohm")
    agree.add_argument("--vcode", type=int, required=True)
    agree.add_argument("--icode", type=int, required=True)
    agree.add_argument("--gas", type=float, required=True,
                       help="resistance change as a share, -0.1 for a 10 %% fall")
    agree.add_argument("--cycles", type=int, choices=(256, 4096), default=256)

    sweep = commands.add_parser("sweep", help="resistance error and noise over baselines and changes")
    sweep.add_argument("params")
    args = parser.parse_args(argv)

    try:
        params = load(args.params)
        # Any overflow or invalid value voids the run rather than printing a figure.
        with np.errstate(over="raise", invalid="raise", divide="raise"):
            if args.command == "agree":
                before, after = readout.agree(params, args.rbase, args.vcode, args.icode, args.gas,
                                              args.cycles)
                print(f"# model, corner {params.corner}, {args.cycles} cycles, no noise")
                print(f"model_count_before = {before}")
                print(f"model_count_after = {after}")
            else:
                report(params, readout.sweep(params))
    except (ParameterError, loop.ModelError, FloatingPointError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def report(params, result) -> None:
    print(f"# model, corner {params.corner}: {readout.SWEEP_CYCLES}-cycle conversions, "
          f"{len(readout.BASELINES)} baselines, {len(readout.CHANGES_PCT)} changes, "
          f"{readout.SWEEP_PAIRS} pairs each, noise drawn with seed {readout.SEED}")
    print(f"rerr_pct = {result.rerr_pct:.6g}")
    print(f"rerr_worst_rbase_ohm = {result.rerr_worst_rbase_ohm:.6g}")
    print(f"rerr_worst_change_pct = {result.rerr_worst_change_pct:.6g}")
    print(f"resolution_na = {result.resolution_na:.6g}")
    print(f"# noise_na (the noise's mean over a conversion), count_noise_na (the counts' error "
          f"with noise drawn, quantisation dither included) and dr_db are estimates from .noise (the file's input-referred density), "
          f"over {readout.NOISE_REPEATS} conversions at {readout.NOISE_BASELINE / 1e3:.0f} kOhm")
    print(f"noise_na = {result.noise_na:.6g}")
    print(f"count_noise_na = {result.count_noise_na:.6g}")
    print(f"dr_db = {result.dr_db:.6g}")
