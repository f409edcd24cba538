ripple_noreset: the ripple bench with rst never raised
* Run by benches/skewed.py, as the ripple bench is.
.include ../ip/chop.sp
.include ../ip/bias.sp
.include ../ip/array.sp
.include ../ip/ota.sp
.include ../ip/cmfb.sp
.include ../ip/rrl.sp
.include ../ip/rbias.sp
.include ../ip/ccia.sp
.include fixture.inc

.param vid=0
.param rsthigh=0

* The start must be the true DC operating point with the clocks held, as after a power-up with no
* reset. Newton finds it only with a 10 pS shunt on every node; ngspice's transient fallback
* would start the loop near balance instead.
.option rshunt=1e11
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
