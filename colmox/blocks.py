"""Block simulations that give the model its parameters, run through signoff's header and netlist."""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from colmox import bitstream
from colmox.noise import NoiseError, read_ascii_raw
from colmox.posts import CLOCK_PERIOD, cycle_means, figures, need
from model import loop

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
VREF = 0.9
FEEDBACK = 2e-6
SENSOR_SHUNT = 20e-12   # the bench's sensor model, benches/sensor.spice

# ngspice start-up lines, as signoff gives its own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)

# The follow run converts the channel bench's sensor (benches/channel.sp) at IDAC code 150, near
# the transistors' calibrated code (146 at tt). The code only sets the decision pattern that loads
# SNS_TOP and the IDAC, so the run keeps it rather than waiting for each run's own.
CHANNEL_RBASE = 10e3
CHANNEL_VCODE = 12
FOLLOW_ICODE = 150
FOLLOW_CYCLES = 80
FOLLOW_SETTLE = 20

# The comparator deck's coarse ramp spans VREF - 22 mV to VREF + 22 mV. Its measures fail on a
# flip that the ramp misses, and a flip read outside the span fails here as well.
COMPARATOR_SPAN = (-22e-3, 22e-3)


class BlockError(RuntimeError):
    pass


def inline(path: Path, root: Path = ROOT, depth: int = 0) -> list:
    """A deck's lines with its includes read in, each relative to the file that names it.

    A file that is not there is left as an include of the run folder (follow_pattern.spice)."""
    if depth > 8:
        raise BlockError(f"{path}: includes nest too deep")
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.match(line)
        target = (path.parent / match.group(1)).resolve() if match else None
        if target is not None and target.exists():
            lines += inline(target, root, depth + 1)
        else:
            lines.append(line)
    return lines


def compose(deck: Path, header: Path, netlist: Path, root: Path = ROOT) -> str:
    """The deck under its own title line, after signoff's models and cells."""
    lines = inline(deck, root)
    if not lines:
        raise BlockError(f"{deck}: empty deck")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:], ""])


def start(deck: Path, folder: Path, header: Path, netlist: Path, extra: dict = None):
    """Write the run folder of one deck and start ngspice there; returns the process."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / "run.sp").write_text(compose(deck, header, netlist))
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)


def finish(process, folder: Path) -> dict:
    """The figures that a finished run printed; any ngspice error voids the run."""
    code = process.wait()
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b", line, re.I)
              and "no error" not in line.lower()]
    if code != 0 or errors:
        raise BlockError(f"{folder}: ngspice {'exit ' + str(code) if code else 'error'}: "
                         f"{'; '.join(errors[:3])}")
    return figures(folder / "run.log")


def run(deck: Path, folder: Path, header: Path, netlist: Path, extra: dict = None) -> dict:
    return finish(start(deck, folder, header, netlist, extra), folder)


def read_print(path: Path, count: int) -> np.ndarray:
    """The values of an ngspice 'print VECTOR > file' listing (index, scale, value)."""
    rows = []
    for line in Path(path).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].isdigit():
            rows.append((int(fields[0]), float(fields[2])))
    if [index for index, _ in rows] != list(range(count)):
        raise BlockError(f"{path}: {len(rows)} rows, {count} expected in order")
    return np.array([value for _, value in rows])


def decision_pattern(current: float, cycles: int) -> list:
    """A first-order loop's decisions for a constant input: 1 sinks, and the first cycle sources."""
    states = [0]
    charge = current + FEEDBACK
    for _ in range(cycles - 1):
        states.append(1 if charge > 0 else 0)
        charge += current + (-FEEDBACK if states[-1] else FEEDBACK)
    return states


def follow_source(states: list, gm: float, edge: float = 20e-9) -> str:
    """The feedback DAC as a current into SNS_BOT that switches at each CLK fall, and gm."""
    points = [(0.0, FEEDBACK)]
    for k, state in enumerate(states):
        level = -FEEDBACK if state else FEEDBACK
        fall = (k + 0.5) * CLOCK_PERIOD
        points += [(fall, points[-1][1]), (fall + edge, level)]
    body = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
    stop = (len(states) + 0.5) * CLOCK_PERIOD
    return (f".param follow_stop={stop:.9g} gm={gm:.9g}\n"
            f"ifeedback 0 sns_bot pwl({body})\n")


def follow_parts(path: Path, states: list, settle: int) -> dict:
    """SNS_TOP's and the IDAC current's cycle means in the sink state less those in the source state."""
    time, columns = bitstream.read_wrdata(path, ["top", "idac"])
    cycles = len(states) - settle
    start = (settle + 0.5) * CLOCK_PERIOD
    sinking = np.array(states[settle:]) == 1
    if sinking.all() or not sinking.any():
        raise BlockError("the follow pattern never changes state")
    if time[-1] < start + cycles * CLOCK_PERIOD * 0.999:
        raise BlockError(f"{path}: the run ends at {time[-1]:.3g} s, before the pattern")
    top = cycle_means(time, columns["top"], start, cycles)
    idac = cycle_means(time, -columns["idac"], start, cycles)
    return {"sns_top_follow_v": float(top[sinking].mean() - top[~sinking].mean()),
            "idac_follow_a": float(idac[sinking].mean() - idac[~sinking].mean())}


