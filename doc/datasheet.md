# pyrite-chop: chopper instrumentation amplifier on IHP SG13G2

pyrite-chop is a hard macro that reads a 1 kOhm resistive strain bridge with a gain of 20. The
gain is the ratio of the input to the feedback capacitors, trimmed once at production test by a
5-bit code on pins. The input is chopped at 20 kHz, so the OTA's offset and 1/f noise leave the
signal band, and a ripple-reduction loop removes the chopped offset from the output. It runs from
1.08 to 1.32 V over 0 to 70 C on about 42 uA.

## Block diagram

```
 bridge 1 kOhm     CH1        Cin 8 pF       Gm1   d1p/n   CH2     Gm2 + Cm        5 pF
 inp ──/\/\──┬─[TG chop]─┬──||──┬─ sp ──┬──[PMOS pair]──┬──[TG chop]──[NMOS CS]──┬── outp
 inn ──/\/\──┘  clk/clkb └──||──┴─ sn ──┘  + cascodes   │   OTA         Miller     ├── outn
                               │   Rb 30 MOhm to vicm     │   chopper   CMFB ◄─────┤
                               │                    Ic ──┘ (correction, DC)       │
                               └──||── CH3 [TG chop] ◄── Cfb 0.4 pF + 5-bit trim ◄┤
                                                                                  │
        ripple loop: outp/n ──||── CH4 [TG chop] ── Miller integrators ── Gm3 ──► Ic
                         Csense 0.5 pF                (Cint 2.1 pF)              into d1p/n
```

CH1 turns the input difference into a 20 kHz square wave on Cin. The OTA amplifies it at the
summing nodes, and CH2, between its stages, brings it back to baseband. CH3 chops the output onto
Cfb, so the closed-loop gain is Cin/Cfb. The OTA's offset leaves CH2 as a square wave. The ripple
loop senses it through Csense, demodulates it with CH4, integrates it and cancels the offset with a
DC current from Gm3 into the first stage's outputs, ahead of CH2. Rb holds the summing nodes at
vicm.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | Bridge input, differential up to +-20 mV around the bridge's mid-supply |
| outp, outn | output | Differential output around vocm, 5 pF load each |
| vdd, vss | supply | 1.08 to 1.32 V |
| ib | bias | Reference current, 2 uA drawn out of the pin |
| vocm | bias | Output common mode, 0.6 V |
| vicm | bias | Summing-node level, 0.35 V |
| clk, clkb | clock | Complementary 20 kHz clocks; clk high sets every chopper straight |
| rst | input | High at power-up for at least 5 us before the clocks start |
| t4..t0 | input | Trim code, static 0 or vdd; Cfb = LSB (182.4 + code), LSB 2.0 fF |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Source | Resistive bridge, 1 kOhm arms, on its own supply |
| Input range | +-20 mV differential |
| Load | 5 pF from each output to vss |
| Chopping clock | 20 kHz, complementary, 10 ns edges |
| Bias | 2 uA into ib, vocm 0.6 V, vicm 0.35 V |

While rst is high, the summing nodes are tied to vicm and to each other, Cin holds no
differential charge, the outputs and the OTA's first-stage outputs are shorted together, and the
ripple loop's integrators are cleared. Release rst before the first clock edge. The ripple loop
then settles within 0.18 ms. The reset is required: without it the output starts railed and the
ripple loop settles only after 0.9 to more than 2 ms (see Limitations).

## Characteristics

The characteristics below are the rows of the sign-off, at the corners tt (typical, 1.2 V,
27 C), ss_cold (slow, 1.08 V, 0 C, passives at their worst) and ff_hot (fast, 1.32 V, 70 C,
passives at their best). Transistor rows simulate the whole macro in ngspice with every block
(the capacitor array, the OTA, the CMFB, the ripple loop, the bias and the bias resistors)
extracted from its drawn layout and the wiring between the blocks as estimated loads; row
macro_gain (below, under Layout) simulates the assembled macro extracted whole. The offset is
the mean plus and minus three sigma of 20 fixed-seed mismatch samples at each corner, and the
trimmed gain covers 5 samples at each corner, with the code chosen at 27 C on the same sample and
held. Model rows come from the Python model, whose every parameter comes from block simulations
that its bench runs at the same corner.

<!-- results table: written by doc/plots.py (make plots); do not edit by hand -->
Made from `signoff run signoff/ccia.toml, commit c33a166, 2026-12-23`.

