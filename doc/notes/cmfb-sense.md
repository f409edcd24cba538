# Output common mode rose at large outputs

**Symptom.** At +-20 mV of input (0.4 V differential at the output) the clocked20 bench put the
output common mode 44 mV (tt) and 82 mV (ss_cold) above vocm, so outp reached 0.88 V of a
1.08 V supply at ss_cold. At zero input it already sat 9.7 mV high at tt.

**Cause.** Each output drove its own NMOS sense pair (1 um x 8 um, 0.25 uA a device). Their
overdrive was small and the lower output's device ran out of headroom, so the sum of the pair
currents was not linear in the common mode beyond a few tens of mV a side. The 9.7 mV at zero
input came from the replica mirror's ratio, set before Gm3's DC current was counted in the loads.

**Fix.** Two 10 MOhm rhigh resistors (two 5 MOhm pieces a side) take the outputs' mean at a
midpoint at any swing, with 0.5 pF across each resistor for the loop above about 30 kHz, and
one pair compares the midpoint with vocm. The pair keeps the old devices' total current and
transconductance, so the loop's crossover and margin barely move. The mirror to the load replica
is now 5:17. With 5 MOhm a side the OTA's DC gain fell by up to 1.6 dB (ff_hot), so the sense
uses 10 MOhm (at most 0.9 dB). Figures (schematic, `signoff sim signoff/ccia.toml clocked20` at
each corner): common mode 1.5 mV (tt), 8.2 mV (ss_cold) and 2.7 mV (ff_hot) above vocm at
+-20 mV, before the ripple loop's Gm3 changed (see doc/notes/noise-margin.md for the final).

**Hazard.** The fixed 1 uA of `xcmfix` carries most of the replica's current, so the output
common mode moves by about -110 mV per uA of DC current that Gm3 puts into the loads a side
(tt, DC sweep). A change of Gm3's current needs the mirror ratio or `xcmfix` rescaled with it.
