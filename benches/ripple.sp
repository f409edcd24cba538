ripple: ripple-loop settling with 2 mV of OTA offset from an input-pair width skew
* Run by benches/skewed.py, which skews the OTA's input pair in a copy of the netlist
* (model/skew.py), prints the OTA offset that this run has, and includes the kit and the cells.
.include ../ip/bias.sp
.include ../ip/array.sp
.include ../ip/ota.sp
.include ../ip/cmfb.sp
.include ../ip/rrl.sp
.include ../ip/rbias.sp
.include ../ip/ccia.sp
.include fixture.inc

.param vid=0
.param tstop=2m

.save v(outp) v(outn) v(clks)
.tran 20n {tstop} 0 100n

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(outp)-v(outn)
wrdata ripple.dat vout v(clks)
.endc
.end
