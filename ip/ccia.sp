* CCIA top
.subckt ccia inp inn outp outn vdd vss ib vocm vicm clk clkb rst t0 t1 t2 t3 t4

* bias, capacitor array, OTA and its common-mode loop, ripple loop
xbias ib pb vdd vss bias
xarray inp inn outp outn sp sn vicm clk clkb rst t0 t1 t2 t3 t4 vdd vss array
xota sp sn d1p d1n outp outn cmc nb clk clkb rst pb vdd vss ota
xcmfb outp outn vocm cmc nb vdd vss cmfb
xrrl outp outn d1p d1n vicm clk clkb rst pb intcm intcm vdd vss rrl

* summing-node bias, 30 MOhm a side
xrbp sp vicm vss rbias
xrbn sn vicm vss rbias

* wire loads between blocks
xwd1p d1p vss cparasitic c=5f
xwd1n d1n vss cparasitic c=5f
xwpb pb vss cparasitic c=10f
xwcmc cmc vss cparasitic c=5f
xwnb nb vss cparasitic c=5f
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
xwib ib vss cparasitic c=10f ; ib from its pin to the bias block
.ends ccia
