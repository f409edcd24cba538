* Array in the form of the project's schematic: choppers as subcircuits, for the tests
.subckt array inp inn outp outn sp sn vicm clk clkb rst t0 vdd vss
xinput_chopper inp inn xp xn clk_input clkb_input vdd vss chop_in
xfeedback_chopper outn outp fp fn clk clkb vdd vss chop_fb
xcin_p sp xp cap_cmim w=16u l=16u
xswitch fp t0 trim vss sg13_lv_nmos w=0.5u l=0.13u
xreset outp rst outn vss sg13_lv_nmos w=1u l=0.5u
.ends array

.subckt chop_in a b ya yb clk clkb vdd vss
xns1 a clk ya vss sg13_lv_nmos w=5u l=0.5u
xps1 a clkb ya vdd sg13_lv_pmos w=5u l=0.5u
xns2 b clk yb vss sg13_lv_nmos w=5u l=0.5u
xps2 b clkb yb vdd sg13_lv_pmos w=5u l=0.5u
xnx1 a clkb yb vss sg13_lv_nmos w=5u l=0.5u
xpx1 a clk yb vdd sg13_lv_pmos w=5u l=0.5u
xnx2 b clkb ya vss sg13_lv_nmos w=5u l=0.5u
xpx2 b clk ya vdd sg13_lv_pmos w=5u l=0.5u
.ends chop_in

.subckt chop_fb a b ya yb clk clkb vdd vss
xns1 a clk ya vss sg13_lv_nmos w=6u l=0.5u
xps1 a clkb ya vdd sg13_lv_pmos w=12u
+ l=0.5u
xns2 b clk yb vss sg13_lv_nmos w=6u l=0.5u
xps2 b clkb yb vdd sg13_lv_pmos w=12u l=0.5u
xnx1 a clkb yb vss sg13_lv_nmos w=6u l=0.5u
xpx1 a clk yb vdd sg13_lv_pmos w=12u l=0.5u
xnx2 b clkb ya vss sg13_lv_nmos w=6u l=0.5u
xpx2 b clk ya vdd sg13_lv_pmos w=12u l=0.5u
.ends chop_fb
