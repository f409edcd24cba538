* CCIA bench fixture
.param vdd=1.2
.param vid=10m
.param code=16
.param rsthigh=1
.param fch=20k
.param ibias=2u
.param vstep=0
.param tstep=1

* bridge on its own supply, 1 kOhm arms
vbr br 0 {vdd}
rtp br inpb {1k*(1-vid/vdd)}
rbp inpb 0 {1k*(1+vid/vdd)}
rtn br innb {1k*(1+vid/vdd)}
rbn innb 0 {1k*(1-vid/vdd)}
* input step of -vstep at tstep, in series with the bridge; zero unless a bench sets it
vip inpb inp pwl(0 0 {tstep} 0 {tstep+1u} {vstep/2})
vin innb inn pwl(0 0 {tstep} 0 {tstep+1u} {-vstep/2})

* macro supply, bias and references
vdd vdd 0 {vdd}
iib ib 0 {ibias}
vocm vocm 0 0.6
vicm vicm 0 0.35

* clocks: complementary, 10 ns edges, 1 kOhm, first edge at 25 us
vclk clks 0 pulse({vdd} 0 25u 10n 10n {0.5/fch-10n} {1/fch})
vclkb clkbs 0 pulse(0 {vdd} 25u 10n 10n {0.5/fch-10n} {1/fch})
rclk clks clk 1k
rclkb clkbs clk_b 1k

* reset released at 5 us
vrst rsts 0 pwl(0 {vdd*rsthigh} 5u {vdd*rsthigh} 5.01u 0)
rrst rsts rst 1k

* trim code on static pins
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}

xdut inp inn outp outn vdd 0 ib vocm vicm clk clk_b rst t0 t1 t2 t3 t4 ccia
cloadp outp 0 5p
cloadn outn 0 5p