| Row | Limit | tt | ss_cold | ff_hot | Worst | Source |
|---|---|---|---|---|---|---|
| Gain, untrimmed at mid code, 10 mV input, typical corner (transistors) | 19.4 to 20.6 | 19.997 |  |  | 19.997 | transistors: every block extracted |
| Gain, untrimmed at mid code, 10 mV input (transistors) | 19.4 to 20.6 | 19.997 | 19.991 | 19.983 | 19.983 | transistors: every block extracted |
| Gain with a 10 mV input, code chosen at 27 C and held, every mismatch sample at each corner (transistors) | 19.8 to 20.2 | 19.991 to 20.008 | 19.985 to 20.001 | 19.98 to 19.996 | 19.98 | transistors: every block extracted |
| Stretch: gain within 0.3 % after trim, every mismatch sample at each corner (transistors) | 19.94 to 20.06 | 19.991 to 20.008 | 19.985 to 20.001 | 19.98 to 19.996 | 19.98 | transistors: every block extracted |
| Input offset, untrimmed, mean +- 3 sigma over the mismatch run at each corner, 10 periods after 0.5 ms (transistors) | +-60 uV | -10.203 to 8.1559 | -8.5239 to 6.0925 | -18.65 to 15.577 | -18.65 | transistors: every block extracted |
| With 2 mV of OTA offset from a pair width skew: ripple loop settling time (transistors) | at most 1 ms | 0.175 | 0.175 | 0.12501 | 0.175 | transistors: every block extracted |
| Ripple loop settles without oscillation: reversed-phase ripple over first-phase ripple, as a second-order loop at 50 degrees (transistors) | at most 18 % | 1.4364 | 0.12984 | 4.9333 | 4.9333 | transistors: every block extracted |
| Output ripple peak to peak, 1 to 2 ms, with 2 mV of OTA offset (transistors) | at most 12 mV | 1.389 | 1.6013 | 1.3655 | 1.6013 | transistors: every block extracted |
| Drift of the mean output over 1 to 2 ms, with 2 mV of OTA offset (transistors) | at most 1 mV/ms | 0.0038774 | 0.0050168 | 0.0014386 | 0.0050168 | transistors: every block extracted |
| Input impedance from the mean input current (transistors) | at least 2 MOhm | 2.8413 | 2.604 | 3.1136 | 2.604 | transistors: every block extracted |
| Input-referred noise at 100 Hz: .noise of OTA, ripple loop and bias resistors at the chopping frequency, folded by the model (model) | at most 100 nV/rtHz | 43.569 | 37.166 | 56.761 | 56.761 | model: .noise of the blocks at 20 kHz and its odd harmonics, folded |
| Phase margin, differential loop, choppers held straight (transistors) | at least 50 deg | 73.198 | 78.285 | 67.522 | 67.522 | transistors: every block extracted |
| Phase margin, differential loop, choppers held crossed (transistors) | at least 50 deg | 73.105 | 78.224 | 67.389 | 67.389 | transistors: every block extracted |
| Phase margin, the weakest common-mode loop, choppers held straight (transistors) | at least 50 deg | 80.603 | 86.967 | 70.561 | 70.561 | transistors: every block extracted |
| Phase margin, the weakest common-mode loop, choppers held crossed (transistors) | at least 50 deg | 80.603 | 86.967 | 70.561 | 70.561 | transistors: every block extracted |
| Supply current, clocked, from a transient (transistors) | at most 50 uA | 41.716 |  |  | 41.716 | transistors: every block extracted |
| Model against transistors: gain, at the same corner (model) | at most 0.3 % | 0.079908 | 0.13691 | 0.050438 | 0.13691 | model against transistors |
| Model mismatch draws where the production trim picks a code other than the one that minimises the gain error (model) | at most 0 | 0 | 0 | 0 | 0 | model, 2000 draws |
| Summing nodes' common mode minus vicm at the first clock edge, after the reset (transistors) | +-5 mV | 0.0606 | -0.1328 | 0.55015 | 0.55015 | transistors: every block extracted |
| Gain, untrimmed at mid code, two-point from +-20 mV into 5 pF a side (transistors) | 19.4 to 20.6 | 19.997 | 19.992 | 19.982 | 19.982 | transistors: every block extracted |
| Output common mode minus vocm at +20 mV of input, over the gain window (transistors) | +-50 mV | -8.5185 | -1.6912 | -8.5955 | -8.5955 | transistors: every block extracted |
| Output common mode minus vocm at -20 mV of input, over the gain window (transistors) | +-50 mV | -8.4528 | -1.4977 | -8.5914 | -8.5914 | transistors: every block extracted |
| Bias resistor's DC resistance from the model bench's block run on the extracted rbias; stands in for row rb of its own configuration, which can't run (signoff/pending) | at least 10 MOhm | 29.999 | 39.884 | 20.362 | 20.362 | transistors: every block extracted |
| Size of the OTA offset that the ripple bench runs with, from the input-pair skew written into its netlist (extracted OTA) | at least 2 mV | 2.5201 | 2.3361 | 2.8116 | 2.3361 | transistors: every block extracted |
| With 2 mV of OTA offset and both ripple-loop integrators lifted (to 0.7 V, and to vdd - 0.1 V), the rest of the macro as the reset leaves it: ripple loop settling time, the worse of the two (transistors) | at most 1 ms | 0.175 | 0.175 | 0.175 | 0.175 | transistors: every block extracted |
| Largest excursion of the differential output from its median at the chopper edges, 10 mV input, 0.5 to 1 ms (transistors) | at most 20 mV | 14.012 | 16.681 | 12.403 | 16.681 | transistors: every block extracted |
| Input-referred noise at 100 Hz, design target at the typical corner: .noise folded by the model (model) | at most 45 nV/rtHz | 43.569 |  |  | 43.569 | model: .noise of the blocks at 20 kHz and its odd harmonics, folded |
| Input-referred noise at 100 Hz, design target at every corner: .noise folded by the model (model) | at most 60 nV/rtHz | 43.569 | 37.166 | 56.761 | 56.761 | model: .noise of the blocks at 20 kHz and its odd harmonics, folded |

