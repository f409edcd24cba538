# Crossings of the specification's ranges

The sign-off corners pair slow transistors with the cold end and the lowest supply, and fast
transistors with the hot end and the highest supply. The specification allows 1.08 to 1.32 V
over 0 to 70 C with any process and passives, so each block's shortest bench with rows also runs
once at the crossings below. These runs sit outside sign-off: `make crossings` runs them from
their own configuration, `benches/crossings.toml`, which CI's `signoff run` on `signoff/*.toml`
never reads.

Every figure on this page comes from one `make crossings` run (4 min 44 s on 3 cores) at commit
1b0f15c, with the array extracted from its drawn layout and the other blocks from their
schematics, after the OTA's reset was given its first-stage equaliser. No row judges them here;
the limits column repeats the specification's.

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 70 C | wcs |
| ff_low | ff | 1.08 V | 70 C | bcs |
| ss_cold_bcs | ss | 1.08 V | 0 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 70 C | wcs |

ss_hot and ff_low keep their sign-off corner's passives and change one of temperature or supply;
ss_cold_bcs and ff_hot_wcs keep their sign-off corner's supply and temperature and swap the
passives.

## Commands

| Figures | Command |
|---|---|
| Four benches at four crossings | `signoff sim benches/crossings.toml stb clocked clocked20 ripple --corner ss_hot,ff_low,ss_cold_bcs,ff_hot_wcs -j 3 --out build/crossings/corners` |
| Ripple loop at 8 mV of OTA offset | `signoff sim benches/crossings.toml ripple --corner ss_cold --at=skew=-0.16 --out build/crossings/skew` |
| OTA offset of that skew | `signoff sim benches/crossings.toml ota_skew --corner ss_cold --at=skew=-0.16,0.06 --out build/crossings/ota_skew` |

`make crossings` runs all three and exits non-zero if any run fails.

## Stability (stb)

Phase margins in degrees and crossovers; a and b are the choppers held straight and crossed,
which read the same to 0.05 degree. cmout is the output common-mode loop, cmint the integrators'
common-mode loop of the ripple loop, and the common-mode row the lesser of the two.

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| pm_dm_a, pm_dm_b | 50 min | 74.7 | 71.9 | no result | 75.1 |
| fc_dm (kHz) | | 151.5 | 186.4 | no result | 156.7 |
| pm_cmout_a, pm_cmout_b | | 69.6 | 61.8 | no result | 67.9 |
| fc_cmout (kHz) | | 171.0 | 223.2 | no result | 188.7 |
| pm_cmint_a, pm_cmint_b | | 90.3 | 90.2 | no result | 90.1 |
| fc_cmint (Hz) | | 145 | 762 | no result | 864 |
| pm_cm_a, pm_cm_b | 50 min | 69.6 | 61.8 | no result | 67.9 |

**No result at ss_cold_bcs.** The bench runs two circuits, the macro broken at the OTA outputs and
a copy of the ripple loop's blocks broken at the integrators' common-mode control, each in both
chopper phases. At ss_cold_bcs the copy's operating point in phase a is not found: dynamic and true
gmin stepping and source stepping fail, ngspice falls back to a transient operating point, and the
post refuses the whole run. Every other run of the bench converges by Newton there. These attempts
were recorded:

1. More Newton steps (`itl1` 5000, then 50 000), more gmin and source steps: no operating point.
2. `.nodeset` levels for both circuits, the copy run first, and a reset between circuits and
   phases: every run converged on the first cut's OTA (pm_dm 73.7 deg, pm_cm 65.4 deg,
   pm_cmint 90.5 deg at ss_cold_bcs). With the OTA's reset equaliser the same nodesets failed at
   ss_cold and tt, so they were taken out.
3. The copy in phase a started from its phase-b solution (0.341 V on the integrators), and from
   a converged solution on a 1 pS shunt: Newton still fails on the kit's 0.1 pS shunt, and the
   transient fallback ends at 0.313 V, so the integrators' common mode in that phase rests on a
   balance of gate leakage that Newton does not find.

The clocked, clocked20 and ripple benches, which run the loops with the clocks, settle at
ss_cold_bcs (below). The bench keeps 1 GOhm across each Cfb (a DC loop gain of about 600 with Rb)
and a reset with `itl1` 5000 before each circuit and phase, which made every other run converge.

## Gain, input impedance, supply current (clocked, 10 mV)

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| gain | 19.4 to 20.6 | 19.970 | 19.972 | 19.980 | 19.995 |
| zin_mohm | 2 min | 2.61 | 3.13 | 3.12 | 2.59 |
| idd_ua | 50 max (tt only) | 41.1 | 41.5 | 40.8 | 42.0 |
| chop_amp_mv | | 0.094 | 0.049 | 0.069 | 0.095 |
| sum_cm_mv | 5 max (own row) | 0.05 | 0.84 | 0.06 | 0.85 |

## Gain over the whole input range (clocked20, +-20 mV)

The bench holds +20 mV until 1 ms and then steps to -20 mV. Each output is the mean of ten
periods (0.5 to 1 ms, 1.5 to 2 ms), and the gain is their difference over 40 mV, so the offset
cancels. settle_neg_uv is the change of the mean between the two halves of the second window.

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| gain | 19.4 to 20.6 | 19.968 | 19.969 | 19.975 | 19.996 |
| vout_pos_mv | | 399.34 | 399.36 | 399.49 | 399.89 |
| vout_neg_mv | | -399.38 | -399.39 | -399.52 | -399.95 |
| settle_neg_uv | | 5.8 | 16.6 | 14.6 | 9.6 |

## Ripple loop (ripple, 2 mV skew of 0.06)

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| settle_ms | 1 max | 0.125 | 0.125 | 0.125 | 0.125 |
| overshoot_pct | 18 max | 1.2 | 6.3 | 3.1 | 5.7 |
| ripple_pp_mv | 12 max | 1.32 | 1.17 | 1.42 | 1.14 |
| drift_mv_per_ms | 1 max | 0.0016 | 0.0009 | 0.0008 | 0.0034 |

## Ripple loop at its correction range (8 mV of OTA offset, ss_cold)

The ota_skew bench (OTA, CMFB and ripple loop in reset, loop closed at DC) gives 8.13 mV at a
pair width skew of -0.16 at ss_cold, against -2.05 mV at the ripple bench's 0.06. A positive skew
gives no more than about 4 mV there (-3.04 mV at 0.1, -3.82 mV at 0.15, -4.03 mV at 0.2,
-2.71 mV at 0.3 and +0.87 mV at 0.4, on the first cut's OTA), so the ripple bench's skew is no
measure of offset beyond a few mV.

| Figure | Limit | ss_cold, skew -0.16 |
|---|---|---|
| settle_ms | 1 max | 0.175 |
| overshoot_pct | 18 max | 0.5 |
| ripple_pp_mv | 12 max | 1.95 |
| drift_mv_per_ms | 1 max | 0.004 |
| first_amplitude_mv | | 55.5 |
| last_amplitude_mv | | 0.48 |

Every figure that has a limit meets it at every crossing, except the stability bench at
ss_cold_bcs, which gives none (listed in `signoff/pending`).
