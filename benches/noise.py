#!/usr/bin/env python3
"""Noise bench: held-chopper .noise, folded by the model.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure
is an estimate: .noise with the choppers held straight at the odd harmonics of the chopping
frequency, each part referred to the input and folded by model.noise. In the same run, one piece
of the bias resistor alone must give the thermal noise of its DC resistance.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model import noise as folding  # noqa: E402

FCH = 20e3
# Odd harmonics 1..21 (20 to 420 kHz): beyond 21 a white part keeps 1.8 % of its folded power,
# which the model's power-law tail adds. The second stage's share rises with n here, where CH2
# is held; clocked, it lies after CH2 and does not fold, so the tail errs high.
LAST_HARMONIC = 21
# spectrum for the datasheet: 10 points a decade
SWEEP = (10, 10.0, 1e6)
VOCM = 0.6
VICM = 0.35
CODE = 16

# block instance of ccia -> part of the sum; anything outside xdut is a bench element
PARTS = {"xrbp": "rb", "xrbn": "rb",
         "xota": "ota", "xcmfb": "ota", "xbias": "ota",
         "xrrl": "rrl",
         "xarray": "array"}
IP_PARTS = ("rb", "ota", "rrl", "array")
BENCH = "bench"
# devices listed by their folded input-referred noise, largest first
TOP_DEVICES = 5

# A railed stage has lost its gain and voids the noise: the operating point must sit near its
# references (outputs at vocm, summing nodes and integrators at vicm), and each feedback node
# must follow its output through the held chopper, which shows that the bench's shunts found it.
OP_LIMITS = (("v(outp)", VOCM, 0.1), ("v(outn)", VOCM, 0.1),
             ("v(xdut.sp)", VICM, 0.025), ("v(xdut.sn)", VICM, 0.025),
             ("v(xdut.xrrl.intp)", VICM, 0.1), ("v(xdut.xrrl.intn)", VICM, 0.1))
FOLLOWERS = (("v(xdut.xarray.fp)", "v(outn)", 0.01), ("v(xdut.xarray.fn)", "v(outp)", 0.01))
OP_NAMES = sorted({name for name, _, _ in OP_LIMITS} | {name for pair in FOLLOWERS for name in pair[:2]})

# Rhigh check: at 0 V the piece is in equilibrium, so Nyquist sets its noise to 4kT/R at any
# frequency whatever the model's parameters. The band admits a model's numerics and catches a
# temperature 15 K off, a source counted twice or one missing.
RHIGH_BAND = (0.95, 1.05)
RHIGH_PROBE_V = 0.01


# the block runs' error: a failed run, an unread figure or a void estimate
BenchError = blocks.BlockError


def progress(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


def pins(code):
    return [f"vt{bit} t{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}" for bit in range(5)]


def macro_deck(header, netlist):
    frequencies = f"lin {LAST_HARMONIC} {FCH:g} {LAST_HARMONIC * FCH:g}"
    lines = ["noise: macro with the choppers held straight",
             f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT}/ip/ccia.sp"',
             "* bridge balanced, on its own supply; the .noise input in series with one arm",
             "vbridge bridge 0 {vdd}",
             "rtp bridge inpb 1k", "rbp inpb 0 1k", "rtn bridge inn 1k", "rbn inn 0 1k",
             "vnoise inpb inp dc 0 ac 1",
             "* supply, bias and references",
             "vdd vdd 0 {vdd}", "iib ib 0 2u", f"vocm vocm 0 {VOCM}", f"vicm vicm 0 {VICM}",
             "* choppers held straight, reset low, trim code 16",
             "vclk clk 0 {vdd}", "vclkb clkb 0 0", "vrst rst 0 0", *pins(CODE),
             "xdut inp inn outp outn vdd 0 ib vocm vicm clk clkb rst t0 t1 t2 t3 t4 ccia",
             "cloadp outp 0 5p", "cloadn outn 0 5p",
             "* With the choppers held nothing sets the outputs or the integrators at DC. A noiseless",
             "* 1 nS across each Cfb and each Cint does; it is 2 % of Cfb's admittance at 20 kHz and",
             "* holds the operating point with any bias resistor from 3 MOhm up.",
             "gdcfp xdut.sp 0 xdut.sp xdut.xarray.fp 1n", "gdcfn xdut.sn 0 xdut.sn xdut.xarray.fn 1n",
             "gdcip xdut.xrrl.sump 0 xdut.xrrl.sump xdut.xrrl.intp 1n",
             "gdcin xdut.xrrl.sumn 0 xdut.xrrl.sumn xdut.xrrl.intn 1n",
             ".control",
             "op",
             "print " + " ".join(OP_NAMES),
             "set filetype=ascii",
             f"noise v(outp,outn) vnoise {frequencies} 1",
             "setplot noise1",
             "write noise_harmonics.raw",
             f"noise v(outp,outn) vnoise dec {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g} 1",
             "setplot noise3",
             "write noise_sweep.raw",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rhigh_deck(header):
    lines = ["noise: one bias resistor piece, short-circuit current noise and DC resistance",
             f'.include "{header}"',
             "* one piece of rbias, its ends held at 0 V",
             "xpiece a 0 0 rhigh w=0.5u l=1544u",
             "vshort a 0 dc 0",
             "iinject 0 a dc 0 ac 1",
             "hsense sense 0 vshort 1",
             ".control",
             f"noise v(sense) iinject lin 1 {FCH:g} {FCH:g}",
             "print inoise_spectrum",
             f"alter vshort dc = {RHIGH_PROBE_V:g}",
             "op",
             "let current_plus = i(vshort)",
             "print current_plus",
             f"alter vshort dc = {-RHIGH_PROBE_V:g}",
             "op",
             "let current_minus = i(vshort)",
             "print current_minus",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    """Run one deck and return its log; an error or a transient operating point voids it."""
    progress(f"running {name}")
    return check_log(blocks.run_deck(folder, name, text), name)


def check_log(log, name="run"):
    if re.search(r"(?im)^\s*(error|fatal)\b|simulation interrupted|timestep too small", log):
        raise BenchError(f"{name}: ngspice reported an error; see {name}.log")
    if re.search(r"(?i)transient op", log):
        raise BenchError(f"{name}: the operating point came from the transient fallback; refused")
    return log


read_values = blocks.read_values


def check_operating_point(values):
    for name, target, limit in OP_LIMITS:
        if abs(values[name] - target) > limit:
            raise BenchError(f"operating point: {name} = {values[name]:.4f} V, more than "
                             f"{limit * 1e3:g} mV from {target:g} V")
    for name, follows, limit in FOLLOWERS:
        if abs(values[name] - values[follows]) > limit:
            raise BenchError(f"operating point: {name} = {values[name]:.4f} V does not follow "
                             f"{follows} = {values[follows]:.4f} V")


def read_raw(path):
    """An ngspice ASCII raw file of real vectors: (names, values[vector, point])."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise BenchError(f"{path}: no Variables section")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no readable variable and point counts") from None
    if header.get("Flags") != "real":
        raise BenchError(f"{path}: flags {header.get('Flags')!r}, not real")
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) != 4 or fields[1] != str(len(names)):
            raise BenchError(f"{path}: variable line {line!r}")
        names.append(fields[2])
    if len(names) != count or lines[start + count].strip() != "Values:":
        raise BenchError(f"{path}: {len(names)} of {count} variables, then no Values section")
    tokens = " ".join(lines[start + count + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise BenchError(f"{path}: {len(tokens)} numbers for {points} points of {count} vectors")
    values = np.empty((count, points))
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise BenchError(f"{path}: point {point} is numbered {row[0]!r}")
        try:
            values[:, point] = [float(token) for token in row[1:]]
        except ValueError:
            raise BenchError(f"{path}: an unreadable number at point {point}") from None
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: a value is not finite")
    return names, values


def device_totals(names):
    """Each device's total output noise vector: the onoise_ vectors that others extend by '_source'."""
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in vectors if any(other.startswith(name + "_") for other in vectors)]
    if len(set(totals)) != len(totals):
        raise BenchError("a device's total noise vector appears twice")
    if not totals:
        raise BenchError("no device noise vectors: was .noise run with pts_per_summary?")
    return totals


def instance_path(vector):
    """onoise_n.xdut.xota.xinp.nsg13_lv_pmos -> ['xdut', 'xota', 'xinp', 'nsg13_lv_pmos']."""
    path = vector[len("onoise_"):].split(".")
    # a device inside a subcircuit is named by its type letter first
    return path[1:] if len(path) > 1 else path


def part_of(vector):
    path = instance_path(vector)
    if path[0] != "xdut":
        return BENCH
    if len(path) < 3 or path[1] not in PARTS:
        raise BenchError(f"{vector}: no part for block {'.'.join(path[:2])}")
    return PARTS[path[1]]


def input_referred_devices(names, values):
    """Frequencies, the gain, and each device's input-referred density in V^2/Hz at each point."""
    index = {name: number for number, name in reversed(list(enumerate(names)))}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in index:
            raise BenchError(f"no {needed} vector")
    onoise = values[index["onoise_spectrum"]]
    inoise = values[index["inoise_spectrum"]]
    if not np.all(onoise > 0) or not np.all(inoise > 0):
        raise BenchError("a total noise density is not positive")
    devices = {vector: values[index[vector]] ** 2 for vector in device_totals(names)}
    summed = sum(devices.values())
    # the devices must account for the whole output noise
    if not np.allclose(summed, onoise ** 2, rtol=1e-6, atol=0):
        worst = np.max(np.abs(summed / onoise ** 2 - 1))
        raise BenchError(f"the devices' noise differs from the total by up to {worst:.2e}")
    # Held, the ripple loop feeds the output back through Csense, Cint and Gm3 at every
    # frequency, which lowers this gain to about 14.5; the parts ahead of it share it.
    gain = onoise / inoise
    return values[index["frequency"]], gain, {vector: psd / gain ** 2 for vector, psd in devices.items()}


def input_referred_parts(names, values):
    """Frequencies, the gain, and each part's input-referred density in V^2/Hz at each point."""
    frequency, gain, devices = input_referred_devices(names, values)
    parts = {}
    for vector, psd in devices.items():
        part = part_of(vector)
        parts[part] = parts.get(part, 0) + psd
    return frequency, gain, parts


def harmonic_points(frequency):
    """The odd harmonics and the index of each one's single point."""
    harmonics = np.arange(1, LAST_HARMONIC + 1, 2)
    picks = []
    for n in harmonics:
        match = np.flatnonzero(np.isclose(frequency, n * FCH, rtol=1e-6))
        if len(match) != 1:
            raise BenchError(f"no single point at {n} x fch")
        picks.append(match[0])
    return harmonics, picks


def harmonic_parts(names, values):
    """Each IP part's input-referred density at the odd harmonics; the held gain at fch."""
    frequency, gain, parts = input_referred_parts(names, values)
    harmonics, picks = harmonic_points(frequency)
    missing = [part for part in IP_PARTS if part not in parts]
    if missing:
        raise BenchError(f"no devices of part {', '.join(missing)}")
    return harmonics, gain[picks[0]], {part: psd[picks] for part, psd in parts.items()}


def device_name(vector):
    """onoise_n.xdut.xota.xinp.nsg13_lv_pmos -> xota.xinp; a bench element keeps its own name."""
    path = instance_path(vector)
    return ".".join(path[1:-1]) if path[0] == "xdut" and len(path) > 2 else ".".join(path)


def top_devices(names, values, count=TOP_DEVICES):
    """The devices of the IP with the largest input-referred noise folded to baseband over the
    computed harmonics (no tail): [(name, V^2/Hz)], largest first."""
    frequency, _, devices = input_referred_devices(names, values)
    harmonics, picks = harmonic_points(frequency)
    weights = folding.weight(harmonics)
    folded = [(device_name(vector), float(np.sum(weights * psd[picks])))
              for vector, psd in devices.items() if part_of(vector) != BENCH]
    return sorted(folded, key=lambda pair: pair[1], reverse=True)[:count]


def write_spectrum(path, names, values):
    frequency, gain, parts = input_referred_parts(names, values)
    columns = {"frequency_hz": frequency, "gain": gain,
               "ip_nv": np.sqrt(sum(parts.get(part, 0) for part in IP_PARTS)) * 1e9,
               **{f"{part}_nv": np.sqrt(parts.get(part, np.zeros_like(frequency))) * 1e9
                  for part in (*IP_PARTS, BENCH)}}
    table = np.column_stack(list(columns.values()))
    np.savetxt(path, table, delimiter=",", header=",".join(columns), comments="", fmt="%.6g")


def thermal_ratio(log, temp_c):
    """Short-circuit current noise of the piece over 4kT/R, R from its DC current at +-probe."""
    values = read_values(log, ("inoise_spectrum", "current_plus", "current_minus"), "rhigh")
    conductance = (values["current_minus"] - values["current_plus"]) / (2 * RHIGH_PROBE_V)
    if not conductance > 0:
        raise BenchError(f"rhigh: conductance {conductance:g} S is not positive")
    ratio = values["inoise_spectrum"] ** 2 / folding.thermal_current(1 / conductance, temp_c)
    return ratio, 1 / conductance


def check_thermal(ratio):
    if not RHIGH_BAND[0] <= ratio <= RHIGH_BAND[1]:
        raise BenchError(f"rhigh: noise over 4kT/R is {ratio:.4f}, outside {RHIGH_BAND}: "
                         "the estimate is void")


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            sys.exit(f"noise: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    try:
        ratio, resistance = thermal_ratio(run_deck(folder, "rhigh", rhigh_deck(header)), temp_c)
        progress(f"rhigh piece {resistance / 1e6:.4g} MOhm, noise over 4kT/R {ratio:.4f}")
        check_thermal(ratio)
        log = run_deck(folder, "macro", macro_deck(header, netlist))
        point = read_values(log, OP_NAMES, "macro")
        progress("operating point " + ", ".join(f"{name} {value:.4f}" for name, value in sorted(point.items())))
        check_operating_point(point)
        harmonic_run = read_raw(folder / "noise_harmonics.raw")
        harmonics, gain, parts = harmonic_parts(*harmonic_run)
        top = top_devices(*harmonic_run)
        write_spectrum(folder / "noise_spectrum.csv", *read_raw(folder / "noise_sweep.raw"))
        terms = {part: folding.fold_terms(harmonics, psd) for part, psd in parts.items()}
        folded = {part: sum(pair) for part, pair in terms.items()}
        ip = {part: folded[part] for part in IP_PARTS}
        vn = folding.total(ip)
        tail = sum(terms[part][1] for part in IP_PARTS) / vn ** 2
        ip_fch = sum(parts[part][0] for part in IP_PARTS)
    except (BenchError, folding.NoiseError) as error:
        sys.exit(f"noise: {error}")
    progress("estimate from .noise with the choppers held, folded over odd harmonics 1.."
             f"{LAST_HARMONIC} of {FCH / 1e3:g} kHz and a power-law tail")
    figures = {"vn_nv": vn * 1e9,
               **{f"{part}_nv": math.sqrt(ip[part]) * 1e9 for part in IP_PARTS},
               "bench_nv": math.sqrt(folded.get(BENCH, 0.0)) * 1e9,
               "vn_fch_nv": math.sqrt(ip_fch) * 1e9,
               "gain_fch": gain,
               "tail_pct": tail * 100,
               "rhigh_mohm": resistance / 1e6,
               "rhigh_thermal_ratio": ratio}
    for rank, (device, psd) in enumerate(top, 1):
        progress(f"device {rank}: {device} {math.sqrt(psd) * 1e9:.4g} nV/rtHz")
        figures[f"top{rank}_nv"] = math.sqrt(psd) * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
