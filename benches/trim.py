#!/usr/bin/env python3
"""Trim bench: production trim at 27 C and 1.2 V, then the gain at the corner with the code held."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.trim import choose_code, gain_from_two_points  # noqa: E402
from model.params import TRIM_BASE_UNITS  # noqa: E402

REFERENCE_CODE = 16
VID = 10e-3


class BenchError(Exception):
    pass


def deck(vid, code, production):
    lines = [f"trim gain run vid={vid:g} code={code}",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/ip/rbias.sp"',
             f'.include "{ROOT}/ip/ccia.sp"',
             f'.include "{ROOT}/benches/fixture.inc"',
             f".param vid={vid}", f".param code={code}"]
    # The fixture's default supply follows the header, so the supply is set again here.
    if production:
        lines += [".temp 27", ".param vdd=1.2"]
    else:
        lines += [f".param vdd={float(os.environ['SIGNOFF_VDD']):g}"]
    lines += [".save v(outp) v(outn)", ".tran 20n 1m 0 100n",
              ".meas tran vout avg par('v(outp)-v(outn)') from=0.5m to=1m", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Run one deck and return its mean differential output; any error stops the bench."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"trim: running {name}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", log):
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}); see {name}.log")
    return read_vout(log, name)


def read_vout(log, name="run"):
    found = re.findall(r"(?m)^vout\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} readings of vout in the log")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name}: vout reads {found[0]!r}") from None


def two_point_gain(folder, label, code, production):
    plus = simulate(folder, f"{label}_plus", deck(+VID, code, production))
    minus = simulate(folder, f"{label}_minus", deck(-VID, code, production))
    return gain_from_two_points(plus, minus, VID)


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            sys.exit(f"trim: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        reference = two_point_gain(folder, "production", REFERENCE_CODE, production=True)
        code = choose_code(reference, REFERENCE_CODE, TRIM_BASE_UNITS)
        print(f"trim: gain {reference:.5f} at code {REFERENCE_CODE}, 27 C; chose code {code}", file=sys.stderr)
        gain = two_point_gain(folder, "corner", code, production=False)
    except (BenchError, ValueError) as error:
        sys.exit(f"trim: {error}")
    print(f"gain_production = {reference:.6g}")
    print(f"code = {code}")
    print(f"gain = {gain:.6g}")


if __name__ == "__main__":
    main()
