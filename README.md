# pyrite-chop

pyrite-chop is a capacitively coupled chopper instrumentation amplifier, a hard macro on IHP
SG13G2 for a wearable strain-bridge patch. It amplifies a 1 kOhm bridge by 20, set by the ratio of
its input to its feedback capacitors, and removes its OTA's chopped offset with a ripple-reduction
loop. It runs from 1.08 to 1.32 V over 0 to 70 C, chops at 20 kHz and drives 5 pF a side.

```
 bridge 1 kOhm     CH1        Cin 8 pF       Gm1   d1p/n   CH2     Gm2 + Cm        5 pF
 inp ──/\/\──┬─[TG chop]─┬──||──┬─ sp ──┬──[PMOS pair]──┬──[TG chop]──[NMOS CS]──┬── outp
 inn ──/\/\──┘  clk/clkb └──||──┴─ sn ──┘  + cascodes   │   OTA         Miller     ├── outn
                               │   Rb 30 MOhm to vicm     │   chopper   CMFB ◄─────┤
                               │                    Ic ──┘ (correction, DC)       │
                               └──||── CH3 [TG chop] ◄── Cfb 0.4 pF + 5-bit trim ◄┤
                                                                                  │
        ripple loop: outp/n ──||── CH4 [TG chop] ── Miller integrators ── Gm3 ──► Ic
                         Csense 0.5 pF                (Cint 2.1 pF)              into d1p/n
```

CH1 turns the input difference into a square wave on Cin. The OTA amplifies it at the summing
nodes, and CH2, between its stages, brings it back to baseband. CH3 chops the output onto Cfb,
so the gain is Cin/Cfb. The OTA's offset leaves CH2 as a square wave at 20 kHz. The ripple loop
senses it through Csense, demodulates it with CH4, integrates it and cancels the offset with a
DC current (Gm3) into the first stage's outputs, ahead of CH2.

## Blocks

Every block is a hand-written SPICE subcircuit under `ip/`, on the kit's devices only
(sg13_lv_nmos and sg13_lv_pmos, cap_cmim, rhigh, rppd). Every leaf block is drawn (the array, the
OTA, the CMFB, the ripple loop, the bias and the bias resistor), and every bench of `signoff/ccia.toml`
simulates them from their extracted layouts, with the top level's wires as estimated loads (kit
`cparasitic`) in `ip/ccia.sp`; `signoff/macro.toml` extracts the assembled macro whole.

| Block | File | Contents |
|---|---|---|
| `ccia` | `ip/ccia.sp` | Top level: the blocks below and the two 30 MOhm bias resistors |
| `array` | `ip/array.sp`, `layout/array.py` | CH1, Cin, CH3, Cfb0, the two trim banks, trim switches, reset switches; drawn |
| `ota` | `ip/ota.sp`, `layout/ota.py` | Cascoded PMOS-input first stage in weak inversion, CH2, NMOS common-source second stage, Miller capacitors, 10 pF between the outputs, a reset gate across the first stage's outputs; drawn |
| `cmfb` | `ip/cmfb.sp`, `layout/cmfb.py` | Output common-mode feedback: the outputs' mean on a midpoint of two 10 MOhm resistors, one pair against vocm, into the OTA's load line; drawn |
| `rrl` | `ip/rrl.sp`, `layout/rrl.py` | Csense, CH4, two Miller integrators with their common-mode loop (class AB: a pull-out and a pull-in device on each summing node), a degenerated Gm3; the common-mode amplifier's output and the integrators' control input are two ports that `ccia` joins; drawn |
| `bias` | `ip/bias.sp`, `layout/bias.py` | Reference diode on the ib pin and its filtered copy pb; drawn |
| `rbias` | `ip/rbias.sp`, `layout/rbias.py` | 30 MOhm of rhigh in six pieces; drawn |

Each trim bank is 31 units of 20 fF on one Metal5 plate, behind a 69 fF series capacitor from the
summing node, so one unit adds an LSB of 2.0 fF (0.50 % of Cfb) and the wiring of the drawn bank
keeps the bits binary within 0.5 %. The array's layout (`make layout`) is a KLayout script that
places the kit's PCells: Cin and Cfb0 in a 6 x 7 common-centroid matrix inside a ring of dummies,
the banks below it, and the choppers with their halves mirrored.

