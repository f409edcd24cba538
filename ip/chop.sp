* TG chopper cell
* clk high: a-ya, b-yb (straight); clkb high: a-yb, b-ya (crossed).
* Sized per use by wn, wp, l from the parent. Junction areas from a single finger
* with 0.34 um source/drain extensions.
.subckt chop a b ya yb clk clkb vdd vss wn=1u wp=2u l=0.13u

* straight pair
xns1 a clk ya vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xps1 a clkb ya vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xns2 b clk yb vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xps2 b clkb yb vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}

* crossed pair
xnx1 a clkb yb vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpx1 a clk yb vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xnx2 b clkb ya vss sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpx2 b clk ya vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends chop
