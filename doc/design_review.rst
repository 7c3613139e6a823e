Design review
=============

The plan was reviewed before any circuit was drawn, and again by a second reading of the plan
and the specification. Both reviews worked by hand calculation only. Every fault below has its
fix in the plan or in the benches, and each names the bench and figure that covers it. The
status column says what the latest sign-off run showed.

First review
------------

Severity B blocks a binding row, M degrades margin.

.. list-table::
   :header-rows: 1
   :widths: 5 40 4 30 21

   * - id
     - failing case
     - sev
     - fix
     - covered by, status
   * - R1
     - With Rf = 10 kOhm a 10 fC pulse peaks near 50 mV, not 80 to 120 mV, so a 1.5 mV input
       sigma gives 45 ps of jitter.
     - B
     - Amplitude taken from Q times Rf, input sigma budgeted at 0.8 mV at the worst corner.
     - timing: jitter_10fc_ps and sigma_mv at every corner. Met: jitter_10fc 17.7 to 23.6 ps, sigma_mv 0.48 to 0.55 mV over the corners (CI run of commit 39bda83 on 2026-12-20, extracted discriminator).
   * - R2
     - A load gate shared with a 50 uA bias multiplies the bias noise into the 600 uA branch.
     - B
     - The load gate is filtered inside court_preamp, and court_bias is in every .noise.
     - timing: sigma_mv with court_bias in the netlist. Met: court_bias is in every channel netlist and .noise. The load gate is filtered to vdd inside court_preamp (see F1).
   * - R3
     - A 5 sigma threshold with code-3 hysteresis puts the release level below the baseline, so
       out can start high and never fall.
     - B
     - Operating hysteresis code is the largest within 3 sigma; transients check out low at the
       start and between hits.
     - channel: edges; timing: hyst_code, fired_6fc. Met: hysteresis code 2 at every corner, out low at the start and between hits at every corner.
   * - R4
     - Free DC operating points inside the hysteresis window land anywhere in it, so the offset
       and threshold wander by 3 to 5 codes.
     - M
     - Offset from a directional code sweep at hysteresis code 0, trip from a downward sweep, in
       one netlist and seed.
     - timing: offset_mv, threshold_code. Met: offset about one step at every corner, trips found by directional sweeps.
   * - R5
     - A 1 pF coupling capacitor against 0.15 to 0.45 pF at sig divides the pulse.
     - M
     - Cc at least ten times the capacitance at sig, Rb for 200 ns, gain pair at L of 0.5 um or
       less.
     - preamp_loop with court_disc on sig; channel TOA. Met: Cc = 3 pF against about 0.2 pF at sig; preamp_stability 73.3 deg or more with court_disc on sig (CI run of commit 39bda83 on 2026-12-20, extracted discriminator).
   * - R6
     - At 45 to 55 deg the injection return and a 20 fC hit ring above a 7.5 mV firing level.
     - M
     - Phase margin of 60 deg at every corner, injection return on a ramp of 50 ns or more.
     - preamp_stability; channel: edges. Met: preamp_stability 73.3 to 77.6 deg, edges 3 at every corner (CI run of commit 39bda83 on 2026-12-20, extracted discriminator), injection return 55 to 135 ns.
   * - R7
     - At ss, 1.14 V, -30 C the input rests near 0.65 V, where no injection switch conducts.
     - B
     - No switch at in; inj_en gates the bottom-plate driver of the 50 fF capacitor.
     - channel: edges at ss_1v14_m30c. Met: edges 3 at ss_1v14_m30c, injected hit fired at both thresholds.
   * - R8
     - At ss, 1.14 V, -30 C the PMOS load has little linear swing above the rest level.
     - M
     - Load budgeted for 20 fC plus leakage; the model carries the clip level.
     - channel: 20 fC hit at every corner. Met in the block run: 118 mV of saturation margin on the load at the 20 fC peak with 5 uA of leakage at ss, -30 C. The model's clip level is fitted on a 100 fC pulse at every corner (fit_vclip_mv in the model bench, 368 to 509 mV in the CI run of commit 4c8d461).
   * - R9
     - At ss, 1.14 V, +50 C a short comparator pair's tail is left in triode.
     - M
     - Comparator pair at L of 0.5 um or more, tail Vdsat of 0.1 V or less.
     - hyst: tail headroom printed at every corner. Printed by hyst at every corner (gain_tail_vds, comp_tail_vds).
   * - R10
     - Code 3 sized at 25 mV at the comparator falls below 3 mV at the input when cold.
     - B
     - Code 3 sized for about 40 mV at the comparator.
     - hyst_high at every corner. Met: hyst_high 5.21 mV at ss_1v14_m30c, 5.48 to 7.52 mV elsewhere, 4.92 mV or more in 30 mismatch samples (CI run of commit 39bda83 on 2026-12-20, extracted discriminator).
   * - R11
     - Cross-coupled loads give no hysteresis below a ratio of one, so codes 1 and 2 would give
       none.
     - M
     - A fixed pair just below that ratio plus the two switched pairs.
     - hyst: all four codes printed. Partly: the fixed pair keeps code 0 at 0.06 mV or less, but codes 1 and 2 give only 0 to 0.5 and 0.3 to 0.9 mV in the timing bench (0.1 mV resolution), below the 1 and 2 mV targets, because hysteresis rises steeply with the load ratio. No row judges them.
   * - R12
     - No bench measures the comparator and buffer delay, so the model's TOA misses by hundreds
       of ps.
     - B
     - The model bench measures the discriminator delay at 2, 5 and 20 mV overdrive.
     - model_agreement. Met: the model bench measures the delays at 2, 5 and 20 mV and on replayed 6, 10 and 20 fC pulses, and the model's TOA at 10 fC is within 6.3 to 13.7 ps of the transistor channel at every corner (CI run of commit 4c8d461).
   * - R13
     - Mismatch samples at every corner through the whole switch tree cost hours.
     - M
     - Mismatch at tt only, one .dc sweep per sample, start-up on the bias block alone.
     - CI prints the minutes of each sign-off run. The CI run of commit 4c8d461 took 65 minutes on 8 cores (60 for signoff/court.toml, of which 19 for the planted faults), above the 30 minute aim; see the design notes. A DAC mismatch sample takes 20 to 50 s.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - failing case
     - fix
     - covered by, status
   * - S1
     - A bias that stays in its zero-current state is within 5% of its own final value from the
       start, so a settling time alone passes it.
     - The start-up bench takes its reference from the live operating point at the same corner,
       checks it against the 10 uA design current, and fails a ramp that ends more than 5% away.
     - startup: settle_us, iref_ua. Fixed: iref_ua 8.1 to 16 uA, settle_us 0 at every corner, bias_live_current row; unit tests with a bias that never starts.
   * - S2
     - Edges counted only at 20 LSB miss false pulses between the operating threshold and
       20 mV, such as an overshoot after a fast injection return.
     - The three-hit sequence with the injection return runs at the fixed code and again at the
       operating threshold and hysteresis code, and edges is 3 only if both are clean.
     - channel: edges, edges_fixed, edges_operating. Fixed: edges_operating 3 at every corner.
   * - S3
     - Counting 5 sigma from the first code at which out is high leaves the threshold up to one
       LSB short of 5 sigma.
     - The threshold is counted from the last code at which out was still low.
     - timing and channel: threshold_code; unit test of the rule. timing: threshold_sigmas, the distance
       from the resting sig minus thr to the rising trip, both found again by a current sweep into sig at
       the threshold and operating hysteresis codes, over the input noise of a second .noise run there.
       Fixed: threshold_five_sigma 5.89 (ss_1v14_50c) to 6.78 (ff_1v26_m30c) over the five corners
       (CI run of commit 39bda83 on 2026-12-20, extracted discriminator).
   * - S4
     - A total of three edges passes an injector of the wrong polarity, whose hit is missed and
       whose return fires.
     - Each hit has its own window, a pair counts only inside one, and any edge outside the
       windows or a window without exactly one pair fails the figure.
     - channel: edges and pairs per window; unit tests of the edge counting. Fixed: one pair in each window at every corner; tests cover a missed hit with a fired return.
   * - S5
     - DAC noise judged at the centre code, or with ideal bias, misses the end-current noise that
       reaches thr at the ends of the string.
     - dac_noise runs with court_bias at codes 0, 128 and 255 and reports the largest.
     - dac_noise: noise_mv. Fixed: 0.044 to 0.059 mV, largest of the three codes.