The model's figures beside the transistor benches' (the model bench and the rows' benches of the same run; the transistor offset sigma is the row's 3-sigma span over 6):

| Figure | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| Gain at code 16, 10 mV, two-point | 20.013 | 19.997 | 20.018 | 19.99 | 19.995 | 19.985 |
| Ripple loop settling (ms) | 0.175 | 0.175 | 0.175 | 0.175 | 0.175 | 0.12501 |
| Reversed ripple (%) | 0.049798 | 1.4364 | 0 | 0.12984 | 1.3869 | 4.9333 |
| Output ripple, 1 to 2 ms (mVpp) | 1.1989 | 1.389 | 1.19 | 1.6013 | 1.2312 | 1.3655 |
| Input offset, mean (uV) | 0 | -1.0233 | 0 | -1.2157 | 0 | -1.5365 |
| Input offset, sigma (uV) | 1.9859 | 3.0597 | 1.5779 | 2.4361 | 4.0714 | 5.7043 |

The noise estimate by part, folded to 100 Hz (noise bench of the same run, nV/rtHz):

| Part | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bias resistors | 33.134 | 26.332 | 45.449 |
| OTA, CMFB and bias | 26.29 | 24.029 | 31.542 |
| Ripple loop | 8.4225 | 6.8988 | 11.191 |
| Array switches | 6.1888 | 7.9311 | 6.0081 |
| Total | 43.569 | 37.166 | 56.761 |

The five largest devices, each folded to 100 Hz over the computed harmonics and referred to the input (noise bench of the same run, nV/rtHz):

| Rank | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | xrbp.x4 12.67 | xrbp.x4 11.01 | xrbp.x4 15.6 |
| 2 | xrbn.x4 12.67 | xrbn.x4 11.01 | xrbn.x4 15.6 |
| 3 | xrbp.x1 10.36 | xrbp.x1 8.487 | xrbp.x1 13.74 |
| 4 | xrbn.x1 10.36 | xrbn.x1 8.487 | xrbn.x1 13.74 |
| 5 | xrbp.x2 8.982 | xrbp.x2 6.911 | xrbp.x2 12.69 |

