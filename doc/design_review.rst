Design review
=============

The plan was reviewed before design work started, from the specification and the plan alone.
Each finding below gives the failing case, how severe it is, the fix carried into the design
(or the reason for none), and the sign-off row or recorded run that covers it. Findings R1 to R9
come from the first review of the plan, S1 to S3 from a second one, and C1 to C5 from the review
of the first cut, which read its netlists and ran its benches. D1 to D5 come from the
review of the signed-off design, which ran it whole and probed it at conditions that no row
named. M1 and M2 were found while the Python model was built, and the change that M1 brought was reviewed in the same way: that review
found no electrical fault and asked for the records that M1's row and ``doc/crossings.md`` now
give. P1 to P5 come from the review of the plan to draw the amplifier core (P2 and P4 concern
the ripple loop and the bias resistors, drawn later). E1 to E3 come from the review of the margins revision,
which ran the whole sign-off in a clean checkout and probed conditions that no row named, and Q1
to Q5 from the review of the plan for revision 3 (a two-sided integrator loop, power-down and
the chip-level views); Q3 to Q5 concern later work and are open.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the clocks held at the operating point nothing gives the loop a DC path, so a 2 mV
       OTA offset rails the output and leaves up to 0.9 V on Cfb. Only the ripple loop, through
       Rb, drains it after the clocks start (0.3 to 0.5 V/ms), so settling takes 1.5 to 5 ms
       and the offset samples read high.
     - Blocks rrl_settle, rrl_ripple, rrl_drift and offset
     - Pin ``rst``: transmission gates across xp-xn, sp-sn, outp-outn and each integrating
       capacitor. Every bench holds it through the operating point and releases it at 5 us.
     - Rows rrl_settle, rrl_overshoot, offset; ``make reset-off`` runs the ripple bench with rst
       never raised (result in ``doc/notes/reset-off.md``)
   * - R2
     - A DC input present at the operating point charges Cin but not Cfb, so the output starts
       with a square wave of G times the input that drains slowly and biases the gain window.
     - Likely fails model_gain
     - The reset also shorts xp-xn, so Cin starts with no differential charge.
     - Row function; the clocked bench prints ``chop_amp_mv``, the chopping-frequency output
       amplitude over its window
   * - R3
     - A Gm3 tail of 1 uA gives too little correction range (about 4 mV) for the 2 mV test plus
       mismatch.
     - Degrades margin
     - Gm3 tail 3 uA with rppd source degeneration.
     - Ripple bench at an 8 mV skew at ss_cold (crossing run); row idd
   * - R4
     - At ff_hot a 20 MOhm Rb falls to 13.6 MOhm, the ripple loop's zero rises to 1.37 kHz
       and the loop rings (about 20 % reversed ripple).
     - Likely fails rrl_overshoot
     - Rb = 30 MOhm in six rhigh pieces a side.
     - Row rrl_overshoot at ff_hot
   * - R5
     - A bridge fed from the macro's own supply adds 1.2 mA to the supply current reading.
     - Falsifies idd
     - The bridge has a source of its own; the macro's vdd source feeds nothing else.
     - Row idd; the clocked bench also prints ``idd_held_ua`` with the clocks held
   * - R6
     - The differential loop gain crosses 0 dB upwards near a few hertz (the Rb-Cfb high-pass)
       before its real crossing, and a loop broken at the summing nodes leaves out the ripple
       loop's path.
     - Misreads pm_dm_a and pm_dm_b
     - The loop is broken at the OTA outputs and the margin is read at the last downward 0 dB
       crossing.
     - Rows pm_*; ``tests/test_stb_post.py`` checks the extractor on a loop with two crossings
   * - R7
     - The offset budget was written at the OTA input and left out the second stage's loads;
       at the amplifier input the linear sum was 66.6 uV.
     - Degrades margin
     - Budget kept at the amplifier input; A1 of at least 48 dB and second-stage devices of at
       least 20 um^2.
     - Row offset (20 mismatch samples)
   * - R8
     - CI was counted at 75 clocked milliseconds with offset samples at three corners.
     - Partly rejected
     - Revised by C4: a row's samples run at each of its corners, so the offset row runs 20
       samples at all three. The first clocked millisecond is timed and recorded.
     - CI time printed by ``.ci/run`` and recorded in the README
   * - R9
     - The kit's long-channel PMOS threshold at ss is 0.41 V, so at ss_cold the transmission
       gates' PMOS halves are nearly off at vdd/2.
     - Degrades margin
     - CH1 and CH3 pass the signal through their NMOS halves: L of at least 0.5 um and NMOS
       W of at least 5 um.
     - Rows function and zin at ss_cold
   * - S1
     - The production trim reads the gain from one output at +10 mV. A chip with a true gain of
       20.00 and +60 uV of input offset reads 20.12, is trimmed two codes low and, after the
       budgeted drift, ends at 19.78.
     - Fails gain_trimmed on such a chip
     - One gain measurement is (vout(+10 mV) - vout(-10 mV))/20 mV in the production trim and
       in the trim bench, so the offset cancels. The model's draws must include offset.
     - ``tests/test_trim.py`` (offset cancels in the two-point gain and leaves the code
       unchanged); the model's trim_choice once the model is built
   * - S2
     - The ripple bench's drift and the model's gain error are signed, so a fall of 5 mV/ms or a
       model 3 % low would pass rows that have only a maximum.
     - Passes a failing row
     - ``drift_mv_per_ms`` is the size of the slope; ``gain_err_pct`` must be the size of the
       error when the model is built.
     - ``tests/test_ripple_post.py`` with falling and rising drift; the model's own tests
   * - S3
     - One gain measurement at code 16 cannot reveal the other bits' weights: with the 8-unit
       bit 1 % heavy a chip needing +7.52 LSB is given code 24 (error 0.56 LSB) where 23 (0.52
       LSB) is better, so trim_choice misses. Draws without bit mismatch pass by construction.
     - Fails or hollows trim_choice
     - The model's draws must carry each bit's own mismatch, and trim_choice must run before
       the array is drawn, so that the unit size can be chosen to leave no miss.
     - Row trim_choice (``model`` bench, 2000 draws at each corner, each MIM drawn); see C5
   * - C1
     - In reset both of CH1's gated clocks are low, which turns all four PMOS halves on, so xp
       and xn sat at the input common mode and the xp-sp and xn-sn reset gates pulled the
       summing nodes up to it (0.60 V at tt). After release they relaxed to vicm through Rb in
       about 0.29 ms, and at ss_cold the OTA tail started with 81 mV across it.
     - Starves the input pair after every reset
     - The reset ties sp and sn to vicm (the array has a vicm port) and to each other; the
       xp-sp and xn-sn gates are gone. CH1's all-PMOS reset state is kept on purpose and commented:
       it holds xp and xn at the input common mode, so Cin keeps no differential charge.
     - Row sum_cm of the project's own (``clocked.sum_cm_mv`` within 5 mV at every corner);
       ``doc/notes/array-reset-vicm.md``
   * - C2
     - The rows pm_cm_a and pm_cm_b name the weakest common-mode loop, but the stb bench broke
       only the output CMFB loop. The ripple loop's integrators have a common-mode loop of their
       own with no margin shown.
     - A row reads less than it names
     - The stb bench also breaks the integrators' common-mode loop in both chopper phases and
       prints each loop's margin and crossover; pm_cm_a and pm_cm_b are the lesser of the two.
     - Rows pm_cm_a, pm_cm_b; ``tests/test_stb_post.py`` picks the lesser in both orders
   * - C3
     - The specification drives 5 pF for inputs up to +-20 mV, but every bench used 10 mV.
     - Untested range
     - Bench ``clocked20``: gain from +20 mV and -20 mV in one transient, two-point.
     - Row gain_20mv of the project's own, with the function row's limits, at every corner
   * - C4
     - The offset row ran its samples at tt only and gain_trimmed ran with no mismatch, though
       both bind at every corner and the trim exists for mismatch.
     - Rows read less than the specification
     - The locked rows now run offset on 20 samples and gain_trimmed on 5 at each corner. The
       trim bench's 27 C run and its corner run include the same header, so they simulate the
       same draw. One transient steps from +10 to -10 mV (1.75 ms instead of two 1 ms runs), and
       at tt with code 16 the production run stands for the corner run.
     - Rows offset, gain_trimmed, gain_trimmed_stretch; CI time printed by ``.ci/run``
   * - C5
     - The trim unit (a pair of minimum MIMs, LSB 0.25 %) with the typical chip near the 15/16
       carry gave about 2 % of chips a code other than the best.
     - Fails trim_choice
     - The typical chip is centred on code 16, the measured code, where prediction errors are
       least. The bank is 31 units of 20 fF behind a series capacitor (LSB 0.50 %), so wiring
       on the drawn layout keeps the bits binary within 0.5 %. Three attempts are recorded.
     - Row trim_choice on the extracted array; ``doc/notes/trim-unit.md``
   * - M1
     - The reset did not clear the outputs. The OTA still amplifies its own offset in reset, and
       the array's outp-outn gate holds the outputs only against the second stage, so with 2 mV
       of OTA offset the outputs sat at -43, -138 and -24 mV (tt, ss_cold, ff_hot) and Cfb kept
       that charge at the release. The ripple loop then started up to 2.6 times further out than
       (C_T/Cfb) Vos, which made most of its reversed ripple (12.5 % at ff_hot) and the 0.425 ms
       settling at ss_cold.
     - Degrades margin
     - The OTA has an rst port and a transmission gate from d1p to d1n, so the second stage
       gets no drive in reset; the outputs now sit within 1 mV of each other in reset.
     - Rows rrl_settle, rrl_overshoot; the model bench's ``rrl_start_mv``;
       ``doc/notes/reset-output-hold.md``
   * - M2
     - The plan's ripple-loop gain, with the demodulated current a half period late, gives 36 to
       47 deg of margin and 36 to 64 % of reversed ripple, while the transistors show 9 to 12.5 %.
     - The plan's analysis, not the circuit
     - The integrators take charge: a packet Cs (D before + D after) at each edge, a quarter
       period late, and Cs dD between edges, a proportional path. The ripple model steps these
       charges and starts from the output that the reset leaves.
     - The model bench's ``rrl_*`` figures against the ripple bench's rows, in the datasheet;
       ``doc/notes/ripple-model-form.md``
   * - D1
     - A fresh clone's ``make sim`` stopped with "there is no file build/layout/array.gds": only
       ``make layout`` and ``make test`` drew the array, and ``make crossings`` had the same gap.
     - A new user's first command fails
     - Every make target that simulates the array depends on ``layout``, and ``make plots`` runs
       the sign-off of ccia first where there is no run to read.
     - A fresh clone running ``make sim``, then ``make test``, recorded with each full CI run
   * - D2
     - Noise was 56.7 nV/rtHz at tt and 70.5 at ff_hot against 100: the ripple loop ran eight times
       faster than its row needs and cost 28 nV, and the input pair ran in moderate inversion.
     - Margin thinner than the design needs
     - Ripple loop at Gm3/gm1 0.033 to 0.044 with 2.1 pF integrating capacitors and Gm3's tail
       kept at 3 uA for 8 mV of correction range; input pair 288u/1u in weak inversion at the same
       gate area; loads 20u/10u. Noise 43.8, 37.2 and 57.4 nV/rtHz at tt, ss_cold and ff_hot on
       41.6 uA at tt. The bias resistors are left as they are.
     - Rows noise_tt_margin (45 at tt) and noise_margin (60 at every corner) of the project's
       own; the noise bench's five largest devices; ``doc/notes/noise-margin.md``
   * - D3
     - At +-20 mV of input the output common mode sat 44 mV (tt) and 82 mV (ss_cold) above vocm,
       because the CMFB's small-overdrive sense pairs left their linear range.
     - Eats output headroom at the low supply
     - The CMFB senses the outputs' mean on a midpoint of two 10 MOhm rhigh resistors with 0.5 pF
       across each, and one pair compares it with vocm; the replica mirror is 5:17. The common
       mode now sits within 4 mV of vocm at every corner.
     - Rows output_cm_pos and output_cm_neg of the project's own (``clocked20``, +-50 mV);
       ``doc/notes/cmfb-sense.md``; later the drawn CMFB's row cmfb_cm_error
   * - D4
     - With 10 mV of input the output dipped by 44 mV at every clock edge. The cause was not the
       re-slew of d1 that the review expected: at each edge CH3 swaps the feedback capacitors'
       outer plates, so each output supplies about Cfb times vout within the clock edge, which
       only its 5 pF load can do, and the summing nodes get a short kick. A copy of the bench with
       10 pF loads gave a dip of 25.9 mV.
     - A following ADC that samples near an edge reads low
     - 5 pF each way between the outputs (10 pF differential) and a 60 kOhm zero resistor: the
       dip is 14.2, 16.9 and 12.6 mV at tt, ss_cold and ff_hot. The datasheet gives the dip, its
       duration and the sampling window.
     - Row edge_spike of the project's own (``clocked.spike_mv``, 20 mV); ``clocked20`` prints
       the same at +-20 mV; ``doc/notes/ota-edge-spike.md``
   * - D5
     - The stb bench found no operating point for its copy of the ripple loop at ss_cold with
       bcs passives, and after the ripple loop's change it found one at ss_cold only by chance.
     - A margin missing at one crossing, and a bench that could fail at random
     - The copy's integrator outputs are held at vicm for the operating point by 1 TH inductors,
       open above 1 Hz; the leak-return device still balances the summing nodes' leakage.
     - Rows pm_cm_a and pm_cm_b; ``make crossings`` (``doc/crossings.md``);
       ``doc/notes/stb-operating-point.md``
   * - P1
     - The ripple rows' 2 mV of OTA offset came from an ``ota skew=0.08`` parameter passed down
       through ``ccia``; an extracted OTA has fixed widths and no such parameter, so ngspice
       refuses it (every ccia bench void) or drops it (the ripple rows run at no offset). The
       offset model reads devices by schematic path, which extraction renames.
     - Rows void or passing untested once the OTA is drawn
     - ``model/skew.py`` writes a copy of the bench's netlist in which every finger of the p-side
       input device, found by its nets (gate sp, channel between tail and ap), has its width,
       junction areas and perimeters times 1 + skew; the macro's own ``ota`` has no parameter.
       The ripple benches are command benches (``benches/skewed.py``) that run on that copy and
       print the OTA offset that they ran with. The offset model reads device values from a run
       on the schematics of the OTA and the ripple loop, and every other value from the
       extracted blocks.
     - Row ripple_ota_offset of the project's own (``ripple.ota_offset_abs_mv``, at least 2 mV
       at every corner); ``tests/test_skew.py``
   * - P2
     - The stb bench broke the integrators' common-mode loop on a copy built from
       ``rrl_integrator``, ``rrl_cmfb`` and ``rrl_gm3``, subcircuits that exist only in
       ``ip/rrl.sp``; once ``rrl`` is extracted flat they are gone, and no deck can cut a net
       inside a flat netlist.
     - Every margin row void, or judged on the schematic, once the ripple loop is drawn
     - ``rrl`` has two ports, ``cmdrive`` (its common-mode amplifier's output) and ``cmcontrol``
       (its integrators' control input), which ``ccia`` joins (net ``intcm``). The stb bench's
       second circuit is a whole ``rrl`` instance with the two ports apart and the break between
       them; the drawn block brings them to its edge, and the macro's assembly joins them.
     - Rows pm_dm_a/b and pm_cm_a/b (with pm_cmint, printed) on the extracted ripple loop
   * - P3
     - The OTA alone has no balance: each load sinks the pair's 8 uA and Gm3's 1.5 uA, and nb,
       made in the OTA, biases the CMFB; a bench with cmc at a fixed voltage, no Gm3 current or
       no DC differential path rails the outputs.
     - The ota_a0 row fails or reads a railed output
     - ``ota_gain`` gives the drawn OTA pb from the bias block, the CMFB, the ripple loop held in
       reset (Gm3's DC current into d1p and d1n), a DC-only differential feedback path and 5 pF a
       side, and reads A0 at 0.1 Hz; ``cmfb_sense`` loads cmc and feeds nb as the OTA does.
     - Rows ota_a0 and cmfb_cm_error on the extracted blocks
   * - P4
     - A longer Rb is no noise lever: rhigh is a distributed RC line whose real admittance at
       20 kHz saturates near 1/21 MOhm beyond about 30 MOhm, so Rb stays 33 nV at tt and 45 nV at
       ff_hot, which left too little for everything else under the first noise target.
     - The noise target was out of reach by arithmetic
     - Targets of 45 nV at tt and 60 nV at every corner with Rb as it is; the OTA and the ripple
       loop brought down instead (``doc/notes/noise-margin.md``).
     - Rows noise_tt_margin and noise_margin of the project's own, with the noise bench's parts
   * - P5
     - The gain budget's 78 dB of OTA gain assumed C_T = 9.5 pF; as built C_T is 10.7 pF (the
       input pair's gate), a noise gain of 26.7, where 78 dB loses 0.34 %.
     - The block row would not keep the budget that it claims
     - The row ota_a0 asks for 80 dB, 0.3 % up to a noise gain of 30.
     - Row ota_a0 (``ota_gain.a0_db``) on the extracted OTA
   * - E1
     - The ripple loop's integrators were held in common mode by a PMOS that can only draw
       current out of each summing node, so only gate leakage (5-40 pA, about 2-20 V/s) pulled a
       lift down. With both integrators lifted to 0.7 V the loop did not settle in 2 ms (90.9
       mVpp at 1-2 ms at tt; 589 mVpp from vdd - 0.1 V; 390 mVpp with rst never raised), since
       Gm3's tail leaves saturation with the integrators high.
     - A latent loss of the offset correction after any event that lifts both integrators
     - Class-AB control from rrl_cmfb's one control node: beside each leak-return PMOS, an NMOS
       (0.15u/20u) from vdd into the summing node with its gate on that node. In use the gate
       sits 0.13-0.22 V below the summing node and the NMOS is off (about 4 pA at ff, 70 C,
       mismatch 0.3 pA sigma, 8 uV sigma of Ve); lifted, it pulls the integrators back within
       0.1 V of vicm in 5-10 us, and the loop settles in 0.125-0.175 ms at tt, ss_cold and
       ff_hot. The ripple, stb and noise rows' figures move by at most 0.5 % at any sign-off
       corner (besides ss_cold's reversed ripple, 0.017 % to 0.021 %); the integrators' loop
       crosses over at 3.17 kHz in place of 2.94 kHz at ff_hot, with 90.1 deg.
     - Row rrl_lift_settle of the project's own (``ripple_noreset.settle_ms``, at most 1 ms at
       every corner); later the drawn block's row rrl_offset; ``doc/notes/rrl-common-mode.md``
   * - E2
     - The README's block diagram still said Cint 5 pF (2.1 pF since the margins revision).
     - A stale figure
     - The diagram in the README and in the datasheet says 2.1 pF; the README's and datasheet's
       words on the reset and the ripple loop's common-mode control follow the change above.
     - Reading the README and the datasheet against ``ip/``
   * - E3
     - array_ratio read 20.024-20.029 where an earlier run read 19.958-19.963, with no source
       changed. The review read the schematic (20.030 at tt) and the extraction (20.027), and the
       extracted couplings of sp to xp (29.3 fF) and xn (7.7 fF) and of fp to sp (1.25 fF), which
       nearly cancel; the earlier figure was not reproduced.
     - None: the ratio is consistent with the macro's gain (20.03 x (1 - 26.6/10^4), about 19.98)
     - None; the review's reading is its record.
     - Row array_ratio
   * - Q1
     - The two-sided control first proposed for E1, a fixed source with a larger sink of about
       1 nA a side, mismatches by 56-116 pA sigma; balanced only through 4 fch Cs = 40 nS, that is
       1.4-2.9 mV sigma of Ve against rrl_offset's +-5 mV, with about 7 nV of shot noise. The
       integrators' tails move no charge into the summing nodes and pull nothing down.
     - Blocks rrl_offset, or leaves E1 open
     - The control carries no standing current in use: the pull-in NMOS of E1 conducts only when
       the common-mode amplifier's output rises, which it does only with both integrators above
       vicm; the pair's difference current at ff, 70 C is 0.3-0.8 pA sigma over 20 mismatch
       draws (device-level run), against the 55 pA sigma allowed.
     - Rows noise and rrl_lift_settle; later rrl_offset on the drawn block;
       ``doc/notes/rrl-common-mode.md``
   * - Q2
     - ``ripple_noreset`` started from the DC operating point; with a two-sided loop that point
       has nothing lifted, so the row would pass whatever the pull-in's strength.
     - The row would read less than its name
     - The bench forces the lift: an initial condition holds both integrator outputs at 0.7 V,
       then at vdd - 0.1 V (their summing nodes at vicm, the macro's outputs at vocm and its
       summing nodes at vicm, as the reset leaves them) for the operating point; the start with
       rst never raised stays as a third case (``make reset-off``), printed with the suffix
       ``_noreset``.
     - Row rrl_lift_settle; ``make reset-off``; ``tests/test_ripple_post.py``
   * - Q3
     - A wake-up row at 10 mV judged by the ripple measure never settles (every period holds the
       13-17 mV edge spike against 12 mVpp), and with no skew the wake never re-acquires the OTA
       offset, its only slow part.
     - A row that fails by construction, or reads less than its name
     - Open: power-down is not built yet. Its rows will judge the wake at zero input by the
       ripple measure and the wake at 10 mV by the period means, both with the ripple bench's
       skew.
     - The power-down revision's rows wake and wake_gain
   * - Q4
     - The on-chip trim search's retained logic leaks about 10 nA at tt with no decaps and 35-70
       nA with the flow's decap fill, against a power-down budget of 10 nA, and its co-simulation
       draws no supply current, so the power-down rows would not see it.
     - Fails the power-down budget with its rows still passing
     - Open: the logic is not built yet. Fill cells only or a supply pin of its own; the routed
       logic's Liberty leakage joins the power-down current as a stated term, and the budget is
       derived again with the logic.
     - The trim search revision's rows
   * - Q5
     - The trim search's budget was unsound: a sign comparator against 20 vin truncates (0 to +1
       LSB), decisions on one half period see the residual square wave (about 2.7 LSB at 3
       sigma), and the offset term used a measured 12 uV in place of the row's 60 uV.
     - A chip trimmed on-chip could fail gain_trimmed
     - Open: the search is not built yet. Decisions on whole periods (one sample from each half
       period against 2 vref), the reference offset by half an LSB, and the two-point +-vin
       sequence or 60 uV counted.
     - The trim search revision's rows
