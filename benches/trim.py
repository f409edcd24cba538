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
PRODUCTION = {"temp": 27.0, "vdd": 1.2}

# One transient gives both points: +VID until 1 ms, then -VID; ten periods each.
STEP_AT = "1m"
PLUS_WINDOW = ("0.5m", "1m")
MINUS_WINDOW = ("1.25m", "1.75m")
STOP = "1.75m"


class BenchError(Exception):
    pass


def deck(code, production):
    lines = [f"trim gain run code={code}",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/ip/ccia.sp"',
             f'.include "{ROOT}/benches/fixture.inc"',
             f".param vid={VID}", f".param vstep={2 * VID}", f".param tstep={STEP_AT}",
             f".param code={code}"]
    # The fixture's default supply follows the header, so the supply is set again here.
    if production:
        lines += [f".temp {PRODUCTION['temp']:g}", f".param vdd={PRODUCTION['vdd']:g}"]
    else:
        lines += [f".param vdd={float(os.environ['SIGNOFF_VDD']):g}"]
    # steps of at most 250 ns, 100 a half period: both means moved by 1.4e-5 of their value
    # against 100 ns (ss_cold), in about half the time
    lines += [".save v(outp) v(outn)", f".tran 20n {STOP} 0 250n",
              f".meas tran vplus avg par('v(outp)-v(outn)') from={PLUS_WINDOW[0]} to={PLUS_WINDOW[1]}",
              f".meas tran vminus avg par('v(outp)-v(outn)') from={MINUS_WINDOW[0]} to={MINUS_WINDOW[1]}",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Run one deck and return its mean differential outputs at +VID and -VID."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"{Path(sys.argv[0]).stem}: running {name}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", log):
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}); see {name}.log")
    return read_measure(log, "vplus", name), read_measure(log, "vminus", name)


def read_measure(log, measure, name="run"):
    found = re.findall(rf"(?m)^{measure}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} readings of {measure} in the log")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name}: {measure} reads {found[0]!r}") from None


def is_production_corner():
    """True where the corner's supply and temperature are the production test's."""
    return (abs(float(os.environ["SIGNOFF_VDD"]) - PRODUCTION["vdd"]) < 1e-9
            and abs(float(os.environ["SIGNOFF_TEMP"]) - PRODUCTION["temp"]) < 1e-9)


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if name not in os.environ:
            sys.exit(f"trim: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        reference = gain_from_two_points(*simulate(folder, "production", deck(REFERENCE_CODE, True)), VID)
        code = choose_code(reference, REFERENCE_CODE, TRIM_BASE_UNITS)
        print(f"trim: gain {reference:.5f} at code {REFERENCE_CODE}, 27 C; chose code {code}", file=sys.stderr)
        # reuse the production run where the corner and the code are the same
        if code == REFERENCE_CODE and is_production_corner():
            print("trim: corner equals the production run; its gain stands", file=sys.stderr)
            gain = reference
        else:
            gain = gain_from_two_points(*simulate(folder, "corner", deck(code, False)), VID)
    except (BenchError, ValueError) as error:
        sys.exit(f"trim: {error}")
    print(f"gain_production = {reference:.6g}")
    print(f"code = {code}")
    print(f"gain = {gain:.6g}")


if __name__ == "__main__":
    main()
