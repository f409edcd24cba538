# Noise bench: an operating point that leaned on the bias resistors

**Symptom.** With the bias resistors planted a tenth as long (3 MOhm a side), the noise bench at
tt and ss_cold refused its run: the operating point came from ngspice's transient fallback. With
the real 30 MOhm, ss_cold and ff_hot needed source stepping.

**Cause.** With the choppers held, only 100 GOhm across each Cfb set the outputs at DC. Against Rb
that is a feedback factor of 3e-4 (3e-5 with 3 MOhm), so the DC loop gain was about 6 (0.6) and
the OTA's offset could push the outputs off their levels, which Newton found only with help or
not at all.

**Fix.** A noiseless 1 nS (a voltage-controlled current source, a bench element) across each Cfb
and each Cint in place of the resistors: the DC loop gain is about 600 with 30 MOhm and 60 with
3 MOhm, and it is 2 % of Cfb's admittance at 20 kHz, which the input referral divides out. Newton
now converges at every corner, with or without the planted fault, and the figures are the same
to 0.1 nV/rtHz.
