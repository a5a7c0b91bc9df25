#!/usr/bin/env python3
"""Datasheet curves, drawn from the run folders of a sign-off run."""

import argparse
import io
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The script runs from any folder and takes the project's packages from its own repository.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from colmox import noise, posts
from colmox.bitstream import BitstreamError, read_wrdata
from model import loop, readout
from model.params import ParameterError, load

CORNERS = ("tt", "ss_cold", "ff_hot")
CYCLES = 256
SPAN = 4e-6
COUNT_INPUT = 1e-6
VBUF_CODES = (0, 14, 31)
WAKE_LIMIT = 20e-6
CONTRIBUTORS = 6

# The model takes a pure input current from a sensor this large, with SNS_TOP at VREF + I R.
PURE_RESISTANCE = 1e12


class PlotError(RuntimeError):
    pass


def existing(path: Path) -> Path:
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def figure(log: Path, name: str) -> float:
    found = posts.figures(existing(log))
    if name not in found:
        raise PlotError(f"{log}: no '{name} =' line")
    return found[name]


# Transfer

def count_points(spec: Path) -> dict:
    """Ones count of the count bench at each corner, for 1.000 uA."""
    return {corner: figure(spec / "count" / corner / "post.log", "ones") for corner in CORNERS}


def model_parameters(spec: Path) -> dict:
    """The model's parameters at each corner whose model bench left them."""
    found = {}
    for corner in CORNERS:
        path = spec / "model" / corner / "params.json"
        if path.is_file():
            params = load(path)
            if params.corner != corner:
                raise PlotError(f"{path}: parameters of corner {params.corner}")
            found[corner] = params
    if not found:
        raise PlotError(f"{spec / 'model'}: no corner has a params.json")
    return found


def model_transfer(params, current, cycles=CYCLES):
    """Ones count of the model for each pure input current, IDAC off."""
    current = np.asarray(current, dtype=float)
    point = loop.channel(params, PURE_RESISTANCE, params.vref_v + current * PURE_RESISTANCE, 0)
    return loop.convert(params, point, cycles).ones


def ideal_count(current, cycles=CYCLES):
    return cycles * (np.asarray(current) + SPAN / 2) / SPAN


# Resistance error

def worst_resistance_errors(params):
    """The model's largest resistance error over its pairs, in %, one row a baseline and one
    column a change."""
    error, baseline, change = readout.resistance_errors(params)
    table = np.empty((len(readout.BASELINES), len(readout.CHANGES_PCT)))
    for row, resistance in enumerate(readout.BASELINES):
        for column, step in enumerate(readout.CHANGES_PCT):
            chosen = (baseline == resistance) & (change == step)
            if not chosen.any():
                raise PlotError(f"the sweep has no point at {resistance:g} Ohm and {step:g} %")
            table[row, column] = error[chosen].max()
    return table


# IDAC linearity

def idac_samples(spec: Path) -> dict:
    """DNL and INL of every mismatch sample of the IDAC bench, by sample number."""
    samples = {}
    for folder in spec.glob("idac/tt_sample_*"):
        number = folder.name.rsplit("_", 1)[1]
        if not number.isdigit():
            raise PlotError(f"{folder}: not a sample folder")
        existing(folder / "idac.data")
        dnl, inl, _ = posts.nonlinearity(posts.idac_sweep(folder))
        samples[int(number)] = (dnl, inl)
    if not samples:
        raise PlotError(f"{spec / 'idac'}: no mismatch samples")
    return dict(sorted(samples.items()))


def worst_sample(samples: dict) -> int:
    """The sample whose largest |DNL| or |INL| is the largest."""
    return max(samples, key=lambda number: max(np.abs(part).max() for part in samples[number]))


# Loop gain

@dataclass
class Loop:
    frequency: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray
    crossing_hz: float
    margin_deg: float
    name: str = ""


def loop_response(path: Path, name: str = "") -> Loop:
    frequency, columns = read_wrdata(existing(path), ["gain_db", "phase_deg"])
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: the frequencies do not rise from above 0")
    gain, phase = columns["gain_db"], columns["phase_deg"]
    if not np.all(np.isfinite(gain) & np.isfinite(phase)):
        raise PlotError(f"{path}: a gain or phase is not a number")
    try:
        crossing, margin = phase_margin(frequency, gain, phase)
    except PlotError as error:
        raise PlotError(f"{path}: {error}") from None
    return Loop(frequency, gain, phase, crossing, margin, name)


