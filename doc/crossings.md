# Crossings of the specification's ranges

The sign-off corners pair slow transistors with the cold end and the lowest supply, and fast
transistors with the hot end and the highest supply. The specification allows 1.08 to 1.32 V
over 0 to 70 C with any process and passives, so each block's shortest bench with rows also runs
once at the crossings below. These runs sit outside sign-off: `make crossings` runs them from
their own configuration, `benches/crossings.toml`, which CI's `signoff run` on `signoff/*.toml`
never reads.

Every figure on this page comes from one `make crossings` run at commit 8cf01d5, with the array
extracted from its drawn layout and the other blocks from their schematics, after the noise,
output common-mode and chopper-edge changes. No row judges them here; the limits column repeats
the specification's, and the project's own limits are marked as such.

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
| Ripple loop at 8 mV of OTA offset | `signoff sim benches/crossings.toml ripple --corner ss_cold --at=skew=-0.23 --out build/crossings/skew` |
| OTA offset of that skew | `signoff sim benches/crossings.toml ota_skew --corner ss_cold --at=skew=-0.23,0.08 --out build/crossings/ota_skew` |

`make crossings` runs all three and exits non-zero if any run fails.

## Stability (stb)

Phase margins in degrees and crossovers; a and b are the choppers held straight and crossed,
which read the same to 0.05 degree. cmout is the output common-mode loop, cmint the integrators'
common-mode loop of the ripple loop, and the common-mode row the lesser of the two.

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| pm_dm_a, pm_dm_b | 50 min | 73.9 | 68.7 | 72.1 | 74.4 |
| fc_dm (kHz) | | 188.7 | 228.0 | 284.1 | 201.1 |
| pm_cmout_a, pm_cmout_b | | 82.6 | 71.6 | 77.9 | 82.3 |
| fc_cmout (kHz) | | 127.1 | 154.7 | 176.8 | 138.3 |
| pm_cmint_a, pm_cmint_b | | 90.5 | 90.1 | 90.9 | 90.1 |
| fc_cmint (Hz) | | 322 | 2351 | 46 | 2412 |
| pm_cm_a, pm_cm_b | 50 min | 82.6 | 71.6 | 77.9 | 82.3 |

At ss_cold_bcs the bench gave no figure before this revision: the operating point of its copy of
the ripple loop's blocks, whose integrators' common mode rests on a few pA of gate leakage, came
from ngspice's transient fallback, which the post refuses. The copy's integrator outputs are now
held at vicm for the operating point by 1 TH inductors, and every run converges by Newton; the
attempts are in doc/notes/stb-operating-point.md.

## Gain, input impedance, supply current, chopper-edge spikes (clocked, 10 mV)

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| gain | 19.4 to 20.6 | 19.961 | 19.957 | 19.989 | 19.989 |
| zin_mohm | 2 min | 2.61 | 3.12 | 3.12 | 2.59 |
| idd_ua | 50 max (tt only) | 41.2 | 41.6 | 41.0 | 42.1 |
| sum_cm_mv | 5 max (own row) | -0.05 | 0.72 | -0.10 | 0.72 |
| spike_mv | 20 max (own row) | 15.0 | 12.9 | 15.4 | 13.4 |
| spike_us | | 1.19 | 1.96 | 0.85 | 2.11 |

## Gain over the whole input range (clocked20, +-20 mV)

The bench holds +20 mV until 1 ms and then steps to -20 mV. Each output is the mean of ten
periods (0.5 to 1 ms, 1.5 to 2 ms), and the gain is their difference over 40 mV, so the offset
cancels. settle_neg_uv is the change of the mean between the two halves of the second window.

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| gain | 19.4 to 20.6 | 19.962 | 19.956 | 19.990 | 19.990 |
| vout_pos_mv | | 399.23 | 399.09 | 399.77 | 399.78 |
| vout_neg_mv | | -399.27 | -399.14 | -399.81 | -399.83 |
| settle_neg_uv | | 13.1 | 40.4 | 43.2 | 19.9 |
| cm_pos_mv | +-50 (own row) | -2.3 | 4.7 | 2.1 | 0.1 |
| cm_neg_mv | +-50 (own row) | -1.3 | 5.1 | 2.1 | 0.3 |
| spike_mv | | 29.3 | 26.1 | 30.8 | 27.2 |
| spike_us | | 3.06 | 2.52 | 2.16 | 2.91 |

## Ripple loop (ripple, 2 mV skew of 0.08)

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| settle_ms | 1 max | 0.175 | 0.125 | 0.175 | 0.175 |
| overshoot_pct | 18 max | 0.07 | 5.6 | 2.3 | 5.3 |
| ripple_pp_mv | 12 max | 1.59 | 1.33 | 1.50 | 1.17 |
| drift_mv_per_ms | 1 max | 0.0035 | 0.0003 | 0.0018 | 0.0089 |

## Ripple loop at its correction range (8 mV of OTA offset, ss_cold)

The ota_skew bench (OTA, CMFB and ripple loop in reset, loop closed at DC) gives 8.06 mV at a
pair width skew of -0.23 at ss_cold, against -2.34 mV at the ripple bench's 0.08. With gm1 at
about 230 uS, 8 mV of offset needs about 1.9 uA of Gm3's 3 uA tail.

| Figure | Limit | ss_cold, skew -0.23 |
|---|---|---|
| settle_ms | 1 max | 0.275 |
| overshoot_pct | 18 max | 0 |
| ripple_pp_mv | 12 max | 4.42 |
| drift_mv_per_ms | 1 max | 0.0056 |
| first_amplitude_mv | | 98.2 |
| last_amplitude_mv | | 2.04 |

Every figure that has a limit meets it at every crossing.
