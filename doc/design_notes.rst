Design notes
============

Each entry is a failure met while designing a block, with its cause and the fix that went in.
Figures are from schematic simulations at the corner named.

Bias
----

Beta multiplier current far below design
   The first core ran at 1.7 uA instead of 10 uA at tt. The K = 4 device had been written
   as ``w=1u ng=4``, and in the kit's models ``w`` is the total width over all fingers, so K
   was 1. Written as ``w=4u ng=4``, the core gives 10.6 uA at tt and 7 to 14 uA over the
   corners, as a constant-gm bias should.

Cascode level did not track the input device
   A long diode for ``ncas`` left the preamplifier's input device only 0.16 to 0.25 V of
   Vds and moved the wrong way at ss, -30 C. ``ncas`` now comes from a replica of the
   cascode at its current density stacked on a 27 kOhm rhigh. The resistor's negative
   temperature coefficient gives the input device more Vds when cold.

Start-up bench blind to the start-up circuit
   With the start-up device removed, or with its pull-down gate moved from ``nb`` to
   ``pb``, the start-up bench still passed at every corner it was run at (all five locked
   corners without the device, tt_1v20_27c, ss_1v14_m30c and ff_1v26_50c with the moved
   gate), because the supply ramp alone brings the core up in simulation. The planted
   circuit fault is therefore the slip of the first core (the K = 4 device written as
   ``w=1u ng=4``), which fails bias_live_current at every corner. The bench now has a third
   case, with the supply up and the core clamped in its zero-current state by two bench
   devices on ``nb`` and ``pb`` until 1 us. With the start-up device (xm9) removed that case
   never starts at tt_1v20_27c and ss_1v14_m30c, so bias_startup fails there. At
   ff_1v26_50c leakage starts the core 7.5 us after release even without it. With xm9 in
   place it settles 0.28 us after release at tt.

Preamplifier and injector
-------------------------

Cascode out of saturation at ff, 50 C
   The output rests at the input device's Vgs, only 0.44 V at ff, 50 C, which left the
   cascode 8 mV from saturation. An rhigh of about 71 kOhm from the input to ground (1 um
   wide and 52 um long, 52 squares at 1360 Ohm/sq) lifts the output about 0.12 V above the
   input, and every device now keeps at least 115 mV of margin.

Load overdrive too low from the unit mirror
   In the first cut, mirroring ``pb`` straight into the current-source load gave only the
   unit PMOS's 0.25 V overdrive. A local diode at twice the unit density, filtered before the
   load gate, gave 0.35 V at tt. The second cut below replaced that load.

Cascode gate following its source
   Without decoupling, the cascode gate followed its source through Cgs and the loop's
   unity-gain frequency fell from 125 to 78 MHz. A 1 pF cap_cmim on ``ncas`` inside the
   cell holds it.

Injector return fired the channel
   A long-L MOS as the slow return element coupled its switch's step straight onto the
   plate and gave a 2 to 4 mV pulse of the firing sign. The return now runs through a
   630 kOhm rhigh from a small switch, which gives a 55 to 135 ns ramp and a kick below
   0.15 mV.

Phase margin fell with the discriminator at balance
   With ``thr`` exactly at the signal's baseline, the discriminator's input shows a
   negative conductance near 155 MHz and 0.43 pF, and the margin at tt fell from 76 to
   66 deg with Cf = 74 fF. The first cut raised Cf to 96 fF.

Pulse at sig a little over half the plan's
   The first cut gave 27 mV at sig for 10 fC, where the plan expects about 50 mV, so at the
   ff corners the channel bench's fixed 20 mV threshold missed the injected hit (9.2 fC
   there, as cap_cmim is low) and caught the 10 fC sensor hit with only 0.66 ns of TOT.
   Raising Rf to 20 kOhm alone reached only 33 to 37 mV and took the phase margin at ff,
   50 C to 53 to 60 deg. The pulse was limited by the loop's speed, 9.5 mS of input gm
   against about 0.55 pF at the output. The load is now a second input device: its gate
   follows ``in`` through 5 pF above about 180 kHz and is held by the filtered diode below,
   so its gm adds to the input device's at no extra current. With Rf = 20 kOhm and Cf cut
   to 6 fF (the load's Cgd now does most of Cf's work), 10 fC gives 45 to 48 mV over the
   corners and jitter at 10 fC went from 18.9 to 14.3 ps at tt.

Larger load lowered the peak
   Once the load gate followed the input, a 224 um load gave only 34 mV, because its Cgd
   sits across Rf alongside Cf. The load is 94.5 um at L = 0.25 um, which balances the peak,
   the noise and the margin.

Discriminator
-------------

Gain stage short of gm times R
   The pair at L = 0.5 um has gm/gds of only about 18 at 0.29 V of Vds, so its output
   conductance sits in parallel with the load and the gain came out at 5.4, not 7.8. The
   pair was widened towards weak inversion and the loads cut to 4.2 kOhm, which gives 5.6 at
   tt. The hysteresis codes are sized for this gain.

Hysteresis onset above a load ratio of one
   The comparator pair's output conductance adds to the diode loads, so hysteresis began
   near a cross-coupled to diode ratio of 19/16, not 1. The first cut set the fixed pair at
   17/16 and sized the switched pairs from the measured curve. The second cut uses an
   equal fixed pair (see below).

Single-ended stage lost the comparator
   After the loads were widened, hysteresis vanished and up to 5 mV of systematic offset
   appeared, because the single-ended PMOS no longer matched its 21 uA sink at the balance.
   It was scaled with the loads.

Gain-stage bandwidth halved by the comparator
   A 16 um comparator pair multiplied its Cgd by the comparator's gain at code 0 and took
   the gain stage to 254 MHz. The first cut used an 8 um pair. With the faster loads of the
   second cut the 8 um pair again pulled the stage down to 372 MHz, and a 6 um comparator
   pair, a 48 um gain pair and narrower rppd bars give 560 MHz.

Hysteresis bench read high
   Reading sig minus thr at the edge of ``out`` added about 0.5 mV at code 3 through
   kickback, and a 10 mV/us ramp added 0.37 mV at code 0 from the slow decision near
   balance. The bench reads the source levels and ramps at 2.5 mV/us.

Comparator slow
   The cross-coupled pair pulls the off side close to vdd, so the first cut needed 2.5 ns
   for a 5 mV overdrive and 1.2 ns for 20 mV, and at the ff corners a 10 fC pulse a few mV
   over the fixed threshold ended before the comparator flipped. Scaling the tail and the
   loads together gained only 3%, because the delay follows the loads' current density. The
   second cut uses minimum-length loads at 0.15 um fingers and a 159 uA tail, which gives
   1.26 ns at 5 mV and 0.70 ns at 20 mV at tt, still short of the plan's 0.3 to 0.5 ns.

Fingers below the kit minimum
   Scaling widths at a fixed finger count gave fingers of 0.065 to 0.13 um, below the
   0.15 um minimum, and a push-pull single-ended stage built that way never switched. Sizes
   are now set by finger count at 0.15 um.

Faster comparator cost the preamplifier its margin
   With a 17/16 fixed pair the faster comparator deepened the negative conductance at sig,
   and the preamplifier's phase margin fell to 57.3 deg at ff_1v26_m30c. An equal fixed
   pair, with the switched pairs resized, gives 66.7 deg.

Hysteresis steep against the load ratio
   A ratio of 19/16 gives no hysteresis, 20/16 gives 0.57 mV and 21/16 gives 2.05 mV, and
   narrow-width effects move it further. Codes 1 and 2 land at about 0.6 and 0.9 mV at tt,
   not the planned 1 and 2 mV, and are close together at the ff corners. No row judges
   them, but they set the timing bench's choice of operating code.

Code 3 ran off the end of the threshold sweep
   At 9.4 mV of hysteresis at ff, 50 C the channel bench stopped with "out never switches
   in the sweep", because the fine sweep was scaled on sig alone and thr follows part of
   the push through vmid, so sig minus thr covered only about -5.7 to +4.5 mV. The hyst1
   pair at L = 0.15 um keeps code 3 at 7.5 mV or less, and the sweeps are now scaled on
   sig minus thr.

