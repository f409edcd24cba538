stb: differential and common-mode loop gain with the choppers held straight and crossed
.include ../ip/chop.sp
.include ../ip/bias.sp
.include ../ip/array.sp
.include ../ip/ota.sp
.include ../ip/cmfb.sp
.include ../ip/rrl.sp
.include ../ip/rbias.sp

.param vdd=1.2
.param code=16

* bridge balanced, on its own supply
vbr br 0 {vdd}
rtp br inp 1k
rbp inp 0 1k
rtn br inn 1k
rbn inn 0 1k

* macro supply, bias and references
vdd vdd 0 {vdd}
iib ib 0 2u
vocm vocm 0 0.6
vicm vicm 0 0.35

* choppers held straight; the control section crosses them for phase b
eclk clk 0 vdd 0 1
eclkb clkb 0 vdd 0 0
vrst rst 0 0
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* the macro's blocks, wired as in ccia except for the break at the OTA outputs
xbias ib pb vdd 0 bias
xarray inp inn outp outn sp sn clk clkb rst t0 t1 t2 t3 t4 vdd 0 array
xota sp sn d1p d1n oap oan cmc nb clk clkb pb vdd 0 ota
xcmfb outp outn vocm cmc nb vdd 0 cmfb
xrrl outp outn d1p d1n vicm clk clkb rst pb vdd 0 rrl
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
* point gets 100 GOhm across each feedback capacitor and 1 GOhm across each integrating one;
* they act below 40 Hz. The integrators' own common-mode loop draws a few pA from their summing
* nodes, so a larger resistor there would pull the integrator outputs off their range.
rdcfp xarray.fp sp 100g
rdcfn xarray.fn sn 100g
rdcip xrrl.intp xrrl.sump 1g
rdcin xrrl.intn xrrl.sumn 1g

* Newton finds this operating point only with a 10 pS shunt on every node; without it ngspice
* falls back to a transient operating point that leaves the summing nodes unsettled.
.option rshunt=1e11

.control
set wr_singlescale
set wr_vecnames

* phase a: straight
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
let tvr = real(ac1.tv)
let tvi = imag(ac1.tv)
let tir = real(ti)
let tii = imag(ti)
wrdata stb_dm_a.dat tvr tvi tir tii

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
let tvr = real(ac3.tv)
let tvi = imag(ac3.tv)
let tir = real(ti)
let tii = imag(ti)
wrdata stb_cm_a.dat tvr tvi tir tii

* phase b: crossed
alter iinjp acmag = 0
alter iinjn acmag = 0
alter eclk gain = 0
alter eclkb gain = 1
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
wrdata stb_dm_b.dat tvr tvi tir tii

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
wrdata stb_cm_b.dat tvr tvi tir tii
.endc
.end
