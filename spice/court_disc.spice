* COURT discriminator: two gain stages, hysteretic comparator, output buffer

.subckt court_disc sig thr hyst0 hyst1 nb out vdd vss

* first gain stage
xm1 gn sig gtail vss sg13_lv_nmos w=48u l=0.5u ng=24
xm2 gp thr gtail vss sg13_lv_nmos w=48u l=0.5u ng=24
* Near weak inversion for gm, so the stage noise stays near 0.12 mV at the
* input. At 48 um the drains and Cgd leave gn, gp and sig light. Gain about 5.3.
xm3 gtail nb vss vss sg13_lv_nmos w=20u l=1u ng=10
* 20 units, 212 uA at tt
xr1 vdd gn vss rppd w=1u l=16u
xr2 vdd gp vss rppd w=1u l=16u
* 4.2 kOhm, so the drains sit near 0.75 V. Narrow bars for less parasitic capacitance.

* second gain stage
xm40 g2p gn g2tail vss sg13_lv_nmos w=16u l=0.25u ng=8
xm41 g2n gp g2tail vss sg13_lv_nmos w=16u l=0.25u ng=8
* Short and narrow, because its gates load gn and gp. Its offset counts
* divided by the first stage's gain.
xm42 g2tail nb vss vss sg13_lv_nmos w=12u l=1u ng=6
* 6 units, 127 uA at tt
xr5 vdd g2top vss rppd w=2u l=11u
xr3 g2top g2n vss rppd w=1u l=16u
xr4 g2top g2p vss rppd w=1u l=16u
* 4.2 kOhm loads for a gain near 3.3, so the comparator sees about 17 mV for
* each mV at sig. The common 1.4 kOhm drops the outputs to the first stage's
* level near 0.75 V; at 0.94 V the comparator pair went into triode and code 2
* lost its hysteresis.

* comparator tail bias
xm4 pl nb vss vss sg13_lv_nmos w=1u l=1u
xm5 pl pl vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xm6 nl pl vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xm7 nl nl vss vss sg13_lv_nmos w=5u l=1u ng=5
* The unit current is copied into a diode five times wider than the bias
* device, so the comparator tail gets a low Vdsat.

* comparator
xm8 cn g2p ctail vss sg13_lv_nmos w=6u l=0.5u ng=3
xm9 cp g2n ctail vss sg13_lv_nmos w=6u l=0.5u ng=3
* Kept at 6 um, because its gates load the second stage. At 12 um and 0.25 um
* the slower g2p and g2n cost 2 ps of jitter at ss, 50 C.
xm10 ctail nl vss vss sg13_lv_nmos w=114u l=1u ng=38
* 23 units, 240 uA at tt, so the comparator follows the second stage closely
* and its delay hardly depends on the overdrive

* comparator loads
xm11 cn cn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
xm12 cp cp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
xm13 cn cp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
xm14 cp cn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
* Minimum-length loads at 0.15 um a finger keep cn and cp light, which sets
* the delay. The fixed pair equals the diodes, so code 0 has no hysteresis.

* switched cross-coupled pairs
xm15 cn cp s0n vdd sg13_lv_pmos w=0.75u l=0.13u ng=5
xm16 cp cn s0p vdd sg13_lv_pmos w=0.75u l=0.13u ng=5
xm17 s0n h0b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
xm18 s0p h0b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
xm19 cn cp s1n vdd sg13_lv_pmos w=1.2u l=0.13u ng=8
xm20 cp cn s1p vdd sg13_lv_pmos w=1.2u l=0.13u ng=8
xm21 s1n h1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
xm22 s1p h1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
* Hysteresis climbs steeply with the ratio above the onset: 4 extra fingers
* give 0.03 mV at the input, 6 give 0.7 mV and 8 give 1.4 mV at tt, so the
* codes step by whole fingers. The switches are wide, because their
* resistance degenerates the pairs most at ss, -30 C, where code 1 fell to
* 0.04 mV with 2 um switches.

* code complements
xm23 h0b hyst0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm24 h0b hyst0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm25 h1b hyst1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm26 h1b hyst1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* single-ended stage
xm27 so cn vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=14
xm28 so nb vss vss sg13_lv_nmos w=3u l=1u ng=3
* 32 uA sink, matched by xm27 when the comparator is balanced. It draws
* current only while out is high.

* output buffer
xm29 sb so vss vss sg13_lv_nmos w=1u l=0.13u
xm30 sb so vdd vdd sg13_lv_pmos w=2u l=0.13u
xm31 out sb vss vss sg13_lv_nmos w=1.5u l=0.13u
xm32 out sb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* Sized for one kit inverter and 20 fF, so sb stays light

.ends court_disc
