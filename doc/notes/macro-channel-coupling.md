# Macro layout: neighbouring rows in the channels coupled the outputs to a trim bit, cmc and a clock

**Symptom.** The first assembly of the macro (`layout/ccia.py`) passed DRC, LVS and the LEF check,
but its flat extraction (`signoff run signoff/macro.toml --only drc,lvs,pex,lef`) held far more
coupling on some pairs than the blocks' own extractions (`signoff extract`) explain:

| Pair | Blocks alone | Macro, first | Macro, fixed |
|---|---|---|---|
| outn - t0 | 0.07 fF | 5.67 fF | 1.49 fF |
| outp - cmc (outn - cmc) | 4.13 (4.72) fF | 9.59 (4.75) fF | 5.91 (4.72) fF |
| outn - clk | 0.71 fF | 3.96 fF | 1.27 fF |
| cmc - nb | 1.02 fF | 21.3 fF | 5.76 fF |
| pb - vicm | 2.16 fF | 24.0 fF | 6.13 fF |

**Cause.** Runs of unrelated nets on neighbouring Metal4 rows, 0.9 um apart, and Metal3 columns
as close: in the channel under the array, outn's run to the right lay beside the lowest trim bit's
for 67 um; between the OTA and the ripple loop, outp's row lay beside cmc's for 60 um (outn has
no such neighbour), and the OTA's clk tap shared the row next to outn's run for 38 um; cmc and
nb had neighbouring rows and columns all the way to the CMFB; the pb and vicm trunks ran side by
side down the OTA's left side.

**Fix.** Under the array, the outputs take the lowest rows, then a spare row, then the trim bits.
Between the OTA and the ripple loop, the outputs' row lies under d1p/d1n's and a spare row, and
the OTA's clock taps are five rows above it; vicm's row and column run between cmc's and nb's;
the pb and vicm trunks are 2 um apart. The clocked bench on the flat extraction at tt then read
a gain of 19.991 and a 13.97 mV edge spike (19.997 and 13.998 mV with the blocks' own
extractions). outp still carries 1.78 fF to cmc over the blocks' own, outn none: outp's row runs
under cmc's, two rows apart, for 60 um, where outn's has no such neighbour. Left so: cmc is a
common-mode node.
