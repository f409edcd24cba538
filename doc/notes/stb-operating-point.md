# Stability bench: no DC operating point with the choppers held

**Symptom.** The stb bench reported no phase margin at ss_cold: the loop gain never fell through
0 dB. The log showed gmin and source stepping failing and ngspice's transient fallback. At tt the
same fallback converged, but left the summing nodes 110 mV above vicm.

**Cause.** With the choppers held, nothing sets the outputs or the ripple-loop integrators at DC:
the feedback is through capacitors only. The bench's first DC paths were 100 GOhm across each Cfb
and each Cint. The integrators' own common-mode loop draws a few pA from their summing nodes,
which across 100 GOhm pulled the integrator outputs to 0.74 V, turned Gm3 off and railed the
outputs at ss_cold. The transient fallback is no DC solution: the summing nodes had not settled
through the 30 MOhm bias resistors.

**Fix.** 1 GOhm across each Cint (its pole lies near 30 Hz, far below the 180-230 kHz
crossovers), 100 GOhm across each Cfb, and a 10 pS shunt on every node (`.option rshunt=1e11`)
in the stb deck alone. Newton then converges at tt, ss_cold and ff_hot with no fallback, and the
margins read 72-78 deg (differential) and 62-72 deg (common mode).

**Later.** The integrators' common-mode loop needs a circuit of its own. A 10 pS shunt at each
device node around their summing nodes draws more than the gate leakage and rails that loop, so
the stb bench measures it on a copy of the ripple loop's blocks on the kit's 0.1 pS shunt, and
`stb_post.py` refuses any run whose operating point came from ngspice's transient fallback.

**Crossing of ss transistors with bcs passives (1.08 V, 0 C).** Newton, gmin and source stepping
still failed for 7 of the bench's 12 AC runs. A lone operating point of the macro converged there
in either phase; the runs failed because each began from the solution of the circuit or phase
before it. The bench now gives `.nodeset` levels for the macro's and the copy's main nodes
(outputs at vocm, summing nodes and integrators near vicm, the first stage's outputs at 0.475 V),
runs the copy first, and resets the circuit between circuits and phases. Every run then converges
by Newton, and the margins at the sign-off corners are unchanged to 0.001 degree.

**The copy of the integrators, again.** After the ripple loop's Gm3 was resized, the copy's
operating point fell back to ngspice's transient one at ss_cold in about half of the variants
tried, including changes that cannot touch the copy electrically, and it still did at ss with bcs
passives. Its integrators' common mode rests on a few pA of gate leakage, balanced through 100 GOhm
across each Cint, which Newton finds only by chance. Three DC paths were tried (stb bench, tt /
ss_cold / ff_hot / ss_cold_bcs), on the design with the new CMFB and ripple loop and the old OTA,
except the 1 nS path, which was tried at ss_cold_bcs on the signed-off design:

| DC path in the copy | Converges | pm_cmint (deg) | fc_cmint (Hz) |
|---|---|---|---|
| 100 GOhm across each Cint, 1 nS differential (before) | by chance at ss_cold; not at ss_cold_bcs on the signed-off design | 90.6 / 90.7 / 90.4 / none | 613 / 229 / 2484 / none |
| noiseless 1 nS from each output into its summing node | yes | no crossover: the path swamps the loop (loop gain 0.18 at DC) | none |
| 1 TH inductor across each Cint | yes | 90.9 / 101.6 / 87.8 / 101.7 | 83 / 0.6 / 20600 / 0.7 |
| 1 TH inductor from each output to vicm (kept) | yes | 90.6 / 90.8 / 90.2 / 90.9 | 422 / 38 / 2943 / 47 |

Across Cint the inductor carries the leakage itself, so the leak-return device sits near off and
the loop reads a different crossover. From the outputs to vicm it holds the outputs for the
operating point only, and the leak-return device still sinks all of the summing nodes' leakage.
The crossover then differs from the old bench's by the summing nodes' level, where that
balance now settles, and the margin is that of one integrator either way. The bench now holds
the copy's outputs at vicm this way and converges at every sign-off corner and crossing.

**The unpowered macro, with the core drawn.** Once the OTA, CMFB and bias ran from their
extracted layouts, the whole sign-off of ccia lost every margin at ss_cold: the copy's runs failed
Newton, gmin and source stepping and then the transient operating point ("timestep too small"),
with every node of both circuits at NaN; the later runs were then misnumbered and read nothing.
tt and ff_hot converged. During the copy's runs the macro sat at 0 V supply; a lone operating point
of the copy at ss_cold, 1.08 V, failed the same way with the macro unpowered and converged by
Newton with it powered (the two circuits share no node), so the unpowered extracted blocks stopped
it. The copy's runs now keep the macro powered beside it; the macro's own runs are unchanged. The
stb bench at tt, ss_cold and ff_hot (signoff sim, the three blocks extracted) then read pm_dm_a
73.3 / 78.4 / 67.7 deg and pm_cmint_a 90.6 / 90.8 / 90.2 deg, the last equal to the table above.
