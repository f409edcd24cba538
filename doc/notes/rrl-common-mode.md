# Ripple loop: integrators lifted in common mode stayed lifted

**Symptom.** Whatever lifts both of the ripple loop's integrator outputs (no reset at power-up, a
supply dip, an output overload) stayed there for milliseconds. With both outputs started at
0.7 V and the rest of the macro as the reset leaves it, the ripple loop did not settle in 2 ms at
tt: 90.9 mVpp of output ripple over 1 to 2 ms, the integrators' mean still at 650 mV after 2 ms.
Started at vdd - 0.1 V it was 589 mVpp; with rst never raised, 390 mVpp (`ripple_noreset` at tt,
schematic of the ripple loop with the array, OTA, CMFB and bias extracted; the bench as it is now,
on the ripple loop before the change).

**Cause.** Each integrator's output common mode was held by one PMOS (xleakreturn) that can only
draw current out of its summing node, against the gate leakage of the integrator's input device
(5-40 pA into the node). Only charge into a summing node lowers an integrator's output, so a lift
was pulled down by that leakage alone, about 2-20 V/s. With the integrators high, the
degeneration of Gm3 (73 kOhm at 1.5 uA a side) takes its tail out of saturation, and the loop
loses its correction. A change of the integrators' tails moves no charge into the summing nodes,
so it is no lever.

A fixed current source into each summing node with a larger sink under the loop's control would
pull down, but only with about 1 nA a side (2.1 pF down 0.3 V in 0.5 ms). Any difference between
the two sides' DC currents is balanced only by the output square wave through 4 fch Cs = 40 nS,
1 pA to 25 uV of the integrators' input offset Ve, so the mismatch of two such sources (tens of
pA) would cost millivolts of Ve against the drawn ripple loop's row of +-5 mV. The control must
carry no standing current in use.

**Fix.** The control is class AB from the one node that the common-mode amplifier (rrl_cmfb)
already drives. Beside xleakreturn, each summing node has an NMOS, xpullin (0.15u/20u), from vdd
with its gate on the same control node. In use the control sits at 0.13-0.22 V, 0.13-0.22 V below
the summing node, so xpullin is off; when both outputs are lifted, the control rises towards vdd,
xleakreturn turns off and xpullin pushes 0.1-0.3 uA into each summing node, which brings the
outputs back within 0.1 V of vicm in 5-10 us with no undershoot. Its size is set by what it
may leak in use: the narrow, long device leaks about 4 pA into the summing node at a control of
0.22 V (ff, 70 C; 10 pA at 0.25 V) and under 0.03 pA at tt. The loop sets xleakreturn to draw that out too; over 20 mismatch draws
of the pair at ff, 70 C, the two sides differ by 0.31 pA sigma at 0.22 V and 0.78 pA at 0.25 V,
8 and 19 uV sigma of Ve (a device-level run on the kit's mismatch models; the drawn block's row
rrl_offset will measure Ve itself). The break of the stb bench at the control node opens both
devices, so pm_cmint still measures this loop where it sits in use.

**Figures** (`signoff sim signoff/ccia.toml BENCH --corner C`, the ripple loop, the bias
resistors and the choppers from their schematics, the array, OTA, CMFB and bias extracted):

