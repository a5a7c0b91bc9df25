"""Runs kept outside CI: the crossings of the specification's ranges and the mismatch record.

Each runs `signoff sim`, which simulates and judges, and writes its printed lines, with the commit
that made them, into a document under doc/.
"""

import argparse
import os
import statistics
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
CHANNEL_SAMPLES = 5
COUNT_RANGE = (190, 194)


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
    """A run's figures: those ngspice printed, then those its post printed (the count's ones), or
    those a command bench printed."""
    log = folder / "run.log"
    if not log.exists():
        log = folder / "command.log"
    if not log.exists():
        raise RecordError(f"{folder}: no run log")
    found = figures(log)
    post = folder / "post.log"
    if post.exists() and log.name == "run.log":
        found.update(figures(post))
    return found


def found_in(folder: Path) -> dict:
    """A run's figures, or none where the run left no log."""
    if not any((folder / name).exists() for name in ("run.log", "command.log")):
        return {}
    return sample_figures(folder)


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


def counted(value: float) -> str:
    low, high = COUNT_RANGE
    return f"{value:.0f}" + ("" if low <= value <= high else ", miss")


def shown(value: float, form) -> str:
    return form(value) if callable(form) else form.format(value)


def sample_table(build: Path, bench: str, columns: list, samples: int, spread: bool = False) -> list:
    """A row a sample, each column one figure of one point of the bench, or "no result" where its
    run gave none. With spread, rows of the least, the greatest and the standard deviation follow."""
    heading = ["sample", *(title for title, _, _, _ in columns)]
    rows = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    runs = {}
    values = [[] for _ in columns]
    for sample in range(1, samples + 1):
        cells = [str(sample)]
        for index, (_, point, name, show) in enumerate(columns):
            folder = build / bench / "spec" / bench / f"{point}_sample_{sample}"
            if folder not in runs:
                runs[folder] = found_in(folder)
            value = runs[folder].get(name)
            cells.append("no result" if value is None else shown(value, show))
            if value is not None:
                values[index].append(value)
        rows.append("| " + " | ".join(cells) + " |")

    if spread:
        for label, reduce in (("min", min), ("max", max), ("σ", statistics.stdev)):
            cells = [label] + [shown(reduce(found), show) if len(found) > 1 else "no result"
                               for (_, _, _, show), found in zip(columns, values)]
            rows.append("| " + " | ".join(cells) + " |")
    return rows


def misses(build: Path, bench: str, samples: int) -> str:
    """Which samples' counts fall outside the budget, and which gave none."""
    low, high = COUNT_RANGE
    outside, absent = [], []
    for sample in range(1, samples + 1):
        ones = found_in(build / bench / "spec" / bench / f"tt_sample_{sample}").get("ones")
        if ones is None:
            absent.append(str(sample))
        elif not low <= ones <= high:
            outside.append(str(sample))
    made = len(absent) < samples
    text = []
    if outside:
        text.append(f"Misses (counts outside {low} to {high}): samples {', '.join(outside)}.")
    elif made:
        text.append(f"No count lies outside {low} to {high}.")
    if absent:
        text.append(f"No count from samples {', '.join(absent)}." if made else "No count from any sample.")
    return " ".join(text)


