* COURT discriminator: gain stage, hysteretic comparator, output buffer

.subckt court_disc sig thr hyst0 hyst1 nb out vdd vss

* gain stage
xm1 gn sig gtail vss sg13_lv_nmos w=48u l=0.5u ng=24
xm2 gp thr gtail vss sg13_lv_nmos w=48u l=0.5u ng=24
* Near weak inversion for gm, so the stage noise stays near 0.12 mV at the
* input. At 48 um the drains and Cgd leave gn, gp and sig light. Gain about 5.6.
xm3 gtail nb vss vss sg13_lv_nmos w=20u l=1u ng=10
* 20 units, 212 uA at tt
xr1 vdd gn vss rppd w=1u l=16u
xr2 vdd gp vss rppd w=1u l=16u
* 4.2 kOhm, so the drains sit near 0.75 V. Narrow bars for less parasitic capacitance.

* comparator tail bias
xm4 pl nb vss vss sg13_lv_nmos w=1u l=1u
xm5 pl pl vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xm6 nl pl vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xm7 nl nl vss vss sg13_lv_nmos w=5u l=1u ng=5
* The unit current is copied into a diode five times wider than the bias
* device, so the comparator tail gets a low Vdsat.

* comparator
xm8 cn gp ctail vss sg13_lv_nmos w=6u l=0.5u ng=3
xm9 cp gn ctail vss sg13_lv_nmos w=6u l=0.5u ng=3
* Kept at 6 um, because its Cgd, multiplied by the comparator gain at code 0,
* loads the gain stage. At 8 um the stage fell from 560 to 370 MHz.
xm10 ctail nl vss vss sg13_lv_nmos w=75u l=1u ng=25
* 15 units, 159 uA at tt, for the slew of the comparator outputs

* comparator loads
xm11 cn cn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
xm12 cp cp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
xm13 cn cp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
xm14 cp cn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
* Minimum-length loads at 0.15 um a finger keep cn and cp light, which sets
* the delay. The fixed pair equals the diodes. At 17/16 the comparator's gain
* at balance gave sig a negative conductance that cost the preamplifier up to
* 10 deg of phase margin.

* switched cross-coupled pairs
xm15 cn cp s0n vdd sg13_lv_pmos w=0.6u l=0.13u ng=4
xm16 cp cn s0p vdd sg13_lv_pmos w=0.6u l=0.13u ng=4
xm17 s0n h0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xm18 s0p h0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xm19 cn cp s1n vdd sg13_lv_pmos w=0.75u l=0.15u ng=5
xm20 cp cn s1p vdd sg13_lv_pmos w=0.75u l=0.15u ng=5
xm21 s1n h1b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
xm22 s1p h1b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
* Hysteresis climbs steeply with the ratio above the onset (20/16 gives
* 0.6 mV at the input, 21/16 gives 2 mV and 25/16 gives 8 mV at tt), so the
* hyst1 pair runs at L = 0.15 um to come out weaker than its width says. Code 3
* must stay well inside the operating-threshold sweeps, which reach 8 mV
* either side of the trip. Keep the 0.15 um fingers, since at
* 0.165 um the narrow-width shift of Vth cut code 1 to 0.13 mV.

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
