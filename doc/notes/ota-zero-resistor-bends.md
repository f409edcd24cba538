# OTA layout: the zero resistors read 3 % long

**Symptom.** The first drawn OTA failed LVS on the Miller zero resistors only: rppd 1u x 231u in
the schematic, 1u x 237.5u in the layout. Each resistor is drawn with the kit's PCell in four
legs (three bends) so that it stands beside its Miller capacitor, and had been given l = 231u / 4
= 57.75u a leg.

**Cause.** The PCell's l is the length of one leg, and the bends add to it, differently for each
reader. The length that LVS compares is 4 l + 3 x 2.18 um (each bend counts about 2.18 um at
w = 1 um); the kit's rppd model, fed the extracted l and b, computes its own
(b + 1) l + b (2 weff / 1.85 + ps), about 4 l + 3.82 um. With 57.75 um a leg LVS read 237.5 um,
and the model simulated 234.8 um, so the zero's resistance was 1.6 % high.

**Fix.** l = 56.45u a leg, between the two readings: LVS reads 232.3 um (+0.6 %, inside its 1 %)
and the model 229.6 um (-0.6 %), so the extracted zero resistor sits within 0.6 % of the
schematic's 60 kOhm. The resistor's body is not compared in LVS, so this length is checked only
by the size comparison; the layout script states both readings beside the value.
