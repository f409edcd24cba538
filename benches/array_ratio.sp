array_ratio: Cin over Cfb at code 16 through the held choppers, from the AC charge into the summing nodes
.include ../ip/array.sp

.param vdd=1.2

* supply, reference, clocks held straight, reset low, code 16
vdd vdd 0 {vdd}
vicm vicm 0 0.35
vclk clk 0 {vdd}
vclkb clkb 0 0
vrst rst 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* copy a: inputs driven differentially, outputs held, summing nodes held at vicm
vinp_a inp_a 0 dc {vdd/2} ac 0.5
vinn_a inn_a 0 dc {vdd/2} ac 0.5 180
voutp_a outp_a 0 0.6
voutn_a outn_a 0 0.6
vsp_a sp_a 0 0.35
vsn_a sn_a 0 0.35
xa inp_a inn_a outp_a outn_a sp_a sn_a vicm clk clkb rst t0 t1 t2 t3 t4 vdd 0 array

* copy b: outputs driven differentially, inputs held
vinp_b inp_b 0 {vdd/2}
vinn_b inn_b 0 {vdd/2}
voutp_b outp_b 0 dc 0.6 ac 0.5
voutn_b outn_b 0 dc 0.6 ac 0.5 180
vsp_b sp_b 0 0.35
vsn_b sn_b 0 0.35
xb inp_b inn_b outp_b outn_b sp_b sn_b vicm clk clkb rst t0 t1 t2 t3 t4 vdd 0 array

* at the chopping frequency: far above the off switches' leakage corners, far below the on
* switches' RC corners, so the currents are the capacitors' alone
.ac lin 3 19k 21k

* currents into the summing nodes, as voltages
hsp_a isp_a 0 vsp_a 1
hsn_a isn_a 0 vsn_a 1
hsp_b isp_b 0 vsp_b 1
hsn_b isn_b 0 vsn_b 1
* batch ngspice keeps no vector for vm() unless it is saved by name
.save v(isp_a) v(isn_a) v(isp_b) v(isn_b)
.meas ac qin_p find vm(isp_a) at=20k
.meas ac qin_n find vm(isn_a) at=20k
.meas ac qfb_p find vm(isp_b) at=20k
.meas ac qfb_n find vm(isn_b) at=20k
.meas ac ratio param='(qin_p+qin_n)/(qfb_p+qfb_n)'
.end