Changes to the plan
-------------------

Three changes were made while designing. Each was worked through for the same kinds of fault
as the plan, and the cases below are those that the change raised.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - id
     - change
     - case worked through
     - covered by, status
   * - C1
     - The DAC string is fed by rppd resistors from the rails instead of mirrored currents,
       because the bias core's 1/f noise, mirrored into the string, gave up to 197 uV at
       the end codes.
     - The step now follows the supply (0.94 to 1.07 mV) and vmid is the string's own tap
       with about 26.5 kOhm of source resistance, so signal current through Rb moves vmid
       and thr a little, and supply noise reaches thr in proportion to the code. The
       timing bench measures the trip with the real vmid, and the channel bench sees any
       false pulse that this causes.
     - dac, dac_noise, channel: met at every corner. Supply steps were simulated at review and
       failed (F2 below); mended, and covered by the supply rows.
   * - C2
     - The preamplifier's PMOS load is a second input device above 180 kHz, with Rf raised
       to 20 kOhm, because the first cut's pulse was half the plan's and missed the fixed
       threshold at ff.
     - The load gate no longer follows vdd at high frequency, so supply noise above
       180 kHz modulates the load current into the output. The bias noise is still
       filtered below 180 kHz, and the load keeps 118 mV of saturation margin at ss,
       -30 C with 20 fC and 5 uA of leakage.
     - preamp_stability, timing, channel: met at every corner. Supply steps were simulated at
       review and fired the channel (F1 below); the load gate is now filtered to vdd.
   * - C3
     - The channel bench is a command bench rather than a plain deck, because the second
       review asks it to repeat the three hits at the operating threshold, which needs the
       threshold procedure.
     - The procedure's DC sweeps can converge to a false solution where the comparator
       flips. A sweep whose input does not move steadily, or that gives a hysteresis below
       minus its resolution, now fails the bench instead of choosing a code.
     - Unit tests of the hysteresis check; channel and timing at every corner.

