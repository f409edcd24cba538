"""Ripple-reduction loop: settling from the reset and residual ripple.

The OTA's offset leaves CH2 as a square wave at the output; D is the output while the clock is
high (choppers straight):
  D = (C_T / Cfb) Vos,eff + X,        dX/dt = Vos,eff / (Rb Cfb)
  Vos,eff = Vos - (Gm3 / gm1) Vint
X is the differential charge on Cfb over Cfb: what Rb drains from the summing nodes, plus the
output that the reset leaves on it. Csense carries the demodulated output charge into the
integrators, whose input Ve the sense path cannot tell from the output:
  Cint dVint = Cs (dD - dVe)                          between clock edges
  Cint dVint = Cs (D_before + D_after - Ve_before - Ve_after)   at each edge (output D to -D)
  Ve = Vint / Aint + Ve0
Aint is the integrators' DC gain and Ve0 their mismatch offset (none in the ripple bench).
Averaged over the 2 fch edges a second, the edges' staircase a quarter period late:
  dVint/dt = 4 fch Cs (D - Ve) / Cint + (Cs / Cint) d(D - Ve)/dt
  L(s) = (Gm3 / gm1) (C_T / Cfb) (1 + 1 / (s Rb C_T)) H / (1 + H / Aint)
  H(s) = (Cs / Cint) (1 + 4 fch exp(-s / (4 fch)) / s)
At the reset's release Vint = 0 and X is the output in reset; the output's step from X to
(C_T / Cfb) Vos + X reaches the integrators through Csense like any other change of D.

Block values at the corner (choppers held straight):
  Vos, Gm3 / gm1  OTA with CMFB and the ripple loop in reset, loop closed at DC only: Vos from the
                  operating point with the input pair skewed in a copy of the netlist (model/skew.py);
                  Gm3 / gm1 = (dVout / dVint) / (dVout / dVin)
                  at a low frequency, Vint driven by a current into the integrator outputs
  Cs, Cint, Aint  ripple loop alone: Cs = Im(I_out) / w at fch; Cint = Cs / (-dVint / dVout) at fch,
                  the integrating capacitance that the sense path sees; Aint = -dVint / dVsum
  C_T, Cfb        array at code 16, as the gain model measures them; C_T adds the OTA's input
  Rb              one bias resistor, Re(Z) at a low frequency (the loop's) and at fch
  output in reset array, OTA, CMFB and ripple loop in reset, the input pair skewed, clock high
"""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import blocks
from model.skew import RIPPLE_SKEW
from model import skew as skewing

FCH = 20e3
LIMIT_PP = 12e-3
CODE = 16
# bench fixture: rst released at 5 us, first (falling) clock edge at 25 us, 20 us after it
RESET_RELEASE = 5e-6
FIRST_EDGE = 20e-6
# ripple bench: a 2 ms run, ripple read over 1 to 2 ms
STOP = 2e-3
LATE = (1e-3, 2e-3)
# block runs: "DC" gains, and Rb at a low frequency
LOW_FREQUENCY = 0.1
RB_LOW_FREQUENCY = 1.0
STEPS_A_PERIOD = 400
# Gm3's drains at the first stage's output level, 0.44 to 0.47 V
D1_LEVEL = 0.45


@dataclass(frozen=True)
class Loop:
    """The loop's parameters at one corner."""
    vos: float         # OTA offset, V
    gm_ratio: float    # Gm3 / gm1
    cs: float          # sense capacitor, F
    cint: float        # integrating capacitor, F
    ct: float          # total summing-node capacitance, F
    cfb: float         # feedback capacitor, F
    rb: float          # bias resistor, Ohm
    aint: float        # integrators' DC gain
    start: float = 0.0  # output in reset, V
    fch: float = FCH
    ve0: float = 0.0   # integrators' mismatch offset, V

    @property
    def gain(self):
        """C_T / Cfb: output per volt of offset at the summing nodes."""
        return self.ct / self.cfb


