# COURT

COURT is one analog front-end channel of a hybrid timing pixel chip for Low Gain Avalanche
Diode (LGAD) sensors. It turns the charge of a sensor hit into an edge pair on `out`: the
rising edge marks the time of arrival (TOA) and the pulse width is the time over threshold
(TOT), which later corrects the walk of the TOA. The channel is built on IHP SG13G2 with
sg13_lv MOS at 1.2 V (1.14 to 1.26 V, -30 to +50 C), from hand-written SPICE.

```
           vinj inj inj_en
              |   |   |
           +--------------+
           |   court_inj  |--+
           +--------------+  |  in   +--------------+  sig   +--------------+
  sensor ====================+======| court_preamp |=======>|  court_disc  |===> out (TOA, TOT)
  (3 pF, bump)                      | TIA, AC cpl  |        | gain, comp,  |<=== hyst[1:0]
                                    +--------------+        | buffer       |
                                         ^ vmid             +--------------+
                                         |                         ^ thr
  dac[7:0] ===>+--------------+ vmid ----+                         |
               |  court_dac   |------------------------------------+
               | string, tree,| thr
               | RC filter    |
               +--------------+      court_bias (beta multiplier, start-up) feeds pb, nb, ncas
```

The sensor pulls electrons out of `in`, and the cascoded common-source preamplifier (900 uA)
with a 20 kOhm feedback resistor turns the charge into a positive pulse of about 43 mV at 10 fC (tt, model bench of the CI run of commit 21741a5).
Its PMOS load is a current source whose gate is filtered to vdd, so a supply step leaves the
load current alone. A 3 pF coupling capacitor and a 4.8 MOhm resistor to `vmid` put the
pulse on the DAC's centre level with a time constant of about 16 us, so the threshold is
`(code - 128)` steps of about 1 mV above the baseline whatever the preamplifier's DC level
does, and a 60 fC hit leaves under 0.1 mV of undershoot. The DAC is a string of 256 rppd
units fed by resistors from the rails, so one step is vdd/1200 and `vmid` rests at 2/3 vdd.
Its output filter uses the same 4.8 MOhm and 3 pF as the coupling, and `vmid` leaves the
string through a replica of the switch tree's path, so a slow supply move (below about 1 MHz)
reaches `sig` and `thr` alike and cancels at the discriminator. Faster moves do not cancel: the
supply bench of the CI run of commit 831b6b8 (extracted discriminator) gives -25.5 to -21.7 dB
from vdd to `sig - thr` at 10 MHz and -8.0 to -6.3 dB at 100 MHz over the corners (-52.4 to
-36.3 dB at 1 MHz). The discriminator amplifies the difference about 17 times in two NMOS
gain stages, decides in a comparator whose cross-coupled loads give a hysteresis set by
`hyst[1:0]`, and drives `out` through a buffer. The second gain stage keeps
the comparator's delay from following the size of the hit, because the hit time that a user
takes is the TOA corrected by the TOT, and the correction multiplies the release edge's noise
by the walk slope. `inj` with `inj_en` high injects 50 fF times `vinj` (10 fC at 0.2 V) for
calibration. The bias block is a constant-gm beta multiplier, so gains set by gm times a
resistor hold over the corners, and its `nb` line carries 2 pF so that the comparator's flips
do not disturb the bias of the next hit.

## Results

