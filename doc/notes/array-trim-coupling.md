# Array: summing-node coupling in the drawn trim banks

**Symptom.** The first drawn array gave a capacitor ratio of 19.74 to 19.79 on the extracted
layout (`signoff run signoff/array.toml`), against 19.93 on the schematic.

**Cause.** In that layout each bit had a summing row and a trim row of MIMs side by side on
TopMetal1. The sideways coupling between the two rows was 2.8 fF from sp to trim_p4 alone, and a
capacitance from the summing node to a trim plate adds straight to Cfb at every code that sets
the bit.

**Fix.** A vss TopMetal1 shield between the two rows of every bit cut the coupling to 0.14 fF a
bit and brought the ratio to 19.98. That 0.14 fF was still the same on every bit whatever its
size, and with the plates' edges it left bit 4 at 15.2 LSB, which the production trim cannot
allow (see the trim note, attempt 2). The banks were then redrawn behind a series capacitor: the
summing node now touches only that capacitor, on the far side of a vss bar from the trim strips.
On the extracted layout sp couples 0.07 fF to trim_p4 (0.2 % of that bit) and under 0.01 fF to
the others, and the bits are binary within 0.5 %.