Hysteresis triangle narrow under mismatch
   In 30 mismatch samples at tt the falling trip at code 0 reached -9.2 mV and code 3
   reached 11.1 mV, so the first ±10 mV triangle of the hysteresis bench held by 0.8 mV.
   The triangle now spans ±40 mV at the same 2.5 mV/us, which covers an offset up to the
   offset row's 30 mV plus half of code 3. A run takes 23 s instead of 8 s.

DAC
---

Current-fed string failed the noise row
   The planned string, fed with 4 uA from mirrors of ``pb`` and ``nb``, gave 197, 99 and
   139 uV rms at thr for codes 0, 128 and 255 at tt, and still 146 uV at code 0 with an
   ideal ``vmid``. The 1/f noise of the bias core, mirrored into the string, is a relative
   current noise that moves the end codes by that fraction of 128 mV. The string is now
   fed by rppd resistors from the rails (27.1 kOhm at the top, 66.9 kOhm at the bottom),
   which leaves kT/C and the switch tree, 47 to 63 uV over the corners. The step now follows
   the supply (vdd/1200, 0.94 to 1.07 mV) instead of the bias, ``vmid`` is the string's own
   tap at 2/3 vdd with about 26.5 kOhm of source resistance, and the DAC no longer takes
   ``pb`` and ``nb``.

Mismatched end currents
   With mirrors, a narrow NMOS sink was 10% off the PMOS source at the corners. Two unit
   devices in series matched within 2%. The resistor feeds made this moot.

Code sweep slow and inaccurate in binary order
   Several inverters switching at once pushed each point into gmin stepping, and a reltol
   of 1e-4 allows 80 uV at 0.8 V, close to a tenth of a step. The DAC bench sweeps in Gray
   order with reltol 1e-5, and under mismatch moves the changing bit in thirds of the
   supply, which took one sample from about ten minutes to under one.

Thirds of the supply stalled when cold
   At -30 C a bit at a third of the supply leaves both switches of its tree level deep in
   subthreshold, the tree nodes nearly float, and the sweep ran past the 30 minute limit.
   Below 0 C the bits step whole.

Noise at code 255 with a 2 pF filter
   The discriminator's wide input pair couples bias and tail noise back onto thr, which
   gave 77 uV at code 255. The filter capacitor is 3 pF (kT/C 37 uV), which gives 59 uV.

Channel benches
---------------

DAC code sweeps too slow in the whole channel
   A directional DC sweep of all 256 codes through the whole channel took close to ten
   minutes at one corner, because every code step switches the tree and costs about a
   second of Newton iterations. A current swept into ``sig`` through Rb now locates each
   trip (about 0.06 s a point), and the directional code sweeps cover only six codes on
   either side of the trip that it predicts.

Noise analysis did not converge at the offset code
   With hysteresis code 0 and the gain stage at its balance, the comparator sits exactly
   at its trip and the operating point of .noise failed to converge. The noise run stays at
   hysteresis code 0 and holds ``sig`` 3 mV below the code 0 trip with the current into
   ``sig``, where the comparator has one stable state.

Channel transient slow when cold
   At ss, 1.14 V, -30 C a 98 ns channel transient at a 10 ps maximum step took 13.5 minutes
   and the sweeps of the operating-threshold procedure another 15, so the bench ran past
   signoff's 30 minute limit. The time went into the default sparse solver. With KLU the
   same transient at 40 ps took 34 s instead of 3.7 minutes, with identical edges, and a
   hysteresis sweep pair took 27 s instead of over 3 minutes. Every channel run now uses
   KLU except the .noise runs, which KLU breaks and which run in sessions of their own on
   the sparse solver. Runs at 10, 20 and 40 ps moved no TOA or TOT by more than 1.3 ps; the
   channel bench steps at 20 ps and the timing bench, whose jitter uses the slope at the
   crossing, at 10 ps.

Supply and baseline
-------------------

Supply step read as input charge
   With the load's gate following ``in`` above 180 kHz, the load's Vsg was vdd minus
   v(in), so a supply step changed the load current exactly as a hit does. A 2 mV step
   with a 1 ns edge moved sig minus thr by 11 to 13 mV, several times the operating
   threshold, and fired ``out``. The filter capacitor of the load gate now goes to vdd,
   so the load is a current source again above the filter corner. The same step now moves
   sig minus thr by about 0.7 mV, most of it the load's drain capacitance to its well
   during the edge. The pulse lost less than expected (55 mV at 10 fC at tt with Cf at
   6 fF, against 60 mV before), because the load's Cgd no longer sits across Rf.

Phase margin after the load change
   With the load's Cgd gone from the feedback path, Cf at 6 fF left 62.8 deg at
   ff_1v26_m30c, and 58.4 deg once the coupling resistor was raised. Cf is now 27 fF,
   which gives 66.5 deg there and a 10 fC pulse of 48 to 50 mV at sig (schematic runs at
   tt, ss_1v14_m30c and ff_1v26_50c with thr held off the balance).

Threshold and signal filtered differently
   sig followed a supply step through Rb and Cc (about 274 ns) and thr through the switch
   tree, 51 kOhm and 3 pF (about 0.8 us), so a 10 mV step left sig minus thr 2 to 5 mV off
   its rest for half a microsecond. The threshold filter is now the same rhigh
   and 3 pF cap_cmim as the coupling. The switch tree alone is 108 to 310 kOhm over the
   corners (an .op of the DAC at code 131), which would have left the two time constants
   up to 12% apart with 2.4 MOhm, so ``vmid`` now leaves the string through eight series PMOS that copy
   the selected path of the tree. A 10 mV step now leaves 0.32 to 0.39 mV at tt,
   ss_1v14_m30c and ff_1v26_50c, and most of that is the preamplifier's own DC shift of
   0.52 mV per 10 mV, passed by the coupling.

Replica switches drawn with gate and drain swapped
   The first replica chain had its PMOS written as drain, next node, vss, bulk, so each
   device's gate sat on the following node and the chain was off. ``vmid`` fell to the
   preamplifier's output level and thr sat 142 mV above sig at code 136. The chain is
   written drain, vss, source, bulk.

Baseline moved by every hit
   With a 274 ns coupling, a 60 fC hit undershot by about Q times Rf over the time
   constant and a 6 fC hit 50 ns later came 108 to 112 ps late. The coupling time constant
   went to about 8 us first (2.4 MOhm rhigh with the 3 pF Cc), which left 0.14 mV of
   undershoot. On the extracted discriminator that still gave 5.5 to 8.5 ps over the
   locked corners, 8.5 ps at ff_1v26_50c, where rhigh is lowest. Both resistors are now
   4.8 MOhm (about 16 us), which halved the delay in a schematic run at ff_1v26_50c
   (5.5 to 2.8 ps). Each is a 0.5 um rhigh bar 1480 um long, folded in layout.

Comparator flips kicked the bias
   With the longer coupling, the first of four 10 fC hits still came 6 to 8 ps later than
   the other three. Each flip of the comparator pulled ``nb`` down by about 5 mV through the
   discriminator's tail gates. The kick reached the preamplifier's load and cascode bias
   and left sig 0.37 mV high 25 ns after each hit, so every hit but the first started
   closer to the threshold. A 2 pF cap_cmim on ``nb`` in court_bias cuts the tail to
   0.03 mV and the train to 0.1 to 0.2 ps.

