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
   gate), because the supply ramp alone brings the core up in simulation. bias_startup
   shows that the bias starts, not that its start-up works from the zero-current state, and
   that stays open in signoff/pending. The planted circuit fault is therefore the slip of
   the first core (the K = 4 device written as ``w=1u ng=4``), which fails bias_live_current
   at every corner.

Preamplifier and injector
-------------------------

Cascode out of saturation at ff, 50 C
   The output rests at the input device's Vgs, only 0.44 V at ff, 50 C, which left the
   cascode 8 mV from saturation. A 39 kOhm rhigh from the input to ground lifts the output
   about 0.12 V above the input, and every device now keeps at least 115 mV of margin.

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
   tap at 2/3 vdd with about 26.5 kOhm of source resistance, and the ``pb`` and ``nb`` ports
   are left unused.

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
   at its trip and the operating point of .noise failed to converge. The noise run now
   holds the comparator at code 3, which has one stable state there and does not add to
   the noise at the gain-stage output.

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