Review of the changes
---------------------

A third reading went through the netlists after C1 and C2 and ran its cases as channel
transients at the operating threshold. F1 to F3 were confirmed at tt_1v20_27c, ss_1v14_m30c and
ff_1v26_50c on the schematic. Each fix is kept as rows of the project's own configuration, held
at every corner at the operating threshold and hysteresis code.

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 30 31

   * - id
     - failing case
     - sev
     - fix
     - covered by, status
   * - F1
     - The load's gate followed ``in`` through 5 pF, so its Vsg was vdd minus v(in) and a
       supply step acted as input charge. A 2 mV step with a 1 ns edge moved sig minus thr by
       11 to 13 mV (1.2 fC/mV) and fired ``out``.
     - B
     - The load gate's filter capacitor (5 pF, 3,364 um2) goes to vdd, so the load is a
       current source above 180 kHz. Cf went from 6 to 27 fF for the phase margin.
     - timing (channel until commit 72121cb): supply_fast_edges, with fC/mV and the excursion printed. Met at every corner (CI run of commit 39bda83 on 2026-12-20, extracted discriminator): no edge, 0.55 to 0.60 mV of excursion, 0.065 to 0.074 fC/mV.
   * - F2
     - thr followed a supply step through the switch tree, 51 kOhm and 3 pF (0.8 us), sig
       through Rb and Cc (274 ns). A 10 mV step left sig minus thr 2.2 to 5.4 mV off its rest
       for half a microsecond.
     - B
     - thr is filtered by the same 4.8 MOhm rhigh and 3 pF cap_cmim (2,025 um2) as sig's
       coupling, and ``vmid`` leaves the string through a replica of the tree's switch path,
       so both time constants match at every corner.
     - timing (channel until commit 72121cb): supply_slow_edges, supply_slow_excursion; vdd to
       sig minus thr printed at 1, 10 and 100 MHz. Met at every corner (CI run of commit 39bda83 on 2026-12-20, extracted discriminator): no edge, 0.40 to 0.47 mV from 50 ns on; -56 to -38, -27 to -23 and -8.1 to -6.9 dB at 1, 10 and 100 MHz.
   * - F3
     - The coupling undershot by Q times Rf over 274 ns after every hit. A 6 fC hit 50 ns
       after 60 fC came 108 to 112 ps late, and the fourth of four 10 fC hits 25 ns apart
       36 to 40 ps late.
     - B
     - Coupling of about 16 us (4.8 MOhm with the 3 pF Cc). A 2 pF cap_cmim (1,296 um2) on
       ``nb`` stops the comparator's kick on the bias from moving the next hit.
     - hits (timing until commit 72121cb): baseline_after_large, baseline_train. Met at every corner (CI run of commit 39bda83 on 2026-12-20, extracted discriminator): 2.5 to 5.0 ps after 60 fC, 1.9 to 3.8 ps for the fourth hit.
   * - F4
     - threshold_five_sigma printed ceil(5 sigma / LSB) LSB / sigma, at least 5 for any sigma.
     - M
     - The figure is now measured apart from the rule: the rising trip at the threshold and
       hysteresis codes found again by a current sweep, over the noise of a second .noise run
       there.
     - timing: threshold_five_sigma, and the unit test of the rule. Fixed (CI run of commit 39bda83 on 2026-12-20, extracted discriminator): 5.89 to 6.78 sigma over the corners, 6.6 to 8.5 in five mismatch samples.

