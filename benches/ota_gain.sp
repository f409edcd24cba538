ota_gain: differential DC gain of the OTA alone, choppers held straight
* The OTA in the surroundings it has in the macro: pb from the bias block, its output common
* mode held at vocm by the CMFB (nb from the OTA), the ripple loop held in reset so that Gm3
* puts its balanced DC current into d1p and d1n, and a differential feedback path that acts at
* DC only (a 1 GOhm / 1 kOhm low-pass, 1.6e-13 Hz), which sets the operating point. A0 is read
* at 0.1 Hz, well below the dominant pole, with 5 pF on each output.
.include ../ip/bias.sp
.include ../ip/ota.sp
.include ../ip/cmfb.sp
.include ../ip/rrl.sp

.param vdd=1.2

* supply, bias and references
vdd vdd 0 {vdd}
iib ib 0 2u
vocm vocm 0 0.6
vicm vicm 0 0.35

* choppers held straight; the OTA out of reset, the ripple loop in reset
vclk clk 0 {vdd}
vclkb clkb 0 0
vrst rst 0 {vdd}

xbias ib pb vdd 0 bias
xota sp sn d1p d1n outp outn cmc nb clk clkb 0 pb vdd 0 ota
xcmfb outp outn vocm cmc nb vdd 0 cmfb
xrrl outp outn d1p d1n vicm clk clkb rst pb intcm intcm vdd 0 rrl
cloadp outp 0 5p
cloadn outn 0 5p

* differential feedback at DC only
efeedback feedback 0 outp outn 1
rlowpass feedback slow 1g
clowpass slow 0 1k
esp spx vicm slow 0 -0.5
esn snx vicm slow 0 0.5
vsp sp spx dc 0 ac 0.5
vsn sn snx dc 0 ac -0.5

.control
ac lin 1 0.1 0.1
let a0 = (v(outp) - v(outn)) / (v(sp) - v(sn))
let a0_db = db(a0)
let a0_phase_deg = 180 / pi * cph(a0)
print a0_db a0_phase_deg
op
let vod_mv = (v(outp) - v(outn)) * 1e3
let vocm_mv = ((v(outp) + v(outn)) / 2 - 0.6) * 1e3
print vod_mv vocm_mv
.endc
.end
