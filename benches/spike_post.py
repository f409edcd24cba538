#!/usr/bin/env python3
"""Chopper-edge spikes and the chopping-frequency amplitude of the differential output, from a
clocked bench's waveform.

Usage: spike_post.py START:STOP [START:STOP ...]   (seconds; one window a DC input)
"""

import os
import sys
from pathlib import Path

import numpy as np

from ripple_post import BadWaveform, read_waveform

# resampling step: the waveform's own steps crowd at the clock edges and would bias a median
GRID = 5e-9
# band around the end of each half period that a following ADC should sample in
BAND = 1e-3
END = 1e-6
# A spike may start a little before the bench's clock crosses vdd/2 (the choppers switch at
# their own thresholds, behind 1 kOhm), so each half period is taken from this much before its edge.
LEAD = 0.1e-6


def window(text):
    try:
        start, stop = (float(value) for value in text.split(":"))
    except ValueError:
        raise BadWaveform(f"window {text!r} is not START:STOP in seconds") from None
    if not 0 <= start < stop:
        raise BadWaveform(f"window {text!r} is empty")
    return start, stop


def clock_edges(time, clock, threshold):
    """Times where the clock crosses the threshold either way."""
    above = clock > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    share = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def spikes(time, vout, clock, vdd, start, stop):
    """Over the whole half periods of the window: the median, the largest excursion from it, the
    longest time after a clock edge until the output stays within BAND of where that half period
    ends (its last microsecond), and the amplitude at the chopping frequency (the mean of the
    output times the clock as +-1; positive when the output is higher while the clock is high)."""
    if time[0] > start or time[-1] < stop:
        raise BadWaveform(f"the run covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    edges = clock_edges(time, clock, vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    # whole periods only, so that the clock spends as long high as low
    edges = edges[:len(edges) - (len(edges) - 1) % 2]
    if len(edges) < 3:
        raise BadWaveform(f"only {len(edges)} clock edges between {start:g} and {stop:g} s")
    grid = np.arange(edges[0], edges[-1], GRID)
    values = np.interp(grid, time, vout)
    sign = np.where(np.interp(grid, time, clock) > vdd / 2, 1.0, -1.0)
    median = np.median(values)
    excursion = np.abs(values - median)
    spike = excursion.max()
    settle = 0.0
    for first, last in zip(edges[:-1], edges[1:]):
        half = (grid >= first - LEAD) & (grid < last - LEAD)
        end = values[half & (grid >= last - LEAD - END)].mean()
        outside = np.nonzero(half & (np.abs(values - end) > BAND))[0]
        if len(outside):
            settle = max(settle, grid[outside[-1]] + GRID - first)
    return median, spike, settle, np.mean(values * sign)


def figures(time, vout, clock, vdd, windows):
    """spike_mv, spike_us and chop_amp_mv: the worst over the windows; each window's own beside them."""
    values = {}
    for number, (start, stop) in enumerate(windows, 1):
        median, spike, settle, chop = spikes(time, vout, clock, vdd, start, stop)
        values[f"vout{number}_mv"] = median * 1e3
        values[f"chop{number}_mv"] = chop * 1e3
        values[f"spike{number}_mv"] = spike * 1e3
        values[f"spike{number}_us"] = settle * 1e6
    values["spike_mv"] = max(values[f"spike{number}_mv"] for number in range(1, len(windows) + 1))
    values["spike_us"] = max(values[f"spike{number}_us"] for number in range(1, len(windows) + 1))
    values["chop_amp_mv"] = max((values[f"chop{number}_mv"] for number in range(1, len(windows) + 1)), key=abs)
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        sys.exit("spike_post: SIGNOFF_VDD is not set")
    print(f"spike_post: reading {folder / 'spike.dat'}", file=sys.stderr)
    try:
        if len(sys.argv) < 2:
            raise BadWaveform("no window given")
        windows = [window(text) for text in sys.argv[1:]]
        values = figures(*read_waveform(folder / "spike.dat"), float(os.environ["SIGNOFF_VDD"]), windows)
    except BadWaveform as error:
        sys.exit(f"spike_post: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
