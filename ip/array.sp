* Capacitor array with choppers
.subckt array inp inn outp outn sp sn vicm clk clkb rst t0 t1 t2 t3 t4 vdd vss
* Cin 8 pF, Cfb = Cfb0 + code x LSB, code t4..t0 (16-8-4-2-1 units), Cfb(16) = Cin/20 with the
* OTA's finite gain, so the typical chip needs code 16, the code that production measures.
* Cin and Cfb0 have their bottom plates (MINUS) on the driven side; the trim banks have theirs
* on the shared bank plate.

* input chopper
* In reset both gated clocks are low: the NMOS halves are off and all four PMOS halves are on,
* so xp and xn both sit at the input common mode and Cin keeps no differential charge.
xinput_chopper inp inn xp xn clk_input clkb_input vdd vss array_chop_in
xgate_clk clkb rst clk_input vdd vss array_nor
xgate_clkb clk rst clkb_input vdd vss array_nor

* input capacitors
xcin_p01 sp xp cap_cmim w=16.28u l=16.28u ; 20 units of 400 fF
xcin_p02 sp xp cap_cmim w=16.28u l=16.28u
xcin_p03 sp xp cap_cmim w=16.28u l=16.28u
xcin_p04 sp xp cap_cmim w=16.28u l=16.28u
xcin_p05 sp xp cap_cmim w=16.28u l=16.28u
xcin_p06 sp xp cap_cmim w=16.28u l=16.28u
xcin_p07 sp xp cap_cmim w=16.28u l=16.28u
xcin_p08 sp xp cap_cmim w=16.28u l=16.28u
xcin_p09 sp xp cap_cmim w=16.28u l=16.28u
xcin_p10 sp xp cap_cmim w=16.28u l=16.28u
xcin_p11 sp xp cap_cmim w=16.28u l=16.28u
xcin_p12 sp xp cap_cmim w=16.28u l=16.28u
xcin_p13 sp xp cap_cmim w=16.28u l=16.28u
xcin_p14 sp xp cap_cmim w=16.28u l=16.28u
xcin_p15 sp xp cap_cmim w=16.28u l=16.28u
xcin_p16 sp xp cap_cmim w=16.28u l=16.28u
xcin_p17 sp xp cap_cmim w=16.28u l=16.28u
xcin_p18 sp xp cap_cmim w=16.28u l=16.28u
xcin_p19 sp xp cap_cmim w=16.28u l=16.28u
xcin_p20 sp xp cap_cmim w=16.28u l=16.28u
xcin_n01 sn xn cap_cmim w=16.28u l=16.28u ; 20 units of 400 fF
xcin_n02 sn xn cap_cmim w=16.28u l=16.28u
xcin_n03 sn xn cap_cmim w=16.28u l=16.28u
xcin_n04 sn xn cap_cmim w=16.28u l=16.28u
xcin_n05 sn xn cap_cmim w=16.28u l=16.28u
xcin_n06 sn xn cap_cmim w=16.28u l=16.28u
xcin_n07 sn xn cap_cmim w=16.28u l=16.28u
xcin_n08 sn xn cap_cmim w=16.28u l=16.28u
xcin_n09 sn xn cap_cmim w=16.28u l=16.28u
xcin_n10 sn xn cap_cmim w=16.28u l=16.28u
xcin_n11 sn xn cap_cmim w=16.28u l=16.28u
xcin_n12 sn xn cap_cmim w=16.28u l=16.28u
xcin_n13 sn xn cap_cmim w=16.28u l=16.28u
xcin_n14 sn xn cap_cmim w=16.28u l=16.28u
xcin_n15 sn xn cap_cmim w=16.28u l=16.28u
xcin_n16 sn xn cap_cmim w=16.28u l=16.28u
xcin_n17 sn xn cap_cmim w=16.28u l=16.28u
xcin_n18 sn xn cap_cmim w=16.28u l=16.28u
xcin_n19 sn xn cap_cmim w=16.28u l=16.28u
xcin_n20 sn xn cap_cmim w=16.28u l=16.28u

* feedback chopper
xfeedback_chopper outn outp fp fn clk clkb vdd vss array_chop_fb

