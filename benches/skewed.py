#!/usr/bin/env python3
"""Run a deck with the OTA's input pair skewed, and print the OTA offset that it ran with.

    python3 benches/skewed.py DECK [POST [ARG ...]]

A command bench of the ccia configuration (signoff sets SIGNOFF_DIR, _HEADER, _NETLIST, _VDD and,
under --at=skew=X, SIGNOFF_SKEW; the default is model.skew.RIPPLE_SKEW). In the run folder:
  1. cells_skewed.spice: the bench's netlist (extracted blocks where drawn) with the p-side input
     fingers of ota scaled by 1 + skew (model/skew.py);
  2. ota_offset: benches/ota_offset.sp on that netlist, the OTA alone in its surroundings, loop
     closed at DC; prints ota_offset_mv and its size ota_offset_abs_mv;
  3. DECK on that netlist: its title, the kit header and the skewed netlist, then its own lines
     less the .include of any cell that the netlist holds, its other includes inlined, and
     none of its .param lines for a name that the header sets (vdd: the corner's);
     every 'name = number' that it prints is passed on;
  4. POST (a python script) with its ARGs in the run folder's environment, its figures passed on.
Any failure of a step exits non-zero: the bench's figures are then void.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model import skew as skewing  # noqa: E402

OFFSET_DECK = ROOT / "benches" / "ota_offset.sp"
TIMEOUT_S = 1800
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RunError(Exception):
    pass


def cells_in(text):
    """Names of the subcircuits that a netlist defines."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def header_params(header):
    """Names of the parameters that the kit header sets for the corner (vdd, temp's kin, --at)."""
    header = Path(header)
    if not header.is_file():
        raise RunError(f"{header}: no such file")
    return {name.lower() for name in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=", header.read_text())}


def own_lines(path, cells, fixed, depth=0):
    """A deck's or an included file's lines: includes of cells that the netlist holds dropped,
    other includes inlined, and no .param of a name that the header sets (the corner's wins)."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    if depth > 4:
        raise RunError(f"{path}: includes nest too deep")
    out = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line)
        if match:
            name = Path(match.group(1))
            if name.suffix == ".sp" and name.stem.lower() in cells:
                continue                     # the netlist holds this cell
            target = name if name.is_absolute() else path.parent / name
            out += [f"* {line.strip()}", *own_lines(target, cells, fixed, depth + 1)]
            continue
        param = re.match(r"(?i)\s*\.param\s+(\w+)\s*=", line)
        if param and param.group(1).lower() in fixed:
            out.append(f"* {line.strip()}  (the corner sets it)")
            continue
        out.append(line)
    return out


def compose(deck, header, netlist, cells):
    """The deck's text for this run: title, header, netlist, then the deck's own lines."""
    lines = own_lines(deck, cells, header_params(header))
    if not lines:
        raise RunError(f"{deck}: empty")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"


def run_ngspice(folder, name, text):
    """Run one deck in the folder (model.blocks.run_deck: an error, a time-out or a transient
    operating point fails); return its log."""
    try:
        return blocks.run_deck(Path(folder), name, text, timeout=TIMEOUT_S)
    except blocks.BlockError as error:
        raise RunError(str(error)) from None


def figures(log):
    """Every 'name = number' line of a log, in order."""
    found = []
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def offset_mv(log):
    """The OTA offset in mV printed by the offset deck, once."""
    values = [value for name, value in figures(log) if name == "vos_mv"]
    if len(values) != 1:
        raise RunError(f"ota_offset: {len(values)} readings of vos_mv")
    return values[0]


def skew_value(environ):
    text = environ.get("SIGNOFF_SKEW")
    if text is None:
        return skewing.RIPPLE_SKEW
    try:
        return float(text)
    except ValueError:
        raise RunError(f"SIGNOFF_SKEW reads {text!r}") from None


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: skewed.py DECK [POST [ARG ...]]")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"skewed: {error.args[0]} is not set")
    try:
        skew = skew_value(os.environ)
        skewed = folder / "cells_skewed.spice"
        count = skewing.write(netlist, skewed, skew)
        print(f"skewed: {count} input fingers scaled by {1 + skew:g} in {skewed}", file=sys.stderr)
        cells = cells_in(skewed.read_text())
        offset = offset_mv(run_ngspice(folder, "ota_offset", compose(OFFSET_DECK, header, skewed, cells)))
        print(f"ota_offset_mv = {offset:.6g}")
        print(f"ota_offset_abs_mv = {abs(offset):.6g}")
        name = Path(argv[1]).stem
        for figure, value in figures(run_ngspice(folder, name, compose(argv[1], header, skewed, cells))):
            print(f"{figure} = {value:.6g}")
    except (RunError, skewing.SkewError) as error:
        sys.exit(f"skewed: {error}")
    sys.stdout.flush()
    if len(argv) >= 3:
        done = subprocess.run([sys.executable, *argv[2:]], cwd=ROOT)
        if done.returncode != 0:
            sys.exit(f"skewed: {argv[2]} failed (exit {done.returncode})")


if __name__ == "__main__":
    main(sys.argv)
