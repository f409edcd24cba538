* Output common-mode feedback
.subckt cmfb outp outn vocm cmc nb vdd vss

* resistive common-mode sense
* The midpoint is the outputs' mean at any swing, so the pair below sees only the CM error.
* Each output sees 10 MOhm to the midpoint, 9 to 24 times the second stage's output resistance.
xrsp1 outp rsp vss rhigh w=0.5u l=1544u ; 5 MOhm at 1360 ohm/sq, two a side: A0 falls 0.4-0.9 dB
xrsp2 rsp cm vss rhigh w=0.5u l=1544u
xrsn1 outn rsn vss rhigh w=0.5u l=1544u
xrsn2 rsn cm vss rhigh w=0.5u l=1544u
xcsp cm outp cap_cmim w=18.2u l=18.2u ; 0.5 pF, bottom plate on the output: carries the CM above 30 kHz
xcsn cm outn cap_cmim w=18.2u l=18.2u

* sense pair: midpoint against vocm
xtail cms nb vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two copies of bdio: 1 uA
xsen cmx cm cms vss sg13_lv_nmos w=2u l=8u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; long L: lower CM loop gain
xref cmd vocm cms vss sg13_lv_nmos w=2u l=8u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* mirror into the load replica
xcmdio cmd cmd vdd vdd sg13_lv_pmos w=17u l=4u ng=17 as=3.38p ad=3.38p ps=24.76u pd=24.76u ; 5:17 to cmmir centres the output CM on vocm with Gm3's current in the loads
xcmdum cmx cmx vdd vdd sg13_lv_pmos w=17u l=4u ng=17 as=3.38p ad=3.38p ps=24.76u pd=24.76u ; dummy: equal drain voltage on both sides of the pair
xcmmir cmc cmd vdd vdd sg13_lv_pmos w=5u l=4u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u

.ends cmfb
