* Capacitor array with choppers
.subckt array inp inn outp outn sp sn clk clkb rst t0 t1 t2 t3 t4 vdd vss
* Cin 8 pF, Cfb = Cfb0 + code x Cu, code t4..t0 (16-8-4-2-1 units), Cfb(16) = Cin/20.
* All MIM bottom plates (MINUS) on the driven side; bottom-plate load taken as 5 % of
* the MIM (Metal5 plate over a grounded shield; over bare field the stack gives ~0.4 %).

* input chopper
xinput_chopper inp inn xp xn clk_input clkb_input vdd vss chop wn=5u wp=5u l=0.5u ; 1.9 kOhm at 0.54 V ss_cold, PMOS barely helps at 0.35 V
* input chopper clocks, open in reset
xgate_clk clkb rst clk_input vdd vss array_nor ; open in reset, else reset would store the input on Cin
xgate_clkb clk rst clkb_input vdd vss array_nor
xwire_clk_input clk_input vss cparasitic c=10f
xwire_clkb_input clkb_input vss cparasitic c=10f

* input capacitors
xcin_p01 sp xp cap_cmim w=16.28u l=16.28u ; 20 units of 400 fF, same width as Cfb0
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
xcin_n01 sn xn cap_cmim w=16.28u l=16.28u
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
xwire_xp xp vss cparasitic c=40f ; route across the array
xwire_xn xn vss cparasitic c=40f
xplate_xp xp vss cparasitic c=400f ; Cin bottom plates, 5 %
xplate_xn xn vss cparasitic c=400f
xwire_sp sp vss cparasitic c=40f ; route across the array
xwire_sn sn vss cparasitic c=40f

* feedback chopper
xfeedback_chopper outn outp fp fn clk clkb vdd vss chop wn=6u wp=12u l=0.5u ; <= 2.2 kOhm over 0.2-0.9 V at ss_cold

* fixed feedback capacitors
xcfb_p sp fp cap_cmim w=16.28u l=15.625u ; Cfb0 = Cfb(16) - 16 Cu, 384 fF
xcfb_n sn fn cap_cmim w=16.28u l=15.625u
xwire_fp fp vss cparasitic c=10f
xwire_fn fn vss cparasitic c=10f
xplate_fp fp vss cparasitic c=19f ; Cfb0 bottom plate, 5 %
xplate_fn fn vss cparasitic c=19f

* bit inverters
xinverter_t0 t0 t0b vdd vss array_inverter
xinverter_t1 t1 t1b vdd vss array_inverter
xinverter_t2 t2 t2b vdd vss array_inverter
xinverter_t3 t3 t3b vdd vss array_inverter
xinverter_t4 t4 t4b vdd vss array_inverter
xwire_t0b t0b vss cparasitic c=5f
xwire_t1b t1b vss cparasitic c=5f
xwire_t2b t2b vss cparasitic c=5f
xwire_t3b t3b vss cparasitic c=5f
xwire_t4b t4b vss cparasitic c=5f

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
xwire_trim_p0 trim_p0 vss cparasitic c=2f
xwire_trim_p1 trim_p1 vss cparasitic c=3f
xwire_trim_p2 trim_p2 vss cparasitic c=4f
xwire_trim_p3 trim_p3 vss cparasitic c=5f
xwire_trim_p4 trim_p4 vss cparasitic c=6f
xwire_trim_n0 trim_n0 vss cparasitic c=2f
xwire_trim_n1 trim_n1 vss cparasitic c=3f
xwire_trim_n2 trim_n2 vss cparasitic c=4f
xwire_trim_n3 trim_n3 vss cparasitic c=5f
xwire_trim_n4 trim_n4 vss cparasitic c=6f

