clocked: gain, input impedance and supply current with a 10 mV bridge input
.include ../ip/bias.sp
.include ../ip/array.sp
.include ../ip/ota.sp
.include ../ip/cmfb.sp
.include ../ip/rrl.sp
.include ../ip/rbias.sp
.include ../ip/ccia.sp
.include fixture.inc

.param vid=10m
.csparam vid={vid}

.save v(outp) v(outn) v(inp) v(inn) v(clks) i(vip) i(vin) i(vdd) v(xdut.sp) v(xdut.sn)

* The transient and its measures run in the control section, which also writes the waveform
* for the chopper-edge spikes (spike_post.py); a .tran line beside it would run twice in batch.
.control
set wr_singlescale
set wr_vecnames
tran 20n 1m 0 100n

* figures over ten periods after 0.5 ms
meas tran voutp avg v(outp) from=0.5m to=1m
meas tran voutn avg v(outn) from=0.5m to=1m
meas tran vinp avg v(inp) from=0.5m to=1m
meas tran vinn avg v(inn) from=0.5m to=1m
meas tran iinp avg i(vip) from=0.5m to=1m
meas tran iinn avg i(vin) from=0.5m to=1m
meas tran isupply avg i(vdd) from=0.5m to=1m
meas tran iheld avg i(vdd) from=15u to=25u
meas tran sum_p find v(xdut.sp) at=25u
meas tran sum_n find v(xdut.sn) at=25u
let gain = (voutp - voutn) / vid
let zin_mohm = (vinp - vinn) / ((iinp - iinn) / 2) / 1e6
let idd_ua = -isupply * 1e6
let idd_held_ua = -iheld * 1e6
let sum_cm_mv = ((sum_p + sum_n) / 2 - 0.35) * 1e3

* A control-section measure over a window that the run never reached reads 0 without an
* error, so the figures are printed only when the transient ran to its end.
let tend = time[length(time) - 1]
if tend < 1m - 1n
  echo "clocked: the transient ended at $&tend s, before its last window: no figures"
else
  print gain
  print zin_mohm
  print idd_ua
  print idd_held_ua
  print sum_cm_mv
end

let vout = v(outp) - v(outn)
wrdata spike.dat vout v(clks)
.endc
.end
