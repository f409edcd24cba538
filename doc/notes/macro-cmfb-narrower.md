# Macro assembly: two runs on one channel row after the CMFB got narrower

**Symptom.** With the CMFB's sense resistors folded (167.6 um wide instead of 230 um), `make
layout` stopped in `layout/ccia.py`: its spacing check refused "m4 clkb near ... m4 outn" in the
channel between the CMFB and the ripple loop.

**Cause.** That channel's rows are shared by nets whose runs do not overlap. clkb (from the ripple
loop's pin at x = 19 um out to its trunk at 99 um) and outn (from its trunk at 118 um in to the
CMFB's output column) shared the top row; with the CMFB narrower its outn column moved in to
x = 81.7 um, under clkb's run.

**Fix.** outp and outn go down to the CMFB on a row of their own (the two runs lie either side
of the axis, so they share it), between pb's row and the ripple loop's supply rows. The check
passed and `signoff run signoff/macro.toml` ended in SIGNOFF PASS (the macro's figures in the
README come from that layout).
