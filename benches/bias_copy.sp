bias_copy: current of one unit cell of the pb line with 2 uA drawn out of ib
.include ../ip/bias.sp

.param vdd=1.2

vdd vdd 0 {vdd}
* the macro's reference: 2 uA drawn out of the ib pin
iib ib 0 2u
xbias ib pb vdd 0 bias

* one unit cell of the pb rule, as the OTA and the ripple loop copy it; drain held at 0.6 V
xunit d pb vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vd d 0 0.6

.control
op
let unit_ua = i(vd)*1e6
let vsg_mv = (v(vdd)-v(ib))*1e3
print unit_ua vsg_mv
.endc
.end
