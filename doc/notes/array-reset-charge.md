# Array: reset stored the input on Cin

**Symptom.** The reset shorted xp-xn, sp-sn and outp-outn. With the closed loop running (tt,
code 16, 10 mV from the 1 kOhm bridge), the output went to a square wave in phase with clk,
about +-117 mV around the right value (82 mV in one phase, 317 mV in the other). It was still
there after 0.5 ms, and the 10-period mean gain came out at 19.87.

**Cause.** The input chopper stayed closed during reset, so the xp-xn short was working against
the source: about 7 kOhm of switch against 2 x (1 kOhm + Ron). xp-xn held 6.7 mV at release, and
Cin kept a differential charge of -Cin x 6.7 mV. In the loop the summing node is a virtual
ground, so the 30 MOhm bias resistors carry almost no differential current. The charge bleeds
away over milliseconds and shows at the output as a ripple of Q/Cfb. The RRL would have to
absorb it as an extra offset of several mV.

**Fix.** A NOR gate on each clock opens CH1 while rst is high. The reset gates now go across
each Cin (xp-sp, xn-sn), with sp-sn and outp-outn as before, so both plates of Cin are cleared
with no source fighting them. The ripple fell to +-0.3 mV. The same bench gives 19.97 at the
source (19.99 at the pins) with a fast fixture amplifier.
