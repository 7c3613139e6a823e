COURT channel datasheet
=======================

COURT is one front-end channel of a timing pixel for LGAD sensors, on IHP SG13G2 with sg13_lv
MOS at 1.2 V. A hit on the sensor bump becomes one pulse on ``out``. Its rising edge is the time
of arrival (TOA) and its width is the time over threshold (TOT). A TDC in the pixel, outside
this block, stamps both edges, and the TOT corrects the walk of the TOA in software.

Design and operation
--------------------

The sensor pulls electrons out of ``in``. A cascoded common-source preamplifier (900 uA) with
20 kOhm and 27 fF in feedback turns the charge into a positive pulse of about 43 mV at ``sig``
for 10 fC on a 3 pF sensor (tt, preamplifier run of the model bench in the CI run of commit
21741a5, extracted discriminator as load). A 3 pF capacitor couples the pulse to ``sig``, which rests on the
DAC's centre level ``vmid`` through 4.8 MOhm. The threshold ``thr`` is the output of an 8-bit
resistor-string DAC with steps of about 1 mV (vdd/1200), filtered by the same 4.8 MOhm and
3 pF, so a slow supply move (below about 1 MHz) reaches ``sig`` and ``thr`` alike and cancels
at the discriminator. Faster moves do not cancel: the supply bench of the CI run of commit
831b6b8 (extracted discriminator) gives -25.5 to -21.7 dB from vdd to ``sig - thr`` at 10 MHz
and -8.0 to -6.3 dB at 100 MHz over the corners (-52.4 to -36.3 dB at 1 MHz; plot Transfer
from vdd to ``sig - thr``). The discriminator amplifies ``sig - thr`` about 17 times in two
NMOS gain stages with rppd loads and decides in a comparator whose hysteresis is set by
``hyst[1:0]``. ``out`` drives one kit inverter.

The user's hit time is the TOA corrected by the TOT, and its jitter is the channel's headline
timing figure. The correction takes the TOA's walk away but adds the release edge's noise,
multiplied by the walk slope dTOA/dTOT. The second gain stage is there to keep that slope small:
the comparator sees 17 mV for each mV at ``sig``, so its delay depends little on the size of the
hit. The hysteresis is kept as small as still gives one edge pair per hit.

In normal use the DAC code is set a few steps above the baseline, so the channel fires on
charges down to 6 fC. The hysteresis code is the smallest whose hysteresis is at least one noise
sigma. The section on setting the threshold gives the procedure.

Charge can also be injected for calibration: with ``inj_en`` high, a rising edge on ``inj``
pulls the bottom plate of a 50 fF capacitor from ``vinj`` to ground and injects
``50 fF x vinj`` (10 fC at 0.2 V). The plate returns to ``vinj`` over 55 to 135 ns, slowly
enough that the return gives no edge.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 50

   * - port
     - direction
     - level
     - function
   * - in
     - input
     - about 0.5 V, DC from the preamplifier
     - sensor bump; electrons are drawn out of it, up to 100 fC a hit
   * - out
     - output
     - CMOS, 0 to vdd
     - high while ``sig`` is above the threshold; rising edge TOA, width TOT; sized for one
       kit inverter and 20 fF
   * - d0 to d7
     - input
     - CMOS, 0 to vdd
     - threshold code, d7 the MSB; code 128 is the baseline
   * - hyst0, hyst1
     - input
     - CMOS, 0 to vdd
     - hysteresis code 0 to 3
   * - inj
     - input
     - CMOS, 0 to vdd, edge under 0.2 ns
     - injection strobe; charge is injected on the rising edge
   * - inj_en
     - input
     - CMOS, 0 to vdd
     - injection enable; low keeps the injection plate at ``vinj``
   * - vinj
     - input
     - analog, 0.2 V for 10 fC
     - injection level; charge is 50 fF times ``vinj``. Only 0.2 V has been simulated
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
     - analog supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - quantity
     - value
     - note
   * - supply
     - 1.14 to 1.26 V
     - corners at 1.14 V (ss) and 1.26 V (ff)
   * - temperature
     - -30 to +50 C
     -
   * - sensor capacitance
     - 3 pF
     - 6 pF is characterised as a stretch case
   * - supply current
     - 1.58 mA (1.89 mW at 1.2 V)
     - tt, idle, from a transient of the channel bench in the CI run of commit 21741a5
       (extracted discriminator)
   * - charge range
     - 6 to 100 fC
     - 6 fC fires at the operating threshold at every corner