* fixed feedback capacitors
xcfb_p sp fp cap_cmim w=16.28u l=14.94u ; Cfb0 = Cfb(16) - 16 LSB; centres the typical chip on code 16 over the corners
xcfb_n sn fn cap_cmim w=16.28u l=14.94u

* bit inverters
xinverter_t0 t0 t0b vdd vss array_inverter
xinverter_t1 t1 t1b vdd vss array_inverter
xinverter_t2 t2 t2b vdd vss array_inverter
xinverter_t3 t3 t3b vdd vss array_inverter
xinverter_t4 t4 t4b vdd vss array_inverter

* trim switches
xswitch_p0 trim_p0 fp t0 t0b vdd vss array_trim_switch
xswitch_p1 trim_p1 fp t1 t1b vdd vss array_trim_switch
xswitch_p2 trim_p2 fp t2 t2b vdd vss array_trim_switch
xswitch_p3 trim_p3 fp t3 t3b vdd vss array_trim_switch
xswitch_p4 trim_p4 fp t4 t4b vdd vss array_trim_switch
xswitch_n0 trim_n0 fn t0 t0b vdd vss array_trim_switch
xswitch_n1 trim_n1 fn t1 t1b vdd vss array_trim_switch
xswitch_n2 trim_n2 fn t2 t2b vdd vss array_trim_switch
xswitch_n3 trim_n3 fn t3 t3b vdd vss array_trim_switch
xswitch_n4 trim_n4 fn t4 t4b vdd vss array_trim_switch

* trim banks
* Each bank is 31 units of 20 fF on one Metal5 plate behind a series capacitor, which scales
* them down to the LSB. The part of the wiring that every bit carries whatever its size, about
* 0.1 fF, is then 0.5 % of a unit, so the bits stay binary. The shared plate carries no device:
* a plate between MIMs leaks nothing, and a charge left on it shifts only its DC level.
xseries_p sp bank_p cap_cmim w=6.75u l=6.75u ; 69 fF over the 620 fF of units: LSB 2.0 fF, 0.50 % of Cfb
xseries_n sn bank_n cap_cmim w=6.75u l=6.75u
* trim bit 0, p side
xunit_p0_01 trim_p0 bank_p cap_cmim w=3.6u l=3.6u ; 20 fF: 0.28 % mismatch a unit
* trim bit 1, p side
xunit_p1_01 trim_p1 bank_p cap_cmim w=3.6u l=3.6u
xunit_p1_02 trim_p1 bank_p cap_cmim w=3.6u l=3.6u
* trim bit 2, p side
xunit_p2_01 trim_p2 bank_p cap_cmim w=3.6u l=3.6u
xunit_p2_02 trim_p2 bank_p cap_cmim w=3.6u l=3.6u
xunit_p2_03 trim_p2 bank_p cap_cmim w=3.6u l=3.6u
xunit_p2_04 trim_p2 bank_p cap_cmim w=3.6u l=3.6u
* trim bit 3, p side
xunit_p3_01 trim_p3 bank_p cap_cmim w=3.6u l=3.6u
xunit_p3_02 trim_p3 bank_p cap_cmim w=3.6u l=3.6u
xunit_p3_03 trim_p3 bank_p cap_cmim w=3.6u l=3.6u
xunit_p3_04 trim_p3 bank_p cap_cmim w=3.6u l=3.6u
xunit_p3_05 trim_p3 bank_p cap_cmim w=3.6u l=3.6u
xunit_p3_06 trim_p3 bank_p cap_cmim w=3.6u l=3.6u
xunit_p3_07 trim_p3 bank_p cap_cmim w=3.6u l=3.6u
xunit_p3_08 trim_p3 bank_p cap_cmim w=3.6u l=3.6u
* trim bit 4, p side
xunit_p4_01 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_02 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_03 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_04 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_05 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_06 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_07 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_08 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_09 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_10 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_11 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_12 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_13 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_14 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_15 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
xunit_p4_16 trim_p4 bank_p cap_cmim w=3.6u l=3.6u
* trim bit 0, n side
xunit_n0_01 trim_n0 bank_n cap_cmim w=3.6u l=3.6u
* trim bit 1, n side
xunit_n1_01 trim_n1 bank_n cap_cmim w=3.6u l=3.6u
xunit_n1_02 trim_n1 bank_n cap_cmim w=3.6u l=3.6u
* trim bit 2, n side
xunit_n2_01 trim_n2 bank_n cap_cmim w=3.6u l=3.6u
xunit_n2_02 trim_n2 bank_n cap_cmim w=3.6u l=3.6u
xunit_n2_03 trim_n2 bank_n cap_cmim w=3.6u l=3.6u
xunit_n2_04 trim_n2 bank_n cap_cmim w=3.6u l=3.6u
* trim bit 3, n side
xunit_n3_01 trim_n3 bank_n cap_cmim w=3.6u l=3.6u
xunit_n3_02 trim_n3 bank_n cap_cmim w=3.6u l=3.6u
xunit_n3_03 trim_n3 bank_n cap_cmim w=3.6u l=3.6u
xunit_n3_04 trim_n3 bank_n cap_cmim w=3.6u l=3.6u
xunit_n3_05 trim_n3 bank_n cap_cmim w=3.6u l=3.6u
xunit_n3_06 trim_n3 bank_n cap_cmim w=3.6u l=3.6u
xunit_n3_07 trim_n3 bank_n cap_cmim w=3.6u l=3.6u
xunit_n3_08 trim_n3 bank_n cap_cmim w=3.6u l=3.6u
* trim bit 4, n side
xunit_n4_01 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_02 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_03 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_04 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_05 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_06 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_07 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_08 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_09 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_10 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_11 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_12 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_13 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_14 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_15 trim_n4 bank_n cap_cmim w=3.6u l=3.6u
xunit_n4_16 trim_n4 bank_n cap_cmim w=3.6u l=3.6u