def noise_density(path: Path):
    """Frequencies and the input-referred current density of a .noise run's raw file."""
    names, data = read_ascii_raw(path)
    column = {name: data[:, i] for i, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum"):
        if needed not in column:
            raise BlockError(f"{path}: no {needed} vector")
    return column["frequency"], column["inoise_spectrum"]


def comparator_offset(found: dict) -> float:
    """The offset, where both of the comparator's flips lie inside its deck's coarse ramp."""
    offset, hysteresis = need(found, "comparator_offset_v", "hysteresis_v")
    low, high = COMPARATOR_SPAN
    if not all(low < offset + side * hysteresis / 2 < high for side in (-1, 1)):
        raise BlockError(f"comparator offset {1e3 * offset:.3g} mV with {1e3 * hysteresis:.3g} mV "
                         f"of hysteresis puts a flip outside the ramp's {1e3 * low:g} to "
                         f"{1e3 * high:g} mV about VREF")
    return offset


def parameters(folder: Path, header: Path, netlist: Path, corner: str, jobs: int = None) -> dict:
    """Run every block deck at one corner, at most jobs at a time, and gather the model's
    parameter file."""
    decks = {"fbdac": "fbdac.sp", "ac": "params_ac.sp", "cmp": "params_cmp.sp",
             "dc": "params_dc.sp", "noise": "noise.sp"}
    with ThreadPoolExecutor(max_workers=jobs or len(decks)) as pool:
        running = {name: pool.submit(run, BENCHES / deck, folder / name, header, netlist)
                   for name, deck in decks.items()}
        found = {name: future.result() for name, future in running.items()}

    source_ua, sink_ua, leakage_na = need(found["fbdac"], "source_ua", "sink_ua", "leakage_na")
    gain, gm, c_int = need(found["ac"], "ota_gain", "ota_gm_s", "c_int_f")
    offset = comparator_offset(found["cmp"])
    thermometer = read_print(folder / "dc" / "idac_thermometer.txt", 15)
    binary = read_print(folder / "dc" / "idac_binary.txt", 4)
    vdac = read_print(folder / "dc" / "vdac.txt", 32)
    try:
        frequency, density = noise_density(folder / "noise" / "noise.raw")
    except NoiseError as error:
        raise BlockError(str(error)) from None

    # the follow run drives SNS_BOT with the pattern of its own input current
    segments = {"idac_thermometer_a": thermometer, "idac_binary_a": binary}
    current = (vdac[CHANNEL_VCODE] - VREF) / CHANNEL_RBASE - idac_at(segments, FOLLOW_ICODE)
    states = decision_pattern(current, FOLLOW_CYCLES)
    run(BENCHES / "params_follow.sp", folder / "follow", header, netlist,
        {"follow_pattern.spice": follow_source(states, gm)})
    follow = follow_parts(folder / "follow" / "follow.data", states, FOLLOW_SETTLE)

    return {
        "corner": corner,
        "vref_v": VREF, "period_s": CLOCK_PERIOD, "c_int_f": c_int, "c_sensor_f": SENSOR_SHUNT,
        "source_a": source_ua * 1e-6, "sink_a": sink_ua * 1e-6,
        "ota_gain": gain, "ota_gm_s": gm,
        "leakage_a": leakage_na * 1e-9,
        "comparator_offset_v": offset,
        "vdac_v": vdac.tolist(),
        "sns_top_follow_v": follow["sns_top_follow_v"],
        "idac_follow_a": follow["idac_follow_a"],
        "idac_thermometer_a": thermometer.tolist(),
        "idac_binary_a": binary.tolist(),
        "noise_frequency_hz": frequency.tolist(),
        "noise_density_a": density.tolist(),
    }


def environment():
    """The corner's folder, header, netlist and name that signoff gives a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set; run this through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path}: no such file")
    return folder, header, netlist, corner


def write_parameters(path: Path, values: dict) -> None:
    path.write_text(json.dumps(values, indent=1) + "\n")


def parameter_figures(values: dict) -> dict:
    """The scalar parameters in the units that the report reads."""
    return {
        "source_ua": values["source_a"] * 1e6,
        "sink_ua": values["sink_a"] * 1e6,
        "ota_gain_db": 20 * np.log10(values["ota_gain"]),
        "ota_gm_us": values["ota_gm_s"] * 1e6,
        "c_int_pf": values["c_int_f"] * 1e12,
        "leakage_na": values["leakage_a"] * 1e9,
        "comparator_offset_mv": values["comparator_offset_v"] * 1e3,
        "top_follow_uv": values["sns_top_follow_v"] * 1e6,
        "idac_follow_na": values["idac_follow_a"] * 1e9,
        f"idac_code{FOLLOW_ICODE}_ua": idac_at(values, FOLLOW_ICODE) * 1e6,
        f"vdac{CHANNEL_VCODE}_v": values["vdac_v"][CHANNEL_VCODE],
    }


def print_parameters(values: dict) -> None:
    for name, value in parameter_figures(values).items():
        print(f"{name} = {value:.6g}")


def parameter_file(folder: Path, header: Path, netlist: Path, corner: str) -> Path:
    """Run the block simulations, write the model's parameter file and print its figures."""
    values = parameters(folder, header, netlist, corner)
    path = folder / "params.json"
    write_parameters(path, values)
    print_parameters(values)
    return path


def idac_at(values: dict, code: int) -> float:
    """IDAC current of a code from the segment currents, as the model adds them up."""
    segments = SimpleNamespace(idac_thermometer_a=np.asarray(values["idac_thermometer_a"]),
                               idac_binary_a=np.asarray(values["idac_binary_a"]))
    return float(loop.idac_current(segments, code))


def print_lines(make_lines, errors: tuple) -> int:
    """A bench command's exit status: 0 once it has printed the lines that make_lines() returns,
    1 once it has printed the error, one of errors, that make_lines() raised."""
    try:
        lines = make_lines()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
