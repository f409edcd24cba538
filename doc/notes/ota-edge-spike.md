# OTA: output dip at the clock edges

With 10 mV of input, the differential output fell by 44 mV at every clock edge and took about
1 us to return within 1 mV (clocked bench, tt). The first guess was the square wave that CH2
leaves on d1 (about +-5 mV, the output over the second stage's gain of 39), which the first stage
would have to re-slew at each edge. The waveform around the edge at 0.5 ms (tt) shows another
cause:

- The output falls by 33 mV during the 3 ns in which the clock crosses, before d1 has moved.
  At each edge CH3 swaps the outer plates of the feedback capacitors from one output to the
  other, so each output has to deliver about Cfb x vout at once. Only the 5 pF loads can do
  it in nanoseconds. The dip is then about 2 Cfb / CL of the output, 15 to 20 %.
- The summing nodes get a difference of -25 mV for about 10 ns, because the input plates move
  through the bridge and Cin more slowly than the feedback plates. The OTA follows this kick and
  adds the last 11 mV of the dip.

The second stage's gain does not enter either part. With 10 pF loads in place of 5 pF on the same
bench, the dip is 25.9 mV. The OTA therefore carries 5 pF each way between its outputs (10 pF
in all). It adds to the loads for the differential output only, so the common-mode loop keeps
its output pole. The lower differential output pole is matched by a larger zero resistor, 60
kOhm in place of 20 kOhm.

The clocked bench then gives a dip of 14.7, 17.7 and 13.0 mV at tt, ss_cold and ff_hot (44.1, 41.9
and 42.1 mV before). The time back within 1 mV grows from 1.2 to 2.0 us at tt. The stb bench gives
a differential margin of 69.8, 74.9 and 64.5 degrees and an output common-mode margin of 78.8,
85.7 and 69.6 degrees at tt, ss_cold and ff_hot.
