"""Block values of the gain model from short ngspice runs at the corner.

Array alone, choppers held straight, rst low, summing nodes held at vicm, at the chopping
frequency (the switches have settled):
  Cin  = Im(I_sp) / w with inp, inn driven +-1 V
  Cfb  = Im(I_sp) / w with outp, outn driven +-1 V, at codes 0 and each single bit
  C_T  = Im(I_sp) / w with sp, sn driven +-1 V, everything else held
OTA with CMFB, choppers held, ripple loop in reset, loop closed at DC only:
  A0   = (v(outp) - v(outn)) / (v(sp) - v(sn)) at a low frequency
  Cota = Im(I_sp) / w at the chopping frequency, added to C_T
"""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.gain import BITS

TEST_FREQUENCY = 20e3
A0_FREQUENCY = 0.1
# inputs at the bridge's common mode, outputs at vocm, summing nodes at vicm
VOCM = 0.6
VICM = 0.35
SINGLE_BIT_CODES = tuple(1 << bit for bit in range(BITS))
CHECK_CODE = 31
TIMEOUT_S = 600

ARRAY_VALUES = ("cin_p", "cin_n", "cfb_p", "cfb_n", "ct_p", "ct_n")
OTA_VALUES = ("a0", "cota_p", "cota_n")


class BlockError(Exception):
    pass


@dataclass
class Blocks:
    cin: np.ndarray      # (side,) in F
    cfb0: np.ndarray     # (side,)
    weights: np.ndarray  # (side, bit)
    ct0: np.ndarray      # (side,): C_T at code 0, array and OTA
    ct_bits: np.ndarray  # (side, bit): change of C_T with each bit
    a0: float
    cfb_check: np.ndarray  # (side,): Cfb measured at CHECK_CODE


def pins(code, level="{vdd}"):
    """Static trim pins t0..t4 for a code."""
    return [f"vt{bit} t{bit} 0 {level if (code >> bit) & 1 else 0}" for bit in range(BITS)]


def array_deck(code, header, netlist):
    lines = [f"model: array at code {code}",
             f'.include "{header}"', f'.include "{netlist}"',
             "vdd vdd 0 {vdd}", "vclk clk 0 {vdd}", "vclkb clkb 0 0", "vrst rst 0 0",
             *pins(code),
             f"vvicm vicm 0 {VICM}",
             f"vsp sp 0 dc {VICM} ac 0", f"vsn sn 0 dc {VICM} ac 0",
             "vinp inp 0 dc {vdd/2} ac 0", "vinn inn 0 dc {vdd/2} ac 0",
             f"voutp outp 0 dc {VOCM} ac 0", f"voutn outn 0 dc {VOCM} ac 0",
             "xarray inp inn outp outn sp sn vicm clk clkb rst t0 t1 t2 t3 t4 vdd 0 array",
             ".control"]
    # Im(I) / w, current into the held summing node; sp faces outn while the choppers are straight
    for drive, name, sign in (("inp inn", "cin", 1), ("outp outn", "cfb", -1), ("sp sn", "ct", -1)):
        plus, minus = drive.split()
        lines += [f"alter @v{plus}[acmag] = 1", f"alter @v{minus}[acmag] = -1",
                  f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}",
                  f"let {name}_p = {sign} * imag(i(vsp)) / (2 * pi * {TEST_FREQUENCY:g})",
                  f"let {name}_n = {-sign} * imag(i(vsn)) / (2 * pi * {TEST_FREQUENCY:g})",
                  f"print {name}_p {name}_n",
                  f"alter @v{plus}[acmag] = 0", f"alter @v{minus}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ota_circuit(header, netlist):
    """OTA with CMFB and the ripple loop in reset, choppers straight, unity feedback at DC only."""
    return [f'.include "{header}"', f'.include "{netlist}"',
            "vdd vdd 0 {vdd}", "iib ib 0 2u", f"vvocm vocm 0 {VOCM}", f"vvicm vicm 0 {VICM}",
            "* choppers held straight; ripple loop in reset, so Gm3 sits at balance, the OTA not",
            "vclk clk 0 {vdd}", "vclkb clkb 0 0", "vrst rst 0 {vdd}",
            "xbias ib pb vdd 0 bias",
            "xota sp sn d1p d1n outp outn cmc nb clk clkb 0 pb vdd 0 ota",
            "xcmfb outp outn vocm cmc nb vdd 0 cmfb",
            "xrrl outp outn d1p d1n vicm clk clkb rst pb intcm intcm vdd 0 rrl",
            "cloadp outp 0 5p", "cloadn outn 0 5p",
            "* unity feedback at DC only: low-pass at 1.6e-13 Hz",
            "efeedback feedback 0 outp outn 1", "rlowpass feedback slow 1g", "clowpass slow 0 1k",
            "esp spx vicm slow 0 -0.5", "esn snx vicm slow 0 0.5",
            "vsp sp spx dc 0 ac 0", "vsn sn snx dc 0 ac 0",
            "* current into the integrator outputs drives Gm3's input",
            "iintp 0 xrrl.intp dc 0 ac 0", "iintn 0 xrrl.intn dc 0 ac 0"]


