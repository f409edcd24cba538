# OTA: input pair for noise, and the width skew

The 96u/3u pair ran in moderate inversion (gm/Id about 18 at 8 uA). Its channel noise and the
loads' noise, referred to the input through gm1, were most of the OTA's 36 nV/rtHz at tt. The
pair is now 288u/1u with the same gate area. It sits deeper in weak inversion, with gm1 about
230 uS at tt against 144 uS before. The loads went from 16u/8u to 20u/10u (and the replica with
them), which keeps their overdrive and lowers their 1/f noise. The noise bench gives ota_nv 26.5
nV/rtHz at tt (36.2 before), 24.0 at ss_cold (33.1) and 32.7 at ff_hot (42.4). The pair alone
gave 26.9, 24.4 and 33.1. gm1 rises, so Gm3/gm1 falls from 0.136 to 0.087. The ripple loop then
settles in 0.175 ms (ripple bench, tt and ss_cold) instead of 0.125 ms.

Two failures were met on the way:

- With 16 um fingers (ng = 18), the width skew of the ripple bench gave almost no offset. In
  the OTA, skew = 0.06 gave 0.40 mV at tt. A device alone gave 0.01 mV, because the model's
  |Vth| rises with finger width at L = 1 um and cancels the W/L step. With 24 um fingers the
  same skew gave 11.4 mV. In 8 um fingers (ng = 36), |Vth| is flat in width, and the skew gives
  -1.91, -1.77 and -2.13 mV at tt, ss_cold and ff_hot (ota_skew bench). Skew 0.08 gives -2.52,
  -2.34 and -2.81 mV.
- The lower Vsg of the new pair brought the tail down by about 70 mV, which left the pair 11 mV
  out of saturation at ff_hot. The PMOS cascode, narrowed from 32 um to 28 um in one finger,
  now has less |Vth| and puts the pair drain 20 mV lower. Vds minus Vdsat at ff_hot is then
  +5 mV for the pair and +14 mV for the cascode (operating point of the noise bench).

The pair's gate current noise comes from gate-to-channel tunnelling, which the model splits
into its source and drain ends (igs, igd), and not from the body. Per device it is 5.3 nV/rtHz
at tt and 11.6 at ff_hot. Tying the body to the source would not remove it, and it would lower
the tail further at ff_hot.

In weak inversion the pair's linear range is only a few tens of millivolts, and the summing
nodes are kicked by 25 to 50 mV at each clock edge. At +-20 mV of input the output's level now
differs between the two clock phases by 0.8 to 1.5 mV (0.3 to 0.6 mV before), so the clocked20
bench finds no time in a half period at which the output is back within 1 mV of its median. The
mean over a period, and the gain, are not affected.
