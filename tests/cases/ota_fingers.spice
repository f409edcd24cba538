* A made-up OTA netlist in the form that extraction writes: flat, devices renamed, the p-side
* input device in four fingers with source and drain in either order, a dummy with its gate on
* vdd, the n side alone, and one line continued. Written for the skew step's tests.
.subckt ota sp sn d1p d1n outp outn cmc nb clk clkb rst bias vdd vss
X0 ap sp tail vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X1 tail sp ap vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X2 an sn tail vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X3 ap sp tail vdd sg13_lv_pmos ad=1.52p pd=8.38u
+ as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X4 tail vdd ap vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X5 tail sp ap vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X6 d1p sp ap vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
C0 sp vss 2.5f
.ends ota
.subckt other sp tail ap vdd
X0 ap sp tail vdd sg13_lv_pmos w=8u l=1u
.ends other
