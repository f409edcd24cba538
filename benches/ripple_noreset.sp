ripple_noreset: the ripple bench with both integrators lifted, and with rst never raised
* Run by benches/skewed.py, as the ripple bench is; benches/ripple_post.py reads each case.
* Three cases, each a 2 ms transient from its own operating point with the clocks held and rst
* low throughout:
*   lift07   both integrator outputs start at 0.7 V
*   liftvdd  both integrator outputs start at vdd - 0.1 V
*   noreset  the true DC operating point, as after a power-up with no reset
* A lift (a supply dip, an overload) leaves charge on both integrating capacitors while each
* integrator holds its summing node at vicm. A lifted case therefore holds, for its operating
* point only (.ic, released at 0 s), the integrator outputs at the lift and their summing nodes
* at vicm, and the rest of the macro as the reset leaves it: its outputs at vocm and its summing
* nodes at vicm, so that Cin and Cfb start with no differential charge. rst itself cannot be
* raised there, since it clears the integrators.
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

* case 1 lift07, 2 liftvdd, 3 noreset; lift is the start of both integrator outputs, 0 for none.
* cases: how many run. The sign-off runs the two lifted cases, which its row judges; make reset-off
* sets cases=3 (--at) for the no-reset start as well.
.param cases=2
.csparam cases={cases}
.param case=1
.param lift={case == 1 ? 0.7 : (case == 2 ? vdd-0.1 : 0)}
.if (lift > 0)
.ic v(xdut.xrrl.intp)={lift} v(xdut.xrrl.intn)={lift}
.ic v(xdut.xrrl.sump)=0.35 v(xdut.xrrl.sumn)=0.35
.ic v(outp)=0.6 v(outn)=0.6 v(xdut.sp)=0.35 v(xdut.sn)=0.35
.else
* Newton's first guess only: at ss_cold it found no operating point from its own start once the
* integrators' common-mode control was two-sided, and does from the integrators at vicm
.nodeset v(xdut.xrrl.intp)=0.35 v(xdut.xrrl.intn)=0.35 v(xdut.xrrl.sump)=0.35 v(xdut.xrrl.sumn)=0.35
.endif

* The no-reset start must be the true DC operating point with the clocks held. Newton finds it
* only with a 10 pS shunt on every node; ngspice's transient fallback would start the loop near
* balance instead (benches/skewed.py refuses such a run). The lifted cases keep the same shunt.
.option rshunt=1e11
.param tstop=2m

.save v(outp) v(outn) v(clks) v(xdut.xrrl.intp) v(xdut.xrrl.intn)
.tran 20n {tstop} 0 100n

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(outp)-v(outn)
wrdata ripple_lift07.dat vout v(clks) v(xdut.xrrl.intp) v(xdut.xrrl.intn)
alterparam case=2
reset
run
let vout = v(outp)-v(outn)
wrdata ripple_liftvdd.dat vout v(clks) v(xdut.xrrl.intp) v(xdut.xrrl.intn)
if $&cases > 2
  alterparam case=3
  reset
  run
  let vout = v(outp)-v(outn)
  wrdata ripple_noreset.dat vout v(clks) v(xdut.xrrl.intp) v(xdut.xrrl.intn)
end
.endc
.end