Hysteresis sweeps ran backwards
   After the coupling resistor went to 2.4 MOhm, the channel bench stopped at ss_1v14_50c
   with "the input of the upward sweep does not rise at every point". Three points of the
   code 2 sweep, far from the trip, stepped back by about 10 uV where the sweep steps by
   0.1 mV, within the reltol of 1e-4 at 0.76 V. A reltol of 1e-5 made those steps clean
   but let the code 0 sweep at tt converge to a false solution 179 mV off at the flip, and
   at 4.8 MOhm a mismatch sample put thr 0.4 V off at a flip and a sweep at ff_1v26_50c
   stopped with "timestep too small". sig and thr hang on 4.8 MOhm, so a DC solution there
   is ill-conditioned. The DC sessions of the procedure now add a bench resistor of 20 kOhm
   beside each of the two (sig to the string's centre, thr to the tree's output), which
   carries no current at rest and so moves no operating point and no trip in sig minus thr,
   and solve to a reltol of 1e-5. The .noise and transient sessions run without it, with
   their hold current scaled to the plain coupling. The check of the sweeps still fails a
   step back of more than half the sweep's step.

Discriminator layout
--------------------

pSD gaps between PMOS islands
   The PCells draw pSD 0.18 um around each PMOS, so islands 0.6 um apart in one row left
   0.24 um between their pSD, under the 0.31 um of pSD.b. Each PMOS row now has one pSD
   rectangle over all of its islands.

Metal1 too small on the 0.15 um fingers
   On the dogbone strips of the 0.15 um fingers, the contact's Metal1 and a 0.29 um Via1 pad
   came to about 0.06 um2, under the 0.09 um2 of M1.d. The Metal1 pads of Via1 are 0.44 um
   tall.

Guard ring corners
   The kit's tap PCells centre their contacts along a bar, so a side bar that touched the
   top or bottom bar of a ring brought contacts closer than the 0.18 um of Cnt.b, and the
   Metal1 that joined the corners left notches against the PCells' own Metal1 (M1.b). The side
   bars now stop 0.4 um short of the top and bottom bars (at 0.3 um the pSD of the ptap bars
   was 0.24 um apart) and the ring's Metal1 is drawn as four rectangles that enclose the
   PCells' Metal1.

Stub pads across the gain pair's grid
   The comparator's stubs down to the ``gn`` and ``gp`` tracks pass between the gain pair's
   stubs, 0.44 um from them. With square 0.29 um via pads on Metal2 they were 0.15 um apart.
   The Metal2 pads are 0.2 um wide, like the stubs, and the layout script checks the spacing of
   every stub and column before it writes the GDS.

cn and cp heavy after the first extraction
   The first drawing gave ``cn`` and ``cp`` 50 and 54 fF of wiring capacitance, 15 fF of it
   between them, where the schematic had estimated 3 fF. Most of it came from Metal1 straps
   along the 38 um poly bars of the load array and from the ``cn`` and ``cp`` tracks on Metal3
   only 0.3 um apart, which Magic's extraction couples at about 0.15 fF/um. The ``cn`` and
   ``cp`` bars are now poly alone with contacts only where their stubs leave, and the tracks
   of ``cn``, ``cp``, ``gn`` and ``gp`` keep 0.7 um from their neighbours. ``signoff extract``
   then gives 32 and 40 fF, 6.4 fF between them, and 16 and 17 fF on ``gn`` and ``gp``.

Hysteresis bench without the bias block
   The configuration of the drawn discriminator lists court_disc alone, so its run of the
   hysteresis bench stopped at the unknown subcircuit court_bias. The bias schematic comes in
   through the configuration's spice include.

Second gain stage drawn
   The pair xm40 and xm41 has its own row between the first gain pair and the comparator,
   in ABBA order with a dummy at each end tied to ``g2tail``. Its ``gn`` strap leaves at the
   left end and its ``gp`` strap at the right end, each through one stub placed on a gate
   position of the first gain pair, so that both clear that pair's stubs across the ``gn``
   and ``gp`` tracks. xr1 and xr2 moved into this row beside the pair. xr3 and xr4 lie side
   by side in the comparator row and are joined at ``g2top`` on Metal1, with xr5 to their
   right. xm42 sits in the mirror row next to xm3. The cell grew from 50.1 x 49.2 um to
   58.2 x 56.0 um, mostly because xm10 now has 38 fingers. In the extraction ``gn`` and
   ``gp`` carry 18.6 and 18.0 fF of wiring, ``g2p`` and ``g2n`` 6.7 and 7.0 fF. ``cn`` and
   ``cp`` went from 32 and 40 fF to 35.4 and 43.4 fF (6.8 fF between them), because the
   larger switched pairs take 14 islands instead of 10 and lengthen their tracks.

Column positions left over from the old floorplan
   The first build of the redrawn script stopped at its own spacing check: the ``vss``
   column at x = 6 um overlapped the ``hyst0`` column and ran 0.1 um from ``h0b``, and the
   ``nb`` column at 11.2 um ran 0.1 um from ``out``. Those two columns had kept their old
   places, while the logic devices and the columns placed for them had moved 4.4 um to the
   left with the comparator. ``nb`` now runs at 6.84 um and the ``vss`` columns at 1.64 and
   23 um.

vdd column outside the n-tap ring
   The first picture of the new cell showed the right ``vdd`` column at x = 44.5 um, beyond
   the n-tap ring, so its stack landed on no tap. DRC and LVS did not flag it, since the
   column is tied to ``vdd`` through its tracks. It now runs at x = 41 um, inside the ring.

Overlapping vias on shared tracks (V2.a, V3.a)
   The kit's DRC then found four vias wider than 0.19 um. On the ``g2p`` and ``g2n`` tracks
   a comparator tap and a stage-2 drain stub of the same net came 0.07 and 0.19 um apart,
   and their Via2 cuts merged. At both ``vdd`` columns the top zone's ``vdd`` track lay
   0.07 um from the Via3 of the stack on the n-tap ring. The layout script now leaves out a
   cut that falls within 0.41 um of one already drawn on the same level. The pads of the two
   stubs overlap there, so the net stays joined. DRC was clean after that.

Floating nets of the extraction
   The extracted court_disc holds one net of its own for the body of each rppd load (five
   now, two in the released cell: ``net_30_03_20_1`` and ``net_30_91_22`` there). Magic keeps
   the region under each resistor as a node that only capacitance reaches. In the extraction
   of the compacted cell (cells.spice of the channel bench at ff_1v26_50c, CI run of commit
   21741a5) each carries 3.0 to 3.4 fF, 2.5 to 3.0 fF of it to vss and at
   most 0.11 fF to any signal net (``gn``, ``gp``, ``g2p``, ``cn``, ``sig``), against 7 to
   20 fF on those nets, so they stay harmless. They explain the 0.04 mV of step-dependent
   scatter that the hysteresis bench saw at code 3: an operating point puts them at 0 V and a
   transient a few mV away.

Two layout builds at once
   The kit's PCell library writes each preprocessed PCell module to ``<name>_pre.py`` in
   Python's temporary folder, loads it and deletes it. Two builds that share the folder
   (two clones, or a planted-fault copy next to the main tree) can delete each other's file.
   We saw this with two copies of the layout script, in two clones, run at once with one
   shared TMPDIR: 1 of 33 pairs stopped with a FileNotFoundError from sg13g2_pycell_lib.
   The ``layout`` and ``layout-png`` targets now give each run its own folder from
   ``mktemp -d`` and remove it afterwards.
   With that change, 33 pairs of ``make layout`` run at once in two clones of the working
   tree all succeeded, both GDS files were identical to the main tree's, and no temporary
   folder was left behind.

Sign-off of the redrawn cell
   ``signoff run signoff/court_disc.toml`` ended SIGNOFF PASS. DRC is clean, LVS matches 40
   devices and 8 ports, and Magic's extraction holds 291 devices (143 NMOS and 143 PMOS
   fingers with the dummies, 5 rppd) with 336 fF of wiring. The planted fault, with two
   comparator fingers of xm8 on the ``g2n`` bar, is caught by LVS. The hysteresis bench on
   the extracted netlist gave:

   ============  ========  ========  ========  ========
   corner        code 0    code 1    code 2    code 3
   ============  ========  ========  ========  ========
   tt_1v20_27c   0.060 mV  0.88 mV   2.54 mV   5.28 mV
   ss_1v14_m30c  0.075 mV  0.43 mV   1.64 mV   3.70 mV
   ss_1v14_50c   0.069 mV  0.76 mV   2.56 mV   5.55 mV
   ff_1v26_m30c  0.057 mV  0.76 mV   2.01 mV   4.15 mV
   ff_1v26_50c   0.056 mV  0.98 mV   2.81 mV   5.87 mV
   ============  ========  ========  ========  ========

   hyst_high is code 3, at least 3.0 mV, so the worst corner (ss_1v14_m30c) leaves 0.7 mV.