def phase_margin(frequency, gain_db, phase_deg):
    """Frequency and phase margin where the loop gain last falls through 0 dB.

    A loop closed at DC through a bias inductor rises through 0 dB at low frequency first,
    so the last fall is the one that counts.
    """
    above = gain_db > 0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not falls.size:
        raise PlotError("the loop gain never falls through 0 dB")
    k = falls[-1]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_frequency = np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    return float(10 ** log_frequency), float(180 + phase)


def ota_loops(spec: Path) -> dict:
    return {corner: loop_response(spec / "ota" / corner / "ota_loop.data") for corner in CORNERS}


def vbuf_loops(spec: Path, corner: str) -> list:
    """The VDAC buffer's loop at every baseline of the run and every code of the bench."""
    found = []
    prefix = f"{corner}_rbase_"
    folders = {}
    for folder in spec.glob(f"vbuf/{prefix}*"):
        try:
            folders[float(folder.name[len(prefix):])] = folder
        except ValueError:
            raise PlotError(f"{folder}: no baseline in the folder's name") from None
    for resistance, folder in sorted(folders.items()):
        for code in VBUF_CODES:
            name = f"{resistance / 1e3:g} kOhm, code {code}"
            found.append(loop_response(folder / f"vbuf_loop_code{code}.data", name))
    if not found:
        raise PlotError(f"{spec / 'vbuf'}: no run at {corner}")
    return found


def worst_loop(loops: list) -> Loop:
    return min(loops, key=lambda response: response.margin_deg)


# Wake-up

@dataclass
class Wake:
    time: np.ndarray
    columns: dict
    pd_fall: float


def wake_waveforms(spec: Path, corner: str = "tt") -> Wake:
    path = existing(spec / "wake" / corner / "wake.data")
    time, columns = read_wrdata(path, posts.WAKE_COLUMNS)
    try:
        pd_fall = posts.crossing(time, columns["pd"], 0.5 * columns["pd"].max(), rising=False)
    except posts.PostError:
        raise PlotError(f"{path}: PD never falls") from None
    if time[-1] < pd_fall + WAKE_LIMIT:
        raise PlotError(f"{path}: the run ends before PD + {WAKE_LIMIT * 1e6:g} us")
    return Wake(time, columns, pd_fall)


# Noise

@dataclass
class Noise:
    frequency: np.ndarray
    total: np.ndarray
    total_rms: float
    parts: list


def noise_densities(path: Path, count: int = CONTRIBUTORS) -> Noise:
    """Input-referred density of the whole channel and of its largest contributors, as
    colmox.noise ranks them over a conversion, each as (device, rms, density)."""
    total_rms, ranked = noise.contributors(existing(path))
    if len(ranked) < count:
        raise PlotError(f"{path}: {len(ranked)} devices, {count} wanted")
    names, data = noise.read_ascii_raw(path)
    column = {name: data[:, i] for i, name in enumerate(names)}
    vector = dict(noise.device_totals(names))
    gain = column["onoise_spectrum"] / column["inoise_spectrum"]
    parts = [(device, rms, column[vector[device]] / gain) for rms, device in ranked[:count]]
    return Noise(column["frequency"], column["inoise_spectrum"], total_rms, parts)


def device_label(device: str) -> str:
    """An instance path without the device letter and the kit's model name."""
    path = device.split(".")
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    if len(path) > 1 and path[-1].startswith(("msky130", "rsky130", "csky130", "xsky130")):
        path = path[:-1]
    return ".".join(path)


def grouped_parts(parts: list) -> list:
    """Contributors with the same density share one curve and one legend entry."""
    groups = []
    for device, rms, density in parts:
        for group in groups:
            if abs(group[1] - rms) <= 1e-4 * rms and np.allclose(group[2], density, rtol=1e-3):
                group[0].append(device)
                break
        else:
            groups.append([[device], rms, density])
    return groups


# Drawing

CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
CORNER_MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}


def new_figure(plt, rows=1, columns=1, **options):
    figure_, axes = plt.subplots(rows, columns, figsize=(8, 4.5), dpi=100, layout="constrained",
                                 **options)
    # room at the bottom for the run's label
    figure_.get_layout_engine().set(rect=(0, 0.03, 1, 0.97))
    return figure_, axes


def title(figure_, heading: str, view: str) -> None:
    figure_.suptitle(f"{heading}\n{view}", fontsize=9)