def check(loop):
    """A loop that the model can use: finite, positive parts and a correction that opposes the offset."""
    for name in ("cs", "cint", "ct", "cfb", "rb", "aint", "fch"):
        value = getattr(loop, name)
        if not (math.isfinite(value) and value > 0):
            raise blocks.BlockError(f"ripple loop: {name} = {value!r} is not positive")
    for name in ("vos", "start", "ve0"):
        if not math.isfinite(getattr(loop, name)):
            raise blocks.BlockError(f"ripple loop: {name} = {getattr(loop, name)!r}")
    if not (math.isfinite(loop.gm_ratio) and loop.gm_ratio > 0):
        raise blocks.BlockError(f"ripple loop: Gm3/gm1 = {loop.gm_ratio!r}: the correction does not oppose the offset")
    return loop


def loop_gain(loop, frequency):
    """L(j 2 pi f), complex, for an array of frequencies."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    sense = (loop.cs / loop.cint) * (1 + 4 * loop.fch * np.exp(-s / (4 * loop.fch)) / s)
    return loop.gm_ratio * loop.gain * (1 + 1 / (s * loop.rb * loop.ct)) * sense / (1 + sense / loop.aint)


def crossover(loop, low=1e-3, high=1e6, per_decade=400):
    """Frequency of the last downward 0 dB crossing of |L|, and the phase margin there in degrees."""
    frequency = np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)
    value = loop_gain(loop, frequency)
    magnitude = np.abs(value)
    down = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(down):
        raise blocks.BlockError(f"ripple loop: |L| does not fall through 1 between {low:g} and {high:g} Hz")
    index = down[-1]
    # unwrapped phase from the lowest frequency, where both integrators' phase is known
    phase = np.degrees(np.unwrap(np.angle(value)))
    share = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    fc = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return fc, margin


def response(loop, stop=STOP, first_edge=FIRST_EDGE, steps=STEPS_A_PERIOD):
    """Time from the reset, D and Vint, in steps of a period / steps (even)."""
    if steps < 2 or steps % 2:
        raise ValueError(f"steps {steps!r} a period must be even")
    step = 1 / (loop.fch * steps)
    count = int(math.ceil(stop / step)) + 1
    time = np.arange(count) * step
    first = int(round(first_edge / step))
    if abs(first * step - first_edge) > 1e-3 * step:
        raise ValueError(f"first edge {first_edge:g} s is not on the {step:g} s grid")
    # charge into Cint per volt of charge that Rb drains, and per volt of output at an edge
    share = loop.cs / (loop.cint + loop.cs * loop.gm_ratio * loop.gain + loop.cs / loop.aint)
    drain = step / (loop.rb * loop.cfb)
    d = np.empty(count)
    vint = np.empty(count)
    # the release: the output steps from its reset value by (C_T / Cfb) Vos, through Csense too
    x, v = loop.start, share * loop.gain * loop.vos
    for n in range(count):
        if n:
            # Rb drains the summing nodes; the sense path follows the output's change
            offset = loop.vos - loop.gm_ratio * v
            dx = offset * drain / (1 + loop.gm_ratio * share * drain / 2)
            x += dx
            v += share * dx
        # clock edge: the output steps from D to -D through Csense
        if n >= first and (n - first) % (steps // 2) == 0:
            before = loop.gain * (loop.vos - loop.gm_ratio * v) + x
            v += 2 * share * (before - v / loop.aint - loop.ve0)
        d[n] = loop.gain * (loop.vos - loop.gm_ratio * v) + x
        vint[n] = v
    return time, d, vint


def half_periods(time, first_edge, fch):
    """Index of the half period after the first edge at each time (-1 before it)."""
    return np.floor((np.asarray(time) - first_edge) * 2 * fch + 1e-6).astype(int)


def chopped(time, d, first_edge, fch):
    """Output from D: the clock starts high and falls first at first_edge; D is the output while it is high."""
    half = half_periods(time, first_edge, fch)
    high = (half < 0) | (half % 2 == 1)
    return np.where(high, d, -d)


def periods(time, d, first_edge, fch):
    """One row a whole clock period (falling edge to falling edge): start, stop, peak to peak of
    the output, signed amplitude (the mean of D over the period)."""
    time, d = np.asarray(time, dtype=float), np.asarray(d, dtype=float)
    if time.shape != d.shape or time.ndim != 1 or not np.all(np.isfinite(d)):
        raise ValueError("time and D are not one finite curve")
    output = chopped(time, d, first_edge, fch)
    half = half_periods(time, first_edge, fch)
    rows = []
    for index in range(int(half.max() + 1) // 2):
        inside = (half // 2 == index) & (half >= 0)
        if inside.sum() < 4:
            raise ValueError(f"period {index} has {inside.sum()} points")
        # the output lags its clock, so the bench's period opens on the output before the edge
        opening = np.nonzero(inside)[0][0]
        span = output[max(opening - 1, 0):opening + inside.sum()]
        start = first_edge + index / fch
        rows.append((start, start + 1 / fch, np.ptp(span), d[inside].mean()))
    if rows and rows[-1][1] > time[-1] + 1e-9 / fch:
        rows.pop()
    if not rows:
        raise ValueError("no whole clock period")
    return np.array(rows)


def settle_time(start, stop, peak, limit=LIMIT_PP):
    """End of the last period whose peak to peak exceeds the limit; the first start if none does."""
    over = np.nonzero(np.asarray(peak) > limit)[0]
    return float(stop[over[-1]]) if len(over) else float(start[0])


def overshoot(amplitude):
    """Largest amplitude of reversed phase over the largest of the first phase, in %."""
    amplitude = np.asarray(amplitude, dtype=float)
    if not len(amplitude) or not np.all(np.isfinite(amplitude)):
        raise ValueError("no finite amplitudes")
    strong = np.nonzero(np.abs(amplitude) >= 0.5 * np.abs(amplitude).max())[0]
    first = np.sign(amplitude[strong[0]]) if np.abs(amplitude).max() > 0 else 1.0
    same = np.abs(amplitude[np.sign(amplitude) == first])
    reversed_ = np.abs(amplitude[np.sign(amplitude) == -first])
    if not len(same) or same.max() == 0:
        return 0.0
    return 100 * (reversed_.max() if len(reversed_) else 0.0) / same.max()


def settling(loop, stop=STOP, first_edge=FIRST_EDGE):
    """Model's ripple envelope: end of each chopping period from the reset, and its peak to peak in V."""
    time, d, _ = response(check(loop), stop, first_edge)
    rows = periods(time, d, first_edge, loop.fch)
    return rows[:, 1], rows[:, 2]


