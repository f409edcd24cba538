# Ripple loop layout: the first cut coupled the clocks into one sense node

**Symptom.** The first drawing of the ripple loop (`layout/rrl.py`) passed DRC and LVS, but its
extracted netlist (`signoff run signoff/rrl.toml --only drc,lvs,pex`) held 0.187 fF from clk and
0.055 fF from clkb to sensen, against 0.024 fF from each to sensep. clk and clkb swing opposite
ways, so every chopper edge put a net 0.13 fF x 1.2 V, about 0.16 fC, onto sensen alone. Charge
put on a sense node at every edge with alternating sign is what CH4 demodulates into a steady
current into the summing node: about 6 pA at 20 kHz, some 0.15 mV of the integrators' input
offset at the 25 uV a pA of `rrl-common-mode.md` (an estimate, not a bench run).

**Cause.** The clock and reset columns (Metal3, down to their ports on the bottom edge) had been
moved off Gm3's degeneration resistors to the right of CH4, where clk ran beside the sensen
column, 2 um from it, with clkb beyond it, shielded by clk. The left side has no clock column, so
the coupling was one-sided.

**Fix.** clk and clkb run down at least 6.8 um from the sense columns, beyond the reset inverter (x = 18.4
and 19.2 um); rst and rstb stay between. The extracted netlist now holds 0.022/0.025 fF (clk/clkb)
on sensep and 0.068/0.057 fF on sensen: a net 0.013 fF between the two, a tenth of before. The
summing nodes take 0.015/0.013 fF (sump) and 0.052/0.049 fF (sumn), and carry 50.9 and 50.8 fF
of wiring in all.

**Also (kit rule, in the planted fault's first draft).** A TopMetal1 tab whose 1.7 um width lies
partly beyond the edge of the plate it joins leaves a notch under TM1.a (1.64 um): the intn column
had stood 0.08 um outside Cint's top plate. The int columns moved under the plate (x = -23.4 and
23.4 um), with room for a whole tab, and the mirror columns to the plate's edge (x = -22.4 and 22.4).