def ota_deck(header, netlist):
    lines = ["model: OTA gain and input capacitance", *ota_circuit(header, netlist),
             ".control",
             "alter vsp acmag = 1", "alter vsn acmag = -1",
             f"ac lin 1 {A0_FREQUENCY:g} {A0_FREQUENCY:g}",
             "let a0 = real((v(outp) - v(outn)) / (v(sp) - v(sn)))",
             "print a0",
             f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}",
             f"let cota_p = -imag(i(vsp)) / (2 * pi * {TEST_FREQUENCY:g})",
             f"let cota_n = imag(i(vsn)) / (2 * pi * {TEST_FREQUENCY:g})",
             "print cota_p cota_n",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drop_subcircuits(text, names):
    """The netlist text without the subcircuits of the given names (lower case)."""
    out, skipping = [], False
    for line in text.splitlines():
        match = re.match(r"(?i)\s*\.subckt\s+(\S+)", line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            out.append(line)
        elif re.match(r"(?i)\s*\.ends\b", line):
            skipping = False
    if skipping:
        raise BlockError("a subcircuit has no .ends")
    return "\n".join(out) + "\n"


def schematic_netlist(netlist, out, files):
    """Write a copy of the netlist file whose subcircuits defined in the given schematic files
    are those files' own: extraction renames devices, so readings by device path need these."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BlockError(f"{netlist}: no such file")
    texts = [Path(path).read_text() for path in files]
    names = {name.lower() for text in texts for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    if not names:
        raise BlockError(f"no subcircuit in {', '.join(map(str, files))}")
    Path(out).write_text(drop_subcircuits(netlist.read_text(), names) + "".join(texts))
    return out


def run_deck(folder, name, text, timeout=TIMEOUT_S):
    """Run one deck in folder and return its log; any ngspice error stops the model."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockError(f"{name}: ngspice did not finish: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation interrupted", log):
        raise BlockError(f"{name}: ngspice failed (exit {done.returncode}); see {name}.log")
    # a failed operating point that ngspice replaced by a transient one is no operating point
    if re.search(r"(?i)transient op", log):
        raise BlockError(f"{name}: the operating point fell back to a transient one; see {name}.log")
    return log


def read_values(log, names, run="run"):
    """Each name printed once as 'name = number', finite."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise BlockError(f"{run}: {len(found)} readings of {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise BlockError(f"{run}: {name} reads {found[0]!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{run}: {name} reads {found[0]!r}")
        values[name] = value
    return values


def positive(values, run):
    for name, value in values.items():
        if not value > 0:
            raise BlockError(f"{run}: {name} = {value:g} is not positive")
    return values


def sides(values, name):
    return np.array([values[f"{name}_p"], values[f"{name}_n"]])


def from_runs(by_code, ota):
    """Blocks from the array runs at each code (dict code: values) and the OTA run."""
    base = by_code[0]
    cfb0, ct0 = sides(base, "cfb"), sides(base, "ct") + sides(ota, "cota")
    weights = np.stack([sides(by_code[code], "cfb") - sides(base, "cfb") for code in SINGLE_BIT_CODES], axis=-1)
    ct_bits = np.stack([sides(by_code[code], "ct") - sides(base, "ct") for code in SINGLE_BIT_CODES], axis=-1)
    check = sides(by_code[CHECK_CODE], "cfb") if CHECK_CODE in by_code else np.full(2, np.nan)
    return Blocks(sides(base, "cin"), cfb0, weights, ct0, ct_bits, ota["a0"], check)


def superposition_error(blocks):
    """Largest relative error over the sides of Cfb0 + all weights against Cfb measured at CHECK_CODE."""
    summed = blocks.cfb0 + blocks.weights.sum(axis=-1)
    return float(np.max(np.abs(summed - blocks.cfb_check) / blocks.cfb_check))


def measure(folder, header, netlist, progress=lambda text: None):
    """Run the array at code 0, each single bit and the check code, then the OTA."""
    by_code = {}
    for code in (0, *SINGLE_BIT_CODES, CHECK_CODE):
        name = f"array_code{code:02d}"
        progress(f"running {name}")
        log = run_deck(folder, name, array_deck(code, header, netlist))
        by_code[code] = positive(read_values(log, ARRAY_VALUES, name), name)
    progress("running ota")
    ota = positive(read_values(run_deck(folder, "ota", ota_deck(header, netlist)), OTA_VALUES, "ota"), "ota")
    blocks = from_runs(by_code, ota)
    if not np.all(blocks.weights > 0):
        raise BlockError(f"a bit weight is not positive: {blocks.weights}")
    return blocks