def mean_output(time, d, start, stop, first_edge, fch):
    """Mean of the chopped output between two times."""
    output = chopped(time, d, first_edge, fch)
    inside = (time >= start - 1e-12) & (time <= stop + 1e-12)
    if inside.sum() < 4:
        raise ValueError(f"{inside.sum()} points between {start:g} and {stop:g} s")
    return float(np.trapezoid(output[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def window_mean(loop, start, stop, first_edge=FIRST_EDGE):
    """Model's mean output between two times from the reset: a loop still settling leaks its ripple into it."""
    time, d, _ = response(check(loop), stop + 2 / loop.fch, first_edge)
    return mean_output(time, d, start, stop, first_edge, loop.fch)


def figures(loop, stop=STOP, first_edge=FIRST_EDGE, reset_release=RESET_RELEASE, late=LATE):
    """Crossover, margin and the ripple bench's figures, times on the bench's axis."""
    fc, margin = crossover(check(loop))
    time, d, _ = response(loop, stop, first_edge)
    start, end, peak, amplitude = periods(time, d, first_edge, loop.fch).T
    start, end = start + reset_release, end + reset_release
    window = (start >= late[0] - 1e-9) & (end <= late[1] + 1e-9)
    if window.sum() < 3:
        raise ValueError(f"only {window.sum()} whole periods between {late[0]:g} and {late[1]:g} s")
    return {
        "crossover_khz": fc / 1e3,
        "phase_margin_deg": margin,
        "settle_ms": settle_time(start, end, peak) * 1e3,
        "overshoot_pct": float(overshoot(amplitude)),
        "ripple_pp_mv": peak[window].max() * 1e3,
        "first_amplitude_mv": amplitude[0] * 1e3,
        "last_amplitude_mv": amplitude[window][-1] * 1e3,
        **residual(loop),
    }


def residual(loop):
    """Ripple left once settled: Vos,eff = 0 holds Vint = Vos / (Gm3 / gm1), and the loop settles
    to D = Ve, the integrators' input, Vint / Aint (their finite gain) plus Ve0 (their mismatch)."""
    amplitude = loop.vos / loop.gm_ratio / loop.aint + loop.ve0
    return {"residual_amplitude_mv": amplitude * 1e3, "residual_pp_mv": 2 * abs(amplitude) * 1e3}


# block simulations

ota_circuit = blocks.ota_circuit


OTA_VALUES = ("vos", "a0", "a1", "a3", "cota_p", "cota_n")


def ota_deck(header, netlist, extra=()):
    """Vos, A0, A1 (to the first stage's outputs), A3 (from Gm3's input), Cota of the OTA in
    the netlist (skewed or not); extra: more control lines after the operating point."""
    w = f"(2 * pi * {blocks.TEST_FREQUENCY:g})"
    lines = ["ripple loop: OTA and Gm3", *ota_circuit(header, netlist),
             ".control", "op",
             "let vos = v(sn) - v(sp)", "print vos", *extra,
             "alter vsp acmag = 0.5", "alter vsn acmag = -0.5",
             f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}",
             "let a0 = real((v(outp) - v(outn)) / (v(sp) - v(sn)))",
             "let a1 = -real((v(d1p) - v(d1n)) / (v(sp) - v(sn)))",
             "print a0 a1",
             f"ac lin 1 {blocks.TEST_FREQUENCY:g} {blocks.TEST_FREQUENCY:g}",
             f"let cota_p = -imag(i(vsp)) / ({w} * 0.5)", f"let cota_n = imag(i(vsn)) / ({w} * 0.5)",
             "print cota_p cota_n",
             "alter vsp acmag = 0", "alter vsn acmag = 0",
             "alter iintp acmag = 0.5u", "alter iintn acmag = -0.5u",
             f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}",
             "let a3 = real((v(outp) - v(outn)) / (v(xrrl.intp) - v(xrrl.intn)))",
             "print a3",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


SENSE_VALUES = ("cs_p", "cs_n", "sense_gain", "aint")


def sense_deck(header, netlist):
    """Ripple loop alone, integrating (rst low), outputs driven at vocm, Gm3's drains at the first stage's level."""
    w = f"(2 * pi * {FCH:g})"
    lines = ["ripple loop: sense capacitors and integrators",
             f'.include "{header}"', f'.include "{netlist}"',
             "vdd vdd 0 {vdd}", "iib ib 0 2u", f"vvicm vicm 0 {blocks.VICM}", f"vd1 d1 0 {D1_LEVEL:g}",
             "vclk clk 0 {vdd}", "vclkb clkb 0 0", "vrst rst 0 0",
             "xbias ib pb vdd 0 bias",
             "xrrl outp outn d1 d1 vicm clk clkb rst pb intcm intcm vdd 0 rrl",
             f"voutp outp 0 dc {blocks.VOCM} ac 0", f"voutn outn 0 dc {blocks.VOCM} ac 0",
             "* Nothing sets the integrators' difference at DC: a differential 1 nS from their outputs",
             "* into their summing nodes (below 32 Hz) and 100 GOhm across each Cint, as in the stb bench.",
             "gdcp 0 xrrl.sump xrrl.intp xrrl.intn 0.5n", "gdcn 0 xrrl.sumn xrrl.intp xrrl.intn -0.5n",
             "rintp xrrl.intp xrrl.sump 100g", "rintn xrrl.intn xrrl.sumn 100g",
             "isump 0 xrrl.sump dc 0 ac 0", "isumn 0 xrrl.sumn dc 0 ac 0",
             ".control", "op",
             "alter voutp acmag = 0.5", "alter voutn acmag = -0.5",
             f"ac lin 1 {FCH:g} {FCH:g}",
             f"let cs_p = -imag(i(voutp)) / ({w} * 0.5)", f"let cs_n = imag(i(voutn)) / ({w} * 0.5)",
             "let sense_gain = -real((v(xrrl.intp) - v(xrrl.intn)) / (v(outp) - v(outn)))",
             "print cs_p cs_n sense_gain",
             "alter voutp acmag = 0", "alter voutn acmag = 0",
             "alter isump acmag = 0.5n", "alter isumn acmag = -0.5n",
             f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}",
             "let aint = -real((v(xrrl.intp) - v(xrrl.intn)) / (v(xrrl.sump) - v(xrrl.sumn)))",
             "print aint",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


RB_VALUES = ("rb_low", "rb_fch")


def rbias_deck(header, netlist):
    """One summing-node bias resistor from vicm, driven at one end (the netlist's rbias: the
    extracted one where it is drawn)."""
    lines = ["ripple loop: bias resistor",
             f'.include "{header}"', f'.include "{netlist}"',
             f"va a 0 dc {blocks.VICM} ac 1", f"vb b 0 dc {blocks.VICM}",
             "xrb a b 0 rbias",
             ".control",
             f"ac lin 1 {RB_LOW_FREQUENCY:g} {RB_LOW_FREQUENCY:g}",
             "let rb_low = real(1 / (-i(va)))", "print rb_low",
             f"ac lin 1 {FCH:g} {FCH:g}",
             "let rb_fch = real(1 / (-i(va)))", "print rb_fch",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


RESET_VALUES = ("start",)


def reset_deck(header, netlist):
    """Array, OTA, CMFB and ripple loop in reset, clock high: the output that the reset leaves on Cfb."""
    lines = ["ripple loop: output in reset",
             f'.include "{header}"', f'.include "{netlist}"',
             "vdd vdd 0 {vdd}", "iib ib 0 2u", f"vvocm vocm 0 {blocks.VOCM}", f"vvicm vicm 0 {blocks.VICM}",
             "vclk clk 0 {vdd}", "vclkb clkb 0 0", "vrst rst 0 {vdd}", *blocks.pins(CODE),
             "vinp inp 0 {vdd/2}", "vinn inn 0 {vdd/2}",
             "xbias ib pb vdd 0 bias",
             "xarray inp inn outp outn sp sn vicm clk clkb rst t0 t1 t2 t3 t4 vdd 0 array",
             "xota sp sn d1p d1n outp outn cmc nb clk clkb rst pb vdd 0 ota",
             "xcmfb outp outn vocm cmc nb vdd 0 cmfb",
             "xrrl outp outn d1p d1n vicm clk clkb rst pb intcm intcm vdd 0 rrl",
             "cloadp outp 0 5p", "cloadn outn 0 5p",
             ".control", "op", "let start = v(outp) - v(outn)", "print start", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def refuse_transient_op(log, name):
    """A failed operating point that ngspice replaced by a transient one is no operating point."""
    if re.search(r"(?i)transient op", log):
        raise blocks.BlockError(f"{name}: the operating point fell back to a transient one; see {name}.log")
    return log


def run(folder, name, text, names, progress):
    progress(f"running {name}")
    log = refuse_transient_op(blocks.run_deck(folder, name, text), name)
    return blocks.read_values(log, names, name)


def run_blocks(folder, header, netlist, progress, skew=RIPPLE_SKEW, prefix="ripple"):
    """Every block value of the loop at the corner; the OTA's runs on a copy of the netlist with
    its input pair skewed, written into the folder."""
    skewed = Path(folder) / f"{prefix}_cells_skewed.spice"
    try:
        skewing.write(netlist, skewed, skew)
    except skewing.SkewError as error:
        raise blocks.BlockError(f"{prefix}: {error}") from None
    values = {}
    values.update(run(folder, f"{prefix}_ota", ota_deck(header, skewed), OTA_VALUES, progress))
    values.update(run(folder, f"{prefix}_sense", sense_deck(header, netlist), SENSE_VALUES, progress))
    values.update(run(folder, f"{prefix}_rbias", rbias_deck(header, netlist), RB_VALUES, progress))
    values.update(run(folder, f"{prefix}_reset", reset_deck(header, skewed), RESET_VALUES, progress))
    array = run(folder, f"{prefix}_array", blocks.array_deck(CODE, header, netlist), blocks.ARRAY_VALUES, progress)
    values.update(array)
    blocks.positive({name: values[name] for name in
                     ("a0", "a1", "cota_p", "cota_n", "cs_p", "cs_n", "aint", "rb_low", "rb_fch", *blocks.ARRAY_VALUES)},
                    prefix)
    return values


BLOCK_VALUES = OTA_VALUES + SENSE_VALUES + RB_VALUES + RESET_VALUES + blocks.ARRAY_VALUES


def loop_from(values, fch=FCH):
    """The loop's parameters from the block values: the means of the two sides."""
    missing = [name for name in BLOCK_VALUES if name not in values]
    if missing:
        raise blocks.BlockError(f"ripple loop: no {', '.join(missing)}")
    for name in BLOCK_VALUES:
        if not isinstance(values[name], (int, float)) or not math.isfinite(values[name]):
            raise blocks.BlockError(f"ripple loop: {name} = {values[name]!r}")
    cs = 0.5 * (values["cs_p"] + values["cs_n"])
    if not values["sense_gain"] > 0:
        raise blocks.BlockError(f"ripple loop: sense gain {values['sense_gain']:g}: the integrators do not invert")
    return check(Loop(
        vos=values["vos"],
        gm_ratio=values["a3"] / values["a0"],
        cs=cs,
        cint=cs / values["sense_gain"],
        ct=0.5 * (values["ct_p"] + values["ct_n"] + values["cota_p"] + values["cota_n"]),
        cfb=0.5 * (values["cfb_p"] + values["cfb_n"]),
        rb=values["rb_low"],
        aint=values["aint"],
        start=values["start"],
        fch=fch))


def measure(folder, header, netlist, progress=lambda text: None):
    """The loop's block values at the corner and its figures at the ripple bench's skew, named rrl_*."""
    values = run_blocks(folder, header, netlist, progress)
    return summary(values, loop_from(values))


def curve(loop, stop=STOP, first_edge=FIRST_EDGE, reset_release=RESET_RELEASE):
    """Each chopping period on the bench's time axis: start, peak to peak and signed amplitude."""
    time, d, _ = response(check(loop), stop, first_edge)
    start, _, peak, amplitude = periods(time, d, first_edge, loop.fch).T
    return start + reset_release, peak, amplitude


def summary(values, loop):
    """Figures named rrl_* from the block values and the loop made of them."""
    result = {
        "vos_mv": loop.vos * 1e3,
        "gm3_over_gm1": loop.gm_ratio,
        "cs_pf": loop.cs * 1e12,
        "cint_pf": loop.cint * 1e12,
        "ct_pf": loop.ct * 1e12,
        "cfb_pf": loop.cfb * 1e12,
        "rb_mohm": loop.rb / 1e6,
        "rb_fch_mohm": values["rb_fch"] / 1e6,
        "aint": loop.aint,
        "zero_hz": 1 / (2 * math.pi * loop.rb * loop.ct),
        "start_mv": loop.start * 1e3,
    }
    try:
        result.update(figures(loop))
        # the same loop started from outputs that the reset had cleared
        clean = figures(replace(loop, start=0.0))
    except ValueError as error:
        raise blocks.BlockError(f"ripple loop: {error}") from None
    result["settle_clean_ms"] = clean["settle_ms"]
    result["overshoot_clean_pct"] = clean["overshoot_pct"]
    return {f"rrl_{name}": float(value) for name, value in result.items()}