![Array layout](doc/array_layout.png)

The OTA, the CMFB, the ripple loop, the bias and the bias resistor are drawn the same way, one short script each on
the helpers in `layout/draw.py`. The OTA's input pair is a cross-coupled quad of fingers with dummies at the row
ends, its loads and cascodes are interdigitated, CH2's halves and the Miller capacitors with
their zero resistors are mirrored about the axis, and the clocks stay off the summing-node inputs
and d1p/d1n; the CMFB's sense devices and the bias diodes are common-centroid; each block has its
substrate and well ties around it. The bias resistor is six rhigh pieces, each one PCell folded into
ten legs, so that its extraction holds six devices as the schematic does; the CMFB's four sense
resistors are likewise one folded PCell each. The ripple loop's p half is drawn once and mirrored
about its axis with the nets swapped (both integrators with their Cint, CH4's halves, Gm3's pair
and its interleaved degeneration resistors, the common-mode amplifier's pair); its clocks run down
the side away from the sense nodes (`doc/notes/rrl-layout.md`). Areas: array 62687, OTA 21301, CMFB 13713, ripple loop 9151,
bias 3115, bias resistor 7375 um^2.
Each drawn block has its own configuration (`signoff/BLOCK.toml`: DRC, LVS, extraction, one
bench and one planted layout fault).

![OTA layout](doc/ota_layout.png) ![CMFB layout](doc/cmfb_layout.png) ![Bias layout](doc/bias_layout.png) ![Bias resistor layout](doc/rbias_layout.png) ![Ripple loop layout](doc/rrl_layout.png)

The hard macro is assembled from the drawn blocks by `layout/ccia.py` (`make layout`), 272.8 x
833.24 um (227308 um^2). From the top: the array (its inputs at the top edge), the two bias
resistors (one cell placed twice, side by side) between it and the OTA, the OTA mirrored in y so
that its input pair and sp/sn face the array, the ripple loop with the bias line on its left, and
the CMFB, all centred on one mirror axis. Straight wires in the channels between them join the
blocks' pins, found from their labels: Metal3 vertical, Metal4 horizontal, sp and sn on TopMetal2
at equal length; outp runs down the left side and outn down the right; the clocks come down the
right side from the top edge, and none of their wires crosses sp, sn, d1p or d1n or comes within
20 um of them; the supplies are a TopMetal2 ring with Metal4 spokes into each block. The channel
rows were ordered after the first extraction showed the outputs coupled to a trim bit, cmc and a
clock (`doc/notes/macro-channel-coupling.md`). `make layout` also writes the LEF
(`build/layout/ccia.lef`: Magic's abstract, `layout/lef.tcl`, with each pin's direction and use
added by `layout/lef_pins.py`) and the netlist for the macro's LVS, `ip/ccia.sp` without its
wire-load estimates (`doc/notes/macro-lvs-wire-loads.md`). `signoff/macro.toml` signs it off: DRC,
LVS against the schematics, the LEF against the layout, row macro_gain from the clocked bench on
the flat extraction of the whole macro, and a planted swap of the vocm and vicm pins in the
assembly, caught by LVS.

![Macro layout](doc/ccia_layout.png)

## Ports

| Port | Direction | Function | Pin: metal, edge, position |
|---|---|---|---|
| inp, inn | input | Bridge input | Metal3, top, x = -15.9 and +15.9 um |
| outp, outn | output | Differential output, 5 pF load each | Metal3, bottom, x = -81.68 and +81.68 um |
| vdd, vss | supply | 1.08 to 1.32 V | TopMetal2 straps: vdd along the top, vss along the bottom |
| ib | bias | Reference current, 2 uA drawn out of the pin | Metal4, left, y = 99.79 um |
| vocm | bias | Output common mode, 0.6 V | Metal3, bottom, x = +34.72 um |
| vicm | bias | Summing-node level, 0.35 V; the reset ties the summing nodes to it | Metal4, left, y = 329.11 um |
| clk, clkb | clock | Complementary 20 kHz; clk high: every chopper straight | Metal3, top, x = +100.01 and +99.01 um |
| rst | input | High at power-up: clears Cin, Cfb, the outputs and the integrators, and sets the summing nodes to vicm | Metal3, top, x = +101.01 um |
| t4..t0 | input | Trim code, static 0 or vdd; Cfb = LSB (182.4 + code) | Metal4, right, y = 497.95 (t4) down to 494.35 um (t0), 0.9 um apart |

Pin positions are the centres of the LEF's pin shapes (`build/layout/ccia.lef`), x from the macro's
mirror axis, y from its bottom edge; the macro is 272.8 x 833.24 um.

The trim code is chosen once at production test. Measure the gain at code 16, 27 C and 1.2 V, as
(vout(+10 mV) - vout(-10 mV))/20 mV so that the offset cancels, and give it to
`model.trim.choose_code` (see `benches/trim.py`). The typical chip needs code 16 itself, the code
that is measured, so the prediction error of a step is least where most chips fall; the
quantisation is +-0.25 % of gain.

## Results

The datasheet, `doc/datasheet.md`, gives every row at each corner with its source, the model
beside the transistors, the noise by part and its largest devices, the chopper-edge spikes, the
production trim step by step and the main curves. The table below repeats the worst figure of
each row from the same run, `signoff run signoff/ccia.toml` at commit c33a166 (within a clean-clone
`.ci/run`): every block (array, OTA, CMFB, ripple loop, bias and bias resistors) extracted from its
drawn layout, the wiring between them as estimated loads, at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and ff_hot
(ff, 1.32 V, 70 C, passives bcs). It ended in SIGNOFF PASS with both planted circuit faults
caught.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Gain, untrimmed, mid code, 10 mV | 19.4 to 20.6 | 19.983 | ff_hot | transistors |
| Gain, untrimmed, two-point from +-20 mV (own row) | 19.4 to 20.6 | 19.982 | ff_hot | transistors |
| Gain, code chosen at 27 C and held | 19.8 to 20.2 | 19.980 | ff_hot | transistors, 5 samples a corner |
| Gain after trim, stretch | 19.94 to 20.06 | 19.980 | ff_hot | transistors, 5 samples a corner |
| Input offset, untrimmed, mean +- 3 sigma | +-60 uV | -18.7 uV | ff_hot | transistors, 20 samples a corner |
| Ripple loop settling, 2 mV OTA offset | 1 ms | 0.175 ms | tt, ss_cold | transistors |
| Reversed ripple over first ripple | 18 % | 4.9 % | ff_hot | transistors |
| Output ripple, 1 to 2 ms | 12 mVpp | 1.60 mVpp | ss_cold | transistors |
| Drift of the mean output, 1 to 2 ms | 1 mV/ms | 0.0050 mV/ms | ss_cold | transistors |
| Ripple loop settling from both integrators lifted to 0.7 V and to vdd - 0.1 V (own row) | 1 ms | 0.175 ms | every corner | transistors |
| OTA offset that the ripple bench ran with (own row) | at least 2 mV in size | 2.34 mV | ss_cold | transistors, skewed copy of the extracted OTA |
| Input impedance | 2 MOhm | 2.60 MOhm | ss_cold | transistors |
| Input noise at 100 Hz | 100 nV/rtHz | 56.8 nV/rtHz | ff_hot | model, estimate from .noise |
| Input noise at 100 Hz, design target at tt (own row) | 45 nV/rtHz | 43.6 nV/rtHz | tt | model, estimate from .noise |
| Input noise at 100 Hz, design target (own row) | 60 nV/rtHz | 56.8 nV/rtHz | ff_hot | model, estimate from .noise |
| Phase margin, differential, held straight or crossed | 50 deg | 67.4 deg | ff_hot | transistors |
| Phase margin, weaker common-mode loop | 50 deg | 70.6 deg | ff_hot | transistors |
| Supply current | 50 uA | 41.7 uA | tt | transistors |
| Model against transistors, gain | 0.3 % | 0.14 % | ss_cold | model and transistors |
| Trim choice over the model's 2000 draws | 0 misses | 0 | every corner | model |
| Summing nodes' common mode at the first clock edge, minus vicm (own row) | +-5 mV | 0.55 mV | ff_hot | transistors |
| Output common mode minus vocm at +20 mV and -20 mV (own rows) | +-50 mV | -8.6 mV | ff_hot | transistors |
| Chopper-edge spike of the output at 10 mV, bridge supplied from vdd (own row) | 20 mV | 16.7 mV | ss_cold | transistors |
| Bias resistor, extracted, from the model bench's block run (own row, stands in for rb) | at least 10 MOhm | 20.4 MOhm | ff_hot | extracted rbias |
| Gain of the whole macro extracted flat, mid code, 10 mV (macro_gain, `signoff/macro.toml`) | 19.4 to 20.6 | 19.976 | ff_hot | flat extraction of the assembled macro |

"Transistors" means the whole macro in ngspice with every block extracted. The
common-mode margin is the lesser of the output CMFB loop and the ripple loop's integrator loop,
which has 89.7 to 90.8 deg; stb breaks that loop between the drawn ripple loop's ports cmdrive and
cmcontrol, which `ccia` joins. The output common mode at +-20 mV moved from within 3.6 mV to
-8.6 mV of vocm when the ripple loop was first simulated extracted (a ccia run with the CMFB still in
128 pieces read -8.56 mV, so the CMFB's folding did not move it); the cause was not traced. The noise is an estimate: `.noise` with the choppers held at
20 kHz and its odd harmonics, each part folded by the model. The 2 mV OTA offset of the ripple
bench comes from a width skew of 0.08 on the p-side input fingers, written into a copy of the
extracted OTA's netlist (`model/skew.py`, run by `benches/skewed.py`); the bench prints the
offset it ran with: -2.52, -2.34 and -2.81 mV at tt, ss_cold and ff_hot. The macro's own OTA
carries no skew. At +-20 mV of input, with the bridge supplied from vdd, the spike is at most
32.4 mV (ss_cold), and the output is back within 1 mV of its level 2.5 us after an edge at the
most; the datasheet gives the sampling window.

Each drawn block's own configuration, from `signoff run` on it (extracted layout, tt / ss_cold /
ff_hot, each at commit c33a166 within the clean-clone `.ci/run`, each SIGNOFF PASS with its planted fault
caught but rbias, below; the macro's own configuration is under Blocks):

| Block | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| array | Cin over Cfb at code 16, array_ratio | 19.4 to 20.6 | 20.027 | 20.029 | 20.024 | 62687 um^2 |
| ota | DC gain a0_db, ota_a0 | at least 80 dB | 91.1 | 92.6 | 85.0 | 21301 um^2 |
| cmfb | cm_error_mv, cmfb_cm_error | +-50 mV | -0.002 | 0.002 | 0.007 | 13713 um^2 |
| rrl | ve_mv, mean +- 3 sigma of 20 samples, rrl_offset | +-5 mV | -1.59 to 1.89 | -1.58 to 1.89 | -1.62 to 1.92 | 9151 um^2 |
| bias | unit_ua, one pb unit, bias_unit | 0.9 to 1.1 uA | 1.006 | 0.996 | 1.014 | 3115 um^2 |
| rbias | rb_mohm, rb | at least 10 MOhm | not run (below) | | | 7375 um^2 |

The bias resistor's configuration ends in SIGNOFF OPEN: DRC, LVS, extraction and
its planted layout fault pass, but signoff refuses the rb_value deck, because the locked row's
corners set vdd and the deck never uses it; the resistor has no supply pin, and the reason that
signoff asks for belongs on the locked row. `signoff/pending` holds it as a `tool:` row, and row
rb_extracted of ccia stands in: 29.999, 39.884 and 20.362 MOhm at tt, ss_cold and ff_hot, from
the extracted cell.

The crossings of the specification's ranges that the corners leave out are recorded in
`doc/crossings.md` (`make crossings`, outside CI). A clocked millisecond of the whole circuit
(`make sim`) took 71 s on one thread at tt with every block extracted (two such runs side by side;
93 s while the CMFB's sense resistors were 128 straight pieces). The supply current is 33.3, 41.6 and 49.8 uA at 1.6, 2.0 and 2.4 uA into ib
(`signoff sim signoff/ccia.toml clocked --corner tt --at=ibias=1.6u,2u,2.4u`, at commit 16df1e9),
with the gain 19.999, 19.997 and 19.992.

## Tools

The project needs ngspice 45 with the OSDI models of IHP SG13G2 0.3.0 under `$PDK_ROOT`, KLayout
with the kit's PCells, Magic and Netgen (for sign-off's extraction and LVS), Python 3 with the
packages in `requirements.txt`, GNU make, and the machine's `signoff` command, which is the
project's sign-off. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | Unit tests, the drawn blocks' layouts, then `signoff run` on every configuration in `signoff/` (the test command) |
| `make layout` | Draws the blocks into `build/layout/BLOCK.gds`, assembles the macro (`build/layout/ccia.gds`) and writes its LEF and its netlist for LVS |
| `make layout-png` | Writes the pictures `doc/BLOCK_layout.png` and `doc/ccia_layout.png` from the layouts |
| `make sim` | The clocked bench at one corner (`CORNER=tt`): gain, input impedance, supply current, chopper-edge spike; draws the blocks first |
| `make crossings` | The shortest benches at the crossings of the specification's ranges, outside CI; draws the blocks first |
| `make reset-off` | The ripple_noreset bench at tt: both integrators lifted, and rst never raised |
| `make plots` | Generates the datasheet's plots and its results tables from the last `make signoff`, running the sign-off of ccia first where there is none |
| `signoff sim signoff/ccia.toml BENCH --corner tt` | One bench at one corner while designing |

CI (`.ci/run`) installs what it uses, runs `make test`, prints how long it took and prints
`signoff/pending`. A clean-clone run at commit c33a166 took 1262 s for `make test` on 8 cores (133 CPU-minutes
of user time), and one at 8ee42f6 (a comment and the crossings configuration changed) 1358 s (145
CPU-minutes); both ended green: every configuration SIGNOFF PASS but rbias, OPEN on its `tool:` row.
`make signoff` runs the sign-off of ccia, the longest, beside the others.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| `clocked` | deck and `benches/spike_post.py` | gain, zin_mohm, idd_ua, idd_held_ua (clocks held), sum_cm_mv (summing nodes' mean minus vicm at 25 us); from the waveform over 0.5 to 1 ms: spike_mv (largest excursion of the differential output from its median), spike_us (longest time after a clock edge until the output stays within 1 mV of where that half period ends), chop_amp_mv (output at 20 kHz) |
| `clocked20` | deck and `benches/spike_post.py` | gain from +20 mV then -20 mV in one transient, the two outputs, cm_pos_mv and cm_neg_mv (the outputs' mean minus vocm over each window), and the spike figures of each window |
| `offset` | deck | vos_uv, the mean output over ten periods after 0.5 ms divided by 20 |
| `ripple` | command `benches/skewed.py` with the ripple deck and `benches/ripple_post.py` | ota_offset_mv and ota_offset_abs_mv (the skewed OTA's input offset, `benches/ota_offset.sp`), then settle_ms, ripple_pp_mv, drift_mv_per_ms, overshoot_pct |
| `stb` | deck and `benches/stb_post.py` | pm_dm_a/b, pm_cmout_a/b, pm_cmint_a/b, pm_cm_a/b (the lesser common-mode loop) and the crossovers |
| `trim` | command `benches/trim.py` | gain_production, code, gain (one transient from +10 to -10 mV at each step) |
| `model` | command `benches/model.py` | the block values at the corner; gain16 (model) against gain16_transistors (code 16, two-point from +-10 mV, simulated by the same bench) and gain_err_pct; trim_misses over 2000 draws; the ripple model's rrl_* figures; the offset model's offset_* figures |
| `noise` | command `benches/noise.py` | vn_nv and its parts rb_nv, ota_nv, rrl_nv, array_nv (`.noise` with the choppers held at 20 kHz and its odd harmonics to 420 kHz, each part folded by `model/noise.py`), bench_nv (bridge arms, left out), rhigh_thermal_ratio (one bias-resistor piece against 4kT/R; the bench fails outside 0.95 to 1.05), top1_nv to top5_nv (the five largest devices, folded and input-referred, named in its log) |
| `array_ratio` | deck, in `signoff/array.toml` | ratio, Cin over Cfb at code 16 through the held choppers |
| `ripple_noreset` | as `ripple`, with `benches/ripple_post.py lift07 liftvdd` | the OTA offset, then the ripple figures of 2 ms starts with rst low, each with the suffix of its case: lift07 and liftvdd (both integrator outputs held at 0.7 V or vdd - 0.1 V and the rest of the macro as the reset leaves it, for the operating point only) and, under `make reset-off` alone (`--at=cases=3`), noreset (the true DC operating point); settle_ms, ripple_pp_mv, drift_mv_per_ms and overshoot_pct are the worse of the two lifted cases; int_cm_mv_CASE is the integrators' mean over the last period |
| `ota_gain` | deck, in `signoff/ota.toml` | a0_db, the OTA's differential DC gain with the choppers held, in its surroundings |
| `cmfb_sense` | deck, in `signoff/cmfb.toml` | cm_error_mv, the common-mode shift that restores cmc with the outputs at vocm +- 0.2 V |
| `bias_copy` | deck, in `signoff/bias.toml` | unit_ua, one pb unit cell's current with 2 uA out of ib |
| `rb_value` | deck, in `signoff/rbias.toml` | rb_mohm, the DC resistance at 10 mV across it, b at 0.35 V |
| `rrl_offset` | deck, in `signoff/rrl.toml` | ve_mv, the integrators' differential input offset with CH4's injection: the slope of intp - intn (period means at 0.15 and 0.55 ms) over the nominal 4 fch Cs/Cint, with both sense inputs at 0.6 V, d1p and d1n at 0.45 V and the clocks running; sumdiff_mv, the summing nodes' mean difference |
| `clocked` | deck, in `signoff/macro.toml` | as above, on the flat extraction of the whole macro (row macro_gain) |

Every bench of the macro feeds it from a 1 kOhm bridge on its own supply, drives the clocks
through 1 kOhm with 10 ns edges (first edge at 25 us), holds rst high through the operating point
and releases it at 5 us, and loads each output with 5 pF. The stb bench holds the choppers, breaks
the loop at the OTA outputs with Middlebrook's double injection, breaks the integrators'
common-mode loop on a second ripple loop whose ports cmdrive and cmcontrol are apart, and reads each margin at the last downward
0 dB crossing.

## Open items

Every row of the specification and every row of the project's own is met at every corner with
every block extracted, and every planted fault is caught: in ccia the bias resistors a tenth as
long (row noise) and the Miller capacitors a tenth of their side, written into the schematic and
the drawn OTA alike (row pm_dm_a); in each drawn block's own configuration one slip in its layout
script (a Cin unit wired to the other side, an input-pair finger's drain on the other side, a bias
diode's gate on the wrong track, the n integrator's Cint with its plates on the other side, each
caught by LVS; the CMFB's midpoint line drawn onto outn's end of its string, caught by row
cmfb_cm_error; the bias resistor's last piece hanging from the wrong head, caught by LVS); in the
macro the vocm and vicm pins swapped, caught by LVS. `signoff/pending` holds one item: the bias
resistor's row rb, whose deck signoff refuses (a `tool:` row; rb_extracted stands in). The reset is
required: with rst never raised the output starts railed and the ripple loop settles only after
0.9 ms (ff_hot), 1.5 ms (tt) or more than 2 ms (ss_cold) (`doc/notes/reset-off.md`); a lift of both
integrators in use is pulled back by their two-sided common-mode control
(`doc/notes/rrl-common-mode.md`). The
design review and what covers each finding are in `doc/design_review.rst`; design failures met on
the way are in `doc/notes/`.
