#!/usr/bin/env python3
"""Phase margins from the stb bench's double-injection AC runs."""

import os
import sys
from pathlib import Path

import numpy as np

CASES = ("dm_a", "dm_b", "cmout_a", "cmout_b", "cmint_a", "cmint_b")
# common-mode loops: at the OTA outputs (cmfb) and at the integrators' control node (rrl_cmfb)
COMMON_MODE = ("cmout", "cmint")
COLUMNS = ("frequency", "tvr", "tvi", "tir", "tii")


class BadResponse(Exception):
    pass


def read_case(path):
    """Frequency and the voltage and current return ratios Tv, Ti of one case."""
    path = Path(path)
    if not path.is_file():
        raise BadResponse(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise BadResponse(f"{path}: header is not {' '.join(COLUMNS)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BadResponse(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or len(data) < 10:
        raise BadResponse(f"{path}: not a frequency response")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BadResponse(f"{path}: values not finite or frequency not rising")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current injections: the return ratio."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin and frequency at the last downward 0 dB crossing of the return ratio.
    The phase is unwrapped from the frequency of the largest gain, where a negative-feedback
    loop's return ratio lies between 0 degrees (below its first pole) and -90 degrees (an
    integrator); a positive-feedback loop's lies near 180 or +90 degrees."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise BadResponse("return ratio is exactly zero somewhere")
    level = np.log(magnitude)
    down = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if len(down) == 0:
        raise BadResponse("the loop gain never falls through 0 dB")
    index = down[-1]
    top = int(np.argmax(magnitude))
    if top > index:
        raise BadResponse("the largest loop gain lies above the last crossing")
    phase = np.angle(gain)
    unwrapped = np.empty_like(phase)
    unwrapped[top:] = np.unwrap(phase[top:])
    unwrapped[:top + 1] = np.unwrap(phase[top::-1])[::-1]
    unwrapped -= 2 * np.pi * np.round(unwrapped[top] / (2 * np.pi))
    if not -0.75 * np.pi < unwrapped[top] < 0.25 * np.pi:
        raise BadResponse("the feedback is positive at the largest loop gain")
    share = level[index] / (level[index] - level[index + 1])
    logf = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
    angle = unwrapped[index] + share * (unwrapped[index + 1] - unwrapped[index])
    return 180 + np.degrees(angle), float(np.exp(logf))


def check_operating_point(path):
    """Refuse a run whose operating point came from ngspice's transient fallback: that runs for
    10 us only, and leaves the slow summing nodes and the integrators' common mode unsettled."""
    path = Path(path)
    if not path.is_file():
        raise BadResponse(f"{path}: no such file")
    text = path.read_text()
    if "No. of Data Rows" not in text:
        raise BadResponse(f"{path}: no analysis finished")
    if "Transient op started" in text:
        raise BadResponse(f"{path}: an operating point came from the transient fallback")


def weakest(values, phase):
    """The lesser margin of the common-mode loops in one chopper phase."""
    return min(values[f"pm_{loop}_{phase}"] for loop in COMMON_MODE)


def figures(folder):
    """Every loop's margin and crossover, and the weakest common-mode margin of each phase."""
    check_operating_point(folder / "run.log")
    values = {}
    for case in CASES:
        print(f"stb_post: reading {folder / f'stb_{case}.dat'}", file=sys.stderr)
        frequency, tv, ti = read_case(folder / f"stb_{case}.dat")
        margin, crossing = phase_margin(frequency, loop_gain(tv, ti))
        values[f"pm_{case}"] = margin
        values[f"fc_{case}_khz"] = crossing / 1e3
    for phase in ("a", "b"):
        values[f"pm_cm_{phase}"] = weakest(values, phase)
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder)
    except BadResponse as error:
        sys.exit(f"stb_post: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
