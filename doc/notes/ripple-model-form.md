# Ripple model: the half-period-delay form rang where the circuit does not

The first form of the ripple loop's model was the averaged loop of the architecture: the
integrators take 4 fch Cs D / Cint, the demodulated current a half period late, and the circuit
starts from D = (C_T / Cfb) Vos with the outputs cleared. On the block values of each corner it
gave a loop that rings, far from the ripple bench on transistors:

| Corner | Crossover | Phase margin | Reversed ripple, first form | Reversed ripple, ripple bench |
|---|---|---|---|---|
| tt | 4.60 kHz | 42.6 deg | 47.2 % | 9.2 % |
| ss_cold | 4.29 kHz | 46.9 deg | 35.7 % | 9.5 % |
| ff_hot | 4.95 kHz | 36.5 deg | 63.8 % | 12.5 % |

The model figures are from its block runs at each corner (array extracted, other blocks from
their schematics); the bench figures from `signoff sim signoff/ccia.toml ripple` at the same
corners on the same netlists.

Causes:

- The integrators do not see D itself but the charge that Csense carries: Cs (D_before + D_after)
  at each edge, and Cs dD between the edges. The edges' staircase lags the averaged integral by a
  quarter period, not a half, and the sensing between edges adds a proportional path
  (Cs / Cint) that leads by as much: the loop is a two-integrator loop with almost no delay.
- The reset did not clear the outputs (note "Reset: the outputs were not cleared"): it left -43, -138 and -24 mV on
  them and on Cfb at tt, ss_cold and ff_hot, 0.35 to 2.6 times (C_T / Cfb) Vos. This start, not
  ringing, makes most of the reversed ripple.

Fix: the ripple model now steps the charge equations (a packet at each edge, Cs dD between edges,
the release's step sensed too) and starts from the output in reset, which a block run measures
(array, OTA, CMFB and ripple loop in reset at the skew). Its loop gain has the quarter-period
staircase and the proportional path: 84, 86 and 81 deg of margin at 4.3, 4.1 and 4.6 kHz. It
gives 6.8, 8.4 and 7.1 % of reversed ripple and settles by 0.125, 0.375 and 0.125 ms, against
9.2, 9.5 and 12.5 % and 0.125, 0.425 and 0.125 ms on transistors. With outputs that the reset had
cleared it gives 0.4, 0.0 and 1.6 %.

These figures are from the first cut's reset. Since the reset ties the first stage's outputs
together, the model gives 0.4, 0.1 and 1.6 % of reversed ripple against 3.0, 1.4 and 7.4 % on
transistors, and both settle by 0.125 ms (`make signoff` at commit 1b0f15c). The cause of the
remaining difference in reversed ripple was not found; the model also leaves out the glitches at
each clock edge, which make most of the transistors' 1.2 mVpp of late ripple.