* reset switches
* sp and sn go to vicm, not to the inputs, so the OTA's input pair starts at its own bias.
xrst_inverter rst rstb vdd vss array_inverter
xreset_sp_n sp rst vicm vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 9.5 pF settles well inside the 5 us reset
xreset_sp_p sp rstb vicm vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opposite charge to the NMOS
xreset_sn_n sn rst vicm vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_sn_p sn rstb vicm vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_s_n sp rst sn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds sp = sn in reset, whatever the two ties' on-resistances
xreset_s_p sp rstb sn vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_out_n outp rst outn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5.7 kOhm at 0.6 V tt, holds the OTA output
xreset_out_p outp rstb outn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends array

* trim switch: plate to the feedback node when on, to vss when off
.subckt array_trim_switch plate feedback on onb vdd vss
xpass_n plate on feedback vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 320 fF load at most: 2 ns at 6 kOhm
xpass_p plate onb feedback vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xground plate onb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends array_trim_switch

* The array keeps its own fixed-size chopper cells, so that its schematic stands alone for LVS.

* input chopper cell, clk high: a-ya, b-yb
* The signal passes the NMOS halves at ss_cold: 1.9 kOhm at 0.54 V, where the PMOS barely conducts.
.subckt array_chop_in a b ya yb clk clkb vdd vss
xns1 a clk ya vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; L 0.5 um for low leakage
xps1 a clkb ya vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xns2 b clk yb vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xps2 b clkb yb vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnx1 a clkb yb vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpx1 a clk yb vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnx2 b clkb ya vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpx2 b clk ya vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends array_chop_in

* feedback chopper cell, clk high: a-ya, b-yb
.subckt array_chop_fb a b ya yb clk clkb vdd vss
xns1 a clk ya vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; at most 2.2 kOhm over 0.2-0.9 V at ss_cold
xps1 a clkb ya vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xns2 b clk yb vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xps2 b clkb yb vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnx1 a clkb yb vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpx1 a clk yb vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnx2 b clkb ya vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpx2 b clk ya vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends array_chop_fb

* nor gate
.subckt array_nor a b out vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives 10 um^2 of chopper gates
xpb out b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna out a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb out b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends array_nor

* inverter
.subckt array_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static loads only: trim switch and reset gates
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends array_inverter
