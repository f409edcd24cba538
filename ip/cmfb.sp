* Output common-mode feedback
.subckt cmfb outp outn vocm cmc nb vdd vss

* sense pairs
xtlp cmsp nb vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of bdio: 0.5 uA
xtln cmsn nb vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsenp cmx outp cmsp vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long L: wider linear range, lower CM loop gain
xrefp cmd vocm cmsp vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsenn cmx outn cmsn vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefn cmd vocm cmsn vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror into the load replica
xcmdio cmd cmd vdd vdd sg13_lv_pmos w=16u l=4u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; 5:16 to cmmir centres the output CM on vocm
xcmdum cmx cmx vdd vdd sg13_lv_pmos w=16u l=4u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; dummy: equal drain voltage on both sides of the sense pairs
xcmmir cmc cmd vdd vdd sg13_lv_pmos w=5u l=4u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u

* wiring
xwcmsp cmsp vss cparasitic c=2f
xwcmsn cmsn vss cparasitic c=2f
xwcmd cmd vss cparasitic c=3f
xwcmx cmx vss cparasitic c=3f
.ends cmfb
