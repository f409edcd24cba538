* Ripple-reduction loop
* cmdrive (the common-mode amplifier's output) and cmcontrol (the integrators' control input)
* are joined by the level above; apart, they are the break point of the integrators'
* common-mode loop for the stability bench
.subckt rrl outp outn d1p d1n vicm clk clkb rst bias cmdrive cmcontrol vdd vss

* sense capacitors
xcsensep sensep outp cap_cmim w=18.2u l=18.2u ; 0.5 pF, bottom plate on the driven output
xcsensen sensen outn cap_cmim w=18.2u l=18.2u ; 0.5 pF

* demodulating chopper CH4
xch4 sensep sensen sump sumn clk clkb vdd vss rrl_ch4

* reset phase inverter
xresetinvp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetinvn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* integrators
xintegratorp sump intp vicm cmcontrol rst rstb bias vdd vss rrl_integrator
xintegratorn sumn intn vicm cmcontrol rst rstb bias vdd vss rrl_integrator

* output common mode
xcmfb intp intn vicm cmdrive bias vdd vss rrl_cmfb

* Gm3 correction pair
xgm3 intp intn d1p d1n bias vdd vss rrl_gm3
* drawn (layout/rrl.py): every bench simulates its extracted layout, so the schematic carries no
* wire loads
.ends rrl

* CH4: transmission gates; clk high: a-ya, b-yb (straight); clkb high: a-yb, b-ya (crossed).
* NMOS switches at 0.35 V; PMOS of equal W for opposite feedthrough. Minimum L: least charge.
.subckt rrl_ch4 a b ya yb clk clkb vdd vss
xns1 a clk ya vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps1 a clkb ya vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xns2 b clk yb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps2 b clkb yb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnx1 a clkb yb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpx1 a clk yb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnx2 b clkb ya vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpx2 b clk ya vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends rrl_ch4

* Miller integrator, one side
.subckt rrl_integrator sum out ref control rst rstb bias vdd vss

* integrating capacitor
xcint sum out cap_cmim w=37.5u l=37.5u ; 2.1 pF: 4 fch Cs/Cint = 19000 /s makes up the low Gm3/gm1

* reset switch
xresetn sum rst out vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xresetp sum rstb out vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail
xtail tail bias vdd vdd sg13_lv_pmos w=1.75u l=2u as=0.6p ad=0.6p ps=4.18u pd=4.18u ; 0.875 uA

* input pair
xinref mirror ref tail tail sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; W*L 64 um^2: Ve 0.9 mV rms with the load
xinsum out sum tail tail sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror load
xloadref mirror mirror vss vss sg13_lv_nmos w=1.5u l=20u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; long L: low gm, W*L 30 um^2
xloadout out mirror vss vss sg13_lv_nmos w=1.5u l=20u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* common-mode control, class AB from the one control node
* Gate tunnelling of xinsum puts 5-40 pA into sum, which would walk both outputs down
* by up to 11 V/s; the common-mode loop sets xleakreturn to draw the same current out.
* Only charge into sum lowers the output, so xpullin pushes it in when both outputs are
* lifted: control then rises towards vdd and turns it on, while xleakreturn turns off. In use
* control sits at 0.13-0.22 V, 0.13-0.22 V below sum, and xpullin is off.
xleakreturn vss control sum vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5-40 pA at control 0.13-0.22 V
xpullin vdd control sum vss sg13_lv_nmos w=0.15u l=20u as=0.05p ad=0.05p ps=1u pd=1u ; narrow, long: about 4 pA in use at control 0.22 V (ff, 70 C), 0.03 pA at tt; 0.1-0.3 uA at control 0.9-1 V brings 2.1 pF back 0.35 V in 5-10 us
.ends rrl_integrator

* common-mode loop of the integrator outputs
.subckt rrl_cmfb inp inn ref control bias vdd vss

* tail
xtail tail bias vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.25 uA

* sense and reference pairs
xsensep sense inp tail tail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak inversion weights the lower output: +9 to +17 mV at 90 mV apart
xsensen sense inn tail tail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefa control ref tail tail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefb control ref tail tail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror load
xloadsense sense sense vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short L: gain about 20 keeps the loop slow and single-pole
xloadcontrol control sense vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends rrl_cmfb

* Gm3: degenerated PMOS pair into the OTA first stage
.subckt rrl_gm3 inp inn d1p d1n bias vdd vss

* tail
xtail tail bias vdd vdd sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 3 uA: range 3 uA against gm1 x 8 mV = 1.9 uA of OTA offset

* degeneration
xdegenp tail sourcep vss rppd w=0.5u l=141u ; 73 kOhm plus 1/gm sets Gm3 to about 9 uS, Gm3/gm1 0.033-0.044: low noise into d1
xdegenn tail sourcen vss rppd w=0.5u l=141u

* pair
xpairp d1p inp sourcep tail sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; wide: low Vsg keeps the tail saturated at 1.08 V; small gate, small leakage into int
xpairn d1n inn sourcen tail sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends rrl_gm3
