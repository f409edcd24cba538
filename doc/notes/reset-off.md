# Ripple bench with rst never raised

This records the case that the reset pin exists for. The `ripple_noreset` bench is the ripple
bench (skew 0.06, zero input, 2 ms) with rst held low from the start, so the transient starts from
the true DC operating point with the clocks held. Run with `make reset-off` (schematic, tt).

| Figure | rst never raised | rst released at 5 us (ripple bench) |
|---|---|---|
| Output square wave, first period | -609 mV | -28 mV |
| settle_ms | 0.875 | 0.125 |
| ripple_pp_mv, 1 to 2 ms | 6.15 | 0.50 |
| overshoot_pct | 23.1 | 11.4 |
| drift_mv_per_ms | 0.097 | 0.001 |

With the clocks held there is no DC feedback, and the operating point has the output at
-1.10 V differential. Once the clocks start, the ripple loop and the bias resistors pull it back,
and it overshoots to +149 mV near 0.6 ms. The overshoot is over the 18 % limit and the settling
uses most of the 1 ms allowed, so every bench holds rst through the operating point.

ngspice finds this operating point only with a 10 pS shunt on every node. Without it the DC
solution fails to converge and the transient fallback starts the loop near balance (-16 mV),
which hides the case.
