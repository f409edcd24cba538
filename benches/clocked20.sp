clocked20: gain from a +-20 mV bridge input, two-point, into 5 pF a side
.include ../ip/chop.sp
.include ../ip/bias.sp
.include ../ip/array.sp
.include ../ip/ota.sp
.include ../ip/cmfb.sp
.include ../ip/rrl.sp
.include ../ip/rbias.sp
.include ../ip/ccia.sp
.include fixture.inc

* +20 mV until 1 ms, then -20 mV: the fixture's series step of 40 mV
.param vid=20m
.param vstep=40m
.param tstep=1m
.param tstop=2m

.save v(outp) v(outn) v(vocm)
.tran 20n {tstop} 0 100n

* means over ten periods, 0.5 ms after the release and after the step; the common mode
* against vocm over the same windows
.meas tran vpos avg par('v(outp)-v(outn)') from=0.5m to=1m
.meas tran vneg avg par('v(outp)-v(outn)') from=1.5m to=2m
.meas tran vneg_early avg par('v(outp)-v(outn)') from=1.5m to=1.75m
.meas tran vneg_late avg par('v(outp)-v(outn)') from=1.75m to=2m
.meas tran cm_pos avg par('(v(outp)+v(outn))/2-v(vocm)') from=0.5m to=1m
.meas tran cm_neg avg par('(v(outp)+v(outn))/2-v(vocm)') from=1.5m to=2m
.meas tran gain param='(vpos-vneg)/(2*vid)'
.meas tran vout_pos_mv param='vpos*1e3'
.meas tran vout_neg_mv param='vneg*1e3'
.meas tran settle_neg_uv param='(vneg_late-vneg_early)*1e6'
.meas tran cm_pos_mv param='cm_pos*1e3'
.meas tran cm_neg_mv param='cm_neg*1e3'
.end
