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
through the operating point, and the datasheet asks for rst at power-up. Whether an overload in
use can drive the integrators that high was not simulated; raising rst clears them. A common-mode
loop for the integrators that can also pull them down would remove this case; it is left for the
drawn ripple loop.

ngspice finds this operating point only with a 10 pS shunt on every node. Without it the DC
solution fails to converge and the transient fallback starts the loop near balance, which hides
the case.