cn and cp on the bars of the PMOS rows
   With the second gain stage drawn, the extracted discriminator was much slower than its
   schematic, and the corrected hit time went from 36 to 44 ps at tt and from 38 to 53 ps at
   ss_1v14_50c. The comparator's delay is set by the wiring on ``cn`` and ``cp``, which had
   Metal3 tracks about 37 um long in three zones across the n-well, Metal2 stubs from every
   drain strip, Metal4 columns between the zones, and poly bars along both PMOS rows. In Magic's
   extraction a narrow Metal3 wire there costs about 0.06 fF/um to the well on its edges
   alone, and ``cn`` ran beside ``cp`` and the ``vdd`` tracks.

   The load array and the switched pairs now need no tracks at all. Every ``cn`` and ``cp``
   drain strip is strapped on Metal1 to the poly bar of its own net (contacts on the bar where
   the straps land), so each bar carries both the gates and the drains. The load array has
   ``cn`` at the bottom and ``cp`` on top, and the switched row sits directly above it with its
   ``cp`` bar merged into the array's top bar and its ``cn`` bar on top. The two ``cn`` bars are
   joined by one Metal2 link left of the rows, and one stub each from the comparator's Metal3
   tracks below reaches the bars. The source strips of the load array go on Metal1 straight
   down to the n-tap ring, so no ``vdd`` track runs beside ``cn`` and ``cp``. The load units
   are placed in four blocks of 16 fingers, gated by ``cn``, ``cp``, ``cp`` and ``cn`` (ABBA,
   mirrored about the centre), which keeps every load device common-centroid. The
   single-ended stage moved to the left end of the switched row, next to its sink and the
   buffer, which shortened the ``so`` track. The cell went from 58.2 x 56.0 um to
   58.2 x 50.1 um.

   The wiring capacitance below is the sum of the court_disc capacitors on each net in the
   extracted netlist of ``signoff run signoff/court_disc.toml``, run on the redrawn cell above
   (before) and on the new script (after):

   .. list-table::
      :header-rows: 1

      * - Net
        - Before (fF)
        - After (fF)
      * - ``cn``
        - 35.4
        - 20.3
      * - ``cp``
        - 43.4
        - 11.5
      * - ``cn`` to ``cp``
        - 6.8
        - 2.3
      * - ``so``
        - 24.3
        - 12.9
      * - ``gn``, ``gp``
        - 18.6, 18.0
        - 18.6, 18.0
      * - ``g2p``, ``g2n``
        - 6.7, 7.0
        - 6.7, 7.0
      * - ``sig``, ``thr``
        - 18.1, 21.3
        - 18.1, 21.3

   ``cn`` stays heavier than ``cp`` because it has two bars, about 38 um under the load array
   and 41 um on the switched row, and the array's ``vdd`` straps cross its bar. At about
   0.12 fF/um a poly bar over the well now holds most of what is left, and its length is set by
   the 0.15 um fingers (66 in the load array and 40 in the switched row at a 0.57 um pitch).
   ``gn`` and ``gp`` are still near 18 fF, mostly from the 44 um row of the first gain pair
   and the ``gtail`` track beside them.

   The run ended SIGNOFF PASS with DRC clean, LVS matched and the planted fault caught by
   LVS. The hysteresis bench on the new extracted netlist gave:

   ============  ========  ========  ========  ========
   corner        code 0    code 1    code 2    code 3
   ============  ========  ========  ========  ========
   tt_1v20_27c   0.055 mV  0.84 mV   2.51 mV   5.28 mV
   ss_1v14_m30c  0.069 mV  0.41 mV   1.61 mV   3.69 mV
   ss_1v14_50c   0.064 mV  0.73 mV   2.50 mV   5.50 mV
   ff_1v26_m30c  0.052 mV  0.73 mV   2.06 mV   4.15 mV
   ff_1v26_50c   0.051 mV  0.93 mV   2.76 mV   5.83 mV
   ============  ========  ========  ========  ========

Supply and baseline benches
---------------------------

Supply steps need microsecond transients
   The slow tails of a vdd step follow the coupling and the threshold filter, so the
   supply case of the channel bench runs one 54 us transient with 10 us after each slow
   step. At the 20 ps step of the hit transients that would be 2.7 million steps. With KLU
   and a 5 ns maximum step it took 75 s at tt and at ss, -30 C, because the PWL corners of the
   steps and the hit force short steps where the input moves fast. A run at a 1 ns maximum
   step at tt (code 131, hysteresis code 2, schematic) gave the same edges and moved no
   excursion by more than 0.01 mV, in 360 s.

Noise at the operating point above the procedure's
   The threshold margin is now measured apart from the procedure, with a second .noise at
   the threshold code and operating hysteresis code. There the input noise is 7 to 11%
   above the procedure's, which runs at the centre code and hysteresis code 0:

   ============  ==============  ====================  ==============
   corner        procedure (mV)  operating point (mV)  margin (sigma)
   ============  ==============  ====================  ==============
   tt_1v20_27c   0.499           0.550                 6.11
   ss_1v14_m30c  0.461           0.495                 6.18
   ss_1v14_50c   0.525           0.571                 5.71
   ff_1v26_m30c  0.446           0.495                 6.79
   ff_1v26_50c   0.512           0.566                 6.12
   ============  ==============  ====================  ==============

   The margin is the distance from the resting sig minus thr to the rising trip over the
   second sigma. The cause of the higher noise was not looked into, and the threshold rule
   itself still uses the procedure's sigma.

