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
with a 20 kOhm feedback resistor turns the charge into a positive pulse of about 45 mV at 10 fC.
Its PMOS load is a current source whose gate is filtered to vdd, so a supply step leaves the
load current alone. A 3 pF coupling capacitor and a 4.8 MOhm resistor to `vmid` put the
pulse on the DAC's centre level with a time constant of about 16 us, so the threshold is
`(code - 128)` steps of about 1 mV above the baseline whatever the preamplifier's DC level
does, and a 60 fC hit leaves under 0.1 mV of undershoot. The DAC is a string of 256 rppd
units fed by resistors from the rails, so one step is vdd/1200 and `vmid` rests at 2/3 vdd.
Its output filter uses the same 4.8 MOhm and 3 pF as the coupling, and `vmid` leaves the
string through a replica of the switch tree's path, so a supply step reaches `sig` and `thr`
alike and cancels at the discriminator. The discriminator amplifies the difference about 17
times in two NMOS gain stages, decides in a comparator whose cross-coupled loads give a
hysteresis set by `hyst[1:0]`, and drives `out` through a buffer. The second gain stage keeps
the comparator's delay from following the size of the hit, because the hit time that a user
takes is the TOA corrected by the TOT, and the correction multiplies the release edge's noise
by the walk slope. `inj` with `inj_en` high injects 50 fF times `vinj` (10 fC at 0.2 V) for
calibration. The bias block is a constant-gm beta multiplier, so gains set by gm times a
resistor hold over the corners, and its `nb` line carries 2 pF so that the comparator's flips
do not disturb the bias of the next hit.

## Results

