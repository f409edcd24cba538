# Bias resistor: first drawing failed DRC at the vss port

**Symptom.** The first drawing of the bias resistor (`layout/rbias.py`) matched its schematic in
LVS but not the kit's DRC: one M2.d (Metal2 area at least 0.144 um²) at the vss port, on the
substrate ring's bottom side.

**Cause.** The vss port was a Metal1 to Metal2 via stack on the ring with a Metal2 stub 0.3 um
wide from the stack to the ring's outer edge. The stub and the via's 0.29 um pad together were
0.3 x 0.45 um, 0.135 um², under the minimum. The a and b ports' Metal2 runs down from the stacks
below the heads, long enough, and the six folded rhigh pieces passed as drawn: like the CMFB's
strings, one pSD, nSD and EXTBlock box covers all of them and one SalBlock box covers their bodies,
closing the gaps between the PCells' own.

**Fix.** The vss stub runs across the ring's whole width and on to the cell's edge, 0.3 x 0.7 um
(0.21 um²), so that all three ports reach the bottom edge alike. `signoff run` on the block then
found no DRC violation.
