# RRL: integrator outputs drifted down from gate leakage

The first cut of the ripple-reduction loop used two single-ended Miller integrators with
their + inputs at vicm and only the reset to set their output level. After reset was released
with no input (D = 0), both integrator outputs fell together: 5 mV in 2 ms at tt and 22 mV in
2 ms at ff_hot (about 11 V/s). Left running, they would have reached the rail within tens of
milliseconds and taken Gm3 out of its range.

Cause: gate tunnelling through the thin oxide of the 64 um^2 PMOS input device. At |Vgs| of
about 0.43 V it puts 5 pA (ss, 0 C), 13 pA (tt) and 42 pA (ff, 70 C) into the summing node. No
DC path leaves that node except the integrating capacitor, so the current ramps the output.
Both sides leak by nearly the same amount, so the offset barely moves, but the common mode
drifts.

Fix: a small common-mode loop (rrl_cmfb, 0.25 uA). A PMOS pair senses the two outputs against
vicm and drives the gate of a 2u/1u PMOS on each summing node that draws the leakage back out
(control settles at 0.13-0.22 V). The loop gain is about 20. With D = 0, the output common
mode settles 3 mV below its reset value at tt (within 3 ms) and +4 mV above it at ff, 70 C
(within 0.5 ms). At ss, 0 C it is 8 mV below after 10 ms and still settling slowly. The two
return devices carry at most 40 pA, so a few percent of mismatch between them is negligible:
the mismatch run (Ve 0.92 mV rms) includes them. The integrator tails were cut from 1 uA to
0.875 uA, which keeps the integrator budget at 2 uA.
