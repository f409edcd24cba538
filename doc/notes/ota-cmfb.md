# OTA: CMFB balance and CM loop margin

The CMFB compares each output with vocm in an NMOS pair (outputs and vocm are too high for a
PMOS pair at 1.08 V). The vocm-side current is mirrored into the load-replica diode, which also
gets a fixed 1 uA from pb. Three faults came up:

- The sense-side drains went to vdd and the reference-side drains to a PMOS diode. The NMOS
  output conductance turned that drain-voltage difference into an output CM error of -11 to
  -15 mV. A dummy diode on the sense side fixes it.
- The sense-pair tails were mirrored from the nb diode at a different L, so the CM drifted
  with the corner. Tails that copy the nb diode, plus a 5:16 mirror, hold the CM at 0.598-0.602 V.
- With 4 pF Miller capacitors the CM loop had 34 deg of phase margin at ff_hot (crossover
  0.5 MHz, near gm2/CL). 6 pF capacitors and long-L (1u/8u) sense devices give 62-72 deg at
  about 220 kHz. The differential loop (beta 1/24) keeps 84-87 deg.

The sense pairs were later found nonlinear at large outputs and replaced by a resistive
midpoint and one pair (doc/notes/cmfb-sense.md), which keeps the loop's margin.
