offset: input offset with the bridge balanced, untrimmed, mid code
.include ../ip/bias.sp
.include ../ip/array.sp
.include ../ip/ota.sp
.include ../ip/cmfb.sp
.include ../ip/rrl.sp
.include ../ip/rbias.sp
.include ../ip/ccia.sp
.include fixture.inc

.param vid=0
.param tstop=1m
.param tfrom=0.5m

.save v(outp) v(outn) v(clks) i(vdd)
* Steps of at most 250 ns (100 a half period): the mean over ten periods moved by 0.01 uV
* against 100 ns at tt, in less than half the time
.tran 20n {tstop} 0 250n

* output over ten periods after 0.5 ms, referred to the input by the nominal gain
.meas tran vout avg par('v(outp)-v(outn)') from={tfrom} to={tstop}
.meas tran vos_uv param='vout/20*1e6'
.end
