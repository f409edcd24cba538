# Clocked benches: measures in a control section

**Symptom.** To write the waveform that spike_post.py reads, the clocked and clocked20 decks got a
`.control` section with `run` and `wrdata` beside their `.tran` line and `.meas` lines. Every
measure built on `par()` or `v(a,b)` then failed ("no such vector", "insertnumber: fails"), the
parameter measures printed "failed" on a second pass, and the log showed the transient run twice.
A later check found that a control-section `meas` over a window the run never reached reads 0
with no error.

**Cause.** In batch mode ngspice runs the deck's own analysis as well as the control section's,
and the `.meas` lines of a control-section run see only saved vectors, with no `par()`
expressions or differential voltages.

**Fix.** The transient and its measures run in the control section alone, on single node
voltages and branch currents, and the derived figures are `let` vectors printed by name; one
transient, the same figures as before to the printed digits (tt). The figures are printed only
if the transient reached its last window, so a run cut short gives no value, which fails its
rows. spike_post.py checks the same for its own windows and uses whole clock periods only (a
window of 19 half periods had turned the output's level into a 21 mV chopping amplitude).
