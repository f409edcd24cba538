#!/usr/bin/env python3
"""Datasheet plots and results table"""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ripple_post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results table: written by doc/plots.py (make plots); do not edit by hand -->"
END = "<!-- end of results table -->"

# where each row's figure comes from
SOURCES = {
    "noise": "model: .noise of the blocks at 20 kHz and its odd harmonics, folded",
    "noise_tt_margin": "model: .noise of the blocks at 20 kHz and its odd harmonics, folded",
    "noise_margin": "model: .noise of the blocks at 20 kHz and its odd harmonics, folded",
    "model_gain": "model against transistors",
    "trim_choice": "model, 2000 draws",
}
TRANSISTORS = "transistors: every block extracted"


class ResultsError(Exception):
    pass


def say(text):
    print(f"plots: {text}", file=sys.stderr, flush=True)


# reading a run

def read_values(path):
    """Row figures of a signoff run: {row: [(corner, value, unit)]}, in the file's order."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing: run make signoff first")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values table (columns {reader.fieldnames})")
        for line in reader:
            corner = re.split(r"[ ,]", line["where"].strip(), maxsplit=1)[0]
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: row {line['row']} at {line['where']} reads {line['value']!r}") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}: row {line['row']} at {line['where']} is {line['value']}")
            rows.setdefault(line["row"], []).append((corner, value, line["unit"]))
    if not rows:
        raise ResultsError(f"{path} holds no figures")
    return rows


def read_printed(path):
    """'name = number' lines of a bench's log."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    values = {}
    for name, text in re.findall(r"(?m)^(\w+) = (\S+)\s*$", path.read_text()):
        try:
            values[name] = float(text)
        except ValueError:
            raise ResultsError(f"{path}: {name} reads {text!r}") from None
    if not values:
        raise ResultsError(f"{path} prints no figures")
    return values


def read_columns(path):
    """A CSV of numbers with a header line: {column: array}."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header:
            raise ResultsError(f"{path} is empty")
        try:
            data = np.array([[float(word) for word in line] for line in reader if line], dtype=float)
        except ValueError as error:
            raise ResultsError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) == 0:
        raise ResultsError(f"{path}: {data.shape} does not fit {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise ResultsError(f"{path}: a value is not finite")
    return {name.strip(): data[:, index] for index, name in enumerate(header)}


# results table

def worst(values, low=None, high=None):
    """The value nearest its limit: least for a lower limit, greatest for an upper one,
    least margin to either end for a band."""
    values = list(values)
    if not values:
        raise ResultsError("no values to judge")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    raise ResultsError("a row with no limit")


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        if spec["min"] == -spec["max"]:
            return f"+-{spec['max']:g}{unit}"
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return f"at least {spec['min']:g}{unit}"


def number(value):
    # a model mean of a few aV is zero to the table's precision
    if abs(value) < 1e-6:
        return "0"
    return f"{value:.5g}" if abs(value) < 1e5 else f"{value:.0f}"


def corner_text(values):
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def table(limits, rows, own_specs=()):
    """Markdown table: each row's figures at the three corners and its worst."""
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Worst | Source |",
             "|---|---|---|---|---|---|---|"]
    for spec in [*limits, *own_specs]:
        name = spec["name"]
        if name not in rows:
            lines.append(f"| {spec['about']} | {limit_text(spec)} | not measured | | | | |")
            continue
        by_corner = {corner: [value for where, value, _ in rows[name] if where == corner] for corner in CORNERS}
        cells = [corner_text(by_corner[corner]) if by_corner[corner] else "" for corner in CORNERS]
        every = [value for values in by_corner.values() for value in values]
        source = SOURCES.get(name, TRANSISTORS)
        lines.append(f"| {spec['about']} | {limit_text(spec)} | {' | '.join(cells)} | "
                     f"{number(worst(every, spec.get('min'), spec.get('max')))} | {source} |")
    return "\n".join(lines)


def corner_values(rows, name):
    """{corner: [values]} of one row."""
    if name not in rows:
        raise ResultsError(f"row {name} is not in the run")
    return {corner: [value for where, value, _ in rows[name] if where == corner] for corner in CORNERS}


