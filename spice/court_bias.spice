* COURT bias: constant-gm beta multiplier with start-up

.subckt court_bias pb nb ncas vdd vss

* beta multiplier, K = 4
xm1 nb nb vss vss sg13_lv_nmos w=1u l=1u
* moderate inversion at 10 uA, so gm follows 1/Rs
xm2 pb nb ns vss sg13_lv_nmos w=4u l=1u ng=4
xrs ns vss vss rppd w=1u l=46u
* 12 kOhm sets 10 uA at tt
xm3 pb pb vdd vdd sg13_lv_pmos w=4u l=1u
xm4 nb pb vdd vdd sg13_lv_pmos w=4u l=1u

* cascode gate
xm5 ncas pb vdd vdd sg13_lv_pmos w=4u l=1u
xm6 ncas ncas nrep vss sg13_lv_nmos w=1u l=0.13u
* replica of the preamplifier cascode at its current density
xr6 nrep vss vss rhigh w=1u l=18u
* 27 kOhm sets the input device's Vds near 0.28 V at tt

* start-up
xm7 st vss vdd vdd sg13_lv_pmos w=0.3u l=10u
* weak pull-up, well under 1 uA
xm8 st nb vss vss sg13_lv_nmos w=2u l=1u
* pulls st low once the loop carries current
xm9 pb st nb vss sg13_lv_nmos w=0.5u l=1u
* while st is high, pulls the PMOS diode down into the NMOS diode

* nb decoupling
xcnb nb vss cap_cmim w=36u l=36u
* 2 pF. Each flip of the comparator kicks nb by about 5 mV through the
* discriminator's tail gates, which reached sig through the preamplifier's
* bias as a 0.4 mV tail 25 ns after a hit and moved the next hit by 6 ps.

* wire loads
cw1 nb vss 20f
cw2 pb vss 20f

.ends court_bias
