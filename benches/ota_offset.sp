ota_offset: OTA input offset, loop closed at DC
* Run by benches/skewed.py on the netlist with the OTA's input pair skewed (model/skew.py),
* which includes the kit and the cells in place of the blocks' own files below.
.include ../ip/bias.sp
.include ../ip/ota.sp
.include ../ip/cmfb.sp
.include ../ip/rrl.sp

.param vdd=1.2

* supply, bias and references
vdd vdd 0 {vdd}
iib ib 0 2u
vocm vocm 0 0.6
vicm vicm 0 0.35

* choppers held straight; ripple loop held in reset, so Gm3 sits at balance, the OTA not
vclk clk 0 {vdd}
vclkb clkb 0 0
vrst rst 0 {vdd}

xbias ib pb vdd 0 bias
xota sp sn d1p d1n outp outn cmc nb clk clkb 0 pb vdd 0 ota
xcmfb outp outn vocm cmc nb vdd 0 cmfb
xrrl outp outn d1p d1n vicm clk clkb rst pb intcm intcm vdd 0 rrl
cloadp outp 0 5p
cloadn outn 0 5p

* unity-gain differential feedback around vicm
esp sp vicm outp outn -0.5
esn sn vicm outp outn 0.5

.control
op
let vos_mv = (v(sn)-v(sp))*1e3
let out_cm_v = (v(outp)+v(outn))/2
print vos_mv out_cm_v
.endc
.end