def save(plt, figure_, label: str, path: Path) -> None:
    figure_.text(0.995, 0.005, label, ha="right", va="bottom", fontsize=7, color="0.35")
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png")
    plt.close(figure_)

    # A palette of 128 colours keeps the line art sharp and the file near a third of its size.
    from PIL import Image
    image = Image.open(buffer).convert("RGB").quantize(colors=128, dither=Image.Dither.NONE)
    image.save(path, optimize=True)


def draw_transfer(plt, transfer: dict, points: dict, label: str, path: Path) -> None:
    figure_, (whole, zoom) = new_figure(plt, 1, 2, gridspec_kw={"width_ratios": [3, 2]})
    current = transfer["current"]
    window = np.abs(current - COUNT_INPUT) <= 0.08e-6
    for axes, chosen in ((whole, slice(None)), (zoom, window)):
        axes.plot(1e6 * current[chosen], ideal_count(current[chosen]), color="0.6", linestyle="--",
                  linewidth=1, label="ideal, N (I + 2 uA) / 4 uA")
        for corner, counts in transfer["counts"].items():
            axes.plot(1e6 * current[chosen], counts[chosen], color=CORNER_COLOURS[corner],
                      linewidth=0.9, drawstyle="steps-post", label=f"model, {corner}")
        for corner, ones in points.items():
            axes.plot(1e6 * COUNT_INPUT, ones, linestyle="none", marker=CORNER_MARKERS[corner],
                      markersize=7, markerfacecolor="none", markeredgecolor=CORNER_COLOURS[corner],
                      label=f"transistors, {corner}")
        axes.set_xlabel("input current (uA)")
        axes.grid(alpha=0.3)
    whole.set_ylabel(f"ones count of {CYCLES} cycles")
    whole.set_xlim(-2, 2)
    whole.set_ylim(0, CYCLES)
    whole.set_xticks(np.arange(-2, 2.01, 0.5))
    whole.set_yticks(np.arange(0, CYCLES + 1, 32))
    whole.indicate_inset_zoom(zoom, edgecolor="0.4")
    zoom.set_title("around the count bench's 1.000 uA", fontsize=8)
    zoom.legend(fontsize=7, loc="upper left")
    title(figure_, f"Transfer, {CYCLES}-cycle conversion, IDAC off",
          "Model with each corner's block parameters, and the count bench on the schematic with "
          "the IDAC array extracted")
    save(plt, figure_, label, path)


def draw_resistance_error(plt, errors: dict, label: str, path: Path) -> None:
    figure_, axes_row = new_figure(plt, 1, len(errors), sharey=True, squeeze=False)
    changes = np.array(readout.CHANGES_PCT)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(readout.BASELINES)))
    for axes, (corner, table) in zip(axes_row[0], errors.items()):
        for row, resistance in enumerate(readout.BASELINES):
            axes.plot(changes, table[row], marker="o", markersize=3, linewidth=1,
                      color=colours[row], label=f"{resistance / 1e3:g} kOhm")
        axes.set_xscale("symlog", linthresh=0.1, linscale=0.5)
        axes.set_xticks([-10, -1, -0.1, 0.1, 1, 10])
        axes.set_xticklabels(["-10", "-1", "-0.1", "0.1", "1", "10"])
        axes.set_yscale("log")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("resistance change (%)")
        axes.grid(alpha=0.3)
    axes_row[0][0].set_ylabel("largest error (% of the baseline)")
    handles, names = axes_row[0][0].get_legend_handles_labels()
    figure_.legend(handles, names, loc="outside right center", fontsize=7, title="baseline",
                   title_fontsize=7)
    title(figure_, f"Resistance error, {readout.SWEEP_CYCLES}-cycle conversions with noise, "
          f"largest of {readout.SWEEP_PAIRS} pairs",
          "Model with each corner's block parameters")
    save(plt, figure_, label, path)


