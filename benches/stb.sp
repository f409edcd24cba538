stb: OTA and integrator loop gains, choppers held straight and crossed
.include ../ip/bias.sp
.include ../ip/array.sp
.include ../ip/ota.sp
.include ../ip/cmfb.sp
.include ../ip/rrl.sp
.include ../ip/rbias.sp

.param vdd=1.2
.param code=16

* Two circuits: the macro, broken at the OTA outputs, and a copy of the ripple loop's blocks,
* broken at the integrators' common-mode control node. Each needs its own node shunt (see
* below): the macro's runs power it alone, the ripple loop's runs power both.
vsupply supply 0 {vdd}

* bridge balanced, on its own supply
ebr br 0 vdd 0 1
rtp br inp 1k
rbp inp 0 1k
rtn br inn 1k
rbn inn 0 1k

* macro supply, bias and references
evdd vdd 0 supply 0 1
giib ib 0 vdd 0 {2u/vdd}
vocm vocm 0 0.6
vicm vicm 0 0.35

* choppers held straight; the control section crosses them for phase b
eclk clk 0 supply 0 1
eclkb clkb 0 supply 0 0
vrst rst 0 0
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* the macro's blocks, wired as in ccia except for the break at the OTA outputs
xbias ib pb vdd 0 bias
xarray inp inn outp outn sp sn vicm clk clkb rst t0 t1 t2 t3 t4 vdd 0 array
xota sp sn d1p d1n oap oan cmc nb clk clkb rst pb vdd 0 ota
xcmfb outp outn vocm cmc nb vdd 0 cmfb
xrrl outp outn d1p d1n vicm clk clkb rst pb intcm intcm vdd 0 rrl
xrbp sp vicm 0 rbias
xrbn sn vicm 0 rbias
xwd1p d1p 0 cparasitic c=5f
xwd1n d1n 0 cparasitic c=5f
xwpb pb 0 cparasitic c=10f
xwcmc cmc 0 cparasitic c=5f
xwnb nb 0 cparasitic c=5f
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f
cloadp outp 0 5p
cloadn outn 0 5p

* loop break at the OTA outputs: series voltage and shunt current injection
vbrkp outp oap dc 0 ac 0
vbrkn outn oan dc 0 ac 0
iinjp 0 oap dc 0 ac 0
iinjn 0 oan dc 0 ac 0

* With the choppers held nothing sets the outputs or the integrators at DC, so the operating
* point gets 1 GOhm across each feedback and each integrating capacitor. Across Cfb it gives a
* DC loop gain of about 600 with Rb, which Newton needs at every corner, and it acts below
* 0.5 kHz, 0.2 % of Cfb's admittance at the crossover. This circuit's integrator common mode is
* held by the 1 GOhm, not by its own loop, which the second circuit measures.
rdcfp xarray.fp sp 1g
rdcfn xarray.fn sn 1g
rdcip xrrl.intp xrrl.sump 1g
rdcin xrrl.intn xrrl.sumn 1g

* a second ripple loop, on its own supply and bias, with its common-mode amplifier's output
* (cmdrive) and its integrators' control input (cmcontrol), which ccia joins, apart
erdd rvdd 0 supply 0 0
girib rib 0 rvdd 0 {2u/vdd}
ervicm rvicm 0 rvdd 0 {0.35/vdd}
erout rout 0 rvdd 0 {0.6/vdd}
erd1 rd1 0 rvdd 0 {0.45/vdd}
erclk rclk 0 rvdd 0 1
erclkb rclkb 0 rvdd 0 0
vrrst rrst 0 0
xrbias rib rpb rvdd 0 bias
xrwpb rpb 0 cparasitic c=10f
xrrlcm rout rout rd1 rd1 rvicm rclk rclkb rrst rpb intdrive intcontrol rvdd 0 rrl

* loop break between the ripple loop's ports cmdrive and cmcontrol. The control node
* drives both halves of each integrator's class-AB control (xleakreturn draws current out of the
* summing node, xpullin pushes it in), so the break opens the whole common-mode loop and
* pm_cmint is its margin where it sits in use, xpullin off.
vbrkc intcontrol intdrive dc 0 ac 0
iinjc 0 intdrive dc 0 ac 0

* The OTA outputs (rout, at vocm) close their own loop far above this one's crossover, and
* Gm3's drains (rd1) sit near the first stage's level, 0.44 to 0.47 V. Nothing sets the
* integrators' outputs at DC, and their common-mode loop balances a few pA of gate leakage
* into the summing nodes, which Newton does not find reliably (it fell back to a transient
* operating point at ss_cold and at ss_cold with bcs passives). A 1 TH inductor from each
* output to vicm holds the outputs at vicm for the operating point and is open above 1 Hz
* (6 TOhm at 1 Hz). The common-mode loop still sinks the summing nodes' leakage through
* xleakreturn, whose transconductance sets this loop's crossover, and the summing nodes settle
* where that device balances their leakage.
lintp xrrlcm.intp rvicm 1e12
lintn xrrlcm.intn rvicm 1e12

.control
set wr_singlescale
set wr_vecnames

