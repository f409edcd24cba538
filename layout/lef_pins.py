# Adds each pin's DIRECTION and USE to the macro's LEF, which Magic writes without them.
# Run: python3 layout/lef_pins.py build/layout/ccia.lef (make layout runs it after layout/lef.tcl).
# The pins must be the ports of the subcircuit ccia in ip/ccia.sp, each with a row below.
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

PINS = {
    "inp": ("INPUT", "ANALOG"), "inn": ("INPUT", "ANALOG"),         # bridge inputs
    "outp": ("OUTPUT", "ANALOG"), "outn": ("OUTPUT", "ANALOG"),
    "ib": ("INPUT", "ANALOG"),                                      # bias current into the macro
    "vocm": ("INPUT", "ANALOG"), "vicm": ("INPUT", "ANALOG"),       # common-mode references
    "clk": ("INPUT", "SIGNAL"), "clkb": ("INPUT", "SIGNAL"), "rst": ("INPUT", "SIGNAL"),
    "t0": ("INPUT", "SIGNAL"), "t1": ("INPUT", "SIGNAL"), "t2": ("INPUT", "SIGNAL"),
    "t3": ("INPUT", "SIGNAL"), "t4": ("INPUT", "SIGNAL"),            # gain trim code
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
}


def ports():
    """The ports of ccia, from its .subckt line in ip/ccia.sp."""
    with open(os.path.join(ROOT, "ip", "ccia.sp")) as f:
        for line in f:
            words = line.split()
            if words[:2] == [".subckt", "ccia"]:
                return words[2:]
    raise SystemExit("lef_pins: no .subckt ccia in ip/ccia.sp")


def main(path):
    with open(path) as f:
        lines = f.read().splitlines()
    out, seen = [], []
    for line in lines:
        out.append(line)
        m = re.match(r"\s*PIN (\S+)\s*$", line)
        if m:
            name = m.group(1)
            if name not in PINS:
                raise SystemExit("lef_pins: pin %s has no direction in layout/lef_pins.py" % name)
            seen.append(name)
            direction, use = PINS[name]
            out.append("    DIRECTION %s ;" % direction)
            out.append("    USE %s ;" % use)
        elif re.match(r"\s*(DIRECTION|USE) ", line):
            raise SystemExit("lef_pins: %s already has DIRECTION or USE" % path)
    if sorted(seen) != sorted(ports()) or sorted(seen) != sorted(PINS):
        raise SystemExit("lef_pins: LEF pins %s, ports of ccia %s" % (sorted(seen), sorted(ports())))
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    print("lef_pins: DIRECTION and USE on %d pins of %s" % (len(seen), os.path.normpath(path)))


if __name__ == "__main__":
    main(sys.argv[1])
