* Summing-node bias resistor
* 30 MOhm in six 5 MOhm rhigh pieces (w 0.5u, 1360 ohm/sq, 1.54 mm each), so that .noise and
* the transient see the distributed capacitance to substrate, which sets their noise at 20 kHz.
.subckt rbias a b vss
xr1 a r1 vss rhigh w=0.5u l=1544u
xr2 r1 r2 vss rhigh w=0.5u l=1544u
xr3 r2 r3 vss rhigh w=0.5u l=1544u
xr4 r3 r4 vss rhigh w=0.5u l=1544u
xr5 r4 r5 vss rhigh w=0.5u l=1544u
xr6 r5 b vss rhigh w=0.5u l=1544u
* drawn (layout/rbias.py): every bench simulates its extracted layout, so the schematic carries no
* wire loads
.ends rbias