Setting the threshold
---------------------

The threshold is set per channel after power-up. After power-up, and after any interruption of
the supply, ``out`` stays high and the channel does not fire until ``sig`` and ``thr`` have
settled on their 4.8 MOhm resistors, whose time constant with the 3 pF capacitors is about
16 us at tt by design (spice/court_preamp.spice) and longer at ss and when cold. The
procedure must wait many of those time constants before step 1. The same filter follows every
DAC code change, so after each DAC step it must wait several time constants before it reads
``out``.

The DAC code is the trim: the discriminator's offset is not corrected in any other way. The
procedure has four steps.

1. With hysteresis code 0 and no hits, step the DAC code upward from well below the baseline.
   The first code at which ``out`` goes low is the offset code, where ``thr`` has just passed
   ``sig`` plus the discriminator's offset.
2. Measure the input noise sigma. In simulation it is the total .noise at the gain-stage
   output from 1 kHz to 10 GHz over the stage's gain. On the chip the same sigma can be read
   from the width of the occupancy curve of step 1.
3. Take the smallest hysteresis code whose hysteresis is at least one sigma. A smaller one
   lets noise on the tail of a hit fire a second pulse, and a larger one raises the release
   edge's share of the corrected time's jitter. The release level, the threshold less the
   hysteresis, must stay several sigmas above the resting ``sig - thr``, or ``out`` stays high
   after its first edge. Code 3 gives 3.67 to 5.81 mV (hyst_high), more than five sigmas
   (2.06 to 2.34 mV) at every corner (timing and hyst benches of the CI run of commit 21741a5,
   extracted discriminator), so with code 3 the threshold code of step 4 must also be raised
   by the code's hysteresis.
4. At that hysteresis code, step the DAC code downward from well above the baseline and note
   the last code at which ``out`` is still low. The threshold code is that code plus five
   sigmas, rounded up to whole steps.

The simulated procedure is ``court/procedure.py``. It sweeps a current into ``sig`` to find
each trip, coarsely first and then in 0.1 mV steps through the cell where ``out`` switched,
for hysteresis codes 0 and 1, then 2 and then 3 only while no lower code reaches one sigma. It then steps
the DAC code from two below to two above the code that the trip predicts, or six where the
state does not change inside two. On the way down each code is met with ``sig`` pulled below
the falling trip, and the current then walks back to zero, so ``out`` at rest has come from
the low state even where the hysteresis spans more than one DAC step. Each step is an ngspice
session on the same netlist and mismatch draw. Step 1 runs only in the ``operating`` bench,
whose mismatch samples check that the offset code lies on the DAC; the other benches need
only steps 2 to 4. The codes found at each corner are kept in court/codes.py, which the hits,
supply and model benches use, and the timing bench fails its operating_codes row when the
procedure finds other codes.

