# Array: the trim units vanished at ff_hot

**Symptom.** Each trim unit is two minimum MIMs in series, so its middle node needs a DC path.
That path was first an NMOS to vss, gated by rst. At ff_hot, Cfb at 10 kHz hardly moved with
the code: Cu was 0.014 fF instead of 0.91 fF. At tt it was correct.

**Cause.** With gate, source and drain all near 0 V, the off NMOS sits at Vgs = 0. It leaks about
0.16 nA at ff, 70 C (and more at longer L, where this kit's Vt is lower). That is roughly
10 MOhm at Vds = 0, which shorts the middle node's few fF to ground well below the 20 kHz chopping
frequency.

**Fix.** The tie now goes from the middle node to the unit's own top plate (sp/sn, about 0.35 V),
still gated by rst. When it is off, Vgs is about -0.35 V, and body effect comes on top of that.
The leakage drops by several decades. Cu is 1.00 / 1.10 / 0.91 fF at tt / ss_cold / ff_hot (the
cap corner), and the steps are binary at all three corners.
