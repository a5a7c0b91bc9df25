"""Parameter file of one corner, as the benches write it."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class ParameterError(ValueError):
    pass


# entries of each number (None for a scalar), and whether it must be positive
NUMBERS = {
    "vref_v": (None, True),
    "period_s": (None, True),
    "c_int_f": (None, True),
    "c_sensor_f": (None, True),
    "source_a": (None, True),
    "sink_a": (None, True),
    "ota_gain": (None, True),
    "ota_gm_s": (None, True),
    "leakage_a": (None, False),
    "comparator_offset_v": (None, False),
    "vdac_v": (32, True),
    "sns_top_follow_v": (None, False),
    "idac_follow_a": (None, False),
    "idac_thermometer_a": (15, True),
    "idac_binary_a": (4, True),
    "noise_frequency_hz": ("spectrum", True),
    "noise_density_a": ("spectrum", True),
}
KEYS = ("corner", *NUMBERS)


@dataclass(frozen=True)
class Parameters:
    corner: str
    vref_v: float
    period_s: float
    c_int_f: float
    c_sensor_f: float
    source_a: float
    sink_a: float
    ota_gain: float
    ota_gm_s: float
    leakage_a: float
    comparator_offset_v: float
    vdac_v: np.ndarray
    sns_top_follow_v: float
    idac_follow_a: float
    idac_thermometer_a: np.ndarray
    idac_binary_a: np.ndarray
    noise_frequency_hz: np.ndarray
    noise_density_a: np.ndarray


def number(path, key, value, positive):
    # JSON's true and false would otherwise pass as 1 and 0.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{path}: {key} holds {value!r}, not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{path}: {key} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{path}: {key} must be positive, not {value!r}")
    return float(value)


def check(raw: dict, path="parameters") -> Parameters:
    if not isinstance(raw, dict):
        raise ParameterError(f"{path}: the file holds no JSON object")
    unknown = sorted(set(raw) - set(KEYS))
    if unknown:
        raise ParameterError(f"{path}: unknown key {', '.join(unknown)}")
    missing = [key for key in KEYS if key not in raw]
    if missing:
        raise ParameterError(f"{path}: missing key {', '.join(missing)}")

    corner = raw["corner"]
    if not isinstance(corner, str) or not corner.strip():
        raise ParameterError(f"{path}: corner must be a non-empty string")

    values = {}
    for key, (entries, positive) in NUMBERS.items():
        value = raw[key]
        if entries is None:
            values[key] = number(path, key, value, positive)
            continue
        if not isinstance(value, list):
            raise ParameterError(f"{path}: {key} must be a list")
        if entries == "spectrum":
            if len(value) < 2:
                raise ParameterError(f"{path}: {key} needs at least 2 points")
        elif len(value) != entries:
            raise ParameterError(f"{path}: {key} holds {len(value)} values, {entries} expected")
        values[key] = np.array([number(path, f"{key}[{i}]", item, positive)
                                for i, item in enumerate(value)])

    frequency = values["noise_frequency_hz"]
    if frequency.size != values["noise_density_a"].size:
        raise ParameterError(f"{path}: noise_frequency_hz and noise_density_a differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise ParameterError(f"{path}: noise_frequency_hz does not rise")
    return Parameters(corner=corner, **values)


def load(path) -> Parameters:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ParameterError(f"{path}: not JSON (not UTF-8 text)") from None
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return check(raw, path)