def draw_idac_linearity(plt, samples: dict, label: str, path: Path) -> None:
    worst = worst_sample(samples)
    figure_, (upper, lower) = new_figure(plt, 2, 1, sharex=True)
    for number, (dnl, inl) in samples.items():
        if number != worst:
            upper.plot(np.arange(1, dnl.size + 1), dnl, color="0.85", linewidth=0.6)
            lower.plot(np.arange(inl.size), inl, color="0.85", linewidth=0.6)
    dnl, inl = samples[worst]
    upper.plot(np.arange(1, dnl.size + 1), dnl, color="tab:blue", linewidth=0.9)
    lower.plot(np.arange(inl.size), inl, color="tab:blue", linewidth=1.2,
               label=f"sample {worst}, the largest |DNL| or |INL|")
    lower.plot([], [], color="0.85", label=f"the other {len(samples) - 1} samples")
    for axes, name, values in ((upper, "DNL", dnl), (lower, "INL", inl)):
        at = int(np.argmax(np.abs(values)))
        code = at + 1 if name == "DNL" else at
        axes.plot(code, values[at], marker="o", markersize=6, markerfacecolor="none",
                  color="tab:red")
        axes.text(0.01, 0.95, f"largest |{name}|: {abs(values[at]):.2f} LSB, at code {code}",
                  transform=axes.transAxes, va="top", fontsize=7, color="tab:red",
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
        axes.set_ylabel(f"{name} (LSB)")
        axes.axhline(0, color="0.5", linewidth=0.6)
        axes.grid(alpha=0.3)
    lower.set_xlabel("IDAC code")
    lower.set_xlim(0, 255)
    lower.set_xticks(np.arange(0, 256, 32))
    lower.legend(fontsize=7, loc="lower right")
    title(figure_, "IDAC linearity against the endpoint line, before calibration",
          f"Schematic with the IDAC array extracted, tt, {len(samples)} mismatch samples")
    save(plt, figure_, label, path)


def draw_loop_gain(plt, ota: dict, vbuf: dict, label: str, path: Path) -> None:
    figure_, axes = new_figure(plt, 2, 2, sharex="col")
    for column, (name, loops) in enumerate((("Integrator loop, 10 kOhm", ota),
                                            ("VDAC buffer loop, lowest margin", vbuf))):
        gain, phase = axes[0][column], axes[1][column]
        for corner, response in loops.items():
            colour = CORNER_COLOURS[corner]
            note = f"{corner}, {response.name}" if response.name else corner
            gain.semilogx(response.frequency, response.gain_db, color=colour, linewidth=1)
            phase.semilogx(response.frequency, response.phase_deg, color=colour, linewidth=1,
                           label=f"{note}: {response.margin_deg:.0f} deg at "
                                 f"{response.crossing_hz / 1e3:.0f} kHz")
            crossing_phase = response.margin_deg - 180
            phase.vlines(response.crossing_hz, -180, crossing_phase, color=colour, linewidth=2,
                         alpha=0.6)
            phase.plot(response.crossing_hz, crossing_phase, marker="o", markersize=4, color=colour)
            gain.plot(response.crossing_hz, 0, marker="o", markersize=4, color=colour)
        gain.axhline(0, color="0.5", linewidth=0.6)
        phase.axhline(-180, color="0.5", linewidth=0.6)
        gain.set_title(name, fontsize=9)
        gain.set_ylabel("loop gain (dB)")
        phase.set_ylabel("phase (deg)")
        phase.set_xlabel("frequency (Hz)")
        phase.set_yticks(np.arange(-180, 91, 45))
        phase.set_ylim(-200, 100)
        handles, names = phase.get_legend_handles_labels()
        gain.legend(handles, names, fontsize=6.5, loc="lower center" if column == 0 else "lower left",
                    title="phase margin", title_fontsize=6.5)
        for part in (gain, phase):
            part.grid(alpha=0.3)
    title(figure_, "Loop gain, with the phase margin marked at the unity-gain frequency",
          "Schematic with estimated wire loads")
    save(plt, figure_, label, path)


def draw_wake(plt, wake: Wake, label: str, path: Path) -> None:
    figure_, (logic, current, top) = new_figure(plt, 3, 1, sharex=True,
                                                gridspec_kw={"height_ratios": [2, 2, 3]})
    time = 1e6 * (wake.time - wake.pd_fall)
    columns = wake.columns
    logic.plot(time, columns["pd"], color="black", linewidth=1, label="PD")
    logic.plot(time, columns["reset"], color="tab:orange", linewidth=1, label="integrator reset")
    current.plot(time, 1e6 * columns["idac"], color="tab:blue", linewidth=0.8)
    top.plot(time, columns["top"], color="tab:green", linewidth=0.8)
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="center right")
    current.set_ylabel("IDAC (uA)")
    top.set_ylabel("SNS_TOP (V)")
    top.set_xlabel("time from PD falling (us)")
    top.set_xlim(-5, 35)
    for axes in (logic, current, top):
        axes.axvline(1e6 * WAKE_LIMIT, color="tab:red", linestyle="--", linewidth=1)
        axes.grid(alpha=0.3)
    logic.annotate(f"{1e6 * WAKE_LIMIT:g} us after PD falls", (1e6 * WAKE_LIMIT, 0.9),
                   xytext=(4, 0), textcoords="offset points", fontsize=7, color="tab:red",
                   va="center")
    title(figure_, "Wake-up at tt, 10 kOhm, VDAC code 12, IDAC code 150",
          "Schematic with the IDAC array extracted")
    save(plt, figure_, label, path)


