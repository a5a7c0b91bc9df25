"""Runs kept outside CI: the crossings of the specification's ranges and the mismatch calibration.

Each runs `signoff sim`, which simulates and judges, and writes its printed lines, with the commit
that made them, into a document under doc/.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from colmox.posts import figures

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = ["x_ss_cold", "x_ff_hot_low", "x_ff_cold_high", "x_ss_low_rc", "x_ff_high_rc"]
BLOCK_BENCHES = {
    "idac": "IDAC array, steering cells and decoder",
    "ota": "integrator amplifier",
    "vbuf": "VDAC buffer and string",
    "pdown": "bias clamps in power-down",
    "wake": "bias start-up and the converting channel",
    "count": "feedback DAC, comparator, clocks and retiming",
}
MISMATCH_SAMPLES = 20


class RecordError(RuntimeError):
    pass


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def simulate(args, out: Path, jobs: int) -> list:
    """signoff sim's printed lines; its own failures are kept, never dropped."""
    command = ["signoff", "sim", *args, "--out", str(out), "-j", str(jobs)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    if run.returncode != 0:
        lines.append(f"signoff sim exited with {run.returncode}")
    return [" ".join(command[:-4])] + lines


def crossings(jobs: int, build: Path, made_on: str) -> str:
    text = ["# Crossings of the specification's ranges", "",
            "Each block's shortest bench, run once at the corners that cross the specification's "
            "ranges, on the schematics with the IDAC unit array extracted from its layout "
            "(capacitance only), as in CI. These runs are outside CI. The lines under each bench are "
            "what `signoff sim` printed for it, and the last section holds its verdict on every row "
            "that the benches feed, with signoff's own table of those rows.",
            "", f"Made by `make crossings` (`python3 -m colmox.records crossings`) on commit {made_on}, "
            "as one `signoff sim` of all six benches at the five crossings."
            + ("" if jobs else " This page was then written again by `python3 -m colmox.records "
               "crossings --collect` from that run's folder and the lines it kept, simulating nothing."),
            "", "| corner | process | supply | temperature | R and C |", "|---|---|---|---|---|",
            "| x_ss_cold | ss | 1.62 V | -40 C | typical |",
            "| x_ff_hot_low | ff | 1.62 V | 85 C | typical |",
            "| x_ff_cold_high | ff | 1.98 V | -40 C | typical |",
            "| x_ss_low_rc | ss | 1.62 V | -40 C | low |",
            "| x_ff_high_rc | ff | 1.98 V | 85 C | high |", ""]
    folder = build / "all"
    lines = printed(["benches/crossings.toml", *BLOCK_BENCHES, "--corner", ",".join(CROSSINGS)],
                    folder, jobs)
    command, said = lines[0], lines[1:]
    placed = set()
    for bench, block in BLOCK_BENCHES.items():
        own = [line for line in said if line.split(" ", 1)[0] == bench]
        placed.update(own)
        text += [f"## {bench}: {block}", "", "```", *(own or ["(nothing printed for this bench)"]),
                 "```", ""]
    rest = [line for line in said if line not in placed]
    text += ["## Rows", "", f"`{command}` printed, besides the lines above:", "", "```", *rest, "```",
             "", *collected(folder), ""]
    return "\n".join(text)


def collected(folder: Path) -> list:
    """signoff's table of rows from a record's run folder."""
    table = folder / "spec" / "table.md"
    if not table.exists():
        return ["No table of rows: the run did not finish."]
    return table.read_text().splitlines()


def sample_figures(folder: Path) -> dict:
    """A run's figures: those ngspice printed, then those its post printed (the count's ones)."""
    log = folder / "run.log"
    if not log.exists():
        raise RecordError(f"{folder}: no run log")
    found = figures(log)
    post = folder / "post.log"
    if post.exists():
        found.update(figures(post))
    return found


def printed(args, folder: Path, jobs: int) -> list:
    """signoff sim's lines, kept beside its runs so that a later --collect can quote them."""
    kept = folder.parent / f"{folder.name}.printed.txt"
    if jobs:
        lines = simulate(args, folder, jobs)
        kept.parent.mkdir(parents=True, exist_ok=True)
        kept.write_text("\n".join(lines) + "\n")
        return lines
    if not kept.exists():
        raise RecordError(f"{kept}: no lines kept from the record's run")
    return kept.read_text().splitlines()


def mismatch(jobs: int, build: Path, made_on: str) -> str:
    calib = printed(["signoff/colmox.toml", "calib", "--corner", "tt", "--samples", str(MISMATCH_SAMPLES),
                     "--at", "rbase=10e3,320e3"], build / "calib", jobs)
    count = printed(["signoff/colmox.toml", "count", "--corner", "tt", "--samples", str(MISMATCH_SAMPLES)],
                    build / "count", jobs)

    rows = ["| sample | code, 10 kOhm | residual, 10 kOhm | code, 320 kOhm | residual, 320 kOhm | count |",
            "|---|---|---|---|---|---|"]
    for sample in range(1, MISMATCH_SAMPLES + 1):
        cells = [str(sample)]
        for rbase in ("10000.0", "320000.0"):
            folder = build / "calib" / "spec" / "calib" / f"tt_rbase_{rbase}_sample_{sample}"
            found = sample_figures(folder) if (folder / "run.log").exists() else {}
            cells += [f"{found['cal_code']:.0f}" if "cal_code" in found else "no result",
                      f"{found['residual_na']:.1f} nA" if "residual_na" in found else "no result"]
        folder = build / "count" / "spec" / "count" / f"tt_sample_{sample}"
        found = sample_figures(folder) if (folder / "run.log").exists() else {}
        ones = found.get("ones")
        cells.append(f"{ones:.0f}" if ones is not None else "no result")
        rows.append("| " + " | ".join(cells) + " |")

    made = f"Made by `make mismatch` (`python3 -m colmox.records mismatch`) on commit {made_on}."
    if not jobs:
        made += (" This page was then written again by `python3 -m colmox.records mismatch --collect` "
                 "from that run's folders and the lines it kept, simulating nothing.")
    text = ["# Calibration and count over mismatch", "",
            f"The calib bench at 10 kOhm and 320 kOhm and the count bench, each over {MISMATCH_SAMPLES} "
            "fixed-seed mismatch samples at tt, on the schematics with the IDAC unit array extracted "
            "from its layout (capacitance only), as in CI. These runs are outside CI. A run that "
            "gave no figure says so in the table, and its cause is in the printed lines below it. "
            "The count is the ones of the feedback actually applied, from the count bench's post.",
            "", made, "", *rows, "", "## What signoff sim printed", "", "```", *calib, "```", "", "```",
            *count, "```", ""]
    return "\n".join(text)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m colmox.records")
    parser.add_argument("record", choices=["crossings", "mismatch"])
    parser.add_argument("-j", "--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--collect", metavar="COMMIT",
                        help="write the record from the run folders that an earlier record left, "
                             "made on COMMIT, and simulate nothing")
    args = parser.parse_args(argv)
    build = ROOT / "build" / args.record
    if args.collect:
        record = crossings if args.record == "crossings" else mismatch
        try:
            text = record(0, build, args.collect)
        except (RecordError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        (ROOT / "doc" / f"{args.record}.md").write_text(text)
        print(f"wrote doc/{args.record}.md")
        return 0
    try:
        made_on = commit()
        record = crossings if args.record == "crossings" else mismatch
        text = record(args.jobs, build, made_on)
    except (RecordError, OSError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (ROOT / "doc" / f"{args.record}.md").write_text(text)
    print(f"wrote doc/{args.record}.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