Chopper-edge spikes and the output common mode (clocked and clocked20 benches of the same run, transistors):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Spike at 10 mV (mV) | 14.012 | 16.681 | 12.403 |
| Back within 1 mV after an edge, 10 mV (us) | 1.76 | 0.975 | 1.965 |
| Spike at +-20 mV (mV) | 27.974 | 32.394 | 25.424 |
| Back within 1 mV after an edge, +-20 mV (us) | 2.455 | 2.35 | 2.47 |
| Output common mode minus vocm at +20 mV (mV) | -8.5185 | -1.6912 | -8.5955 |
| Output common mode minus vocm at -20 mV (mV) | -8.4528 | -1.4977 | -8.5914 |
<!-- end of results table -->

## Chopper edges and the sampling window

At each clock edge the feedback chopper CH3 swaps the outer plates of the feedback capacitors, so
each output must supply about Cfb times its own voltage within the clock edge. The OTA carries
5 pF each way between its outputs (10 pF in all), which shares that charge with the loads. The
differential output still dips towards zero at every edge, by the spike in the table above, and
is back within 1 mV of where the half period ends after the time given there (at most 2.5 us over
the corners, 3.1 us at the crossings in `doc/crossings.md`). The spike figures are for a bridge
supplied from vdd, as on every bench, so the inputs sit at vdd/2. A bridge on a supply of its own
that puts the inputs elsewhere can give a larger spike. A following ADC should sample the
output in the last 20 us of each 25 us half period, that is from 5 us after a clock edge until
the next edge. Averaged over a whole period the dips cost no gain that the rows do not already
include.

![Output around the chopper edges](edge_spikes.png)

The differential output around two clock edges at tt with 10 mV of input (clocked bench of the
run named under Characteristics).

## Supply current and the bias current

Every current in the macro is a copy of the current drawn out of ib, so the supply current scales
with it. The clocked bench at tt (`signoff sim signoff/ccia.toml clocked --corner tt
--at=ibias=1.6u,2u,2.4u`, with the array, OTA, CMFB and bias extracted, commit 16df1e9) gives:

| ib | Supply current | Gain at 10 mV | Spike at 10 mV |
|---|---|---|---|
| 1.6 uA | 33.3 uA | 19.999 | 13.0 mV |
| 2.0 uA | 41.6 uA | 19.997 | 14.0 mV |
| 2.4 uA | 49.8 uA | 19.992 | 15.0 mV |

The specification's 50 uA holds for ib up to 2.4 uA at tt.

## Noise

The input noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the noise bench runs `.noise` on the macro with the choppers held,
at 20 kHz and its odd harmonics up to 420 kHz, refers each part to the input and folds it to
100 Hz with the chopper's weights 8/(pi^2 n^2). In the same run, one piece of the bias resistor
alone must give the thermal noise of its DC resistance.

The tables under Characteristics give the noise by part and the five largest devices. Most of it
comes from the bias resistors, whose pieces nearest the summing nodes count most, and from the
input pair. The pair (288u/1u a device, in weak inversion) adds its flicker noise at 20 kHz, its
channel noise and its gate-tunnelling current. The extracted OTA holds the pair as its drawn
fingers, each a device of its own, so no pair device is among the five largest: the pair's share
sits in the "OTA, CMFB and bias" part (17.0 nV/rtHz a side at tt in the sign-off at commit aa27ed7,
where the pair was one schematic device each side).
The ripple loop adds little, because its Gm3 reaches the first stage's outputs at only 0.033 to
0.044 of the input pair's transconductance.

## Model against transistors

The Python model (`model/`) takes every parameter from short block simulations that the model
bench runs at the corner: the array's capacitances at each trim bit (extracted), the OTA's gain
and input capacitance with the choppers held, the ripple loop's Gm3/gm1, Csense, Cint and
integrator gain, the bias resistor, and the output that the reset leaves. Its gain is
G = (Cin/Cfb)/(1 + (C_T/Cfb)/A0). The second table under Characteristics puts its figures beside
the transistor benches' of the same run.

The gain agrees within 0.14 % at every corner, the row model_gain. The ripple model settles in
0.175 ms at every corner, as the transistors do at tt and ss_cold (0.125 ms at ff_hot), and its
late ripple lies within 22 % of theirs. It gives less reversed ripple (0 to 1.3 % against 0.3 to
6.5 %): the transistors' reversed ripple and part of their late ripple come from the glitches at
the clock edges, which the model leaves out. The offset model puts almost all of the offset in
the second stage's mismatch over the first stage's gain A1 (495 to 1189), and its sigma lies
within 11 % of the one from 20 transistor samples, whose standard error is about 16 %. Its mean
is zero, as it has no systematic term.

## Production trim