def draw_noise(plt, densities: Noise, label: str, path: Path) -> None:
    figure_, axes = new_figure(plt)
    axes.loglog(densities.frequency, 1e12 * densities.total, color="black", linewidth=1.5,
                label=f"whole channel, {1e9 * densities.total_rms:.2f} nA rms")
    styles = ["-", "--", "-.", ":"]
    for index, (devices, rms, density) in enumerate(grouped_parts(densities.parts)):
        names = [device_label(device) for device in devices]
        if len(names) > 1:
            stem = names[0].rsplit(".", 1)[0]
            leaves = ", ".join(name.rsplit(".", 1)[-1] for name in names)
            text = f"{stem}.{{{leaves}}}, {1e9 * rms:.3f} nA rms each"
        else:
            text = f"{names[0]}, {1e9 * rms:.3f} nA rms"
        axes.loglog(densities.frequency, 1e12 * density, linewidth=1,
                    linestyle=styles[index % len(styles)], label=text)
    bandwidth = 1 / (2 * noise.CONVERSION_TIME)
    axes.axvline(bandwidth, color="0.5", linewidth=0.8, linestyle=":")
    axes.annotate(f"conversion's noise bandwidth, {bandwidth:.0f} Hz", (bandwidth, 0.02),
                  xycoords=("data", "axes fraction"), xytext=(4, 0), textcoords="offset points",
                  fontsize=7, color="0.4")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (pA/rtHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right",
                title=f"rms over a {noise.CONVERSION_TIME * 1e6:.0f} us conversion",
                title_fontsize=7)
    title(figure_, f"Input-referred current noise at tt, 100 kOhm, and the {len(densities.parts)} "
                   f"largest contributors",
          "Schematic with the IDAC array extracted, .noise")
    save(plt, figure_, label, path)


def gather(runs: Path) -> dict:
    spec = runs / "colmox" / "spec"
    if not spec.is_dir():
        raise PlotError(f"{spec}: no such folder")

    data = {
        "idac_linearity": (idac_samples(spec),),
        "loop_gain": (ota_loops(spec),
                      {corner: worst_loop(vbuf_loops(spec, corner)) for corner in CORNERS}),
        "wake": (wake_waveforms(spec),),
        "noise": (noise_densities(spec / "noise" / "tt" / "noise.raw"),),
    }
    points = count_points(spec)
    params = model_parameters(spec)

    # the model runs last, once every file has been read
    current = np.linspace(-SPAN / 2, SPAN / 2, 4001)
    with np.errstate(over="raise", invalid="raise", divide="raise"):
        counts = {corner: model_transfer(value, current) for corner, value in params.items()}
        errors = {corner: worst_resistance_errors(value) for corner, value in params.items()}
    data["transfer"] = ({"current": current, "counts": counts}, points)
    data["resistance_error"] = (errors,)
    return data


DRAW = {
    "transfer": draw_transfer,
    "resistance_error": draw_resistance_error,
    "idac_linearity": draw_idac_linearity,
    "loop_gain": draw_loop_gain,
    "wake": draw_wake,
    "noise": draw_noise,
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("--runs", type=Path, required=True, help="a sign-off run's folder, build/signoff")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="the run's name, printed on every plot")
    args = parser.parse_args(argv)

    # Every input is read before the first file is written, so a failed run leaves no partial set.
    try:
        data = gather(args.runs)
    except (PlotError, posts.PostError, BitstreamError, noise.NoiseError, ParameterError,
            loop.ModelError, FloatingPointError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    absent = [corner for corner in CORNERS if corner not in data["resistance_error"][0]]
    if absent:
        print(f"note: the model has no parameters at {', '.join(absent)}, so the transfer and the "
              f"resistance error leave {'it' if len(absent) == 1 else 'them'} out")

    args.out.mkdir(parents=True, exist_ok=True)
    for name, draw in DRAW.items():
        path = args.out / f"{name}.png"
        draw(plt, *data[name], args.label, path)
        print(f"{path}: {path.stat().st_size / 1e3:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
