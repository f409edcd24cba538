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
                         Csense 0.5 pF                 (Cint 5 pF)               into d1p/n
```

CH1 turns the input difference into a square wave on Cin. The OTA amplifies it at the summing
nodes, and CH2, between its stages, brings it back to baseband. CH3 chops the output onto Cfb,
so the gain is Cin/Cfb. The OTA's offset leaves CH2 as a square wave at 20 kHz. The ripple loop
senses it through Csense, demodulates it with CH4, integrates it and cancels the offset with a
DC current (Gm3) into the first stage's outputs, ahead of CH2.

## Blocks

Every block is a hand-written SPICE subcircuit under `ip/`, on the kit's devices only
(sg13_lv_nmos and sg13_lv_pmos, cap_cmim, rhigh, rppd). The schematics carry junction areas and
estimated wire loads (kit `cparasitic`).

| Block | File | Contents |
|---|---|---|
| `ccia` | `ip/ccia.sp` | Top level: the blocks below and the two 30 MOhm bias resistors |
| `array` | `ip/array.sp` | CH1, Cin, CH3, Cfb with the 5-bit trim, reset switches |
| `ota` | `ip/ota.sp` | Cascoded PMOS-input first stage, CH2, NMOS common-source second stage, Miller capacitors |
| `cmfb` | `ip/cmfb.sp` | Output common-mode feedback into the OTA's load line |
| `rrl` | `ip/rrl.sp` | Csense, CH4, two Miller integrators with their common-mode loop, Gm3 |
| `bias` | `ip/bias.sp` | Reference diode on the ib pin and its filtered copy pb |
| `chop` | `ip/chop.sp` | Transmission-gate chopper, sized by its parent |
| `rbias` | `ip/rbias.sp` | 30 MOhm of rhigh in six pieces |

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | Bridge input |
| outp, outn | output | Differential output, 5 pF load each |
| vdd, vss | supply | 1.08 to 1.32 V |
| ib | bias | Reference current, 2 uA drawn out of the pin |
| vocm | bias | Output common mode, 0.6 V |
| vicm | bias | Summing-node level, 0.35 V |
| clk, clkb | clock | Complementary 20 kHz; clk high: every chopper straight |
| rst | input | High at power-up: clears Cin, Cfb, the outputs and the integrators |
| t4..t0 | input | Trim code, static 0 or vdd; Cfb = Cu (384 + code) |

The trim code is chosen once at production test. Measure the gain at code 16, 27 C and 1.2 V, as
(vout(+10 mV) - vout(-10 mV))/20 mV so that the offset cancels, and give it to
`model.trim.choose_code` (see `benches/trim.py`).

## Results

Every figure below comes from the schematic (no block is drawn yet), from one whole
`signoff run signoff/ccia.toml` at the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C,
passives wcs) and ff_hot (ff, 1.32 V, 70 C, passives bcs). The offset is the mean plus three
sigma of 20 fixed-seed mismatch samples at tt.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain, untrimmed, mid code, 10 mV | 19.4 to 20.6 | 19.96 (19.96-19.97) | ss_cold |
| Gain, code chosen at 27 C and held | 19.8 to 20.2 | 20.02 (20.01-20.02) | tt |
| Gain after trim, stretch | 19.94 to 20.06 | 20.02 | tt |
| Input offset, untrimmed, mean + 3 sigma | +-60 uV | 11.2 uV | tt |
| Ripple loop settling, 2 mV OTA offset | 1 ms | 0.125 ms | every corner |
| Reversed ripple over first ripple | 18 % | 15.8 % | ff_hot |
| Output ripple, 1 to 2 ms | 12 mVpp | 0.55 mVpp | ss_cold |
| Drift of the mean output, 1 to 2 ms | 1 mV/ms | 0.002 mV/ms | ss_cold |
| Input impedance | 2 MOhm | 2.66 MOhm | ss_cold |
| Phase margin, differential, held straight or crossed | 50 deg | 72.0 deg | ff_hot |
| Phase margin, common mode, held straight or crossed | 50 deg | 61.9 deg | ff_hot |
| Supply current | 50 uA | 41.5 uA | tt |
| Input noise at 100 Hz | 100 nV/rtHz | not built yet | |
| Model against transistors, gain | 0.3 % | not built yet | |
| Trim choice over the model's draws | 0 misses | not built yet | |

The 2 mV OTA offset of the ripple bench comes from a width skew of 0.06 on the input pair. The
`ota_skew` bench (OTA, CMFB and ripple loop in reset, loop closed at DC) gives -2.23 mV at tt,
-2.05 mV at ss_cold and -2.50 mV at ff_hot. At tt the square wave at the output is -28 mV in its
first period and -0.21 mV in its last. With rst never raised (`make reset-off`), the same bench
settles in 0.88 ms with 23 % reversed ripple; see `doc/notes/reset-off.md`.

One clocked millisecond of the whole circuit at tt took 51 s on one thread (`make sim`, the
first clocked run, wall time including the kit's model load). The whole sign-off run took 3 min
14 s on 8 cores.

## Tools

The project needs ngspice 45 with the OSDI models of IHP SG13G2 0.3.0 under `$PDK_ROOT`, Python
3 with the packages in `requirements.txt`, GNU make, and the machine's `signoff` command, which is
the project's sign-off. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | Unit tests, then `signoff run` on every configuration in `signoff/` (the test command) |
| `make sim` | The clocked bench at one corner (`CORNER=tt`): gain, input impedance, supply current |
| `make reset-off` | The ripple bench with rst never raised, at tt |
| `signoff sim signoff/ccia.toml BENCH --corner tt` | One bench at one corner while designing |

CI (`.ci/run`) installs what it uses, runs `make test` and prints `signoff/pending`.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| `clocked` | deck | gain, zin_mohm, idd_ua, idd_held_ua (clocks held), chop_amp_mv (output at 20 kHz) |
| `offset` | deck | vos_uv, the mean output over ten periods after 0.5 ms divided by 20 |
| `ripple` | deck and `benches/ripple_post.py` | settle_ms, ripple_pp_mv, drift_mv_per_ms, overshoot_pct |
| `stb` | deck and `benches/stb_post.py` | pm_dm_a, pm_dm_b, pm_cm_a, pm_cm_b and the crossover frequencies |
| `trim` | command `benches/trim.py` | gain_production, code, gain |
| `ota_skew` | deck | vos_mv of the OTA at the ripple bench's skew |
| `ripple_noreset` | deck and `benches/ripple_post.py` | the ripple figures with rst never raised |

Every bench feeds the macro from a 1 kOhm bridge on its own supply, drives the clocks through
1 kOhm with 10 ns edges (first edge at 25 us), holds rst high through the operating point and
releases it at 5 us, and loads each output with 5 pF. The stb bench holds the choppers, breaks
the loop at the OTA outputs with Middlebrook's double injection and reads each margin at the last
downward 0 dB crossing.

## Open items

`signoff/pending` lists what is not met or not built: the noise and model benches with the Python
model and the production trim's check over its draws, the drawn array, and the planted faults.
The design review of the plan and what covers each finding are in `doc/design_review.rst`; design
failures met on the way are in `doc/notes/`.
