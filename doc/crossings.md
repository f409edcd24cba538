# Crossings of the specification's ranges

The sign-off corners pair slow transistors with the cold end and the lowest supply, and fast
transistors with the hot end and the highest supply. The specification allows 1.08 to 1.32 V
over 0 to 70 C with any process and passives, so each block's shortest bench with rows also runs
once at the crossings below. These runs sit outside sign-off: `make crossings` runs them from
their own configuration, `benches/crossings.toml`, which CI's `signoff run` on `signoff/*.toml`
never reads.

Every figure on this page but the stability section's comes from one `make crossings` run
(4 min 41 s on 3 cores), with the
array extracted from its drawn layout (attenuated trim banks, reset to vicm) and the other blocks
from their schematics. No row judges them here; the limits column repeats the specification's.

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
which read the same to 0.01 degree. cmout is the output common-mode loop, cmint the integrators'
common-mode loop of the ripple loop, and the common-mode row the lesser of the two.

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| pm_dm_a, pm_dm_b | 50 min | 74.8 | 72.0 | 73.7 | 75.2 |
| fc_dm (kHz) | | 151.1 | 186.1 | 211.5 | 156.4 |
| pm_cmout_a, pm_cmout_b | | 69.6 | 61.8 | 65.4 | 67.9 |
| fc_cmout (kHz) | | 171.1 | 223.2 | 251.0 | 188.7 |
| pm_cmint_a, pm_cmint_b | | 90.3 | 90.2 | 90.5 | 90.1 |
| fc_cmint (Hz) | | 146 | 762 | 119 | 864 |
| pm_cm_a, pm_cm_b | 50 min | 69.6 | 61.8 | 65.4 | 67.9 |

The stability figures come from a later run of the stb bench alone at the four crossings
(`signoff sim benches/crossings.toml stb --corner ss_hot,ff_low,ss_cold_bcs,ff_hot_wcs -j 4
--out build/crossings/stbfix`), after the bench was given nodesets and a reset between its
circuits and phases. In the first `make crossings` run the bench found no DC operating point at
ss_cold_bcs for 7 of its 12 AC runs: each run began from the previous circuit's or phase's
solution, and from there gmin and source stepping failed. Started from the nodes' design levels,
Newton converges at once in every run. The margins at ss_hot, ff_low and ff_hot_wcs are the same
as in the first run to 0.1 degree, and at the sign-off corners to 0.001 degree.

## Gain, input impedance, supply current (clocked, 10 mV)

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| gain | 19.4 to 20.6 | 19.970 | 19.972 | 19.980 | 19.996 |
| zin_mohm | 2 min | 2.61 | 3.13 | 3.12 | 2.59 |
| idd_ua | 50 max (tt only) | 41.1 | 41.5 | 40.8 | 42.0 |
| chop_amp_mv | | 0.094 | 0.049 | 0.071 | 0.095 |
| sum_cm_mv | 5 max (own row) | 0.05 | 0.84 | 0.06 | 0.84 |

## Gain over the whole input range (clocked20, +-20 mV)

The bench holds +20 mV until 1 ms and then steps to -20 mV. Each output is the mean of ten
periods (0.5 to 1 ms, 1.5 to 2 ms), and the gain is their difference over 40 mV, so the offset
cancels. settle_neg_uv is the change of the mean between the two halves of the second window.

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| gain | 19.4 to 20.6 | 19.968 | 19.969 | 19.975 | 19.996 |
| vout_pos_mv | | 399.34 | 399.36 | 399.49 | 399.89 |
| vout_neg_mv | | -399.38 | -399.39 | -399.52 | -399.95 |
| settle_neg_uv | | 6.0 | 16.3 | 14.2 | 9.4 |

## Ripple loop (ripple, 2 mV skew of 0.06)

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| settle_ms | 1 max | 0.325 | 0.225 | 0.375 | 0.125 |
| overshoot_pct | 18 max | 9.4 | 14.2 | 16.1 | 8.7 |
| ripple_pp_mv | 12 max | 1.98 | 1.17 | 1.42 | 1.14 |
| drift_mv_per_ms | 1 max | 0.017 | 0.002 | 0.009 | 0.007 |

## Ripple loop at its correction range (8 mV of OTA offset, ss_cold)

The ota_skew bench (OTA, CMFB and ripple loop in reset, loop closed at DC) gives 8.13 mV at a
pair width skew of -0.16 at ss_cold, against -2.05 mV at the ripple bench's 0.06. A positive skew
gives no more than about 4 mV there: -3.04 mV at 0.1, -3.82 mV at 0.15, -4.03 mV at 0.2,
-2.71 mV at 0.3 and +0.87 mV at 0.4 (same bench, ss_cold, `--at=skew=...`), so the
ripple bench's skew is no measure of offset beyond a few mV.

| Figure | Limit | ss_cold, skew -0.16 |
|---|---|---|
| settle_ms | 1 max | 0.375 |
| overshoot_pct | 18 max | 5.2 |
| ripple_pp_mv | 12 max | 2.05 |
| drift_mv_per_ms | 1 max | 0.022 |
| first_amplitude_mv | | 88.8 |
| last_amplitude_mv | | 0.40 |

Every figure that has a limit meets it at every crossing, except the stability bench at
ss_cold_bcs, which gives none.