* Each loop: a voltage and a current injection run, for Middlebrook's combination. The
* macro's operating point needs more than the default 100 Newton steps.
option itl1=5000
* phase b: crossed
alter eclk gain = 0
alter eclkb gain = 1
alter erclk gain = 0
alter erclkb gain = 1
* the ripple loop's blocks on the kit's 0.1 pS: a 10 pS shunt at each device node around the
* summing nodes would draw more than their gate leakage and rail the integrators. The macro stays
* powered beside them (the two circuits share no node): unpowered, its extracted blocks stopped
* Newton and the transient operating point at ss_cold
alter evdd gain = 1
alter erdd gain = 1
option rshunt=1e13
* integrators' common-mode loop
alter vbrkc acmag = 1
ac dec 20 0.1 100meg
let tv = -v(intdrive) / v(intcontrol)
alter vbrkc acmag = 0
alter iinjc acmag = 1
ac dec 20 0.1 100meg
let ti = (1 + i(vbrkc)) / (-i(vbrkc))
let tvr = real(ac1.tv)
let tvi = imag(ac1.tv)
let tir = real(ti)
let tii = imag(ti)
alter iinjc acmag = 0
wrdata stb_cmint_b.dat tvr tvi tir tii

* start each circuit and phase afresh, not from the last one's solution; itl1 is set again after reset
reset
option itl1=5000
* phase a: straight
alter eclk gain = 1
alter eclkb gain = 0
alter erclk gain = 1
alter erclkb gain = 0
* the ripple loop's blocks on the kit's 0.1 pS: a 10 pS shunt at each device node around the
* summing nodes would draw more than their gate leakage and rail the integrators. The macro stays
* powered beside them (the two circuits share no node): unpowered, its extracted blocks stopped
* Newton and the transient operating point at ss_cold
alter evdd gain = 1
alter erdd gain = 1
option rshunt=1e13
* integrators' common-mode loop
alter vbrkc acmag = 1
ac dec 20 0.1 100meg
let tv = -v(intdrive) / v(intcontrol)
alter vbrkc acmag = 0
alter iinjc acmag = 1
ac dec 20 0.1 100meg
let ti = (1 + i(vbrkc)) / (-i(vbrkc))
let tvr = real(ac3.tv)
let tvi = imag(ac3.tv)
let tir = real(ti)
let tii = imag(ti)
alter iinjc acmag = 0
wrdata stb_cmint_a.dat tvr tvi tir tii

* start each circuit and phase afresh, not from the last one's solution; itl1 is set again after reset
reset
option itl1=5000
* phase a: straight
alter eclk gain = 1
alter eclkb gain = 0
alter erclk gain = 1
alter erclkb gain = 0
* the macro alone, on a 10 pS shunt at every node: Newton finds its operating point only so
alter evdd gain = 1
alter erdd gain = 0
option rshunt=1e11
* differential loop at the OTA outputs
alter vbrkp acmag = 0.5
alter vbrkn acmag = -0.5
ac dec 20 0.1 100meg
let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = -0.5
ac dec 20 0.1 100meg
let ti = ((0.5 + i(vbrkp)) - (-0.5 + i(vbrkn))) / (i(vbrkn) - i(vbrkp))
let tvr = real(ac5.tv)
let tvi = imag(ac5.tv)
let tir = real(ti)
let tii = imag(ti)
wrdata stb_dm_a.dat tvr tvi tir tii

* output common-mode loop
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vbrkp acmag = 0.5
alter vbrkn acmag = 0.5
ac dec 20 0.1 100meg
let tv = -(v(oap) + v(oan)) / (v(outp) + v(outn))
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
ac dec 20 0.1 100meg
let ti = ((0.5 + i(vbrkp)) + (0.5 + i(vbrkn))) / (-i(vbrkp) - i(vbrkn))
let tvr = real(ac7.tv)
let tvi = imag(ac7.tv)
let tir = real(ti)
let tii = imag(ti)
alter iinjp acmag = 0
alter iinjn acmag = 0
wrdata stb_cmout_a.dat tvr tvi tir tii

* start each circuit and phase afresh, not from the last one's solution; itl1 is set again after reset
reset
option itl1=5000
* phase b: crossed
alter eclk gain = 0
alter eclkb gain = 1
alter erclk gain = 0
alter erclkb gain = 1
* the macro alone, on a 10 pS shunt at every node: Newton finds its operating point only so
alter evdd gain = 1
alter erdd gain = 0
option rshunt=1e11
* differential loop at the OTA outputs
alter vbrkp acmag = 0.5
alter vbrkn acmag = -0.5
ac dec 20 0.1 100meg
let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = -0.5
ac dec 20 0.1 100meg
let ti = ((0.5 + i(vbrkp)) - (-0.5 + i(vbrkn))) / (i(vbrkn) - i(vbrkp))
let tvr = real(ac9.tv)
let tvi = imag(ac9.tv)
let tir = real(ti)
let tii = imag(ti)
wrdata stb_dm_b.dat tvr tvi tir tii

* output common-mode loop
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vbrkp acmag = 0.5
alter vbrkn acmag = 0.5
ac dec 20 0.1 100meg
let tv = -(v(oap) + v(oan)) / (v(outp) + v(outn))
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
ac dec 20 0.1 100meg
let ti = ((0.5 + i(vbrkp)) + (0.5 + i(vbrkn))) / (-i(vbrkp) - i(vbrkn))
let tvr = real(ac11.tv)
let tvi = imag(ac11.tv)
let tir = real(ti)
let tii = imag(ti)
alter iinjp acmag = 0
alter iinjn acmag = 0
wrdata stb_cmout_b.dat tvr tvi tir tii

.endc
.end