* trim bit 0, p side
xunit_p0_01 sp trim_p0 rst vss array_trim_unit
* trim bit 1, p side
xunit_p1_01 sp trim_p1 rst vss array_trim_unit
xunit_p1_02 sp trim_p1 rst vss array_trim_unit
* trim bit 2, p side
xunit_p2_01 sp trim_p2 rst vss array_trim_unit
xunit_p2_02 sp trim_p2 rst vss array_trim_unit
xunit_p2_03 sp trim_p2 rst vss array_trim_unit
xunit_p2_04 sp trim_p2 rst vss array_trim_unit
* trim bit 3, p side
xunit_p3_01 sp trim_p3 rst vss array_trim_unit
xunit_p3_02 sp trim_p3 rst vss array_trim_unit
xunit_p3_03 sp trim_p3 rst vss array_trim_unit
xunit_p3_04 sp trim_p3 rst vss array_trim_unit
xunit_p3_05 sp trim_p3 rst vss array_trim_unit
xunit_p3_06 sp trim_p3 rst vss array_trim_unit
xunit_p3_07 sp trim_p3 rst vss array_trim_unit
xunit_p3_08 sp trim_p3 rst vss array_trim_unit
* trim bit 4, p side
xunit_p4_01 sp trim_p4 rst vss array_trim_unit
xunit_p4_02 sp trim_p4 rst vss array_trim_unit
xunit_p4_03 sp trim_p4 rst vss array_trim_unit
xunit_p4_04 sp trim_p4 rst vss array_trim_unit
xunit_p4_05 sp trim_p4 rst vss array_trim_unit
xunit_p4_06 sp trim_p4 rst vss array_trim_unit
xunit_p4_07 sp trim_p4 rst vss array_trim_unit
xunit_p4_08 sp trim_p4 rst vss array_trim_unit
xunit_p4_09 sp trim_p4 rst vss array_trim_unit
xunit_p4_10 sp trim_p4 rst vss array_trim_unit
xunit_p4_11 sp trim_p4 rst vss array_trim_unit
xunit_p4_12 sp trim_p4 rst vss array_trim_unit
xunit_p4_13 sp trim_p4 rst vss array_trim_unit
xunit_p4_14 sp trim_p4 rst vss array_trim_unit
xunit_p4_15 sp trim_p4 rst vss array_trim_unit
xunit_p4_16 sp trim_p4 rst vss array_trim_unit
* trim bit 0, n side
xunit_n0_01 sn trim_n0 rst vss array_trim_unit
* trim bit 1, n side
xunit_n1_01 sn trim_n1 rst vss array_trim_unit
xunit_n1_02 sn trim_n1 rst vss array_trim_unit
* trim bit 2, n side
xunit_n2_01 sn trim_n2 rst vss array_trim_unit
xunit_n2_02 sn trim_n2 rst vss array_trim_unit
xunit_n2_03 sn trim_n2 rst vss array_trim_unit
xunit_n2_04 sn trim_n2 rst vss array_trim_unit
* trim bit 3, n side
xunit_n3_01 sn trim_n3 rst vss array_trim_unit
xunit_n3_02 sn trim_n3 rst vss array_trim_unit
xunit_n3_03 sn trim_n3 rst vss array_trim_unit
xunit_n3_04 sn trim_n3 rst vss array_trim_unit
xunit_n3_05 sn trim_n3 rst vss array_trim_unit
xunit_n3_06 sn trim_n3 rst vss array_trim_unit
xunit_n3_07 sn trim_n3 rst vss array_trim_unit
xunit_n3_08 sn trim_n3 rst vss array_trim_unit
* trim bit 4, n side
xunit_n4_01 sn trim_n4 rst vss array_trim_unit
xunit_n4_02 sn trim_n4 rst vss array_trim_unit
xunit_n4_03 sn trim_n4 rst vss array_trim_unit
xunit_n4_04 sn trim_n4 rst vss array_trim_unit
xunit_n4_05 sn trim_n4 rst vss array_trim_unit
xunit_n4_06 sn trim_n4 rst vss array_trim_unit
xunit_n4_07 sn trim_n4 rst vss array_trim_unit
xunit_n4_08 sn trim_n4 rst vss array_trim_unit
xunit_n4_09 sn trim_n4 rst vss array_trim_unit
xunit_n4_10 sn trim_n4 rst vss array_trim_unit
xunit_n4_11 sn trim_n4 rst vss array_trim_unit
xunit_n4_12 sn trim_n4 rst vss array_trim_unit
xunit_n4_13 sn trim_n4 rst vss array_trim_unit
xunit_n4_14 sn trim_n4 rst vss array_trim_unit
xunit_n4_15 sn trim_n4 rst vss array_trim_unit
xunit_n4_16 sn trim_n4 rst vss array_trim_unit

* reset switches
xrst_inverter rst rstb vdd vss array_inverter
xwire_rstb rstb vss cparasitic c=5f
xreset_cin_p xp sp rst rstb vdd vss array_tg wn=0.5u wp=0.5u ; with sp-sn also clears xp-xn, < 1 mV in 0.3 us at ss_cold
xreset_cin_n xn sn rst rstb vdd vss array_tg wn=0.5u wp=0.5u
xreset_s sp sn rst rstb vdd vss array_tg wn=0.5u wp=0.5u
xreset_out outp outn rst rstb vdd vss array_tg wn=1u wp=1u ; 5.7 kOhm at 0.6 V tt, wider to hold the OTA output
.ends array

* trim unit: series pair of MIMs on one Metal5 bottom plate, about 1 fF
.subckt array_trim_unit top plate rst vss
xcap_top top mid cap_cmim w=1.33u l=1.33u ; 2.87 fF each, DRC minimum 1.14 um and 1.3 um^2
xcap_bottom plate mid cap_cmim w=1.33u l=1.33u
xtie mid rst top vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; mid = top in reset; Vgs -0.35 V when off, a tie to vss leaks at ff_hot
xwire_mid mid vss cparasitic c=2f ; shared plate and via stack, same in every unit
xplate_mid mid vss cparasitic c=0.29f ; two bottom plates, 5 %
.ends array_trim_unit

* trim switch: plate to the feedback node when on, to vss when off
.subckt array_trim_switch plate feedback on onb vdd vss
xpass_n plate on feedback vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 16 fF load at most, any R will do
xpass_p plate onb feedback vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xground plate onb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends array_trim_switch

* transmission gate
.subckt array_tg a b on onb vdd vss wn=0.5u wp=0.5u l=0.5u
xn a on b vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; L 0.5 um for low leakage
xp a onb b vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends array_tg

* nor gate
.subckt array_nor a b out vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives 10 um^2 of chopper gates
xpb out b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna out a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb out b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire_mid mid vss cparasitic c=2f
.ends array_nor

* inverter
.subckt array_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends array_inverter
