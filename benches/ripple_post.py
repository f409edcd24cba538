#!/usr/bin/env python3
"""Ripple figures from the ripple bench's waveform.

    python3 benches/ripple_post.py             ripple.dat: the ripple bench's figures
    python3 benches/ripple_post.py CASE ... [--also CASE ...]
        ripple_CASE.dat for each case: each figure as NAME_CASE, then each row figure (settle_ms,
        ripple_pp_mv, drift_mv_per_ms, overshoot_pct) as the worst over the cases before --also;
        the cases after it are printed only

In the run folder; SIGNOFF_VDD gives the clock's threshold. Where a case's file also holds the
integrator outputs (v(xdut.xrrl.intp), v(xdut.xrrl.intn)), int_cm_mv_CASE is their mean over the
last clock period.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

LIMIT_PP = 12e-3
# figures of the rows, each worst where it is largest
WORST = ("settle_ms", "ripple_pp_mv", "drift_mv_per_ms", "overshoot_pct")
INTEGRATORS = ("v(xdut.xrrl.intp)", "v(xdut.xrrl.intn)")
CASE = re.compile(r"^[a-z][a-z0-9]*$")


class BadWaveform(Exception):
    pass


def read_columns(path):
    """Column names and rows of an ngspice wrdata file with vector names (time first)."""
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
    return names, data


def read_waveform(path):
    """Time, differential output and clock from an ngspice wrdata file with vector names."""
    names, data = read_columns(path)
    return data[:, 0], data[:, names.index("vout")], data[:, names.index("v(clks)")]


def integrator_level(path, vdd):
    """Mean of the two integrator outputs over the last whole clock period, in mV; None where
    the file does not hold them."""
    names, data = read_columns(path)
    if not all(name in names for name in INTEGRATORS):
        return None
    time, clock = data[:, 0], data[:, names.index("v(clks)")]
    edges = falling_edges(time, clock, vdd / 2)
    if len(edges) < 2:
        raise BadWaveform(f"{path}: no whole clock period")
    mean = 0.5 * (data[:, names.index(INTEGRATORS[0])] + data[:, names.index(INTEGRATORS[1])])
    return _mean(time, mean, edges[-2], edges[-1]) * 1e3


def case_figures(folder, cases, vdd, also=()):
    """Each case's figures suffixed with its name, then the worst of each row figure over the
    cases (not over the further cases in also)."""
    if not cases:
        raise BadWaveform("no case named")
    values = {}
    for case in [*cases, *also]:
        if not CASE.match(case) or f"settle_ms_{case}" in values:
            raise BadWaveform(f"case {case!r}: not a lower-case name, or named twice")
        path = Path(folder) / f"ripple_{case}.dat"
        print(f"ripple_post: reading {path}", file=sys.stderr)
        found = figures(*read_waveform(path), vdd)
        level = integrator_level(path, vdd)
        if level is not None:
            found["int_cm_mv"] = level
        values.update({f"{name}_{case}": value for name, value in found.items()})
    for name in WORST:
        values[name] = max(values[f"{name}_{case}"] for case in cases)
    return values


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
    try:
        if len(sys.argv) > 1:
            words = sys.argv[1:]
            split = words.index("--also") if "--also" in words else len(words)
            values = case_figures(folder, words[:split], vdd, words[split + 1:])
        else:
            print(f"ripple_post: reading {folder / 'ripple.dat'}", file=sys.stderr)
            values = figures(*read_waveform(folder / "ripple.dat"), vdd)
    except BadWaveform as error:
        sys.exit(f"ripple_post: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
