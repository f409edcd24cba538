# Reset: the outputs were not cleared

rst is meant to clear Cin, Cfb, the outputs and the integrators. In reset the OTA still amplifies
its own offset, and in the first cut only the output switch of the array (1 um by 0.5 um NMOS and
PMOS between outp and outn, 5.7 kOhm at tt) held the outputs together, against the second stage's
drive. With the ripple bench's skew the outputs stayed apart in reset:

| Corner | OTA offset | Output in reset | Ratio |
|---|---|---|---|
| tt | -2.23 mV | -42.7 mV | 19 |
| ss_cold | -2.05 mV | -138.5 mV | 68 |
| ff_hot | -2.50 mV | -24.1 mV | 9.6 |

The outputs in reset are from the ripple model's block run (array, OTA, CMFB and ripple loop in
reset at the skew, clock high, operating point; array extracted); the ripple bench's waveform
reads the same values at 5 us.

Cfb keeps this charge at the release, so the ripple loop starts 0.35 to 2.6 times further out
than (C_T / Cfb) Vos. The loop cancels the extra charge at first by overcorrecting the offset
through Gm3; Rb then drains it from Cfb, and the integrators can give the overcorrection back
only through a ripple of the reversed phase. In the ripple model this start gives 6.8, 8.4 and
7.1 % of reversed ripple, where cleared outputs give 0.4, 0.0 and 1.6 %, and it sets the ss_cold
settling: 0.375 ms, against 0.125 ms from cleared outputs (ripple bench on transistors: 0.425 ms,
and 9.2 to 12.5 % of reversed ripple). Both stay inside their limits (1 ms, 18 %).

Cause: only the output switch holds the outputs in reset, against the OTA's drive from its own
offset; the switch is weakest at ss_cold (slow devices at 1.08 V), where the ratio is highest.

Fix: the OTA has an rst port, and in reset a transmission gate (NMOS and PMOS, 2 um by 0.13 um)
ties the first stage's outputs d1p and d1n together, ahead of CH2, so the second stage gets no
drive from the offset. Benches that hold only the ripple loop in reset, to keep Gm3 at balance
while the OTA is measured, tie the OTA's rst low. With the same skew the outputs now sit at
-0.035, -0.93 and -0.010 mV in reset (model bench, `rrl_start_mv`), and the ripple bench on
transistors settles in 0.125 ms at every corner with 3.0, 1.4 and 7.4 % of reversed ripple and
1.2 to 1.34 mVpp of ripple (`make signoff` at commit 1b0f15c, array extracted).
