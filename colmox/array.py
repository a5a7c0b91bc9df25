"""DNL and INL of the IDAC unit array, built from its segment currents as the decoder combines them."""

import sys
from pathlib import Path

import numpy as np

from colmox.posts import PostError, figures, need, post_main

CODES = 256
THERMOMETER = [f"seg_t{k}" for k in range(15)]
BINARY = ["seg_b0", "seg_b1", "seg_b2", "seg_b3"]


def code_currents(thermometer, binary) -> np.ndarray:
    """Current at each code: Tk is on while the upper nibble exceeds k, Bj follows bit j."""
    thermometer = np.asarray(thermometer, dtype=float)
    binary = np.asarray(binary, dtype=float)
    if thermometer.shape != (15,) or binary.shape != (4,):
        raise PostError("the array needs 15 thermometer and 4 binary currents")
    codes = np.arange(CODES)
    upper = np.concatenate([[0.0], np.cumsum(thermometer)])[codes >> 4]
    bits = (codes[:, None] >> np.arange(4)) & 1
    return upper + bits @ binary


def linearity(current) -> dict:
    """Largest |DNL| and |INL| against the line through the endpoints."""
    current = np.asarray(current, dtype=float)
    lsb = (current[-1] - current[0]) / (len(current) - 1)
    if not lsb > 0:
        raise PostError("the current does not rise from code 0 to the full code")
    dnl = np.diff(current) / lsb - 1
    inl = (current - current[0]) / lsb - np.arange(len(current))
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "dnl_code": int(np.argmax(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "lsb_na": 1e9 * lsb,
    }


def array_figures(run: Path) -> dict:
    found = figures(run / "run.log")
    # ngspice counts current into a source's positive terminal, so the source feeding a sink reads negative
    sinks = -np.array(need(found, *THERMOMETER, *BINARY))
    if np.any(sinks <= 0):
        raise PostError("a segment does not sink current")
    result = linearity(code_currents(sinks[:15], sinks[15:]))
    result["unit_na"] = 1e9 * sinks.sum() / 255
    return result


def unit_figures(run: Path, sizes=("a", "b", "c"), fingers: int = 16) -> dict:
    """Relative spread of each size's single fingers within one mismatch sample, in percent."""
    found = figures(run / "run.log")
    result = {}
    for size in sizes:
        current = np.array(need(found, *(f"unit_{size}{k}" for k in range(fingers))))
        if np.any(current <= 0):
            raise PostError(f"a finger of size {size} does not sink current")
        result[f"spread_{size}_pct"] = 100 * float(np.std(current, ddof=1) / np.mean(current))
        result[f"unit_{size}_na"] = 1e9 * float(np.mean(current))
    return result


POSTS = {"array": array_figures, "unit": unit_figures}


def main(argv=None) -> int:
    return post_main("python3 -m colmox.array", POSTS, (PostError, OSError), argv)


if __name__ == "__main__":
    sys.exit(main())