Review of the released channel
------------------------------

The released channel was read as a user would take it into a pixel matrix. G6 concerned the
sign-off rather than the circuit. G1, G2 and G5 are answered by the two-stage discriminator
below; G3, G4 (supply ripple, power-up and code changes) and G7 (an asymmetric pulse) are open
for the next release.

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 30 31

   * - id
     - failing case
     - sev
     - fix
     - covered by, status
   * - G1
     - The TOT correction puts the release edge's noise into every corrected time. At 10 fC the
       gain stage crossed its trip at 118 to 158 mV/ns but its release at 9 to 22 mV/ns, and
       dTOA/dTOT was -0.39 to -0.43, so the corrected time jittered 54 to 124 ps against 17.7
       to 23.6 ps raw. Most of the walk was the comparator's delay.
     - B
     - A second resistive-load gain stage ahead of the comparator (gain about 17 to ``g2p``
       and ``g2n``), a 240 uA comparator tail, ``cn`` and ``cp`` drawn on the PMOS rows' poly
       bars, the preamplifier at 900 uA for a lower raw jitter, and the smallest hysteresis
       code of at least one sigma.
     - timing: corrected_jitter_10fc at every corner (estimate), with sr, sf, f', the walk and
       the release level printed; ``make noise`` at tt and ss_1v14_50c. Not met: 37.4 to 50.7 ps over the corners, 41.6 ps at tt (CI run of commit 21741a5, extracted discriminator); the seeded noise transient agrees with the estimate (``make noise``). Open in signoff/pending; attempts in doc/design_notes.rst, Corrected hit time.
   * - G2
     - The corrected time drifted: -3.7 ps/mV of vdd and +4.2 ps/K at tt, because dTOA/dTOT
       multiplied the TOT's move.
     - M
     - As G1, which cut f' to about -0.13.
     - supply: corrected_drift_vdd and corrected_drift_temp at every corner. Not met: 1.03 to 2.53 ps/mV and 0.35 to 2.10 ps/K (CI run of commit 21741a5). Both open in signoff/pending.
   * - G5
     - The hysteresis code did not rise at every corner (code 2 below code 1 at ff_1v26_m30c),
       and codes 1 and 2 gave 0.3 to 0.9 mV.
     - M
     - The codes step by whole fingers of the cross-coupled pairs, 5 and 8 against 16 diode
       fingers, with switches wide enough not to degenerate them when cold. With the second
       stage ahead, the steps at the comparator are 17 times larger.
     - hyst: hyst_rising at every corner, smallest step printed. Met at every corner: codes 0 to 3 give 0.05 to 0.07, 0.41 to 0.96, 1.58 to 2.76 and 3.67 to 5.81 mV, smallest step 0.34 mV at ss_1v14_m30c (CI run of commit 21741a5, extracted discriminator).
   * - G6
     - The landed CI took 73 minutes on 8 cores, and on a machine loaded 1.5 times the channel
       and timing benches at ss_1v14_m30c passed signoff's 30-minute time-out. The
       operating-threshold procedure ran about 25 times per CI, the hysteresis bench's slow
       triangle 40 times, and the planted model fault reran the whole model bench.
     - B
     - The procedure's sweeps run as sequences, its .noise from nodesets; each corner runs it in
       two benches (timing, hits) instead of four, and the model bench measures its threshold
       without the trim. The hysteresis bench sweeps slowly only near each trip, and the DAC
       bench takes two points a code. No row, corner, sample count or limit changed.
     - CI prints its wall and CPU minutes. Met in the CI run of commit 66e8232: 21 minutes on 8
       cores and 131.1 CPU-minutes (aims 30 and 150), longest run 6.8 minutes (aim 10), every
       row within 2%, 0.5 ps or 0.02 mV of the run of commit 4c8d461 but two
       (doc/design_notes.rst, Sign-off time).

