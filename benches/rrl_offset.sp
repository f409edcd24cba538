rrl_offset: the ripple loop's integrators' differential input offset Ve with CH4's injection
* The drawn block alone: both sense inputs held at vocm (0.6 V), Gm3's drains d1p and d1n held at
* the first stage's level (0.45 V), the clocks running at 20 kHz, pb from the bias block, the
* common-mode ports joined as in ccia. With outp = outn the sense capacitors move charge between
* the summing nodes only through their difference and CH4's injection, so the integrators'
* differential output ramps: d(intp - intn)/dt = 4 fch Cs/Cint Ve (one charge Cs Ve into each
* summing node at each of the two edges a period; Ve > 0 raises intp). Ve is that slope over the
* nominal 4 fch Cs/Cint, from the mean over one chopping period at each end of a 0.4 ms span.
.include ../ip/bias.sp
.include ../ip/rrl.sp

.param vdd=1.2
.param fch=20k
* sense and integrating capacitors of ip/rrl.sp: cap_cmim 18.2 um and 37.5 um squares
.param cs=0.5p
.param cint=2.1p

* supply, bias and references
vdd vdd 0 {vdd}
iib ib 0 2u
xbias ib pb vdd 0 bias
vicm vicm 0 0.35
vout out 0 0.6
vd1 d1 0 0.45

* clocks: complementary, 10 ns edges, 1 kOhm, first edge at 25 us; reset released at 5 us
vclk clks 0 pulse({vdd} 0 25u 10n 10n {0.5/fch-10n} {1/fch})
vclkb clkbs 0 pulse(0 {vdd} 25u 10n 10n {0.5/fch-10n} {1/fch})
rclk clks clk 1k
rclkb clkbs clkb 1k
vrst rsts 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rrst rsts rst 1k

xrrl out out d1 d1 vicm clk clkb rst pb intcm intcm vdd 0 rrl

.save v(xrrl.intp) v(xrrl.intn) v(xrrl.sump) v(xrrl.sumn)
.tran 20n 0.6m 0 250n

* differential output over the periods starting at 0.15 ms and at 0.55 ms
.meas tran dstart avg par('v(xrrl.intp)-v(xrrl.intn)') from=0.15m to=0.2m
.meas tran dend avg par('v(xrrl.intp)-v(xrrl.intn)') from=0.55m to=0.6m
.meas tran cmend avg par('(v(xrrl.intp)+v(xrrl.intn))/2') from=0.55m to=0.6m
.meas tran sumdiff_mv avg par('(v(xrrl.sump)-v(xrrl.sumn))*1e3') from=0.55m to=0.6m
.meas tran slope_v_per_s param='(dend-dstart)/0.4m'
.meas tran ve_mv param='slope_v_per_s*cint/(4*fch*cs)*1e3'
.end
