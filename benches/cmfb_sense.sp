cmfb_sense: output common mode that the CMFB holds at 0.4 V of differential output
* The outputs are held by ideal sources at vcm +- vd/2. The CMFB drives cmc into the OTA's load
* line (load gates, fixed source, replica) and takes nb from the OTA's generator, pb from the bias
* block, as in the macro. cmc0 is its control with both outputs at vocm; cm_error_mv is the shift
* of the common mode that brings cmc back to cmc0 with vd = 0.4 V, from a DC sweep of vcm.
.include ../ip/bias.sp
.include ../ip/ota.sp
.include ../ip/cmfb.sp

.param vdd=1.2

* supply, bias and references
vdd vdd 0 {vdd}
iib ib 0 2u
vocm vocm 0 0.6
vicm vicm 0 0.35

* choppers held straight, reset low; summing nodes at vicm
vclk clk 0 {vdd}
vclkb clkb 0 0
vrst rst 0 0
vsp sp vicm 0
vsn sn vicm 0

* outputs held at vcm +- vd/2
vcm cm 0 0.6
vdm dm 0 0
eop outp 0 vol='v(cm)+v(dm)/2'
eon outn 0 vol='v(cm)-v(dm)/2'

xbias ib pb vdd 0 bias
xota sp sn d1p d1n outp outn cmc nb clk clkb rst pb vdd 0 ota
xcmfb outp outn vocm cmc nb vdd 0 cmfb

.control
* reference: both outputs at vocm
op
let cmc0 = v(cmc)
print cmc0
set cmc0v = "$&cmc0"
* 0.4 V differential, common mode swept 250 mV either side of vocm
alter vdm dc = 0.4
dc vcm 0.35 0.85 1m
meas dc vcross when v(cmc)=$cmc0v
let cm_error_mv = (vcross - 0.6)*1e3   ; against vocm = 0.6 V
print cm_error_mv
.endc
.end