The code is chosen once per chip at production test, from one two-point gain measurement at 27 C
and 1.2 V. Follow these steps:

1. Hold rst high, apply the clocks, set the code to 16 (t4 high, t3..t0 low), and release rst.
2. Apply +10 mV to the input. After 0.5 ms, average the differential output over ten clock
   periods (0.5 ms). This is vout(+).
3. Apply -10 mV. After 0.25 ms, average again over ten periods. This is vout(-).
4. Compute the gain at code 16 as G16 = (vout(+) - vout(-)) / 20 mV. The offset cancels.
5. For every code from 0 to 31, predict its gain as G16 (182.38 + 16) / (182.38 + code), and
   choose the code whose prediction lies nearest 20. A tie goes to the lower code.
6. Program the code on t4..t0 and hold it.

`model.trim.choose_code` implements steps 5 and 6, and `benches/trim.py` runs the procedure on
transistors. The typical chip needs code 16 itself, so the prediction error is least where most
chips fall. The quantisation is +-0.25 % of gain.

## Curves

Every curve comes from the run named under Characteristics; `make plots` generates them from it.

![Input noise by part](noise.png)

The input-referred noise of each part with the choppers held, at tt. The chopper folds the noise
at 20 kHz and its odd harmonics (grey lines) down to the signal band, where the total is the
dashed line. The bias resistors' noise falls as 1/f in this view, so it counts mostly at 20 kHz.

![Gain against trim code](gain_code.png)

The typical chip's gain at every code at the three corners, from the model. One code moves the
gain by about 0.5 %.

![Ripple loop settling](ripple_settling.png)

The ripple loop from the reset, with 2 mV of OTA offset at tt: the output's square-wave amplitude
in each chopping period, from the ripple bench on transistors and from the model.

![Trimmed gain over the model's draws](trimmed_gain.png)

The gain error over the model's 2000 mismatch draws at tt, at code 16 and at the code that the
production trim chooses. The capacitor mismatch of the kit's model is small against the 0.5 %
step of one code, so at tt every draw keeps code 16. The procedure moves the code only for a chip
whose gain at code 16 is more than about 0.25 % off.

## Layout

![Array layout](array_layout.png)

The capacitor array is drawn by a KLayout script (`make layout`) from the kit's PCells. Cin and
Cfb0 sit in a 6 x 7 common-centroid matrix inside a ring of dummies, the trim banks below it, and
the choppers with their halves mirrored. The layout is DRC clean and matches its schematic in
LVS, and its own row (Cin over Cfb at code 16, extracted) is signed off by `signoff run
signoff/array.toml`.

![OTA layout](ota_layout.png) ![CMFB layout](cmfb_layout.png) ![Bias layout](bias_layout.png) ![Bias resistor layout](rbias_layout.png)

The OTA, the CMFB, the ripple loop and the bias are drawn the same way. In the OTA the input pair is a
cross-coupled quad of fingers with dummies at the row ends, the NMOS loads and the cascodes are
interdigitated, CH2's halves and the Miller capacitors with their zero resistors are mirrored
about the axis, and the clock wires stay off sp, sn, d1p and d1n; the CMFB's sense devices and the
bias diodes are common-centroid, and each block has substrate and well ties around it. The ripple
loop's p half is drawn once and mirrored about its axis with the nets swapped (both integrators
with their Cint, CH4's halves, Gm3's pair and its interleaved degeneration resistors), with its
clocks down the side away from the sense nodes. Each is DRC
clean, matches its schematic in LVS and has its own signed-off row from its extracted layout:

| Block | Area | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| array | 62687 um^2 | Cin over Cfb at code 16 (19.4 to 20.6) | 20.027 | 20.029 | 20.024 |
| ota | 21301 um^2 | DC gain a0_db (at least 80 dB) | 91.1 | 92.6 | 85.0 |
| cmfb | 13713 um^2 | cm_error_mv (+-50 mV) | -0.002 | 0.002 | 0.007 |
| rrl | 9151 um^2 | ve_mv, mean +- 3 sigma of 20 samples (+-5 mV) | -1.59 to 1.89 | -1.58 to 1.89 | -1.62 to 1.92 |
| bias | 3115 um^2 | unit_ua, one pb unit (0.9 to 1.1 uA) | 1.006 | 0.996 | 1.014 |
| rbias | 7375 um^2 | rb_mohm (at least 10 MOhm) | 29.999 | 39.884 | 20.362 |