def model_table(rows, printed):
    """Model figures beside the transistor rows that measure the same thing, at each corner.
    printed: {corner: the model bench's figures}."""
    def transistors(name):
        return {corner: values[0] for corner, values in corner_values(rows, name).items()}

    offsets = corner_values(rows, "offset")
    for corner, bounds in offsets.items():
        if len(bounds) != 2:
            raise ResultsError(f"offset at {corner}: {len(bounds)} values, not the two 3-sigma bounds")
    pairs = [
        ("Gain at code 16, 10 mV, two-point", "gain16", {c: printed[c]["gain16_transistors"] for c in CORNERS}),
        ("Ripple loop settling (ms)", "rrl_settle_ms", transistors("rrl_settle")),
        ("Reversed ripple (%)", "rrl_overshoot_pct", transistors("rrl_overshoot")),
        ("Output ripple, 1 to 2 ms (mVpp)", "rrl_ripple_pp_mv", transistors("rrl_ripple")),
        ("Input offset, mean (uV)", "offset_mean_uv", {c: sum(offsets[c]) / 2 for c in CORNERS}),
        ("Input offset, sigma (uV)", "offset_sigma_uv", {c: (max(offsets[c]) - min(offsets[c])) / 6 for c in CORNERS}),
    ]
    lines = ["| Figure | " + " | ".join(f"{c} model | {c} transistors" for c in CORNERS) + " |",
             "|---|" + "---|---|" * len(CORNERS)]
    for label, name, measured in pairs:
        cells = [f"{number(printed[c][name])} | {number(measured[c])}" for c in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


NOISE_PARTS = (("Bias resistors", "rb_nv"), ("OTA, CMFB and bias", "ota_nv"), ("Ripple loop", "rrl_nv"),
               ("Array switches", "array_nv"), ("Total", "vn_nv"))


def noise_table(printed):
    """Each part's folded input noise at 100 Hz, nV/rtHz, at each corner."""
    lines = ["| Part | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, name in NOISE_PARTS:
        lines.append(f"| {label} | " + " | ".join(number(printed[c][name]) for c in CORNERS) + " |")
    return "\n".join(lines)


DEVICE_LINE = re.compile(r"^noise: device (\d+): (\S+) (\S+) nV/rtHz$")


def read_devices(path):
    """The noise bench's device list from its log: [(name, nV/rtHz)], in rank order."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    devices = []
    for line in path.read_text().splitlines():
        if not line.startswith("noise: device "):
            continue
        match = DEVICE_LINE.match(line)
        if not match or int(match.group(1)) != len(devices) + 1:
            raise ResultsError(f"{path}: device line {line!r}")
        try:
            devices.append((match.group(2), float(match.group(3))))
        except ValueError:
            raise ResultsError(f"{path}: device line {line!r}") from None
    if not devices:
        raise ResultsError(f"{path} lists no devices")
    return devices


def device_table(devices):
    """The largest device contributions at each corner: devices {corner: [(name, nV/rtHz)]}."""
    count = min(len(devices[corner]) for corner in CORNERS)
    lines = ["| Rank | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for rank in range(count):
        cells = [f"{devices[corner][rank][0]} {number(devices[corner][rank][1])}" for corner in CORNERS]
        lines.append(f"| {rank + 1} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


SPIKE_FIGURES = (("Spike at 10 mV (mV)", "clocked", "spike_mv"),
                 ("Back within 1 mV after an edge, 10 mV (us)", "clocked", "spike_us"),
                 ("Spike at +-20 mV (mV)", "clocked20", "spike_mv"),
                 ("Back within 1 mV after an edge, +-20 mV (us)", "clocked20", "spike_us"),
                 ("Output common mode minus vocm at +20 mV (mV)", "clocked20", "cm_pos_mv"),
                 ("Output common mode minus vocm at -20 mV (mV)", "clocked20", "cm_neg_mv"))


def edge_table(printed):
    """Chopper-edge spikes and the output common mode at each corner: printed
    {bench: {corner: figures}} from the clocked benches' logs and posts."""
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, bench, name in SPIKE_FIGURES:
        lines.append(f"| {label} | " + " | ".join(number(printed[bench][c][name]) for c in CORNERS) + " |")
    return "\n".join(lines)


def replace_between_markers(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("the datasheet needs exactly one pair of results-table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


# plots

def figure(width=6.0, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, alpha=0.3)
    return plt, fig, axis


def save(plt, fig, path, run_name):
    fig.text(0.99, 0.01, run_name, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    say(f"wrote {path.relative_to(ROOT)}")


def plot_gain_codes(run, out, run_name):
    plt, fig, axis = figure()
    for corner in CORNERS:
        columns = read_columns(run / "spec" / "model" / corner / "gain_codes.csv")
        axis.plot(columns["code"], columns["gain"], marker=".", label=corner)
    axis.axhline(20, color="k", lw=0.8)
    axis.axhspan(19.94, 20.06, color="g", alpha=0.1, label="+-0.3 %")
    axis.set_xlabel("trim code")
    axis.set_ylabel("gain")
    axis.set_title("Gain against trim code, typical chip (model)")
    axis.legend(fontsize=8)
    save(plt, fig, out / "gain_code.png", run_name)


def plot_trimmed(run, out, run_name):
    plt, fig, axis = figure()
    columns = read_columns(run / "spec" / "model" / "tt" / "draws.csv")
    untrimmed = 100 * (columns["gain_untrimmed"] / 20 - 1)
    trimmed = 100 * (columns["gain_trimmed"] / 20 - 1)
    span = max(0.5, float(np.abs(np.concatenate([untrimmed, trimmed])).max()) * 1.1)
    bins = np.linspace(-span, span, 81)
    axis.hist(untrimmed, bins=bins, histtype="step", lw=1.5, label="code 16, untrimmed")
    axis.hist(trimmed, bins=bins, alpha=0.5, label="code chosen by the production trim")
    for edge in (-0.3, 0.3):
        axis.axvline(edge, color="g", lw=0.8)
    codes, counts = np.unique(columns["chosen_code"].astype(int), return_counts=True)
    chosen = ", ".join(f"{code}: {count}" for code, count in zip(codes, counts))
    axis.set_xlabel(f"gain error at tt (%); codes chosen {chosen}")
    axis.set_ylabel(f"draws of {len(columns['draw'])}")
    axis.set_title("Gain over the model's mismatch draws, before and after trim")
    axis.legend(fontsize=8)
    save(plt, fig, out / "trimmed_gain.png", run_name)


def plot_ripple(run, out, run_name):
    plt, fig, axis = figure()
    folder = run / "spec" / "ripple" / "tt"
    time, vout, clock = ripple_post.read_waveform(folder / "ripple.dat")
    rows = ripple_post.periods(time, vout, clock, 0.6)
    axis.plot(rows[:, 0] * 1e3, rows[:, 3] * 1e3, ".", ms=3, label="transistors (ripple bench)")
    model = read_columns(run / "spec" / "model" / "tt" / "ripple_model.csv")
    axis.plot(model["time_ms"], model["amplitude_mv"], lw=1.2, label="model")
    axis.set_xlabel("time from the reset (ms)")
    axis.set_ylabel("output square wave (mV, signed)")
    axis.set_title("Ripple loop settling from reset, 2 mV OTA offset, tt")
    axis.legend(fontsize=8)
    save(plt, fig, out / "ripple_settling.png", run_name)


NOISE_LABELS = {"ip_nv": "total", "rb_nv": "bias resistors", "ota_nv": "OTA, CMFB, bias",
                "rrl_nv": "ripple loop", "array_nv": "array switches"}


def plot_noise(run, out, run_name):
    plt, fig, axis = figure()
    columns = read_columns(run / "spec" / "noise" / "tt" / "noise_spectrum.csv")
    frequency = columns["frequency_hz"]
    shown = (frequency >= 2e3) & (frequency <= 1e6)
    for name, label in NOISE_LABELS.items():
        axis.loglog(frequency[shown], columns[name][shown], lw=2 if name == "ip_nv" else 1, label=label)
    for harmonic in range(1, 22, 2):
        axis.axvline(harmonic * 20e3, color="0.8", lw=0.5)
    folded = read_printed(run / "spec" / "noise" / "tt" / "command.log")["vn_nv"]
    axis.axhline(folded, color="k", ls="--", lw=0.8, label=f"folded to 100 Hz: {folded:.1f} nV")
    axis.set_xlabel("frequency (Hz), choppers held; grey: 20 kHz and its odd harmonics")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input-referred noise by part, tt (.noise estimate)")
    axis.legend(fontsize=7)
    save(plt, fig, out / "noise.png", run_name)


# the run's sources: a change here since the commit would make the commit misname the run
SOURCES_OF_RUN = ("ip", "benches", "model", "layout", "signoff")


def run_name(run):
    """The run named by the commit of its sources and the day it was made."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES_OF_RUN], cwd=ROOT,
                             capture_output=True, text=True)
    if commit.returncode != 0 or changed.returncode != 0:
        raise ResultsError("git failed; the run can't be named")
    if changed.stdout.strip():
        raise ResultsError("sources differ from the commit, so it can't name the run:\n" + changed.stdout)
    values = run / "spec" / "values.csv"
    if not values.is_file():
        raise ResultsError(f"{values} is missing: run make signoff first")
    day = datetime.date.fromtimestamp(values.stat().st_mtime).isoformat()
    return f"signoff run signoff/ccia.toml, commit {commit.stdout.strip()}, {day}"


def plot_spikes(run, out, run_name):
    plt, fig, axis = figure()
    folder = run / "spec" / "clocked" / "tt"
    time, vout, clock = ripple_post.read_waveform(folder / "spike.dat")
    shown = (time >= 0.9e-3) & (time <= 0.95e-3)
    axis.plot((time[shown] - 0.9e-3) * 1e6, vout[shown] * 1e3, lw=1, label="differential output")
    axis.plot((time[shown] - 0.9e-3) * 1e6, clock[shown] / clock.max() * 20 + 150, lw=0.8, color="0.6",
              label="clk (scaled)")
    # the datasheet's sampling window: from 5 us after each edge to the next edge
    for start in (5, 30):
        axis.axvspan(start, start + 20, color="g", alpha=0.08, label="sampling window" if start == 5 else None)
    axis.set_xlabel("time from 0.9 ms (us)")
    axis.set_ylabel("output (mV)")
    axis.set_title("Output around the chopper edges, 10 mV input, tt")
    axis.legend(fontsize=8)
    save(plt, fig, out / "edge_spikes.png", run_name)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots and results table from a signoff run")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "ccia"),
                        help="folder of a whole signoff run of signoff/ccia.toml")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args()
    run = Path(arguments.run).resolve()
    out = ROOT / "doc"
    try:
        name = run_name(run)
        say(f"reading {run}")
        config = tomllib.loads((ROOT / "signoff" / "ccia.limits.toml").read_text())
        own = tomllib.loads((ROOT / "signoff" / "ccia.toml").read_text()).get("spec", [])
        rows = read_values(run / "spec" / "values.csv")
        model = {corner: read_printed(run / "spec" / "model" / corner / "command.log") for corner in CORNERS}
        noise = {corner: read_printed(run / "spec" / "noise" / corner / "command.log") for corner in CORNERS}
        devices = {corner: read_devices(run / "spec" / "noise" / corner / "command.log") for corner in CORNERS}
        edges = {bench: {corner: {**read_printed(run / "spec" / bench / corner / "run.log"),
                                  **read_printed(run / "spec" / bench / corner / "post.log")}
                         for corner in CORNERS} for bench in ("clocked", "clocked20")}
        block = "\n\n".join([
            f"Made from `{name}`.", table(config["spec"], rows, own),
            "The model's figures beside the transistor benches' (the model bench and the rows' benches "
            "of the same run; the transistor offset sigma is the row's 3-sigma span over 6):",
            model_table(rows, model),
            "The noise estimate by part, folded to 100 Hz (noise bench of the same run, nV/rtHz):",
            noise_table(noise),
            "The five largest devices, each folded to 100 Hz over the computed harmonics and referred "
            "to the input (noise bench of the same run, nV/rtHz):",
            device_table(devices),
            "Chopper-edge spikes and the output common mode (clocked and clocked20 benches of the same "
            "run, transistors):",
            edge_table(edges)])
        datasheet = Path(arguments.datasheet)
        datasheet.write_text(replace_between_markers(datasheet.read_text(), block))
        say(f"wrote the results table into {datasheet.relative_to(ROOT)}")
        plot_noise(run, out, name)
        plot_gain_codes(run, out, name)
        plot_ripple(run, out, name)
        plot_trimmed(run, out, name)
        plot_spikes(run, out, name)
    except (ResultsError, ripple_post.BadWaveform, OSError, KeyError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
