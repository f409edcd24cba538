clocked20: gain from a +-20 mV bridge input, two-point, into 5 pF a side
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
.csparam vid={vid}

.save v(outp) v(outn) v(clks)

* The transient and its measures run in the control section, which also writes the waveform
* for the chopper-edge spikes (spike_post.py); a .tran line beside it would run twice in batch.
.control
set wr_singlescale
set wr_vecnames
tran 20n 2m 0 100n

* means over ten periods, 0.5 ms after the release and after the step
meas tran vpos_p avg v(outp) from=0.5m to=1m
meas tran vpos_n avg v(outn) from=0.5m to=1m
meas tran vneg_p avg v(outp) from=1.5m to=2m
meas tran vneg_n avg v(outn) from=1.5m to=2m
meas tran early_p avg v(outp) from=1.5m to=1.75m
meas tran early_n avg v(outn) from=1.5m to=1.75m
meas tran late_p avg v(outp) from=1.75m to=2m
meas tran late_n avg v(outn) from=1.75m to=2m
let gain = ((vpos_p - vpos_n) - (vneg_p - vneg_n)) / (2 * vid)
let vout_pos_mv = (vpos_p - vpos_n) * 1e3
let vout_neg_mv = (vneg_p - vneg_n) * 1e3
let settle_neg_uv = ((late_p - late_n) - (early_p - early_n)) * 1e6

* output common mode against vocm over the same windows
let cm_pos_mv = ((vpos_p + vpos_n) / 2 - 0.6) * 1e3
let cm_neg_mv = ((vneg_p + vneg_n) / 2 - 0.6) * 1e3

* A control-section measure over a window that the run never reached reads 0 without an
* error, so the figures are printed only when the transient ran to its end.
let tend = time[length(time) - 1]
if tend < 2m - 1n
  echo "clocked20: the transient ended at $&tend s, before its last window: no figures"
else
  print gain
  print vout_pos_mv
  print vout_neg_mv
  print settle_neg_uv
  print cm_pos_mv
  print cm_neg_mv
end

let vout = v(outp) - v(outn)
wrdata spike.dat vout v(clks)
.endc
.end
