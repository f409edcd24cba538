# OTA: first-stage gain and headroom

A plain two-stage cut (PMOS pair, NMOS loads, no cascodes) reached only about 32 dB in the first
stage: the sg13_lv_nmos output resistance is low at small drain voltage (VA of 2-4 V at 8 uA for
L = 2-8 um), so the loads set the gain. Both sides of stage 1 are now cascoded. Between the tail
(0.77 V at ff_hot, 0.85 V at ss_cold) and ground there are four devices, so every level has to
track over the corners:

- Wide single fingers raise |Vth| of sg13_lv_pmos. The 64u/2u pair in one finger needed 0.64 V
  of Vsg at ss_cold (tail Vsd 0.09 V); in 8 um fingers it needs 0.46 V. The pair was 96u/3u
  in six fingers, and is now 288u/1u in 36 fingers of 8 um for noise (doc/notes/ota-pair-noise.md),
  with the PMOS cascode at 28u/1u.
- The PMOS cascode gate sits at vss. Its Vsg (32u/1u, body at vdd) puts the pair drain at
  0.59-0.66 V over the corners. The pair body is at vdd, which lifts the tail most at ff_hot,
  where the pair would otherwise leave saturation.
- The NMOS cascode bias (bcas on bdio, 0.5 uA) puts the load drains at 0.23-0.34 V, and the
  stage-2 gate voltage (4u/5u) puts d1 at 0.40-0.48 V.

Result for the 96u/3u pair: A1 56-61 dB and A0 88-92 dB at tt, ss_cold and ff_hot (bench with
ideal Gm3 sources).
