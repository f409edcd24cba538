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
                         Csense 0.5 pF                 (Cint 5 pF)               into d1p/n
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
then settles within 0.13 ms.

## Characteristics

The characteristics below are the rows of the sign-off, at the corners tt (typical, 1.2 V,
27 C), ss_cold (slow, 1.08 V, 0 C, passives at their worst) and ff_hot (fast, 1.32 V, 70 C,
passives at their best). Transistor rows simulate the whole macro in ngspice with the capacitor
array extracted from its drawn layout and the other blocks from their schematics. The offset is
the mean plus and minus three sigma of 20 fixed-seed mismatch samples at each corner, and the
trimmed gain covers 5 samples at each corner, with the code chosen at 27 C on the same sample and
held. Model rows come from the Python model, whose every parameter comes from block simulations
that its bench runs at the same corner.

<!-- results table: written by doc/plots.py (make plots); do not edit by hand -->
<!-- end of results table -->

The input noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the noise bench runs `.noise` on the macro with the choppers held,
at 20 kHz and its odd harmonics up to 420 kHz, refers each part to the input and folds it to
100 Hz with the chopper's weights 8/(pi^2 n^2). In the same run, one piece of the bias resistor
alone must give the thermal noise of its DC resistance.

## Model against transistors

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

## Layout

![Array layout](array_layout.png)

The capacitor array is drawn by a KLayout script (`make layout`) from the kit's PCells. Cin and
Cfb0 sit in a 6 x 7 common-centroid matrix inside a ring of dummies, the trim banks below it, and
the choppers with their halves mirrored. The layout is DRC clean and matches its schematic in
LVS, and its own row (Cin over Cfb at code 16, extracted) is signed off by `signoff run
signoff/array.toml`. The other blocks are not drawn.

## Limitations
