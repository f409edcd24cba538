clocked: gain, input impedance and supply current with a 10 mV bridge input
.include ../ip/chop.sp
.include ../ip/bias.sp
.include ../ip/array.sp
.include ../ip/ota.sp
.include ../ip/cmfb.sp
.include ../ip/rrl.sp
.include ../ip/rbias.sp
.include ../ip/ccia.sp
.include fixture.inc

.param vid=10m
.param tstop=1m
.param tfrom=0.5m

.save v(outp) v(outn) v(inp) v(inn) v(clks) i(vip) i(vin) i(vdd) v(xdut.sp) v(xdut.sn)
.tran 20n {tstop} 0 100n

* figures over ten periods after 0.5 ms
.meas tran vout avg par('v(outp)-v(outn)') from={tfrom} to={tstop}
.meas tran vpins avg par('v(inp)-v(inn)') from={tfrom} to={tstop}
.meas tran iinp avg i(vip) from={tfrom} to={tstop}
.meas tran iinn avg i(vin) from={tfrom} to={tstop}
.meas tran isupply avg i(vdd) from={tfrom} to={tstop}
.meas tran iheld avg i(vdd) from=15u to=25u
.meas tran ripple avg par('(v(outp)-v(outn))*(2*v(clks)/vdd-1)') from={tfrom} to={tstop}
.meas tran sum_cm find par('(v(xdut.sp)+v(xdut.sn))/2') at=25u
.meas tran gain param='vout/vid'
.meas tran zin_mohm param='vpins/((iinp-iinn)/2)/1e6'
.meas tran idd_ua param='-isupply*1e6'
.meas tran idd_held_ua param='-iheld*1e6'
.meas tran chop_amp_mv param='ripple*1e3'
.meas tran sum_cm_mv param='(sum_cm-0.35)*1e3'
.end
