# Array: reset left the summing nodes at the bridge's common mode

**Symptom.** After the reset was released, the summing nodes sp and sn sat at the bridge's common
mode (0.60 V at tt, 0.54 V at ss_cold) instead of vicm (0.35 V), and relaxed towards vicm through
Rb with a time constant of about 0.29 ms. At ss_cold the OTA's tail was left with 81 mV across
it just after release, and the offset and gain windows saw a moving input common mode.

**Cause.** In reset the NOR gates hold both of CH1's clocks low. That turns its NMOS halves off
but all four PMOS halves on, because each PMOS is driven from the other clock, so xp and xn both
sat at the input common mode. The reset gates from xp to sp and from xn to sn then pulled the
summing nodes up to it, fighting only the 30 MOhm bias resistors. The netlist comment said CH1
was open in reset, which was wrong.

**Fix.** The reset gates now tie sp and sn to vicm (the array has a vicm port) and to each
other. The xp-sp and xn-sn gates are gone. CH1's state in reset is kept on purpose and is
commented as such: with every PMOS half on, xp and xn both sit at the input common mode, so Cin
holds no differential charge when the reset is released. The clocked bench prints `sum_cm_mv`,
the summing nodes' mean minus vicm at the first clock edge (25 us). It reads 0.08 mV at tt on
the schematic (`signoff sim signoff/ccia.toml clocked --corner tt`), and a row of the project's
own holds it within 5 mV at every corner.
