# Ripple bench with rst never raised

This records the case that the reset pin exists for. The `ripple_noreset` bench is the ripple
bench (skew 0.08, zero input, 2 ms) with rst held low from the start, so the transient starts from
the true DC operating point with the clocks held. Run with `make reset-off` (schematic with the
array extracted, tt).

| Figure | rst never raised | rst released at 5 us (ripple bench) |
|---|---|---|
| Output square wave, first period | -731 mV | -30 mV |
| Output square wave, 1.8 ms | -108 mV | -0.6 mV |
| settle_ms | none in 2 ms | 0.175 |
| ripple_pp_mv, 1 to 2 ms | 382 | 1.36 |

With the clocks held there is no DC feedback. The operating point rails the output, and it leaves
both integrators of the ripple loop high (about 0.64 V) with their common-mode loop unable to
pull them down: that loop only sinks current from the summing nodes, and only gate leakage of a
few pA brings the outputs down. With the integrators that high, Gm3's degeneration (73 kOhm at
1.5 uA a side) leaves its tail out of saturation, so the loop gives almost no correction, and the
output square wave decays only slowly (-131 mV at 1.4 ms, -108 mV at 1.8 ms), towards the
uncorrected (C_T/Cfb) Vos.

Before the ripple loop's Gm3 was made quieter (15 kOhm of degeneration), the same case settled
in 0.875 ms with 23 % reversed ripple. The reset is therefore required: every bench holds rst
through the operating point, and the datasheet asks for rst at power-up.

**With the two-sided common-mode control.** The integrators' common-mode control is now class AB
(a pull-in device beside the leak return on each summing node; note "Ripple loop: integrators
lifted in common mode stayed lifted"), and `ripple_noreset` runs three cases: both integrators
lifted to 0.7 V and to vdd - 0.1 V with the rest of the macro as the reset leaves it, then this
start with rst never raised (case noreset, run by `make reset-off` alone, which prints its figures
with the suffix `_noreset`; settle_ms without a suffix is the worse lifted case, which the
sign-off runs). With rst never raised the
operating point no longer leaves the integrators high (their mean 0.356 V at tt), and the loop
settles in 1.475 ms at tt and 0.925 ms at ff_hot, and not within 2 ms at ss_cold (373 mVpp at
1-2 ms, 8 mV of square wave left at 2 ms) (`signoff sim signoff/ccia.toml ripple_noreset`, the
ripple loop from its schematic, the array, OTA, CMFB and bias extracted; at tt before the change:
390 mVpp at 1-2 ms, no settling). What is left is R1's own slow part: the railed output charges
Cfb, the ripple loop drives its integrators apart to their limits (about 0.70 and 0.09 V at tt,
0.76 and 0.03 V at ss_cold) and drains that charge at about 0.85 V/ms (tt) and 0.42 V/ms
(ss_cold) of output square wave, then unwinds. The reset stays in the power-up sequence; a lift
in use (a supply dip, an overload) is now pulled back within 0.1 V of vicm in 5-10 us, and the
loop settles in 0.125-0.175 ms from it at every sign-off corner.

ngspice finds this operating point only with a 10 pS shunt on every node. Without it the DC
solution fails to converge and the transient fallback starts the loop near balance, which hides
the case.