Review of the sign-off budget change
------------------------------------

The restructured sign-off was read and run again with a seeded noise transient. Part of G1's
fix proved wrong: for a pulse that scales with charge and a comparator of constant delay,
f' sf is about sr Vth/Vrel whatever the tail, so a slower or steeper tail does not help, and
only the comparator's walk, the hysteresis at the operating point and the raw jitter count.

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 30 31

   * - id
     - failing case
     - sev
     - fix
     - covered by, status
   * - H1
     - G1's fix asked for a steeper release or a TOT that grows faster with charge, which
       leaves f' sf unchanged. The 3-sigma hysteresis rule cost up to 2.6 times the raw
       jitter.
     - B
     - The comparator's walk cut by the second gain stage; the operating hysteresis code is
       the smallest of at least one sigma; the preamplifier at 900 uA.
     - corrected_jitter_10fc with release_sigmas printed; ``make noise`` counts edge pairs per
       hit. The release level sits 4.2 to 5.8 sigmas above rest; every one of 40 noisy 10 fC hits at tt and at ss_1v14_50c gave exactly one edge pair at hysteresis code 1 (``make noise``). corrected_jitter_10fc is not met (see G1).
   * - H2
     - The model bench held threshold code 131 and hysteresis code 2 as the operating point
       at every corner, which nothing checked.
     - M
     - The operating codes of every corner stand in one table (court/codes.py), which the
       hits, supply and model benches use, and the timing bench, which runs the procedure,
       prints codes_match.
     - operating_codes at every corner. Met at every corner (CI run of commit 21741a5).
   * - H3
     - Two ``make layout`` at once broke each other through the kit's fixed temporary file.
     - M
     - The Makefile gives each layout run its own TMPDIR.
     - 33 pairs of ``make layout`` at once in two clones all succeeded, with identical GDS
       (doc/design_notes.rst, Two layout builds at once). Fixed.
   * - H4
     - KLU after gmin stepping left DAC levels up to 70 uV off, and the channel's KLU DC
       sessions were never compared with the sparse solver.
     - M
     - Compared at tt_1v20_27c.
     - At tt_1v20_27c the two solvers gave the same codes and trips within 6 uV, and KLU took 27% less time (doc/design_notes.rst, KLU in the channel's DC sessions). ss_1v14_m30c was not compared. Checked.
   * - H5
     - The estimate read at the gain stage understated the corrected time of a seeded noise
       transient by 25 to 35%, because ``out`` fell 3.1 ns after the gain stage passed its
       release level.
     - B
     - The comparator now decides within about 0.5 ns of the rising trip; the estimate is
       checked against ``make noise`` at tt and ss_1v14_50c.
     - ``make noise`` on commit 21741a5: the corrected rms was 0.88 and 1.04 of the estimate at tt and ss_1v14_50c (36.7 +- 4.2 and 51.4 +- 5.8 ps), with one edge pair in each of 40 hits a corner (doc/datasheet.rst, Hit time after correction). Fixed; the estimate stands as defined.
   * - H6
     - The documents let every supply move cancel, gave no wait after power-up or code changes,
       and allowed code 3 under a five-sigma threshold (R3).
     - M
     - README and datasheet state all three.
     - Documents only.
