"""An OTA offset that survives extraction: a width skew written into a copy of the netlist.

The ripple benches need the OTA to carry a few millivolts of offset. A drawn and extracted OTA
has fixed widths and no parameter, so the offset is made by editing a copy of the netlist that
the bench simulates: every finger of the p-side input device, found by its nets (gate sp, its
channel between tail and ap, in either order, as extraction may swap source and drain), gets
its width and its junction areas and perimeters scaled by (1 + skew):

    W' = W (1 + skew)       AS', AD', PS', PD' likewise

so the p side's current factor, and with it the pair's balance, moves by the skew. The macro's
own OTA is never edited: only the copy that a bench writes into its run folder.
"""

import re
from pathlib import Path

# the ripple benches' skew: at least 2 mV of OTA offset at every corner (the ripple bench prints it)
RIPPLE_SKEW = 0.08
# the p-side input device, by its nets inside the ota subcircuit
GATE = "sp"
CHANNEL = {"tail", "ap"}
SCALED = ("w", "as", "ad", "ps", "pd")
CELL = "ota"
# a skew beyond this is no offset trim but another circuit
LIMIT = 0.5

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SkewError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix (1.5u, 2p, 3meg)."""
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text)
    if not match:
        raise SkewError(f"{text!r} is no number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise SkewError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def scale_device(line, factor):
    """One device line with w, as, ad, ps, pd times factor; w must be there."""
    words = line.split()
    found = set()
    for index, word in enumerate(words):
        key, sep, value = word.partition("=")
        if sep and key.lower() in SCALED:
            words[index] = f"{key}={number(value) * factor:.6g}"
            found.add(key.lower())
    if "w" not in found:
        raise SkewError(f"input device without a width: {line.strip()!r}")
    return " ".join(words)


def skew_ota(text, skew, cell=CELL):
    """The netlist text with the p-side input fingers of cell scaled by 1 + skew; returns
    (text, number of fingers scaled)."""
    if not -LIMIT < skew < LIMIT:
        raise SkewError(f"skew {skew:g} outside +-{LIMIT:g}")
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}\s", line + " ")]
    if len(starts) != 1:
        raise SkewError(f"{len(starts)} subcircuits named {cell}")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.(ends|subckt)\b", lines[i])), None)
    if end is None or not re.match(r"(?i)\s*\.ends\b", lines[end]):
        raise SkewError(f"subcircuit {cell} has no .ends")
    count = 0
    for i in range(start + 1, end):
        words = lines[i].split()
        if len(words) < 6 or not words[0][0] in "xXmM":
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate == GATE and {drain, source} == CHANNEL:
            lines[i] = scale_device(lines[i], 1.0 + skew)
            count += 1
    if count == 0:
        raise SkewError(f"no device of {cell} with gate {GATE} between {sorted(CHANNEL)}")
    return "\n".join(lines) + "\n", count


def write(netlist, out, skew):
    """Write the skewed copy of the netlist file to out; return the number of fingers scaled."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SkewError(f"{netlist}: no such file")
    text, count = skew_ota(netlist.read_text(), skew)
    Path(out).write_text(text)
    return count
