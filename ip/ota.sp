* Two-stage chopped OTA
.subckt ota sp sn d1p d1n outp outn cmc nb clk clkb rst bias vdd vss

* tail
xtail tail bias vdd vdd sg13_lv_pmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; 16 units of the pb cell: 16 uA
* input pair
xinp ap sp tail vdd sg13_lv_pmos w=288u l=1u ng=36 as=54.72p ad=54.72p ps=317.68u pd=301.68u ; W*L 288 um^2 for 1/f; L 1 um: weak inversion, gm1 about 230 uS; 8 um fingers; body at vdd lifts the tail at ff_hot
xinn an sn tail vdd sg13_lv_pmos w=288u l=1u ng=36 as=54.72p ad=54.72p ps=317.68u pd=301.68u
* pmos cascodes
xcasp d1p vss ap vdd sg13_lv_pmos w=28u l=1u as=9.52p ad=9.52p ps=56.68u pd=56.68u ; gate at vss: its Vsg (body at vdd) places the pair drain; 28 um keeps pair and cascode saturated at ff_hot
xcasn d1n vss an vdd sg13_lv_pmos w=28u l=1u as=9.52p ad=9.52p ps=56.68u pd=56.68u
* nmos cascodes
xncasp d1p vcas xp vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xncasn d1n vcas xn vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* nmos loads
xloadp xp cmc vss vss sg13_lv_nmos w=20u l=10u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u ; W*L 200 um^2, strong inversion: low gm and 1/f; 8 x replica
xloadn xn cmc vss vss sg13_lv_nmos w=20u l=10u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u

* first-stage outputs equalised in reset
* The array's output switch alone can't hold the outputs against the OTA's own offset in reset
* (40-140 mV left at 2 mV); shorting d1p to d1n removes the second stage's drive.
xequalisen d1p rst d1n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; d1 near 0.47 V: the NMOS carries it at 1.08 V
xequalisep d1p rstb d1n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset inverter
xresetinvp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetinvn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output chopper
xch2 d1p d1n g2p g2n clk clkb vdd vss ota_ch2 ; minimum switches: it loads the high-impedance node d1

* second stage
xdrvp outp g2p vss vss sg13_lv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; W*L 20 um^2: offset/A1 small; Vgs places d1
xdrvn outn g2n vss vss sg13_lv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsrcp outp bias vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 8 units of the pb cell: 8 uA
xsrcn outn bias vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* miller compensation
xcmp outp millp cap_cmim w=63.2u l=63.2u ; 6 pF: CM loop crossover near 160 kHz
xcmn outn milln cap_cmim w=63.2u l=63.2u
xrzp millp g2p vss rppd w=1u l=231u ; about 60 kOhm: its zero sits near the output pole that Cd lowers
xrzn milln g2n vss rppd w=1u l=231u

* output differential capacitor Cd
* At each clock edge the outputs recharge the feedback capacitors' outer plates (2 Cfb vout)
* faster than stage 2 can follow. Cd shares that charge with the loads, which cuts the dip to a third.
xcdp outp outn cap_cmim w=57.7u l=57.7u ; 5 pF each way, 10 pF in all
xcdn outn outp cap_cmim w=57.7u l=57.7u

* cascode and tail bias
xbsrc vcas bias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 0.5 uA
xbcas vcas vcas nb vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbdio nb nb vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; with bcas: loads sit near 0.28 V
xcmfix cmc bias vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fixed 1 uA of the 1.19 uA replica current
* load replica diode, set by the cmfb block through cmc
xrepc cmc vcas xr vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrep xr cmc vss vss sg13_lv_nmos w=2.5u l=10u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; one finger of a load

.ends ota

* CH2, the output chopper at the first stage's high-impedance outputs
* clk high: a-ya, b-yb (straight); clkb high: a-yb, b-ya (crossed). The same devices as the
* chop cell at wn=0.5u wp=1u l=0.13u; junction areas from a single finger with 0.34 um ends.
.subckt ota_ch2 a b ya yb clk clkb vdd vss
* straight pair
xns1 a clk ya vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small: it loads the high-impedance node d1
xps1 a clkb ya vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width: the PMOS conducts less per um
xns2 b clk yb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps2 b clkb yb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* crossed pair
xnx1 a clkb yb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpx1 a clk yb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnx2 b clkb ya vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpx2 b clk ya vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota_ch2
