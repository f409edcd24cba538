# Offset bench: timestep too small at the reset release

**Symptom.** Two of the twenty mismatch samples of the offset bench (seeds 7 and 20) stopped at
5.003 us, just after rst falls, with "Timestep too small" on the vicm source's branch.

**Cause.** When rst opens, the reset gates of the array and of the ripple loop's integrators let
go at once, and several nodes are left held only by capacitors and off devices. With some
mismatch draws the Newton iteration at that edge fails to converge.

**Fix.** A 0.1 pS shunt on every node (`rshunt=1e13` in the sign-off options). It changes no
figure measurably (the smallest time constant it adds is tens of seconds) and both samples run.
