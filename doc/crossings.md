# Crossings of the specification's ranges

The sign-off corners pair slow transistors with the cold end and the lowest supply, and fast
transistors with the hot end and the highest supply. The specification allows 1.08 to 1.32 V
over 0 to 70 C with any process and passives, so each block's shortest bench with rows also runs
once at the crossings below. These runs sit outside sign-off: `make crossings` runs them from
their own configuration, `benches/crossings.toml`, which CI's `signoff run` on `signoff/*.toml`
never reads.

Every figure on this page comes from one `make crossings` run at commit 16df1e9, with the array,
the OTA, the CMFB and the bias extracted from their drawn layouts and the ripple loop and the bias
resistors from their schematics. No row judges them here; the limits column repeats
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

The ripple bench writes the skew into a copy of the extracted OTA and prints the OTA offset that it
ran with. `make crossings` runs both and exits non-zero if any run fails.

## Stability (stb)

Phase margins in degrees and crossovers; a and b are the choppers held straight and crossed,
which read the same to 0.05 degree. cmout is the output common-mode loop, cmint the integrators'
common-mode loop of the ripple loop, and the common-mode row the lesser of the two.

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| pm_dm_a, pm_dm_b | 50 min | 73.3 | 68.1 | 71.2 | 73.8 |
| fc_dm (kHz) | | 186.4 | 225.3 | 281.7 | 198.6 |
| pm_cmout_a, pm_cmout_b | | 82.0 | 70.4 | 77.1 | 81.9 |
| fc_cmout (kHz) | | 123.1 | 148.9 | 170.0 | 133.9 |
| pm_cmint_a, pm_cmint_b | | 90.5 | 90.1 | 90.9 | 90.1 |
| fc_cmint (Hz) | | 322 | 2351 | 47 | 2412 |
| pm_cm_a, pm_cm_b | 50 min | 82.0 | 70.4 | 77.1 | 81.9 |

At ss_cold_bcs the bench gave no figure before this revision: the operating point of its copy of
the ripple loop's blocks, whose integrators' common mode rests on a few pA of gate leakage, came
from ngspice's transient fallback, which the post refuses. The copy's integrator outputs are now
held at vicm for the operating point by 1 TH inductors, and every run converges by Newton; the
attempts are in doc/notes/stb-operating-point.md.

## Gain, input impedance, supply current, chopper-edge spikes (clocked, 10 mV)

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| gain | 19.4 to 20.6 | 19.961 | 19.955 | 19.989 | 19.989 |
| zin_mohm | 2 min | 2.61 | 3.13 | 3.13 | 2.60 |
| idd_ua | 50 max (tt only) | 41.2 | 41.6 | 41.0 | 42.1 |
| sum_cm_mv | 5 max (own row) | -0.07 | 0.47 | -0.11 | 0.47 |
| spike_mv | 20 max (own row) | 14.9 | 12.8 | 15.2 | 13.2 |
| spike_us | | 1.20 | 2.00 | 0.85 | 2.12 |

## Gain over the whole input range (clocked20, +-20 mV)

The bench holds +20 mV until 1 ms and then steps to -20 mV. Each output is the mean of ten
periods (0.5 to 1 ms, 1.5 to 2 ms), and the gain is their difference over 40 mV, so the offset
cancels. settle_neg_uv is the change of the mean between the two halves of the second window.

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| gain | 19.4 to 20.6 | 19.962 | 19.954 | 19.989 | 19.989 |
| vout_pos_mv | | 399.22 | 399.07 | 399.77 | 399.76 |
| vout_neg_mv | | -399.25 | -399.11 | -399.81 | -399.81 |
| settle_neg_uv | | 13.3 | 39.7 | 42.1 | 18.1 |
| cm_pos_mv | +-50 (own row) | -2.3 | 4.6 | 2.1 | 0.0 |
| cm_neg_mv | +-50 (own row) | -1.2 | 5.0 | 2.1 | 0.2 |
| spike_mv | | 29.0 | 25.8 | 30.4 | 26.8 |
| spike_us | | 3.11 | 2.57 | 2.19 | 2.94 |

## Ripple loop (ripple, 2 mV skew of 0.08)

| Figure | Limit | ss_hot | ff_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| ota_offset_mv | 2 min in size (own row) | -2.91 | -2.83 | -2.34 | -2.81 |
| settle_ms | 1 max | 0.175 | 0.125 | 0.175 | 0.175 |
| overshoot_pct | 18 max | 0 | 4.1 | 2.1 | 3.2 |
| ripple_pp_mv | 12 max | 1.62 | 1.42 | 1.56 | 1.38 |
| drift_mv_per_ms | 1 max | 0.0041 | 0.0003 | 0.0018 | 0.0074 |

## Ripple loop at its correction range (8 mV of OTA offset, ss_cold)

The ripple bench's OTA offset step (the OTA, CMFB and ripple loop in reset, loop closed at DC, on
the skewed copy of the extracted OTA) printed 8.06 mV at a pair width skew of -0.23 at ss_cold,
against -2.34 mV at the sign-off's 0.08. With gm1 at about 230 uS, 8 mV of offset needs about
1.9 uA of Gm3's 3 uA tail.

| Figure | Limit | ss_cold, skew -0.23 |
|---|---|---|
| ota_offset_mv | | 8.06 |
| settle_ms | 1 max | 0.325 |
| overshoot_pct | 18 max | 0 |
| ripple_pp_mv | 12 max | 4.43 |
| drift_mv_per_ms | 1 max | 0.0038 |
| first_amplitude_mv | | 98.3 |
| last_amplitude_mv | | 2.07 |

Every figure that has a limit meets it at every crossing.