The table below is from the whole `signoff run signoff/court.toml` of a CI run (`.ci/run` on a
clean clone of commit 66e8232, 2026-12-20), made from that run's folder by `python3 -m
court.results build/signoff/court signoff/court.toml ROWS`. The netlist column names what each
row simulated, read from the run's own cells.spice files: the discriminator from its extracted
layout (capacitance only) wherever a bench uses it, and the other four blocks as schematics.
The last two rows come from the channel model, fitted at each corner to block runs with the
extracted discriminator and compared there with one transistor channel transient. The jitter
figures are estimates: the total .noise at the gain-stage output divided by the slew there at
the threshold crossing. Rows with samples run fixed-seed mismatch at tt, and the disc_gain_span
row runs at 1.14 V and -30 C at every process corner. In that run signoff/court.toml ended
**SIGNOFF PASS** after 20 minutes and signoff/court_disc.toml **SIGNOFF PASS** in under one.
The whole CI took 21 minutes on 8 cores and 131.1 CPU-minutes, within the aims of 30 minutes
and 150 CPU-minutes, and no single run took more than 6.8 minutes (doc/design_notes.rst, Sign-off
time).

| row | unit | limit | netlist | tt_1v20_27c | ss_1v14_m30c | ss_1v14_50c | ff_1v26_m30c | ff_1v26_50c |
|---|---|---|---|---|---|---|---|---|
| edges_typical | edge pairs | at least 3, at most 3 | extracted court_disc | 3 |  |  |  |  |
| edges_corners | edge pairs | at least 3, at most 3 | extracted court_disc | 3 | 3 | 3 | 3 | 3 |
| edges_operating | edge pairs | at least 3, at most 3 | extracted court_disc | 3 | 3 | 3 | 3 | 3 |
| power | mW | at most 2 | extracted court_disc | 1.28 |  |  |  |  |
| jitter_10fc | ps | at most 40 | extracted court_disc | 21.7 | 22.1 | 23.6 | 17.7 | 19.8 |
| fires_6fc | 0/1 | at least 1 | extracted court_disc | 1 | 1 | 1 | 1 | 1 |
| threshold_five_sigma | sigma | at least 5 | extracted court_disc | 6.22 | 6.33 | 5.89 | 6.78 | 6.13 |
| jitter_6fc | ps | at most 40 (stretch) | extracted court_disc | 28.4 | 30.6 | 31.9 | 23.5 | 25.2 |
| jitter_10fc_6pf | ps | at most 40 (stretch) | extracted court_disc | 32.3 | 35.3 | 37.1 | 26.9 | 28.9 |
| hyst_low | mV | at most 0.5 | extracted court_disc | 0.071 | 0.089 | 0.0809 | 0.0677 | 0.0643 |
| hyst_high | mV | at least 3 | extracted court_disc | 6.9 | 5.21 | 7.52 | 5.48 | 7.52 |
| disc_gain_span | ratio | at least 0.8 | extracted court_disc | 0.976 | 0.977 | 0.977 | 0.974 | 0.974 |
| dac_dnl | LSB | at most 0.5 | schematic | 0.0124 to 0.0245 (30 samples) |  |  |  |  |
| dac_monotonic | 0/1 | at least 1 | schematic | 1 to 1 (30 samples) |  |  |  |  |
| dac_noise | mV rms | at most 0.1 | extracted court_disc | 0.0397 | 0.0322 | 0.0383 | 0.0403 | 0.0436 |
| preamp_stability | deg | at least 60 | extracted court_disc | 76.3 | 74.3 | 77.6 | 73.3 | 76.7 |
| bias_startup | us | at most 20 | schematic | 0.28 | 0.384 | 0.436 | 0.167 | 0.219 |
| bias_live_current | uA | at least 5, at most 20 | schematic | 12.1 | 8.11 | 10.6 | 12.4 | 16 |
| supply_fast_edges | edges | at least 0, at most 0 | extracted court_disc | 0 | 0 | 0 | 0 | 0 |
| supply_slow_edges | edges | at least 0, at most 0 | extracted court_disc | 0 | 0 | 0 | 0 | 0 |
| supply_slow_excursion | mV | at most 1 | extracted court_disc | 0.429 | 0.465 | 0.427 | 0.401 | 0.408 |
| baseline_after_large | ps | at most 10 | extracted court_disc | 3.03 | 2.52 | 2.59 | 3.59 | 5.02 |
| baseline_train | ps | at most 10 | extracted court_disc | 3.21 | 2.55 | 3.8 | 1.92 | 2.53 |
| hyst_low_mismatch | mV | at most 0.5 | extracted court_disc | 0.0695 to 0.0744 (30 samples) |  |  |  |  |
| hyst_high_mismatch | mV | at least 3 | extracted court_disc | 4.92 to 9.68 (30 samples) |  |  |  |  |
| offset_in_trim | mV | at most 30 | extracted court_disc | 0.076 to 3.83 (30 samples) |  |  |  |  |
| fires_6fc_mismatch | 0/1 | at least 1 | extracted court_disc | 1 to 1 (5 samples) |  |  |  |  |
| threshold_in_dac | 0/1 | at least 1 | extracted court_disc | 1 to 1 (5 samples) |  |  |  |  |
| walk_residual | ps rms | at most 10 | model, fitted to runs on extracted court_disc | 0.0959 | 0.233 | 0.0781 | 0.188 | 0.0301 |
| model_agreement | ps | at most 30 | model, fitted to runs on extracted court_disc | 9.46 | 11.9 | 6.41 | 8.04 | 13.3 |

The limits are those of the specification (signoff/court.limits.toml). The rows from
bias_live_current to threshold_in_dac, together with edges_operating and threshold_five_sigma,
are the project's own: the supply and baseline cases of the review of the changes (doc/design_review.rst), and the
discriminator and the operating threshold under mismatch. At the operating threshold the timing
bench found an input noise sigma of 0.48 to 0.55 mV over the corners, hysteresis code 2 (0.3 to
0.9 mV at the input) and threshold code 131 at every corner.

In the same run, a 2 mV supply step with a 1 ns edge moved sig minus thr by at most 0.60 mV
(0.065 to 0.074 fC per mV), and the transfer from vdd to sig minus thr was -56 to -38 dB at
1 MHz, -27 to -23 dB at 10 MHz and -8.1 to -6.9 dB at 100 MHz.

The offset before trim, the centre of the discriminator's two trips at hysteresis code 0, was
-0.54 mV without mismatch and -0.81 mV mean with a sigma of 1.64 mV over the 30 mismatch samples
of the hyst bench (-3.83 to +2.39 mV, extracted discriminator, same run). The DAC code is its
trim: in the five samples of the operating bench the offset code moved by up to two steps and the
threshold code landed between 129 and 133.

In the same run, the channel model (model/court_channel.va) agreed with the transistor channel's
TOA at 10 fC (extracted discriminator) within 6.4 to 13.3 ps over the corners. On the model,
the TOT walk correction of court/walk.py leaves 0.03 to 0.23 ps rms over 6 to 20 fC. The model's
TOT was 0.20 to 0.46 ns longer than the transistors' in the CI run of commit 4c8d461, the last
whose model bench ran the transistor pulse to its end. The datasheet (doc/datasheet.rst) gives
the model's fitted parameters, the long record of `make sweep` and the cross-checks on
transistors.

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
| `make tables` | doc/results.rst, doc/model_table.rst and doc/sweep_table.rst for the datasheet, from the last sign-off run and the sweep |
| `make plots` | the datasheet figures in doc/plots/, drawn by court/plots.py from the last sign-off run (`PLOT_RUN=...`) and the sweep records (`PLOT_SWEEP=...`) without simulating |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending, which also lists every
part not built yet.
