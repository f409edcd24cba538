# Trim: the production choice near the major carry

**Symptom.** Production measures the gain once, at code 16, and picks the code whose predicted
gain G16 (base + 16) / (base + code) lies nearest 20. In the first cut the trim unit was a pair of
minimum MIMs (LSB about 0.25 % of Cfb) and the typical chip sat near the 15/16 carry. The estimate
made for that cut at the design review was about 2 % of chips given a code other than the best.

**Analysis.** A chip is missed when it lies near a decision boundary between two codes and the
prediction of the step across that boundary is wrong. The miss probability is the density of
chips at the boundary times the step's prediction error. The prediction error of a step is the
error of the bits that differ from the measured code, so it is zero at code 16 itself, small at
the 16/17 boundary (bit 0 alone) and largest at the 15/16 major carry (bits 0 to 3 against bit 4).
The density falls off as a Gaussian with the distance from the typical chip in units of the
chips' spread, so a larger LSB lowers it exponentially. Two kinds of prediction error count:
random mismatch of the units, and any fixed capacitance that each bit carries whatever its size.
A fixed 0.1 fF on every bit of a 2 fF LSB shifts the 15/16 boundary by about 0.07 LSB, which is
far more than the mismatch does, so the bits must be binary to a fraction of a percent on the
extracted layout, not only in the schematic.

## Attempts

Each row is the `model` bench (2000 draws, seed 2024, every MIM at the kit's 1 % / sqrt(area in
um^2)) at the three corners. Run: `signoff sim signoff/ccia.toml model --corner tt,ss_cold,ff_hot`,
on the schematic (`--schematic`) or on the extracted array as noted.

| Attempt | Bank | Source | Bits 1-4 in LSB (tt) | Typical chip from code 16 (tt, ss_cold, ff_hot) | trim_misses (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| 1 | Pairs of 1.48 um MIMs, one shared middle plate and one reset tie a bit, LSB 0.40 % | schematic | 2.022 4.065 8.152 16.326 | -0.05, +0.07, -0.29 LSB | 0, 0, 24 |
| 2 | Pairs of 1.55 um MIMs, no tie, LSB 0.48 %, Cfb0 re-centred | schematic | 2 4 8 16 | +0.09, +0.19, -0.12 LSB | 0, 0, 0 (also 0 of 20 000) |
| 2, drawn | the same bank, one middle plate a unit | extracted | 2.008 3.872 7.796 15.222 | +0.26, +0.36, +0.06 LSB | 18, 133, 0 |
| 3 | 31 units of 20 fF on one plate behind a 69 fF series capacitor, LSB 0.50 % | extracted | 1.995 3.983 7.959 15.966 | +0.01, +0.05, -0.12 LSB | 0, 0, 0 |

Attempt 1 failed at ff_hot because each bit's single reset tie added about 0.16 fF whatever the
bit's size, so bit 4 was 1.09 LSB more than bits 0 to 3, and the cap corner moved the typical chip
0.29 LSB towards the 15/16 boundary. Attempt 2 removed the ties (a plate between two MIMs leaks
nothing, and a charge trapped on it only sets its DC level) and passed on the schematic. Drawn,
its 2 fF units were too small against the wiring: the summing and trim strips' ends, the exits and
the plates' edges added about 0.1 fF to every bit, and bit 4 came out at 15.2 LSB.

Attempt 3 is the design. The units are 20 fF (3.6 um square, 0.28 % mismatch each) on one
Metal5 plate, and a 6.75 um series capacitor from the summing node scales them by about 0.1 to
an LSB of 2.0 fF. Wiring near a unit now weighs 0.5 % of it at most, so the bits are binary within
0.5 % on the extracted layout. The units of a bit sit in rows aligned to the plate's right edge,
so each strip runs over its own units only, and a vss bar separates the trim strips from the
series capacitor's summing-node side. The attenuation is all MIM, so the base (Cfb0 over the LSB)
stays within 0.1 % over the corners: 182.89, 183.02 and 182.74 against the procedure's 182.38,
which comes from the capacitor sizes. Cfb0 (16.28 x 14.94 um) puts the typical chip between the
corners' extremes. The same bench with 20 000 draws also finds no miss at any corner.

The quantisation is +-0.25 % of gain (half an LSB), inside the specification's +-1 % and half of
the +-0.3 % stretch.