The table below is from the whole `signoff run signoff/court.toml` of a CI run (`.ci/run` on a
clean clone of commit 21741a5, 2026-12-21), made from that run's folder by `python3 -m
court.results build/signoff/court signoff/court.toml ROWS`. The netlist column names what each
row simulated, read from the run's own cells.spice files: the discriminator from its extracted
layout (capacitance only) wherever a bench uses it, and the other four blocks as schematics.
The last two rows come from the channel model, fitted at each corner to block runs with the
extracted discriminator and compared there with one transistor channel transient. The jitter
figures are estimates: the total .noise at the output of the discriminator's second gain stage
over the slew there. Rows with samples run fixed-seed mismatch at tt, and the disc_gain_span
row runs at 1.14 V and -30 C at every process corner. In that run signoff/court.toml ended
**SIGNOFF OPEN** after 22 minutes, with three rows of the project's own not met and listed in
signoff/pending (corrected_jitter_10fc, corrected_drift_vdd and corrected_drift_temp), and
signoff/court_disc.toml ended **SIGNOFF PASS** in about one. The whole CI took 24 minutes on 8 cores and 147.8 CPU-minutes,
within the budget of 30 minutes and 150 CPU-minutes, and no single run took more than 7.8
minutes (the timing bench at ss_1v14_m30c; doc/design_notes.rst, Sign-off time).

| row | unit | limit | netlist | tt_1v20_27c | ss_1v14_m30c | ss_1v14_50c | ff_1v26_m30c | ff_1v26_50c |
|---|---|---|---|---|---|---|---|---|
| edges_typical | edge pairs | at least 3, at most 3 | extracted court_disc | 3 |  |  |  |  |
| edges_corners | edge pairs | at least 3, at most 3 | extracted court_disc | 3 | 3 | 3 | 3 | 3 |
| edges_operating | edge pairs | at least 3, at most 3 | extracted court_disc | 3 | 3 | 3 | 3 | 3 |
| power | mW | at most 2 | extracted court_disc | 1.89 |  |  |  |  |
| jitter_10fc | ps | at most 40 | extracted court_disc | 21.4 | 22.8 | 24.3 | 22.8 | 19.2 |
| fires_6fc | 0/1 | at least 1 | extracted court_disc | 1 | 1 | 1 | 1 | 1 |
| threshold_five_sigma | sigma | at least 5 | extracted court_disc | 7.31 | 8.46 | 6.45 | 5.89 | 7.56 |
| jitter_6fc | ps | at most 40 (stretch) | extracted court_disc | 27.8 | 29.9 | 31.8 | 27.8 | 24.6 |
| jitter_10fc_6pf | ps | at most 40 (stretch) | extracted court_disc | 31.1 | 33.8 | 35.7 | 30.9 | 27.4 |
| hyst_low | mV | at most 0.5 | extracted court_disc | 0.0553 | 0.069 | 0.0636 | 0.0523 | 0.0512 |
| hyst_high | mV | at least 3 | extracted court_disc | 5.23 | 3.67 | 5.48 | 4.12 | 5.81 |
| disc_gain_span | ratio | at least 0.8 | extracted court_disc | 0.977 | 0.978 | 0.978 | 0.974 | 0.974 |
| dac_dnl | LSB | at most 0.5 | schematic | 0.0124 to 0.0245 (30 samples) |  |  |  |  |
| dac_monotonic | 0/1 | at least 1 | schematic | 1 to 1 (30 samples) |  |  |  |  |
| dac_noise | mV rms | at most 0.1 | extracted court_disc | 0.0395 | 0.0321 | 0.0381 | 0.0401 | 0.0434 |
| preamp_stability | deg | at least 60 | extracted court_disc | 84.9 | 82.1 | 85.3 | 82.4 | 85.7 |
| bias_startup | us | at most 20 | schematic | 0.28 | 0.384 | 0.436 | 0.167 | 0.219 |
| bias_live_current | uA | at least 5, at most 20 | schematic | 12.1 | 8.11 | 10.6 | 12.4 | 16 |
| supply_fast_edges | edges | at least 0, at most 0 | extracted court_disc | 0 | 0 | 0 | 0 | 0 |
| supply_slow_edges | edges | at least 0, at most 0 | extracted court_disc | 0 | 0 | 0 | 0 | 0 |
| supply_slow_excursion | mV | at most 1 | extracted court_disc | 0.428 | 0.463 | 0.425 | 0.401 | 0.407 |
| baseline_after_large | ps | at most 10 | extracted court_disc | 3.53 | 2.07 | 2.97 | 3.56 | 4.85 |
| baseline_train | ps | at most 10 | extracted court_disc | 0.814 | 0.753 | 1.32 | 1.46 | 0.659 |
| corrected_jitter_10fc | ps | at most 40 | extracted court_disc | 41.6 | 50.7 | 49.6 | 42.3 | 37.4 |
| corrected_drift_vdd | ps/mV | at most 1 | extracted court_disc | 1.46 | 2.53 | 2.29 | 1.16 | 1.03 |
| corrected_drift_temp | ps/K | at most 2 | extracted court_disc | 0.988 | 0.471 | 2.1 | 0.347 | 1.2 |
| hyst_rising | 0/1 | at least 1 | extracted court_disc | 1 | 1 | 1 | 1 | 1 |
| operating_codes_model | 0/1 | at least 1 | extracted court_disc | 1 | 1 | 1 | 1 | 1 |
| hyst_low_mismatch | mV | at most 0.5 | extracted court_disc | 0.0528 to 0.0571 (30 samples) |  |  |  |  |
| hyst_high_mismatch | mV | at least 3 | extracted court_disc | 4.52 to 5.93 (30 samples) |  |  |  |  |
| offset_in_trim | mV | at most 30 | extracted court_disc | 0.0343 to 2.88 (30 samples) |  |  |  |  |
| fires_6fc_mismatch | 0/1 | at least 1 | extracted court_disc | 1 to 1 (5 samples) |  |  |  |  |
| threshold_in_dac | 0/1 | at least 1 | extracted court_disc | 1 to 1 (5 samples) |  |  |  |  |
| walk_residual | ps rms | at most 10 | model, fitted to runs on extracted court_disc | 0.0268 | 0.0252 | 0.027 | 0.0252 | 0.0376 |
| model_agreement | ps | at most 30 | model, fitted to runs on extracted court_disc | 11.1 | 7.29 | 8.65 | 11.5 | 15.7 |

The limits are those of the specification (signoff/court.limits.toml). The rows from
bias_live_current to operating_codes_model, together with edges_operating and
threshold_five_sigma, are the project's own: the supply and baseline cases of the review of the
changes, the corrected hit time, the hysteresis codes and the operating codes of the reviews
of the released channel (doc/design_review.rst), and the discriminator and the operating
threshold under mismatch.

The channel's headline timing figure is the jitter of the TOA corrected by the TOT, estimated
as sqrt((1 + f')^2 sr^2 + f'^2 sf^2) from the .noise at the second gain stage, its slews at
the comparator's two trips and the walk slope f' = dTOA/dTOT of the bench's own hits. At 10 fC
it is 37.4 to 50.7 ps over the corners (41.6 ps at tt), over the project's 40 ps at four of
them, against 54 to 124 ps for the released channel. A seeded noise transient (`make noise`)
agrees with the estimate at tt and ss_1v14_50c. The raw TOA jitters by 19 to 24 ps
(jitter_10fc). The datasheet (doc/datasheet.rst, Hit time after correction) gives the figures
behind it, and doc/design_notes.rst the attempts to close the gap.

At the operating threshold the timing bench found an input noise sigma of 0.41 to 0.47 mV over
the corners, threshold code 131 (130 at ff_1v26_m30c) and hysteresis code 1 (0.7 to 0.9 mV at
the input), and code 2 (1.5 mV) at ss_1v14_m30c, where code 1 stays under one sigma. The
offset before trim, the centre of the discriminator's two trips at hysteresis code 0, was
-0.62 mV without mismatch and -0.33 mV mean with a sigma of 1.17 mV over the 30 mismatch
samples of the hyst bench (-2.74 to +2.88 mV). The channel model agreed with the transistor
channel's TOA at 10 fC within 7.3 to 15.7 ps over the corners, and the TOT walk correction leaves
0.025 to 0.038 ps rms on the model over 6 to 20 fC.

## Blocks and files

| block | file | current at tt |
|---|---|---|
| court_bias | spice/court_bias.spice | about 55 uA (core, start-up and cascode level) |
| court_preamp | spice/court_preamp.spice | about 920 uA |
| court_disc | spice/court_disc.spice | about 600 uA (gain stages 212 and 127, comparator 240, biasing, output stage) |
| court_dac | spice/court_dac.spice | 10 uA (string) |
| court_inj | spice/court_inj.spice | 0 static |

spice/court_channel.spice places the five blocks with estimated wire loads between them. The
discriminator is drawn by layout/court_disc.py (58.2 x 50.1 um, doc/court_disc_layout.png),
clean in the kit's DRC and matched in LVS by signoff/court_disc.toml, and every bench that
uses it simulates its extracted netlist (capacitance only). The other four blocks are
schematics. The benches are in benches/ (ngspice decks) and court/ (the command benches
`channel`, `timing`, `hits`, `supply`, `operating` and `model`, and the measurement and fitting code
that they use). The operating codes of each corner are kept in court/codes.py, and court/corrected.py
estimates the jitter of the corrected hit time. The channel model is model/court_channel.va, and court/walk.py is the TOT walk
correction. doc/datasheet.rst is the datasheet. doc/design_review.rst holds
the reviews of the plan and of the changes, doc/design_notes.rst the failures met while
designing, and doc/corners.rst the short benches at crossed corners (run on the released
channel with one gain stage and not run again since).

The kit capacitors that keep the supply and the hits out of the threshold comparison sit
inside the cells: the load gate's 5 pF (58 x 58 um) in court_preamp, the threshold filter's
3 pF (45 x 45 um) in court_dac beside the 3 pF coupling capacitor of court_preamp, and 2 pF
(36 x 36 um) on `nb` in court_bias.

## Running

The project needs the `signoff` command, which is the project's sign-off tool, ngspice with
the IHP SG13G2 kit under `$PDK_ROOT`, and OpenVAF (`openvaf`) for the channel model. Python needs numpy, scipy, pytest and matplotlib
(requirements.txt).

| command | what it does |
|---|---|
| `make sim` | the channel bench at tt (`signoff sim`), `CORNER=...` for another corner |
| `make layout` | the discriminator's GDS (build/gds/court_disc.gds) from layout/court_disc.py |
| `make layout-png` | doc/court_disc_layout.png from that GDS, drawn by layout/png.py |
| `make test` | the unit tests, the layout and the model, then `signoff run` on every configuration in signoff/ |
| `make crossed` | the short benches at crossed corners (corners/crossed.toml), outside sign-off, into doc/corners.rst |
| `make model` | build/model/court_channel.osdi from model/court_channel.va with OpenVAF |
| `make sweep` | the long record at tt (records/sweep.toml): the model from 1 to 100 fC on 3 and 6 pF and the walk correction on model and transistors, into build/sweep/ |
| `make noise` | the seeded noise transient at tt and ss_1v14_50c (records/noise.toml): 40 hits of 10 fC with noise shaped to the .noise density, their TOA, TOT and corrected time against the estimate, into build/noise/ |
| `make jitter` | raw and corrected jitter estimates from 6 to 60 fC at tt and ss_1v14_50c (records/jitter.toml), into build/jitter/ |
| `make tables` | doc/results.rst, doc/model_table.rst, doc/corrected_table.rst, doc/drift_table.rst and doc/sweep_table.rst for the datasheet, from the last sign-off run and the sweep |
| `make plots` | the datasheet figures in doc/plots/, drawn by court/plots.py from the last sign-off run (`PLOT_RUN=...`), the sweep records (`PLOT_SWEEP=...`) and the jitter record (`JITTER_RUN=...`) without simulating |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending, which also lists every
part not built yet.
