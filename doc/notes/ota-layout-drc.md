# OTA layout: three DRC findings in the first cut

**LU.a at the PMOS cascodes.** xcasp and xcasn are single fingers 28 um tall (ng = 1, as in the
schematic). Their band has well ties only in the tap rows below and above it, and the middle of
each finger was more than 20 um from both. Fix: a vertical well tie (Activ and Metal1 from the
tap row below to the one above) beside each cascode, 1.5 um from it, mirrored.

**M2.b notches.** The Metal2 tracks were 0.28 um wide and the via pads on them 0.29 um, so two
pads close together on one track left a notch 5 nm deep between them. Fix: tracks as wide as
the pads, 0.30 um.

**Off-grid vias and plates in the capacitor field.** The heights of the top-plate strips and
the Cd links were fractions of the capacitor's side (CD / 3), off the 5 nm grid. Fix: those
heights are round figures in the script.