Offset spread narrower in the channel than in the hysteresis bench
   Over 30 mismatch samples at tt the hysteresis bench gives an offset of -1.33 mV mean
   and 2.25 mV sigma, while the five mismatch samples of the timing bench put the centre
   of the code 0 trips at -0.65 to +0.65 mV only. The channel's discriminator does carry
   its own draws (read with ngspice ``show`` from a sample's netlist), and it responds to
   them as the lone discriminator does: 5 mV more threshold on the sig-side gain device
   moved the channel's trip by 5.0 mV, and 5 mV on one comparator diode load moved it by
   -0.50 mV in the channel and -0.60 mV in the hysteresis bench. The narrow spread of five
   samples is therefore most likely chance, and the 30-sample figure is the one to use.

Sign-off run past 30 minutes
   The CI run of commit 39bda83 took 47 minutes on 8 cores, 42 of them in signoff/court.toml,
   against an aim of 30. The corner runs of every bench were done after 18 minutes, the 30
   hysteresis samples after 30, and the five timing mismatch samples, about 9 minutes each,
   started only then, although the baseline transients already stepped at 20 ps instead of
   10 ps. signoff appears to start the sample runs in the order of their rows, so the timing
   rows with samples now stand before the hysteresis rows. That order has not been timed in a
   whole run yet.


   A whole run of commit 3c62988, started on a loaded machine, showed where the time goes:
   the 35 runs of the hysteresis bench held about 45% of all run time, the ten timing runs
   about 30% and the five channel runs about 15%. Two changes followed. The hysteresis
   bench's slow triangle now runs at a 10 ns maximum step instead of 5 ns, which gave the
   same widths within 0.1% at tt (code 3 6.907 against 6.908 mV, code 0 0.0708 mV at both) in
   under half the time. A 20 ns step was faster still, but it read the stand-in
   comparator's 0.3 mV width as 0.24 mV in the bench's own tests, so it was not kept. The two timing rows with samples moved to a bench of their own
   (``operating``), which runs the procedure and one 6 fC hit, so the mismatch samples no
   longer repeat the 6 pF hit and the baseline transients.

   The channel model then added its own bench and a planted fault on it, ten runs of 8 to
   12 minutes that each repeat the threshold procedure. The CI run of commit 4c8d461 took 65
   minutes: 41 for the specification rows of signoff/court.toml, 19 for its two planted faults,
   which run after the rows, and 3 for signoff/court_disc.toml. A ``make sweep`` ran beside its
   last 35 minutes at the lowest priority, so the figure is somewhat high, but the aim of 30
   minutes is not met. The runs do not share the threshold procedure, and the fault reruns the
   whole model bench at every corner; no further cut has been made.

Sign-off time
-------------

The entries below come from ``signoff sim`` runs of single benches made while the benches
were changed, on a machine that ran about eight jobs at once, as CI does. They name the
corner. Every figure that a row judges was compared with the CI run of commit 4c8d461; all
stayed within 2%, 0.5 ps or 0.02 mV of it unless an entry says otherwise.

Cold operating points ate the threshold procedure
   At tt the procedure took 265 s: 44 s to locate the DAC step (five operating points),
   18 s for the coarse sweep, 11 s for the resistance without the DC aid, 146 s for the eight
   hysteresis sweeps, 8 s of .noise and 38 s for the two code sweeps. Every ``op``, ``dc`` or
   ``noise`` starts from a cold operating point, which takes 5 to 9 s on the whole channel
   with KLU and went through dynamic gmin stepping each time. The hysteresis sweeps now run
   as one ``.dc`` of a swept index (court.deck.Sequence), in which B-sources move the current
   into ``sig`` and the hysteresis pins from point to point, so the sweeps pay for one cold
   point instead of eight. A coarse pass on every fifth point finds the cell where each
   sweep switches, and the fine pass walks there on the coarse points and through the cell
   on every point, so each trip is interpolated between the same two points as before.
   Only codes 3 and 2 are swept unless neither lies within three sigmas, because the
   operating code is the highest that does. The coarse search spans 16 mV first and 48 mV
   only if the trip is not inside, on the same grid. The code sweeps start three codes from
   the predicted code instead of six, and six where the state does not change inside
   three. At every corner the downward sweep switched at the predicted code. The procedure
   now takes about 100 s at tt and gives the same threshold code, hysteresis code, gain and
   sigma to the last printed digit at every corner.

A stepped DAC code in a sequence did not converge
   Two attempts put the DAC code into the sequence as well. Stepping it one code at a time
   through the trim stalled at tt (vstep 21, node ``xchan.nb``, after out had switched), and
   stepping 64 codes between points failed at ss_1v14_m30c. Driving the first point through
   the B-sources alone also made the cold operating point fail at ss_1v14_m30c, where the
   plain deck converges. A sequence therefore keeps the DAC code on ``vcode``, holds its first
   point in the plain sources and only adds the moves through B-sources, and the DAC step is
   measured with two operating points as before.

.noise at ss_1v14_m30c spent 100 s on its operating point
   The .noise runs use the sparse solver, whose cold operating point took 1,810 iterations
   and 102 s at ss_1v14_m30c (70 s of it in factoring). Started from the node voltages of a
   solved point nearby (``.nodeset`` from a ``wrdata ... all`` of the locate or margin
   sweep) it took 11 iterations and gave the same total noise to eight digits. Nodesets on
   the channel's own nodes only, without the DAC's, still needed gmin stepping.

Benches that repeated the procedure
   The procedure ran in the channel, timing, operating and model benches and again in the
   model fault. The channel bench now keeps only the locked edge rows and the idle power at
   its fixed code, and runs no procedure. The timing bench carries the supply steps as well,
   and a new ``hits`` bench carries the three hits at the operating threshold and the
   baseline cases, so each corner runs the procedure twice instead of three times. The
   model row needs the model and the transistors at one threshold, so the model bench
   measures the trip afresh at threshold code 131 and hysteresis code 2, the operating point
   that the timing bench finds at every corner, and runs no trim. Its transistor transient
   ends 5 ns after the hit, once the TOA is in, so the model bench no longer prints the
   transistor TOT (the long record of ``make sweep`` still compares it).

Coarser steps where no figure needs a fine one
   The supply transient at a 50 ns maximum step instead of 5 ns gave the same excursions to
   0.1 uV and the same edges at tt in 62 s instead of 319 s. The channel bench's three hits
   at 50 ps instead of 20 ps gave the same edges and idle power in 73 s instead of 153 s.
   The operating bench's 6 fC hit fires or not, and steps at 50 ps. In the model bench the
   preamplifier and discriminator block runs step at 20 ps instead of 10 ps, the model's own
   transients at 5 ps instead of 2 ps and the comparator fit at 8 ps instead of 4 ps. At tt
   that moved model_agreement from 9.53 to 9.46 ps and walk_residual from 0.0956 to 0.0959 ps.

Jitter hits kept their history
   A trial ran each jitter hit from rest in its own short transient. jitter_10fc at tt moved
   from 21.70 to 20.81 ps, because the estimate takes the slope from the two samples around
   the crossing and the 10 fC hit no longer followed the 6 fC one by 20 ns. The 6 fC and
   10 fC hits therefore stay in one transient at 10 ps, which now stops 2 ns after the 10 fC
   hit starts instead of running to 42 ns, and the 6 fC hit fires or not inside it.
   jitter_6fc, jitter_10fc and jitter_10fc_6pf are unchanged to four digits.

Baseline cases at a coarser step
   At 30, 40 and 50 ps instead of 20 ps baseline_after_large at tt moved from 3.03 ps to
   2.49, 2.51 and 2.55 ps, and at ff_1v26_50c from 5.02 ps to 4.58 ps (30 ps) and 4.60 ps
   (40 ps). The figure is a difference of two arrivals a few picoseconds apart, and the step
   moves each arrival by about as much, so the baseline transients stay at 20 ps.

Hysteresis bench on a slow triangle
   The hysteresis bench swept a 2.5 mV/us triangle over +-40 mV at each of the four codes,
   64 us at a 10 ns step a code, which took 155 to 215 s a run (55,388 ngspice iterations
   at tt), and the bench runs 40 times in CI. A DC sweep alone reads code 3 about 0.2 mV
   narrower, because the decision lag at the slow slope is part of the width the bench
   has always read. The bench now finds both trips of each code with two DC sweeps in 2 mV
   steps, up from below the triangle and down from above it, and then runs one transient a
   code in which the triangle moves at 250 mV/us except from 2 mV before each coarse trip to
   its edge, where it keeps the 2.5 mV/us slope and the 10 ns step. The run pauses at the
   rising edge, leaves the slow span one step later and stops at the falling edge, and the
   trips are read at the sources as before. A run takes 16 to 25 s at tt (6,930 iterations)
   and 17 to 21 s at the other corners. With 1.5 mV of slow slope before the trip, code 1
   at ss_1v14_m30c read 0.003 mV wide; 2 mV or more removed that. Starting the falling ramp
   from an operating point at +40 mV instead of from the rising edge read code 3 at
   ff_1v26_50c 0.04 mV low, because two floating nets of the extracted court_disc
   (``net_30_03_20_1`` and ``net_30_91_22``) sit at 0 V in an operating point but a few mV
   away in a transient. A fast slope of 100 mV/us, or a slow span of 3 mV either side of
   the trip, moved no figure by more than 0.004 mV. Old and new figures (``signoff sim
   signoff/court.toml hyst``, extracted court_disc, no mismatch), in mV:

   ============  ===============  ===============  ===============  =============  =================
   corner        code 0           code 1           code 2           code 3         offset
   ============  ===============  ===============  ===============  =============  =================
   tt_1v20_27c   0.0708 / 0.0710  0.5938 / 0.5938  0.8929 / 0.8904  6.907 / 6.904  -0.5418 / -0.5419
   ss_1v14_m30c  0.0890 / 0.0890  0.2010 / 0.2007  0.6987 / 0.6961  5.207 / 5.206  -0.5475 / -0.5475
   ss_1v14_50c   0.0809 / 0.0809  0.4219 / 0.4215  1.1450 / 1.1413  7.523 / 7.522  -0.2642 / -0.2642
   ff_1v26_m30c  0.0676 / 0.0677  0.6072 / 0.6098  0.5973 / 0.5962  5.482 / 5.484  -0.7438 / -0.7438
   ff_1v26_50c   0.0642 / 0.0643  0.7985 / 0.8005  0.8206 / 0.8209  7.522 / 7.523  -0.6409 / -0.6409
   ============  ===============  ===============  ===============  =============  =================

   Over the 30 mismatch samples at tt, low_mv and offset_abs_mv agreed within 0.0003 mV and
   high_mv within 0.048 mV. The floating nets also leave about 0.04 mV of step-dependent
   scatter at code 3 in the old deck and the new one alike; they were not looked into.

DAC sweep in thirds of the supply
   The DAC bench swept three points a code (766 points), about 50 s a mismatch sample, 30
   samples a run. Every code change makes one inverter of the DAC cross its switching point,
   about 13 Newton iterations of the whole schematic however the step is split, so no sweep
   gets near a third of the old cost. The bench now sweeps two points a code, and above 0 C
   the changing bit stops at two thirds of its swing on the way. One point a code sent some
   mismatch samples into gmin stepping. KLU was tried and left out: in five of eight samples
   it fell into gmin stepping and then left about 100 levels up to 70 uV off (DNL 0.068 to
   0.123 LSB against 0.015 to 0.025). The sweep now solves to a reltol of 1e-6 instead of
   1e-5, because at 1e-5 a level could stop up to 8 uV short of its solution depending on
   the sweep path. That moved the DNL at tt without mismatch from 0.00724 to 0.00258 LSB, at
   ss_1v14_m30c from 0.00566 to 0.00038 LSB, and in samples 6, 23 and 24 (0.0172 to 0.0151,
   0.0162 to 0.0138 and 0.0217 to 0.0156 LSB); the old three-point sweep at 1e-6 gives the
   new values. The mean over the 30 samples went from 0.0172 to 0.0166 LSB and the sigma
   from 0.0023 to 0.0024 LSB. The worst sample stays 0.0245 LSB, and lsb_mv, inl_max_lsb,
   vmid_mv, offset_128_mv and monotonic are unchanged everywhere. Run side by side on
   signoff's decks, the 30 samples took 1,062 CPU-seconds instead of 1,461. The dac_noise
   bench now goes to gmin stepping at once for each operating point, where its plain Newton
   start failed at every code, which cut its five corners from 143 to 75 CPU-seconds with
   identical figures. The channel's DC sessions also run on KLU and often start with gmin
   stepping, so the same fault may touch them. Their trips are read to 0.1 mV and agree
   with the earlier runs, but that was not looked into further.

Sign-off within its budget
   CI on a clean clone of commit 66e8232 with an empty HOME took 21 minutes on 8 cores and
   131.1 CPU-minutes, against aims of 30 minutes and 150 CPU-minutes (65 minutes for the CI
   run of commit 4c8d461, and 348 CPU-minutes on the loaded machine of the review).
   signoff/court.toml took 20 minutes (rows 15, planted faults 4.5) and
   signoff/court_disc.toml under one. The longest run was the hits bench at ss_1v14_m30c,
   6.8 minutes. Run-minutes by bench: hits 29.3, timing 25.0, dac 18.5, model 17.7 and its
   fault about as much again, operating 10.0, hyst 7.6, channel 5.6, the other decks 2.5.
   The stretch aims of 20 minutes and 100 CPU-minutes are not met. A first CI of commit
   72121cb, the same circuits and benches, started while other simulations still ran on the
   machine and took 28 minutes and 167.3 CPU-minutes, with every figure the same.

   Every row passed. Against the CI run of commit 4c8d461 every row's figure stayed within
   2%, 0.5 ps or 0.02 mV, but model_agreement at ff_1v26_m30c, which went from 8.63 to
   8.04 ps through the coarser steps of the model bench's block runs, the model's own step
   and the comparator fit (8.17 ps with the same steps in a run before the trip sweep
   started from rest), and the smallest DNL of the 30 DAC samples, 0.0140 to 0.0124 LSB
   (mean 0.0172 to 0.0166 LSB), through the tighter tolerance of the DAC sweep. The
   hysteresis samples kept their mean and spread (offset -0.81 mV mean, 1.64 mV sigma;
   high_mv sigma 1.23 mV).

   What is left is mostly simulation that the rows need at their present step: a Newton
   iteration of the whole channel costs about 10 ms (1,000 PSP devices and 260 rppd
   units), the baseline transients need their 20 ps step, every cold operating point costs
   5 to 15 s, and the planted model fault reruns the whole model bench at every corner.

Sign-off time with the two-stage discriminator
   The first whole sign-off of the two-stage channel (``make signoff`` in the working tree,
   with three other simulations on the machine) took 36.5 minutes and 200.7 CPU-minutes for
   signoff/court.toml alone, and the timing bench at ss_1v14_m30c ran 15.3 minutes. The
   extracted discriminator holds 291 devices instead of 225, the preamplifier's devices are
   half as wide again, and the timing bench gained the corrected-time hits and the supply
   bench the drift. What changed:

   - The hits and supply benches take the operating codes from court/codes.py instead of
     running the procedure, and the timing bench holds the table to the procedure with its
     operating_codes row. The supply steps moved from the timing bench to the supply bench.
   - The baseline transients of the hits bench step at 40 ps instead of 20 ps. At tt
     baseline_after_large went from 3.61 to 3.53 ps and baseline_train from 0.97 to
     0.81 ps, and the bench from 4.9 to 3.5 minutes.
   - The drift transients step at 40 ps instead of 20 ps: 1.465 and 1.465 ps/mV, 0.991 and
     0.988 ps/K at tt, 6.0 against 3.4 minutes for the bench.
   - The corrected-time hits run in one transient, 20 ns apart, at 40 ps, and the slews at the
     crossings come from a quadratic through two samples on either side instead of the
     secant of the two around the crossing, which at 40 ps is several percent off on the
     foot of a pulse. At tt the corrected jitter went from 40.5 ps (two transients at 10 and
     20 ps) to 41.3 ps (one at 20 ps, secant) and 41.6 ps (40 ps, quadratic), sr from 19.8
     to 20.3 ps and jitter_10fc from 21.3 to 21.4 ps.
   - The procedure sweeps hysteresis code 2 alone, and code 3 only if code 2 stays under one
     sigma, which spares ss_1v14_m30c one sweep.
   - The model bench's preamplifier and discriminator runs step at 40 ps instead of 20 ps.
     At the five corners model_agreement went from 10.7, 6.6, 6.7, 10.7 and 14.8 ps to
     10.7, 7.3, 8.7, 10.9 and 15.2 ps, walk_residual stayed at 0.025 to 0.038 ps rms, and the
     bench went from 24.1 to 15.8 run-minutes (CI runs of commits 572b59a and b279ef8). The
     agreement transient then went from 10 to 20 ps, with the 6 pF slew of the timing bench:
     model_agreement 11.1, 7.3, 8.7, 11.5 and 15.7 ps, jitter_10fc_6pf within 0.4 ps (CI run of
     commit 21741a5).

   The CI runs on clean clones, with nothing else on the machine, gave:

   ========  ==========  ===========  ================================================
   commit    wall (min)  CPU (min)    longest run
   ========  ==========  ===========  ================================================
   572b59a   28          171.8        11.0 min, timing at ss_1v14_m30c
   b279ef8   24          151.0        8.6 min, timing at ss_1v14_m30c
   21741a5   24          147.8        7.8 min, timing at ss_1v14_m30c
   ========  ==========  ===========  ================================================

   Between 572b59a and b279ef8 go the 40 ps steps of the drift, baseline and model block
   runs, the single corrected-time transient with quadratic slews, the lone code 2 sweep and
   the narrower trim and margin sweeps. 21741a5 adds the 20 ps steps of the 6 pF slew and the
   model's agreement transient. In the last run the specification rows took 127.6
   run-minutes: timing 24.8, supply 17.9, hits 17.9, dac 17.4, model 14.4, hyst 14.1,
   operating 12.5, channel 5.8, the other decks 2.9. The figures of the other benches stayed
   the same between the three runs.

KLU in the channel's DC sessions
   After the DAC bench showed KLU leaving levels up to 70 uV off after gmin stepping, we ran
   the operating procedure at tt_1v20_27c twice on one netlist, once as it stands and once
   from a scratch copy that passes ``klu=False`` to every DC session (levels, locate, the
   resistance without the DC aid, the hysteresis sweeps and the trim, whose downward sweep
   was then a plain ``.dc`` of the code), with codes 2 and 3 swept as well. The netlist had the redesigned preamplifier and discriminator, with
   court_disc extracted from the redrawn layout and the other blocks as schematics, and no
   mismatch. Every DC session went through dynamic gmin stepping with either solver. The
   two runs went side by side on a machine running other simulations. Results:

   ===================================  ==============  ==============
   figure                               KLU             sparse
   ===================================  ==============  ==============
   DAC step                             1.000367 mV     1.000367 mV
   gain at the trip                     17.4755         17.4755
   gain-stage noise                     7.96860 mV      7.96859 mV
   hysteresis, code 0                   0.000000 mV     0.000000 mV
   hysteresis, code 1                   0.700002 mV     0.700007 mV
   hysteresis, code 2                   2.500024 mV     2.500026 mV
   hysteresis, code 3                   5.300059 mV     5.300055 mV
   offset, hysteresis, threshold code   129, 1, 131     129, 1, 131
   procedure time                       127 s           175 s
   ===================================  ==============  ==============

   The rising and falling trips of all four codes (in ``sig`` - ``thr``) agreed within
   6 uV, 6% of the 0.1 mV fine step, and the trips read at the gain-stage output, where the
   corrected-time estimate takes its crossings, within 0.11 mV there (6 uV at ``sig``). The
   DAC bench's fault therefore does not reach the procedure at tt: its trips sit on the
   interpolated grid and both solvers land on the same points. KLU saved 27% of the time,
   mostly in the resistance without the DC aid (6 s against 23 s) and the hysteresis sweeps
   (88 s against 120 s). Only tt was run, so ss_1v14_m30c, where the gmin stepping is
   longest, is still open.

Corrected hit time
------------------

The figures in this section come from scratch decks unless they name a sign-off bench: the
schematic bias, preamplifier and discriminator with ``thr`` held by an ideal level through
20 kOhm and 3 pF, the threshold at the rising trip plus ceil(5 sigma / LSB) codes, and 6, 9,
10, 11 and 20 fC hits. f' there is taken from the 9 and 11 fC hits. "Extracted" figures come
from ``signoff sim signoff/court.toml timing`` with the drawn discriminator.

Comparator walk multiplied by the release noise
   The released discriminator (one gain stage, comparator on ``gp``/``gn``) gave a corrected
   jitter of 45 ps at tt in the scratch deck at hysteresis code 2, with sr 19.9 ps, sf 217 ps
   and f' -0.195. Its ``out`` rose 0.55 ns after the gain stage crossed the trip, and that
   delay shrank by 12 ps from 9 to 11 fC, a third of the TOA's walk. For a pulse that scales
   with charge, f' sf is about sr Vth/Vrel, so the corrected jitter is about
   sr sqrt((1 + f')^2 + (Vth/Vrel)^2 (1 + c)^2), where c is the comparator's share of the
   TOA walk over the linear stages' own. The fix is more gain ahead of the comparator, so a
   second resistive-load pair now drives it.

Second stage pushed the comparator pair into triode
   The first cut of the second stage (16 um pair at 0.25 um, 4.2 kOhm loads straight to
   vdd) put ``g2p`` and ``g2n`` at 0.94 V, and the comparator pair, with its drains at
   vdd minus a PMOS Vsg, ran in triode. Code 2 lost its hysteresis altogether. A common
   1.4 kOhm resistor above the two loads drops the outputs to 0.75 V, the first stage's
   level, without touching the differential gain.

Preamplifier current for the raw jitter
   With the two stages the scratch deck gave 39.9 ps at tt and 40.0 ps at ss_1v14_50c, and
   the second stage's pole had moved sr at tt from 21.8 ps (first stage) to 23.3 ps. The
   slew at a 5 sigma threshold is set by the foot of the pulse, so a faster, quieter
   preamplifier helps most. At 900 uA instead of 600 uA (every device scaled at its
   density) sr fell to 19.2 ps at tt and 21.2 ps at ss_1v14_50c, and the corrected jitter
   to 33.4 and 39.5 ps. The phase margin rose from 73 to 77 deg to 83 to 87 deg. The
   comparator tail went from 159 to 240 uA at the same time (38.0 ps at ss_1v14_50c). The
   channel takes 1.89 mW at tt (channel bench, extracted discriminator).

Attempts that did not pay
   Each was run at tt and ss_1v14_50c in the scratch deck, and none went in.

   - A faster first stage (318 uA, 2.8 kOhm loads, gain kept): 33.5 and 39.3 ps for 0.13 mW
     more.
   - A wider comparator pair (12 or 16 um at 0.25 um): its gates slowed the second stage,
     37.8 and 42.8 ps.
   - A second-stage gain of 20 to 23 instead of 17: 35.9 and 43.4 ps with the extraction's
     capacitance added by hand, no change, because the comparator's delay still moved by
     20 ps from 9 to 11 fC.
   - A fixed cross-coupled pair of 17 fingers against 16 diode fingers, for regeneration at
     every code: code 1 rose to 1.16 mV at tt and the corrected jitter stayed at 36.9 and
     44.7 ps.
   - Constant sinks of 25 to 50 uA on ``cn`` and ``cp`` to cut the latch's swing, with the
     tail reduced to keep the power: 36.3 to 36.7 and 43.0 to 43.6 ps.
   - Cf of 16 or 12 fF instead of 27 fF: the noise rose with the bandwidth, 33.3 and 38.9 ps.
   - Hysteresis code 0: the trip sits lower, so the threshold does too, and the slew at it
     is smaller; 44.8 and 53.1 ps.

Extraction slowed the comparator
   On the first drawing of the two-stage discriminator the timing bench gave 43.8 ps at tt
   and 53.3 ps at ss_1v14_50c, against 35.9 and 37.7 ps on the schematic, and f' went from
   -0.096 to -0.147 at tt. The extraction put 35 and 43 fF of wiring on ``cn`` and ``cp``
   (20 and 26 fF of it to vdd over the n-well, 6.8 fF between them) against a few fF of
   devices, so the latch regenerated slowly and its delay followed the overdrive more. With
   ``cn`` and ``cp`` on the poly bars of the PMOS rows (20.3 and 11.5 fF, 2.3 fF between
   them) the bench gave 40.5 ps at tt and 48.5 ps at ss_1v14_50c. At ss_1v14_50c sr is
   22.5 ps, f' -0.131 and sf 339 ps, so f' sf alone is 44 ps. The comparator still adds about
   60% to the TOA walk of the linear stages, and a latch that follows the second stage within
   a few tens of picoseconds would need several times the current or a fraction of the node
   capacitance. The row is left unmet with its best figures (doc/results.rst).

Corrected time moved with the supply
   The supply bench (extracted discriminator, tt_1v20_27c) moved the 10 fC hit's TOA by
   -0.61 ps/mV and its TOT by -6.3 ps/mV over vdd -10 to +10 mV, so with f' = -0.133 the
   corrected time moved by 1.45 ps/mV against 1 ps/mV. The released channel moved 3.7 ps/mV,
   most of it through its larger f'. The temperature row holds at tt with 0.99 ps/K. In the
   scratch deck the gain-stage output crossed its release level 76 ps earlier at +10 mV than
   at -10 mV, while its rising crossing moved only 2.6 ps, so the tail of the preamplifier's
   pulse sets the TOT's move. Two attempts did not pay:

   - The preamplifier's load at 0.5 um instead of 0.25 um (width doubled, same overdrive),
     for less channel-length modulation: the TOT moved -5.1 ps/mV, but the heavier output
     node raised f', and the corrected time moved 1.55 ps/mV (supply bench, tt, in a
     scratch copy of the channel).
   - A single-ended stage twice as strong (64 uA sink): ``out`` rose 52 ps and fell 180 ps
     earlier, and the TOT's move with the supply did not change (scratch deck).

   The row is left unmet with its best figure.

Corrected time moved with the temperature at ss_1v14_50c
   The temperature row holds at four corners (0.35 to 1.20 ps/K) but not at ss_1v14_50c,
   where the TOT moves 11.6 ps/K and the TOA 0.56 ps/K, so with f' = -0.133 the corrected
   time moves 2.10 ps/K against 2 ps/K (CI run of commit 21741a5). The released channel moved
   4.2 ps/K at tt. The longer preamplifier load above cut the TOT's move at tt from 7.7 to
   5.5 ps/K, but its larger f' left the corrected time's move nearly as it was, 0.96 against
   0.99 ps/K (supply bench, scratch copy, tt only; it was not run at ss_1v14_50c). The
   stronger single-ended stage left the TOT's move as it was. The row is left unmet with its
   best figure.

Code sweep flipped inside the hysteresis window
   At ss_1v14_50c the procedure's downward code sweep at hysteresis code 2 read ``out`` high
   at codes 129 and 128 and low again at 127. With the second stage, code 2 spans 2.5 mV,
   more than two DAC steps, and a code step that fell into dynamic gmin stepping (a singular
   node of the DAC tree) restarted the solution, which landed in the high state inside the
   window. ``rshunt`` did not help, since the singular node is inside an rppd model. The
   sweep is now a two-level .dc: for each code, sig is first pulled 10 mV plus twice the
   hysteresis below the falling trip, where only the low state exists, and the current then
   walks back to zero in eight steps. The same deck then read low down to code 127 and
   high from 126, as the current sweeps predict.

Channel model
-------------

Comparator delay with one time constant
   The first model comparator had a single time constant for both directions. Fitted to the
   delays of 2, 5 and 20 mV steps at tt, its errors alternated in sign between the rising and
   falling edge of each step (-129 and +155 ps at 2 mV) because the circuit's comparator
   slews at different rates up and down. The comparator state now has a time constant for
   each direction, as the buffer already had, and the same fit misses by 35 ps at most.

Model fast on a real hit
   Fitted to steps alone, the model reached the threshold on a 10 fC hit 21 ps early at tt
   and 42 ps early at ss_1v14_50c, against 30 ps allowed. The steps put the comparator in a
   regime that a hit never reaches: a hit crosses the trip on a slope that slows towards its
   peak. The discriminator's delay run now also replays the 6, 10 and 20 fC pulses recorded
   by the preamplifier run, resting at the operating threshold's distance below the trip, and
   the fit weighs the rising edges fully and the falling ones at 0.3. At tt the model's TOA
   then came within 2 ps of the transistor channel.

Model late after the preamplifier fit was narrowed
   With the preamplifier's linear fit cut to the first 12 ns of each pulse on a 10 ps
   grid, the whole run at every corner put the model's TOA 14 to 26 ps late (ff_1v26_50c
   26.4 ps against 30 allowed), where the same runs had been 0.1 to 11 ps off. Of the 18 ps
   at tt, about 11 ps came from the model's pulse reaching the threshold late, because the
   fit spent its weight on the long tail, and 16 ps from the discriminator deciding faster in
   the channel than on the replayed pulse. Refitting the same runs' data showed that weighing
   the replayed hits more only made it worse (32.9 ps at ff_1v26_50c). The fit now runs over
   24 ns again and weighs the first 3 ns of each pulse four times, which gave 6 to 14 ps on
   the same data at ff_1v26_50c, ss_1v14_50c and tt, at the cost of a model TOT that is 0.3
   to 0.5 ns long. No row judges the TOT, and the walk correction is judged on the model's
   own TOT.

Preamplifier fit too slow
   The first preamplifier fit integrated the clipped equations with solve_ivp at every
   step of the optimiser and took 270 s at tt. The four linear parameters are now fitted
   with the state-space response (scipy's lsim, exact for the triangular current on a 5 ps
   grid), and only the clip level is fitted on the 100 fC pulse with the full equations.
   The fit takes about 45 s.

Gain stages with two poles
   With the second gain pair in the discriminator, g2p - g2n is the last linear stage ahead
   of the comparator, so the block runs now read that pair in the transfer, .ac and .noise
   runs. At tt the response falls from 17.0 to 7.0 at 1 GHz with 104 degrees of lag, more
   than one pole gives. One pole (359 MHz) missed the complex response by 3.2% rms up to the
   3 dB point and by 6.3% down to 0.3 of the gain, where two poles (588 MHz and 1.06 GHz)
   miss by 0.8% and 1.3%.

   court_gain_model now takes sig - thr through the first pole to an internal node, limits
   it as ``vlimit tanh(again x / vlimit)`` and then applies the second pole. The limit sits
   between the poles, in the second pair, because that pair sees five times the input and
   saturates first. Both poles are fitted to the .ac response down
   to 0.3 of the gain, the lower one first. The input noise sits on the first pole's node
   and is scaled by the noise bandwidth of the two poles, ``pi/2 p1 p2 / (p1 + p2)``. With a
   single pole the same bench at tt gave a TOA 6.1 ps off and a delay fit of 46.6 ps rms,
   against 5.7 and 40.5 ps with two. The gain is small, but the second pole costs no
   simulation time.

Operating codes differ between corners
   The procedure now takes the smallest hysteresis code at one noise sigma or more, so the
   model bench no longer uses one pair of codes everywhere. It reads the threshold code and
   hysteresis code of its corner from the table in court/codes.py, which the hits and supply
   benches use as well, and the timing bench fails its operating_codes row when the
   procedure finds other codes. On the schematic the procedure gave (131, 2) at
   ss_1v14_50c, and on the first drawing of the cell (133, 2); on the compacted cell it gives
   (131, 1) there, which the table now holds with (131, 1) at tt_1v20_27c and ff_1v26_50c,
   (130, 1) at ff_1v26_m30c and (131, 2) at ss_1v14_m30c, where code 1 is 0.3 mV against a
   sigma of 0.41 mV.

Procedure stopped at ss_1v14_m30c
   The hits bench failed at ss_1v14_m30c in the procedure's plain run, where 2 nA into sig
   moved sig - thr by -2.2e8 V/A instead of about 7 MOhm. The cold operating point of the
   channel at code 128 did not converge, so ngspice fell back to a transient operating point
   that left thr at 0.25 V, because its 4.8 MOhm and 3 pF filter had not charged. Started
   from the nodesets of the locate run (without KLU, which refuses .nodeset), the plain run
   gave 7.1 MOhm and the procedure found codes 131 and 2. The procedure's plain run now
   starts from those nodesets on the sparse solver itself.

Model rows with the two-stage discriminator
   The model bench took 1.8 to 2.5 minutes and 109 to 145 CPU-seconds at each corner on
   schematics, with up to four other simulations on the machine, against 17.7 run-minutes
   for the five corners in the last CI. The planted fault thr_filter_cap_small still fails model_agreement, with
   55.2 ps at tt and 49.3 ps at ff_1v26_50c.

   .. list-table::
      :header-rows: 1

      * - corner
        - walk_residual (ps rms)
        - model_agreement (ps)
      * - tt_1v20_27c
        - 0.036
        - 5.67
      * - ss_1v14_m30c
        - 0.029
        - 0.44
      * - ss_1v14_50c
        - 0.057
        - 3.76
      * - ff_1v26_m30c
        - 0.043
        - 5.07
      * - ff_1v26_50c
        - 0.041
        - 10.68
