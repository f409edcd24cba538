# Folded rhigh resistors: the length that the macro simulates

**Symptom.** The bias resistor's layout script said that its folded pieces were sized so that
the kit model reads the schematic's 1544 um, and that this is what the macro simulates. Its
extraction (`build/signoff/ccia/cells/rbias/flat.spice`) reads `rhigh l=1.54852m` with no `b`:
the macro simulates 1548.5 um, 0.29 % more. The CMFB's first folded draft, sized the same way
(24 legs of 63.685 um), extracted at 1555.6 um, 0.75 % more.

**Cause.** Magic measures a folded PCell along its centre line (each bend about 1.18 um at w 0.5,
ps 0.18) and hands that length to the kit's rhigh with b = 0, so the model's own bend term
(leff = (b + 1) l + (2/kappa weff + ps) b, about 0.677 um a bend) never applies. Only a netlist
with the PCell's l and b would read 1544 um.

**Fix.** The CMFB's legs are sized for the extraction: 24 x 63.20 + 23 x 1.18 = 1543.9 um, and
its extraction reads `l=1.54394m`. The bias resistor keeps its 153.79 um legs (1548.5 um
simulated, inside LVS's 1 %; row rb_extracted reads 30.0 MOhm at tt), and its comment now says
which length is simulated.
