# Bias block: first drawing failed DRC between the filter's pieces and in the ring

**Symptom.** The first drawing of the bias block passed LVS but not the kit's DRC: pSD.b (pSD
space 0.31 um) and Sal.b (SalBlock space 0.42 um) between the rppd pieces of the pb filter, and
Cnt.b, Cnt.g, Cnt.h, M1.c, M1.c1 and CntB.a1 at the corners of the substrate ring, then
cont_drw_Offgrid over the whole ring.

**Cause.** The filter resistor is drawn as three straight rppd PCells at a 1 um pitch, so that
LVS sees one 96 um resistor. Each PCell brings its own pSD and SalBlock, 0.86 and 0.9 um wide,
which leaves gaps of 0.14 and 0.1 um between neighbours. The ring's contacts were stepped from
each side's start at 0.6 um to a count rounded up, so the last ones left the ring at its far
corners, the side rows doubled the corner contacts, and spreading them evenly put them off the
5 nm grid.

**Fix.** One pSD and one SalBlock box span all the pieces (with the EXTBlock that Magic's GDS
would drop), closing the gaps; the pieces' heads keep their own contacts and salicide. The ring's
contacts are spread evenly between its ends, the side rows only between the top and bottom rows,
each centre rounded to 10 nm. The CMFB's sense strings (rhigh, with nSD as well) and its ring
were drawn the same way from the start.