Each figure from `signoff run signoff/BLOCK.toml` at commit c33a166 (within a clean-clone
`.ci/run`) on the block's extracted layout; each run ended in SIGNOFF PASS with its planted layout
fault caught. The bias resistor's figures
are row rb_extracted of the ccia run named under Characteristics (the model bench's block run on
the extracted cell): its own configuration passes DRC, LVS, extraction and its layout fault at
commit 0f04f89, but signoff refuses its rb_value deck, which never uses the corner's vdd (the
resistor has no supply pin), so it ends in SIGNOFF OPEN with a `tool:` row in signoff/pending.
The bias resistor is six rhigh pieces, each one PCell folded into ten legs, and each of the CMFB's
four sense resistors is one PCell folded into 24 legs.

![Macro layout](ccia_layout.png)

The hard macro ccia is the drawn blocks assembled by `layout/ccia.py` (`make layout`), 272.8 x
833.24 um (227308 um^2): from the top, the array, the two bias resistors side by side, the OTA
mirrored in y (its input pair towards the array), the ripple loop with the bias line on its left,
and the CMFB, on one mirror axis; supplies on a TopMetal2 ring (vdd outside and along the top, vss
inside and along the bottom). outp runs down the left side and outn down the right; the clocks
run down the right side, and none of their wires crosses sp, sn, d1p or d1n or comes within 20 um
of them. Its LEF (`build/layout/ccia.lef`, written by Magic with each pin's direction and use
added) has every pin flush with the outline (pin centres, x from the mirror axis, y from the
bottom edge):

| Pin | Metal | Edge | Position |
|---|---|---|---|
| inp, inn | Metal3 | top | x = -15.9, +15.9 um |
| clkb, clk, rst | Metal3 | top | x = +99.01, +100.01, +101.01 um |
| vdd | TopMetal2 | top | the top strap, whole width |
| outp, outn | Metal3 | bottom | x = -81.68, +81.68 um |
| vocm | Metal3 | bottom | x = +34.72 um |
| vss | TopMetal2 | bottom | the bottom strap |
| t0 .. t4 | Metal4 | right | y = 494.35 to 497.95 um, 0.9 um apart |
| vicm | Metal4 | left | y = 329.11 um |
| ib | Metal4 | left | y = 99.79 um |

`signoff run signoff/macro.toml` at commit c33a166 (within the same clean-clone `.ci/run`) ended
in SIGNOFF PASS: DRC clean, LVS of the flat layout against the schematics, the LEF true of the
layout, and row macro_gain, the clocked bench on the flat extraction of the whole macro: a gain of
19.991, 19.986 and 19.976 at tt, ss_cold and ff_hot (19.4 to 20.6; extracted layout). Its planted
fault, the vocm and vicm pins swapped in the assembly, is caught by LVS. The macro's LVS netlist is
`ip/ccia.sp` without its wire-load estimates (`doc/notes/macro-lvs-wire-loads.md`).

## Limitations

The noise figure is an estimate from `.noise` with the choppers held, not a periodic noise
analysis. Only row macro_gain (`signoff/macro.toml`) comes from a flat extraction of the whole
assembled macro; the other rows simulate the extracted blocks with the wiring between them as
estimated loads.

The offset row rests on 20 mismatch samples a corner and the trimmed gain on 5, with fixed
seeds. The crossings of the specification's ranges that the sign-off corners leave out (slow and
hot, fast at 1.08 V, passives against transistors, 8 mV of OTA offset) are run once outside
sign-off and recorded in `doc/crossings.md`. Every limited figure meets its limit there.

The reset is required. With rst never raised, the operating point with the clocks held rails the
output and charges Cfb, which the ripple loop drains only slowly: it settles in 1.475 ms at tt and
0.925 ms at ff_hot, and not within 2 ms at ss_cold (373 mVpp of ripple at 1 to 2 ms) (`make
reset-off`, recorded in `doc/notes/reset-off.md`). The ripple loop's integrators no longer stay lifted: their common-mode
control pulls both ways, so from both integrators lifted to 0.7 V or to vdd - 0.1 V (a supply dip,
an overload) the loop settles within 1 ms at every corner (row rrl_lift_settle of the project's
own, `doc/notes/rrl-common-mode.md`).

An on-chip trim search may follow in a later revision.