def mismatch(jobs: int, build: Path, made_on: str) -> str:
    samples = ["--corner", "tt", "--samples", str(MISMATCH_SAMPLES)]
    said = {
        "calib": printed(["signoff/colmox.toml", "calib", *samples, "--at", "rbase=10e3,320e3"],
                         build / "calib", jobs),
        "count": printed(["signoff/colmox.toml", "count", *samples], build / "count", jobs),
        "fbdac": printed(["signoff/colmox.toml", "fbdac", *samples], build / "fbdac", jobs),
        "model_sample": printed(["benches/mismatch.toml", "model_sample", *samples],
                                build / "model_sample", jobs),
        # the channel's command keeps three cores busy for each sample
        "channel": printed(["benches/mismatch.toml", "channel", "--corner", "tt", "--samples",
                            str(CHANNEL_SAMPLES)], build / "channel", jobs and max(1, jobs // 3)),
    }

    calib = sample_table(build, "calib", [
        ("code, 10 kOhm", "tt_rbase_10000.0", "cal_code", "{:.0f}"),
        ("residual, 10 kOhm", "tt_rbase_10000.0", "residual_na", "{:.1f} nA"),
        ("code, 320 kOhm", "tt_rbase_320000.0", "cal_code", "{:.0f}"),
        ("residual, 320 kOhm", "tt_rbase_320000.0", "residual_na", "{:.1f} nA"),
    ], MISMATCH_SAMPLES)
    count = sample_table(build, "count", [("count", "tt", "ones", counted)], MISMATCH_SAMPLES)
    fbdac = sample_table(build, "fbdac", [("source (uA)", "tt", "source_ua", "{:.4f}"),
                                          ("sink (uA)", "tt", "sink_ua", "{:.4f}")],
                         MISMATCH_SAMPLES, spread=True)
    steps = [("code", "tt", "cal_code", "{:.0f}"), ("count1", "tt", "count1", "{:.0f}"),
             ("count2", "tt", "count2", "{:.0f}"), ("count error", "tt", "error_counts", "{:.3f}"),
             ("change read", "tt", "dr_pct", "{:.3f} %")]
    channel = sample_table(build, "channel", steps, CHANNEL_SAMPLES)
    model = sample_table(build, "model_sample", [
        ("source (uA)", "tt", "source_ua", "{:.4f}"), ("sink (uA)", "tt", "sink_ua", "{:.4f}"),
        ("count, 1.000 uA", "tt", "ones", counted), *steps], MISMATCH_SAMPLES)

    low, high = COUNT_RANGE
    made = (f"Made by `make mismatch` (`python3 -m colmox.records mismatch`) on commit {made_on}, "
            "as one `signoff sim` for each bench.")
    if not jobs:
        made += (" This page was then written again by `python3 -m colmox.records mismatch --collect` "
                 "from that run's folders and the lines it kept, simulating nothing.")
    view = "transistors, schematic with the IDAC array extracted"
    text = ["# Calibration, count, feedback DAC, channel and model over mismatch", "",
            f"The calib, count and fbdac benches ran over {MISMATCH_SAMPLES} fixed-seed mismatch "
            f"samples at tt, the channel bench over {CHANNEL_SAMPLES}, and the model over the same "
            f"{MISMATCH_SAMPLES} samples with each sample's block parameters. Every transistor bench "
            "runs on the schematics with the IDAC unit array extracted from its layout (capacitance "
            "only), as in CI, and the model's block simulations use that same view. These runs are "
            "outside CI, and no other corner was run.",
            "", "Sample N is seed N, and a deck hands out its draws to its devices in netlist order, "
            "so a sample is the same circuit only where the same deck runs. The model's feedback DAC "
            "levels therefore match the fbdac bench's sample by sample, because the model's block "
            "simulation of the feedback DAC is that deck. The calib, count and channel decks hold "
            "more devices and draw other values from the same seed, so their tables compare with "
            "the others as spreads.",
            "", "Under `--samples`, signoff sim also runs each transistor bench once without "
            "mismatch for its nominal rows. Those runs are in the printed lines but not in the "
            "tables. A run that gave no figure says \"no result\", and its cause is in the printed "
            "lines.", "", made, "",
            "## Calibration", "",
            f"The calib bench at 10 kOhm and 320 kOhm: the calibrated code and its residual ({view}).",
            "", *calib, "",
            "## Count", "",
            "The count bench: ones of the feedback actually applied in 256 cycles, from the bench's "
            f"post, with the IDAC off and 1.000 uA from a bench current source ({view}). The budget "
            f"is every count within {low} to {high}, and a count outside it is marked as a miss.",
            "", *count, "", misses(build, "count", MISMATCH_SAMPLES), "",
            "## Feedback DAC", "",
            "The fbdac bench: the source and sink currents into the virtual ground held at VREF "
            f"({view}). σ is the standard deviation over the samples that gave a result.",
            "", *fbdac, "",
            "## Channel", "",
            f"The channel bench over {CHANNEL_SAMPLES} samples, because each run simulates about "
            "750 clock cycles of the whole channel: the calibrated code at 10 kOhm, both 256-cycle counts around the -10 % gas step, "
            "the error of their difference against the ideal in counts, and the resistance change "
            f"read ({view}). The model beside the transistors in this bench is left out here.",
            "", *channel, "",
            "## Model", "",
            "The model bench (`python3 -m colmox.model_sample`) runs each sample's block "
            "simulations, the same that give the channel bench's model its parameters, and then the "
            "model without noise. It counts 1.000 uA from a bench current source with the IDAC off "
            "over 256 cycles, as the count bench does, then calibrates at 10 kOhm and converts "
            "before and after a -10 % step, as the channel bench does. The table gives the feedback "
            "DAC levels that it took, its count (a miss outside "
            f"{low} to {high}), and its code, counts, count error and change read (model, on block "
            "simulations of the schematic with the IDAC array extracted).",
            "", *model, "", misses(build, "model_sample", MISMATCH_SAMPLES), "",
            "## What signoff sim printed", ""]
    for lines in said.values():
        text += ["```", *lines, "```", ""]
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