| Figure | Corner | Before | After |
|---|---|---|---|
| ripple_noreset settle_ms, lifted to 0.7 V / vdd - 0.1 V | tt | none in 2 ms / none | 0.175 / 0.175 |
| ripple_noreset ripple_pp_mv at 1-2 ms, lifted to 0.7 V / vdd - 0.1 V | tt | 90.9 / 589 | 1.42 / 1.42 |
| integrators' mean after 2 ms, lifted to 0.7 V | tt | 650 mV | 365 mV |
| ripple_noreset settle_ms, lifted to 0.7 V / vdd - 0.1 V | ss_cold | none in 2 ms / none (21.6 / 115 mVpp) | 0.175 / 0.175 |
| ripple_noreset settle_ms, lifted to 0.7 V / vdd - 0.1 V | ff_hot | none in 2 ms / none (152 / 498 mVpp) | 0.125 / 0.175 |
| ripple_noreset settle_ms, rst never raised | tt / ss_cold / ff_hot | none in 2 ms (390 / 407 / 131 mVpp) | 1.475 / none in 2 ms (373 mVpp) / 0.925 |
| ripple settle_ms (rrl_settle) | tt / ss_cold / ff_hot | 0.175 / 0.175 / 0.125 | 0.175 / 0.175 / 0.125 |
| ripple ripple_pp_mv (rrl_ripple) | tt / ss_cold / ff_hot | 1.434 / 1.651 / 1.437 | 1.434 / 1.652 / 1.444 |
| ripple overshoot_pct (rrl_overshoot) | tt / ss_cold / ff_hot | 1.31 / 0.017 / 4.78 | 1.31 / 0.021 / 4.77 |
| ripple drift_mv_per_ms (rrl_drift) | tt / ss_cold / ff_hot | 0.0040 / 0.0050 / 0.0015 | 0.0039 / 0.0048 / 0.0015 |
| stb pm_cmint_a (deg) | tt / ss_cold / ff_hot | 90.63 / 90.82 / 90.15 | 90.67 / 90.87 / 90.11 |
| stb fc_cmint_a (Hz) | tt / ss_cold / ff_hot | 422 / 38.1 / 2944 | 424 / 38.1 / 3170 |
| stb pm_dm_a, pm_cm_a (deg) | tt / ss_cold / ff_hot | 73.3, 81.2 / 78.4, 87.9 / 67.7, 70.5 | 73.3, 81.2 / 78.4, 87.9 / 67.7, 70.5 |
| noise vn_nv (nV/rtHz) | tt / ss_cold / ff_hot | 43.606 / 37.214 / 56.775 | 43.606 / 37.214 / 56.777 |
| noise rrl_nv (nV/rtHz) | tt / ss_cold / ff_hot | 8.397 / 6.895 / 11.114 | 8.398 / 6.895 / 11.128 |
| offset vos_uv, mean +- 3 sigma of 20 samples (uV) | tt / ss_cold / ff_hot | -10.21..8.08 / -8.46..6.15 / -18.59..15.03 | -10.22..8.07 / -8.47..6.12 / -18.64..15.07 |

"Before" for `ripple_noreset` is the same bench on the ripple loop before the change (a copy of
the project with the old `ip/rrl.sp`); the before figures of the other benches come from the
sign-off of ccia (`signoff run signoff/ccia.toml`) at commit 16df1e9, and at tt they equal
`signoff sim` runs of the same commit. After: `signoff sim` at each corner on the changed
`ip/rrl.sp`.

**The bench.** Once the control is two-sided, the no-reset operating point has nothing lifted,
so `ripple_noreset` would pass whatever the pull-in's strength. It now forces the lift: an
initial condition holds both integrator outputs at 0.7 V (case lift07), then at vdd - 0.1 V
(liftvdd), with their summing nodes at vicm, where an integrator holds them, and the macro's
outputs at vocm and summing nodes at vicm as the reset leaves them; all are released at 0 s and
rst stays low (it would clear the integrators). A first form of the bench held only the
integrators and left the rest of the macro at its no-reset operating point: on the changed loop
its lifted cases settled in 1.525 ms (0.7 V) and 1.275 ms (vdd - 0.1 V) at tt, slowed by the
railed output of that start, not by the lift, so that form could not tell E1 from R1. The start
with rst never raised stays as the
third case (noreset), printed with its suffix; the row rrl_lift_settle of the project's own
(`ripple_noreset.settle_ms` at most 1 ms at every corner) reads the worse lifted case. The
no-reset start is still slow because the operating point with the clocks held rails the output
and charges Cfb, which the ripple loop must drain (design review R1), so the reset stays in the
power-up sequence. At ss_cold Newton found no operating point for that case from its own start
once the control was two-sided (the transient fallback, which the bench refuses); a `.nodeset`
of the integrators and their summing nodes at vicm, a first guess only, lets it converge.

The row makes `ripple_noreset` a sign-off bench: three 2 ms transients a corner, 7 to 10 minutes
a corner on one thread here (tt 9.8, ss_cold 8.8, ff_hot 6.8 min). With them a clean-clone
`.ci/run` took 1547 s on 8 cores, over its 25 minutes, so the sign-off now runs the two lifted
cases alone (the deck's parameter cases=2), which the row judges, and `make reset-off` runs all
three (`--at=cases=3`, from the crossings configuration's copy of the bench). Not run for this change: the
full `signoff run` of ccia (the trim, model, clocked and clocked20 benches were not rerun; they
start from the reset, where the pull-in stays off), and the drawn block's row rrl_offset, whose
bench does not exist yet.
