* Bias line
.subckt bias ib pb vdd vss
* reference diode
xref1 ib ib vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cell of the pb rule, 1 uA each
xref2 ib ib vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* chopper-kick filter
xrfil ib pb vss rppd w=0.5u l=96u ; about 50 kOhm
xcfil pb vdd cap_cmim w=36u l=36u ; about 2 pF, bottom plate on vdd
.ends bias
