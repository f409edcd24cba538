# Noise margin: from 56.7 to 43.8 nV/rtHz at tt

The signed-off design met the 100 nV/rtHz row with 56.7 nV/rtHz at tt and 70.5 at ff_hot. The
design target for this revision is 45 nV/rtHz at tt and 60 at every corner on at most 42 uA at
tt, with every other row kept. The bias resistors stay as they are (33 nV at tt, 45 at ff_hot:
rhigh is a distributed RC line whose noise at 20 kHz does not fall with more length), so the OTA
and the ripple loop together had to come down to about 30 nV at tt.

Each figure below is the noise bench (`signoff sim signoff/ccia.toml noise`, schematic with the
array extracted, nV/rtHz folded to 100 Hz) and the clocked bench's supply current at tt. The
baseline is the signed-off design.

| Attempt | Corner | Total | Rb | OTA, CMFB, bias | Ripple loop | Array | idd at tt (uA) |
|---|---|---|---|---|---|---|---|
| Baseline | tt / ss_cold / ff_hot | 56.7 / 49.6 / 70.5 | 33.2 / 26.4 / 45.5 | 36.2 / 33.1 / 42.4 | 27.8 / 24.6 / 32.7 | 6.2 / 7.9 / 6.0 | 41.52 |
| 1. Ripple loop quieter | tt / ss_cold / ff_hot | 50.6 / 44.0 / 63.9 | as baseline | as baseline | 10.7 / 9.1 / 13.4 | as baseline | 41.46 |
| 2. Input pair in weak inversion | tt / ss_cold / ff_hot | 46.1 / 39.4 / 59.9 | as baseline | 26.5 / 24.0 / 32.7 | 16.7 / 14.5 / 20.2 | as baseline | 41.61 |
| 3. Both | tt / ss_cold / ff_hot | 43.4 / 37.0 / 57.0 | as baseline | 26.5 / 24.0 / 32.7 | 6.4 / 5.4 / 8.3 | as baseline | not kept |
| 4. Both, Gm3 range restored (final) | tt / ss_cold / ff_hot | 43.8 / 37.2 / 57.4 | 33.2 / 26.4 / 45.5 | 26.5 / 24.0 / 32.7 | 8.4 / 6.9 / 11.1 | 6.2 / 7.9 / 6.0 | 41.59 |

**1. Ripple loop.** It ran at Gm3/gm1 = 0.136 and settled in one 0.125 ms step, eight times
faster than its row asks, and its integrators (about 20 nV) and Gm3 (14.5 nV) reach the input
through Gm3/gm1. Gm3's degeneration went from 15 to 115 kOhm and its tail from 3 to 1.75 uA,
with 0.52 uA sources a side into d1 so that the first stage kept its load current, and Cint went
from 5 to 2.1 pF to keep the loop's speed: Gm3/gm1 0.038. Tried on the way and dropped: 1.375 uA
integrators (8.7 nV, but the output common mode moved 52 mV with the lower d1 current); NMOS
common-source integrators (their summing nodes sit at an NMOS Vgs, out of the bench's range, and
their PMOS loads were noisier); a Gm3 with two tails and a resistor between the sources and a
20u/2u Gm3 pair (the noise bench or the stb bench then fell back to a transient operating point).

**2. OTA.** The 96u/3u input pair ran in moderate inversion (gm1 144 uS). At the same gate area,
288u/1u in 8 um fingers runs in weak inversion (gm1 229 uS at tt), which lowers the pair's channel
noise and every source behind it in the first stage; the loads went from 16u/8u to 20u/10u for
less flicker. The noise above is from the OTA with the signed-off ripple loop, whose share fell
with gm1 alone. Dropped: current moved from the second stage to the first (20 uA tail, 6 uA a side
in stage 2: 27.9 nV at tt, and the NMOS cascode left saturation; 18 and 7 uA: the output common
mode fell to 0.475 V), and other pair shapes (192u/1.5u 28.9 nV; 240u/1u 27.6; 336u/1u 26.5 at tt
but 33.2 at ff_hot; 288u/1.2u 26.9). Details are in doc/notes/ota-pair-noise.md.

**3. Both together.** The targets were met, but with gm1 at 229 uS the ripple loop's Gm3 could no
longer correct 8 mV of OTA offset: its 1.75 uA tail is less than gm1 x 8 mV, about 1.9 uA. The
ripple bench at skew -0.23 (8.1 mV at ss_cold, crossing run) did not settle in 2 ms (191 mVpp at
the end).

**4. Final.** Gm3's tail is back at 3 uA with 73 kOhm of degeneration and no fixed sources:
Gm3/gm1 is 0.037, 0.033 and 0.044 at tt, ss_cold and ff_hot (model bench). The 8 mV crossing
settles in 0.275 ms with 4.4 mVpp of ripple. The integrators now give most of the ripple loop's
8.4 nV.

What is left at tt is the bias resistors (33.2 nV, the two pieces nearest the summing nodes 12.7
and 10.4 nV each) and the input pair (17.0 nV a device: flicker at 20 kHz 11.4, channel 9.8,
induced gate noise 6.0, gate tunnelling 5.3). Lowering either means a new Rb arrangement (Rb
connected for part of each period) or a larger Cin, which the input impedance row holds.