Worked example at tt_1v20_27c, from the timing bench of the CI run of commit 21741a5 (extracted discriminator):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - step
     - result
   * - DAC step
     - 1.000 mV
   * - 2: input noise sigma
     - 0.456 mV (7.97 mV at the second stage's output, gain 17.48)
   * - 3: hysteresis of codes 0 and 1
     - 0 and 0.70 mV; one sigma is 0.456 mV, so code 1 (codes 2 and 3 are not needed)
   * - 4: last low code at hysteresis code 1
     - 128
   * - threshold code
     - 128 + ceil(5 x 0.456 / 1.000) = 131

The resting ``sig - thr`` then sits 3.38 mV below the rising trip, 7.31 sigmas measured again
by the threshold_five_sigma row, and the release level 5.80 sigmas above rest. Over the five
corners the procedure gave threshold code 131 (130 at ff_1v26_m30c) and hysteresis code 1
(2 at ss_1v14_m30c, where code 1 gives 0.30 mV against a sigma of 0.41 mV), with sigma
between 0.41 and 0.47 mV.

The offset before trim is the centre of the two trips at hysteresis code 0. Over the 30 mismatch samples of the hyst bench in the CI run of commit 21741a5 it was -0.33 mV on average with a sigma of 1.17 mV, from -2.74 to 2.88 mV (extracted discriminator), and -0.62 mV without mismatch at tt. The second stage divides the comparator's own offset by the first stage's gain, so the spread is smaller than the released channel's 1.64 mV.
The DAC spans about 128 mV either side of the baseline, so the trim never runs out.

Results at every corner
-----------------------

The table is from the whole ``signoff run signoff/court.toml`` of the CI run of commit 21741a5 (2026-12-21, a clean clone with an empty HOME), generated into doc/results.rst by ``make tables``. The netlist column is read from each run's cells.spice. The model rows come from the channel model, fitted at each corner to block runs with the discriminator extracted; the others are transistor runs.

.. include:: results.rst

The limits are those of the specification. The rows from bias_live_current on, with
edges_operating and threshold_five_sigma, are the project's own checks of supply steps, hit
trains, the corrected hit time, the hysteresis codes, mismatch and the operating threshold.
corrected_jitter_10fc, corrected_drift_vdd and corrected_drift_temp are not met and stand in
signoff/pending (see Hit time after correction). jitter_6fc and jitter_10fc_6pf are stretch
rows and gate nothing. Every jitter figure is an estimate: the total .noise at the second gain
stage's output over the slew there, because ngspice's devices are silent in a transient.

Hit time after correction
-------------------------

The hit time that a user takes is TOA - f(TOT), with f the walk correction below. Its jitter is
estimated at every corner by the timing bench as sqrt((1 + f')^2 sr^2 + f'^2 sf^2): sr and sf
are the total .noise at the second gain stage's output (1 kHz to 10 GHz) over that output's
slew where it crosses the comparator's rising and falling trips, read from the procedure's DC
sweeps at the operating hysteresis code, and f' = dTOA/dTOT comes from noiseless 8 and 12 fC
hits. The 6 fC figure takes f' from 6 and 8 fC. The release level is the threshold less the
hysteresis, in noise sigmas above the resting ``sig - thr``. From the CI run of commit 21741a5
(extracted discriminator), generated into doc/corrected_table.rst by ``make tables``:

.. include:: corrected_table.rst

At 10 fC the rising crossing jitters by 17.8 to 23.3 ps (sr) and the release by 258 to 339 ps
(sf). The walk slope f' of -0.13 to -0.17 carries 34 to 48 ps of the release into the
corrected time, which ends at 37.4 to 50.7 ps against the project's 40 ps. The worst corner is
ss_1v14_m30c: code 1 gives 0.41 mV in the hysteresis bench and 0.30 mV in the procedure's
0.1 mV sweep, under the sigma of 0.41 mV, so the procedure takes code 2 (1.5 mV), and the release sits 4.9
sigmas above rest under a threshold 8.5 sigmas up. Of the walk from 6 to 20 fC (234 to
339 ps), about three fifths is the crossing of the gain stages and the rest the comparator's
delay (scratch runs in doc/design_notes.rst, Corrected hit time). The released channel with
one gain stage gave 54 to 124 ps by the same estimate. At 6 fC the estimate is 42 to 62 ps.

``make noise`` checks the estimate with a seeded noise transient at tt_1v20_27c and
ss_1v14_50c. A series voltage source between the sensor and ``in`` carries a fixed-seed
Gaussian sequence at a 10 ps step, shaped to the input-referred .noise density over 1 MHz to
10 GHz, so that the gain-stage output carries the .noise total. 40 hits of 10 fC then run at
the operating codes, and each hit's TOA, TOT and corrected time are read at ``out``.

The table is from ``make noise`` (commit 21741a5, the final cell, extracted discriminator, build/noise/). The corrected time's rms lies within 12% (tt, 1.2 times its statistical uncertainty) and 4% (ss_1v14_50c) of the estimate, inside the 20% that the estimate must hold, so it stands as defined. Every hit gave exactly one edge pair at hysteresis code 1, which is the evidence for the one-sigma rule. The TOA's own rms comes out 31 and 26% below sr, which was not looked into; the corrected time is set by f' sf, which the transient confirms.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - tt_1v20_27c
     - ss_1v14_50c
   * - hits of 10 fC
     - 40
     - 40
   * - edge pairs per hit (min, max)
     - 1, 1
     - 1, 1
   * - TOA rms / estimate sr
     - 14.0 +- 1.6 / 20.3 ps
     - 17.3 +- 2.0 / 23.3 ps
   * - TOT rms / estimate
     - 254 +- 29 / 281 ps
     - 357 +- 40 / 340 ps
   * - corrected rms / estimate
     - 36.7 +- 4.2 / 41.6 ps
     - 51.4 +- 5.8 / 49.6 ps
   * - corrected rms over estimate
     - 0.88
     - 1.04

An earlier run on the first drawing of the cell, before ``cn`` and ``cp`` were compacted, gave
0.94 and 0.96 of its estimates (43.8 and 53.3 ps then), also with one edge pair in every hit.

The move of the corrected 10 fC time with the supply and the temperature comes from the supply
bench, with the codes and the walk slope held as calibrated at the corner (CI run of commit
21741a5, extracted discriminator, generated into doc/drift_table.rst):

.. include:: drift_table.rst

Over vdd -10 to +10 mV the TOT of a 10 fC hit moves by -4.8 to -8.9 ps/mV, most of it in the
tail of the preamplifier's pulse, and the TOA by -0.40 to -1.13 ps/mV, so the corrected time
moves by 1.03 to 2.53 ps/mV against 1 ps/mV. Over -5 to +5 K it moves by 0.35 to 2.10 ps/K
against 2 ps/K, the last at ss_1v14_50c. A 10 mV change of IR drop after calibration thus
moves every corrected time by 10 to 25 ps (37 ps for the released channel at tt). Both rows
stand in signoff/pending.

``make jitter`` runs the same estimate on single noiseless hits from 6 to 60 fC at tt_1v20_27c
and ss_1v14_50c, with f' from the neighbouring charges (commit 21741a5, extracted
discriminator, build/jitter/). At 10 fC it gives 41.1 and 49.1 ps, next to the timing bench's
41.6 and 49.6 ps. The corrected time comes under 40 ps from 12 fC at tt and from 14 fC at
ss_1v14_50c, and reaches 16.5 and 16.8 ps at 60 fC, against a raw TOA of 10.2 and 11.7 ps.
The curves are in the plots below.

Channel model
-------------

model/court_channel.va holds the model in five modules, compiled by OpenVAF into
build/model/court_channel.osdi (``make model``) and loaded by ``[spice] osdi`` in
signoff/court.toml. Every module is continuous in time, without events or delays, so it runs
in any ngspice analysis.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - module
     - equations
   * - court_preamp_model
     - inverting amplifier ``tau d(amp)/dt + amp = -a0 (v(in) - vrest)`` with Rf and Cf from
       ``out`` to ``in``, input capacitance cin, and ``out = vrest + vclip tanh(amp / vclip)``.
       Input noise ``en`` and the thermal noise of Rf.
   * - court_coupling_model
     - Cc from the preamplifier to ``sig`` and Rb from ``sig`` to ``vmid``, with Rb's noise
   * - court_threshold_model
     - the DAC level behind its 4.8 MOhm and 3 pF filter
   * - court_gain_model
     - the two gain stages: ``d(m)/dt = 2 pi fgain (sig - thr - m)``, then
       ``d(g)/dt = 2 pi fgain2 (vlimit tanh(again m / vlimit) - g)``, input noise ``en`` on
       ``m``. The limit sits in the second stage, whose pair sees five times the input
   * - court_comparator_model
     - ``tau d(c)/dt = tanh(kc g + beta c) - c``, with beta just above 1 for the hysteresis and
       one tau for each direction, then a buffer of one time constant for each edge and
       ``out = vdd/2 (1 + tanh(20 b))``

The ``model`` bench fits the model at every corner from block runs on transistors, with the
discriminator extracted. It works at the operating codes of the corner from court/codes.py,
which the timing bench holds to the procedure's, and measures the rising trip there afresh
with a current swept into ``sig`` from rest, then runs:

- the preamplifier with its bias, the injector and the discriminator as load, for 6, 10, 20 and
  100 fC on 3 pF and 10 fC on 6 pF. The linear parameters are fitted to the 6 to 20 fC pulses
  at ``sig``, the clip to the 100 fC pulse;
- the discriminator alone: its trips at the operating hysteresis code, the gain stages'
  transfer over +-150 mV to the second stage's output, their .ac response and .noise there,
  and its delay to both edges of ``out`` for steps of 2, 5 and 20 mV of overdrive and for the
  recorded 6, 10 and 20 fC pulses replayed
  at the operating threshold. The gain and both poles come from the .ac run, the limit from the
  transfer, and beta, the two comparator time constants and the two buffer time constants from
  the delays, with the rising edges weighing fully and the falling ones at 0.3. kc follows from
  beta and the measured hysteresis;
- the preamplifier's input noise is set so that the model's total noise at the second gain
  stage equals the transistors'.

The model then runs one 10 fC hit, whose TOA is compared with that of one transistor channel
transient at the same corner, threshold code and hysteresis code (model_agreement). The
transistor transient ends 5 ns after the hit, once its TOA is in. The walk correction is
judged on the model (walk_residual). The fitted parameters and the comparison, from the CI run of commit 21741a5, generated into doc/model_table.rst by ``make tables``:

.. include:: model_table.rst

The model's TOA at 10 fC differs from the transistor channel's (extracted discriminator) by
7.3 to 15.7 ps over the corners in the CI run of commit 21741a5. Both fits weigh the rising edge
over the tail: the preamplifier's first 3 ns count four times, and the falling delays of the
discriminator count 0.3 times. The TOA is the timing figure, and the TOT only needs to rise
with charge for the walk correction. The model's TOT was last compared with the transistors on
the released channel (commit 4c8d461), where it came out 199 to 459 ps long.

Walk correction
---------------

court/walk.py fits the TOA against the TOT of a calibration record with a cubic least-squares
polynomial and subtracts it from new hits. It refuses a record with fewer than five points, TOT
that does not rise with charge, values that are not finite and repeated charges, and it refuses
a hit whose TOT lies outside the calibrated range rather than extrapolate.

In the model bench the correction is calibrated on 6, 8, ... 20 fC and judged on 24 other
charges between 6 and 20 fC drawn with seed 8101. The walk over that range is 207 to 310 ps and
the residual after correction is 0.025 to 0.038 ps rms over the corners (CI run of commit 21741a5), against 10 ps
allowed. The model carries no noise in a transient, so this residual is the error of the
correction itself. On the chip the correction also carries the noise of both edges: the
corrected time jitters by sqrt((1 + f')^2 sr^2 + f'^2 sf^2), where f' is the walk slope
dTOA/dTOT, which is larger than the raw jitter (see Hit time after correction).

Long record and cross-checks
----------------------------

The long record below was made on the released channel (one gain stage, 600 uA preamplifier)
and has not been run again on the two-stage discriminator, so its figures describe that
channel. ``make sweep`` fits the model at tt as the model bench does and then records it from
1 to 100 fC on 3 and 6 pF (build/sweep/model_record.csv). It also runs the walk correction on the
transistor channel, calibrated on 6, 8, ... 20 fC and judged on six of the drawn charges, and
it injects 10 fC through ``court_inj`` against a 10 fC sensor hit. The figures below are from
``make sweep`` at tt_1v20_27c on commit 4c8d461 (2026-12-20), generated into doc/sweep_table.rst by ``make tables``:

.. include:: sweep_table.rst

In that record the model fires from 1.58 fC up (1.41 fC does not reach the threshold). Its TOA
falls from 1.86 ns at 6.3 fC to 1.34 ns at 20 fC and 1.03 ns at 100 fC, and its TOT rises from
9.2 to 10.6 and 11.9 ns. Between 25 and 100 fC the TOT grows by only 1 ns while the TOA moves
by 0.25 ns, so one cubic cannot follow the walk over the whole range: a fifth-order fit over
1.58 to 100 fC leaves 30 ps rms and over 6 to 100 fC 3.6 ps rms, against 0.1 ps over 6 to 20
fC. A channel that must be corrected above 20 fC should use a calibration table by TOT range
rather than one polynomial.

On the transistor channel the same cubic, calibrated on transistor hits, leaves 0.68 ps rms on
six fresh charges, for a walk of 494 ps over them, so the residual on transistors stands beside
the model's 0.1 ps.

Injected and sensor charge differ in shape. At 10 fC the injected hit fires 34 ps later and
its TOT is 157 ps longer than the sensor hit's, with TOA taken from the ``inj`` edge and from
the start of the sensor current. Through a correction calibrated on sensor hits, the injected
hit lands 99 ps late. A correction calibrated by injection therefore carries an offset of about
0.1 ns for sensor hits at 10 fC, which a pixel-level time offset calibration has to remove.

The jitter against charge in the record combines the transistors' .noise total at the
gain-stage output (2.81 mV on 3 pF and 3.02 mV on 6 pF) with the model's slew at its
balance. At 10 fC it gives 24 ps on 3 pF and 36 ps on 6 pF, next to 21.7 and 32.3 ps from the
timing bench on transistors. The model's TOA was compared with the transistors on the 3 pF sensor. On 6 pF its TOA at 10
fC is 1.94 ns against 1.93 ns in the timing bench at tt, but no row checks the 6 pF curves.

Plots
-----

The figures are drawn by ``make plots`` (court/plots.py); each names its source in a
footnote. The preamplifier pulse, hysteresis, supply transfer and DAC figures come from the
CI run of commit 21741a5, the corrected jitter from ``make jitter`` on that commit, and the
three figures of the long record from the sweep of commit 4c8d461, on the released channel.

.. figure:: plots/preamp_pulse.png

   Preamplifier pulse at ``sig`` for 6, 10 and 20 fC on 3 pF at every corner

.. figure:: plots/corrected_jitter_charge.png

   Raw and corrected jitter against charge at tt_1v20_27c and ss_1v14_50c

.. figure:: plots/toa_tot_charge.png

   TOA and TOT against charge, model at tt with transistor points (released channel)

.. figure:: plots/jitter_charge.png

   Jitter estimate against charge on 3 and 6 pF (released channel)

.. figure:: plots/walk_residual.png

   Residual walk after the TOT correction (released channel)

.. figure:: plots/dac_transfer_dnl.png

   DAC transfer and DNL over 30 mismatch samples at tt

.. figure:: plots/hyst_codes.png

   Hysteresis at the discriminator input for each code and corner

.. figure:: plots/supply_transfer.png

   Transfer from vdd to ``sig - thr``

.. figure:: court_disc_layout.png

   Discriminator layout, 58.2 x 50.1 um

What was not run or not met
---------------------------

- The corrected 10 fC time jitters by more than the 40 ps that the project allows at four
  of the five corners (41.6 ps at tt_1v20_27c, 50.7 ps at ss_1v14_m30c, 49.6 ps at ss_1v14_50c and 42.3 ps at ff_1v26_m30c, against 37.4 ps at ff_1v26_50c, CI run of commit 21741a5). The comparator's delay still adds
  about 60% to the gain stages' own walk, and the release edge's noise enters multiplied by
  that walk. The row stands in signoff/pending with its best figures, and the attempts are
  in doc/design_notes.rst (Corrected hit time).
- The corrected time moves by 1.03 to 2.53 ps/mV of supply against 1 ps/mV, and by up to
  2.10 ps/K against 2 ps/K. Both rows stand in signoff/pending.
- The rising edge's jitter in the seeded noise transient came out 20 to 30% below the
  estimate sr, while the TOT and the corrected time agreed with theirs. This was not looked
  into further.
- The long record (``make sweep``) and the crossed corners (``make crossed``, doc/corners.rst)
  were run on the released channel with one gain stage and the 600 uA preamplifier, and not
  again. Their figures describe that channel.
- The model is fitted once per locked corner. It has not been fitted at the crossed corners or
  under mismatch, and it adds no noise in a transient.
- Injection was simulated at ``vinj`` = 0.2 V (10 fC) only.
- After power-up, and after a supply dip, ``out`` stays high and the channel does not fire
  until ``sig`` and ``thr`` have settled on their 4.8 MOhm resistors (see Setting the
  threshold). The channel has no faster path to settle them, and no sign-off row measures the
  wait.
- Supply moves above about 1 MHz do not cancel at the discriminator (see Design and
  operation). 40 MHz supply ripple has not been run in a transient.
- A pulse with a faster rise than fall and the settling of ``thr`` after a DAC code change are
  not benched.
- signoff labels every figure of signoff/court.toml "schematic", although each run simulated
  the extracted discriminator. This stands in signoff/pending as a tool row, and
  court/results.py reads each run's netlist from its cells.spice instead.
- CI on a clean clone of commit 21741a5 took 24 minutes on 8 cores and 147.8 CPU-minutes,
  within the budget of 30 minutes and 150 CPU-minutes: 22 minutes in signoff/court.toml (16
  for the specification rows, 5.4 for the two planted faults, which rerun the start-up and
  model benches at every corner) and one in signoff/court_disc.toml. The longest run took 7.8
  minutes (the timing bench at ss_1v14_m30c).
