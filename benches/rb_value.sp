rb_value: DC resistance of the bias resistor between its ends, 10 mV across it
* b at the summing-node level (vicm, 0.35 V), a 10 mV above it, the substrate (vss) at 0 V; the
* resistance is the 10 mV over the current into a, at the corner's temperature and resistor corner.
* The resistor has no supply pin, so the corner's vdd sets nothing here.
.include ../ip/rbias.sp

vb b 0 0.35
va a 0 0.36
xrb a b 0 rbias

.control
op
let rb_mohm = (v(a) - v(b)) / (-i(va)) / 1e6
print rb_mohm
.endc
.end
