#!/usr/bin/env python3
"""Ripple figures from the ripple bench's waveform."""

import os
import sys
from pathlib import Path

import numpy as np

LIMIT_PP = 12e-3


class BadWaveform(Exception):
    pass


def read_waveform(path):
    """Time, differential output and clock from an ngspice wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise BadWaveform(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names[:1] != ["time"] or "vout" not in names or "v(clks)" not in names:
        raise BadWaveform(f"{path}: header {lines[0][:80]!r} lacks time, vout, v(clks)")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BadWaveform(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 100:
        raise BadWaveform(f"{path}: {len(data)} rows of {data.shape[1:] or '?'} columns, not a waveform")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise BadWaveform(f"{path}: values not finite or time not rising")
    return data[:, 0], data[:, names.index("vout")], data[:, names.index("v(clks)")]


def falling_edges(time, clock, threshold):
    """Times where the clock crosses the threshold downwards."""
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def _mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, value)
    return np.trapezoid(values, grid) / (stop - start)


def periods(time, vout, clock, threshold):
    """One row a clock period (falling edge to falling edge): start, stop, peak to peak,
    signed amplitude (positive when the output is high while the clock is high), mean."""
    edges = falling_edges(time, clock, threshold)
    if len(edges) < 3:
        raise BadWaveform(f"only {len(edges)} falling clock edges")
    rows = []
    for start, stop in zip(edges[:-1], edges[1:]):
        middle = 0.5 * (start + stop)
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 4:
            raise BadWaveform(f"period at {start * 1e3:.3f} ms has {inside.sum()} points")
        low = _mean(time, vout, start, middle)
        high = _mean(time, vout, middle, stop)
        peak = vout[inside].max() - vout[inside].min()
        rows.append((start, stop, peak, 0.5 * (high - low), _mean(time, vout, start, stop)))
    return np.array(rows)


def figures(time, vout, clock, vdd, settle_from=1e-3, settle_to=2e-3):
    """settle_ms, ripple_pp_mv, drift_mv_per_ms, overshoot_pct."""
    rows = periods(time, vout, clock, vdd / 2)
    start, stop, peak, amplitude, mean = rows.T
    late = (start >= settle_from - 1e-9) & (stop <= settle_to + 1e-9)
    if late.sum() < 3:
        raise BadWaveform(f"only {late.sum()} whole periods between {settle_from * 1e3:g} and {settle_to * 1e3:g} ms")

    over = np.nonzero(peak > LIMIT_PP)[0]
    settle = stop[over[-1]] if len(over) else start[0]

    slope = np.polyfit(0.5 * (start[late] + stop[late]), mean[late], 1)[0]

    strong = np.nonzero(np.abs(amplitude) >= 0.5 * np.abs(amplitude).max())[0]
    first = np.sign(amplitude[strong[0]]) if len(strong) else 1.0
    same = np.abs(amplitude[np.sign(amplitude) == first])
    reversed_ = np.abs(amplitude[np.sign(amplitude) == -first])
    overshoot = 100 * (reversed_.max() if len(reversed_) else 0.0) / same.max() if same.max() > 0 else 0.0

    return {"settle_ms": settle * 1e3, "ripple_pp_mv": peak[late].max() * 1e3,
            "drift_mv_per_ms": abs(slope), "overshoot_pct": overshoot,
            "first_amplitude_mv": amplitude[0] * 1e3, "last_amplitude_mv": amplitude[late][-1] * 1e3}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        sys.exit("ripple_post: SIGNOFF_VDD is not set")
    print(f"ripple_post: reading {folder / 'ripple.dat'}", file=sys.stderr)
    try:
        values = figures(*read_waveform(folder / "ripple.dat"), vdd)
    except BadWaveform as error:
        sys.exit(f"ripple_post: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
