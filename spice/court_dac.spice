* COURT threshold DAC: rppd string between the rails, PMOS switch tree, RC filter

* The tree is PMOS only. The string lies between 0.64 and 0.88 V at ss,
* 1.14 V, -30 C, where a minimum PMOS with its gate at 0 V is 250 kOhm or
* less, and an NMOS beside it would add little and double the device count.

* 2:1 select, a when s is low, b when s is high
.subckt court_dac_mux2 a b out s sb vdd
xpa a s out vdd sg13_lv_pmos w=0.15u l=0.13u
xpb b sb out vdd sg13_lv_pmos w=0.15u l=0.13u
* minimum size, since the tree carries no DC current
.ends court_dac_mux2

* 16:1 select, s0 the least significant
.subckt court_dac_mux16 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 out
+ s0 s1 s2 s3 s0b s1b s2b s3b vdd
x0 i0 i1 a0 s0 s0b vdd court_dac_mux2
x1 i2 i3 a1 s0 s0b vdd court_dac_mux2
x2 i4 i5 a2 s0 s0b vdd court_dac_mux2
x3 i6 i7 a3 s0 s0b vdd court_dac_mux2
x4 i8 i9 a4 s0 s0b vdd court_dac_mux2
x5 i10 i11 a5 s0 s0b vdd court_dac_mux2
x6 i12 i13 a6 s0 s0b vdd court_dac_mux2
x7 i14 i15 a7 s0 s0b vdd court_dac_mux2
x8 a0 a1 b0 s1 s1b vdd court_dac_mux2
x9 a2 a3 b1 s1 s1b vdd court_dac_mux2
x10 a4 a5 b2 s1 s1b vdd court_dac_mux2
x11 a6 a7 b3 s1 s1b vdd court_dac_mux2
x12 b0 b1 c0 s2 s2b vdd court_dac_mux2
x13 b2 b3 c1 s2 s2b vdd court_dac_mux2
x14 c0 c1 out s3 s3b vdd court_dac_mux2
.ends court_dac_mux16

* sixteen string units from lo to hi, with the select for taps lo to t15
.subckt court_dac_segment lo hi out s0 s1 s2 s3 s0b s1b s2b s3b vdd vss
xr0 lo t1 vss rppd w=5u l=1.65u
* 100 Ohm, so 10 uA makes a 1 mV step; 5 um width holds the unit mismatch near 0.5%
xr1 t1 t2 vss rppd w=5u l=1.65u
xr2 t2 t3 vss rppd w=5u l=1.65u
xr3 t3 t4 vss rppd w=5u l=1.65u
xr4 t4 t5 vss rppd w=5u l=1.65u
xr5 t5 t6 vss rppd w=5u l=1.65u
xr6 t6 t7 vss rppd w=5u l=1.65u
xr7 t7 t8 vss rppd w=5u l=1.65u
xr8 t8 t9 vss rppd w=5u l=1.65u
xr9 t9 t10 vss rppd w=5u l=1.65u
xr10 t10 t11 vss rppd w=5u l=1.65u
xr11 t11 t12 vss rppd w=5u l=1.65u
xr12 t12 t13 vss rppd w=5u l=1.65u
xr13 t13 t14 vss rppd w=5u l=1.65u
xr14 t14 t15 vss rppd w=5u l=1.65u
xr15 t15 hi vss rppd w=5u l=1.65u
xsel lo t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 out
+ s0 s1 s2 s3 s0b s1b s2b s3b vdd court_dac_mux16
.ends court_dac_segment

* The string is fed by rppd resistors from the rails rather than by current
* sources mirrored from pb and nb. Mirrored ends carry the bias block's 1/f
* noise as a relative current noise, which moves the end codes by about
* 0.15 mV rms at tt. With resistor feeds the step tracks vdd and the noise at
* thr is close to kT/C. The DAC has no bias input.
.subckt court_dac d0 d1 d2 d3 d4 d5 d6 d7 thr vmid vdd vss

* bit complements
xi0n d0b d0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi0p d0b d0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* static lines, so minimum size
xi1n d1b d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi1p d1b d1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xi2n d2b d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi2p d2b d2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xi3n d3b d3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi3p d3b d3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xi4n d4b d4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi4p d4b d4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xi5n d5b d5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi5p d5b d5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xi6n d6b d6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi6p d6b d6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xi7n d7b d7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi7p d7b d7 vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* string feeds
xtop vdd n256 vss rppd w=0.5u l=53u
* 27.1 kOhm, 272 units: 1200 units in all with the bottom feed, so one step is vdd/1200
xbottom n0 vss vss rppd w=0.5u l=131.5u
* 66.9 kOhm, 672 units, so the centre tap rests at 2/3 vdd

* string, centre tap on mid
xs0 n0 n16 g0 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs1 n16 n32 g1 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs2 n32 n48 g2 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs3 n48 n64 g3 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs4 n64 n80 g4 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs5 n80 n96 g5 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs6 n96 n112 g6 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs7 n112 mid g7 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs8 mid n144 g8 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs9 n144 n160 g9 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs10 n160 n176 g10 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs11 n176 n192 g11 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs12 n192 n208 g12 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs13 n208 n224 g13 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs14 n224 n240 g14 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment
xs15 n240 n256 g15 d0 d1 d2 d3 d0b d1b d2b d3b vdd vss court_dac_segment

* baseline tap through a replica of the tree path
* Eight series PMOS with their gates at vss copy the selected path of the
* tree, so vmid and thr see the same source resistance at every corner.
xv0 mid vss v1 vdd sg13_lv_pmos w=0.15u l=0.13u
xv1 v1 vss v2 vdd sg13_lv_pmos w=0.15u l=0.13u
xv2 v2 vss v3 vdd sg13_lv_pmos w=0.15u l=0.13u
xv3 v3 vss v4 vdd sg13_lv_pmos w=0.15u l=0.13u
xv4 v4 vss v5 vdd sg13_lv_pmos w=0.15u l=0.13u
xv5 v5 vss v6 vdd sg13_lv_pmos w=0.15u l=0.13u
xv6 v6 vss v7 vdd sg13_lv_pmos w=0.15u l=0.13u
xv7 v7 vss vmid vdd sg13_lv_pmos w=0.15u l=0.13u

* upper four bits
xsel g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 tap
+ d4 d5 d6 d7 d4b d5b d6b d7b vdd court_dac_mux16

* output filter
xrf tap thr vss rhigh w=0.5u l=1480u
xcf thr vss cap_cmim w=45u l=45u
* The same 4.8 MOhm and 3 pF as the preamplifier's Rb and Cc, so thr follows
* the supply with the time constant of sig. The 3 pF also holds kT/C at
* 37 uV rms and takes the comparator's kickback.

* wire loads
cw0 d0 vss 20f
cw1 d1 vss 20f
cw2 d2 vss 20f
cw3 d3 vss 20f
cw4 d4 vss 10f
cw5 d5 vss 10f
cw6 d6 vss 10f
cw7 d7 vss 10f
cw0b d0b vss 20f
cw1b d1b vss 20f
cw2b d2b vss 20f
cw3b d3b vss 20f
cw4b d4b vss 10f
cw5b d5b vss 10f
cw6b d6b vss 10f
cw7b d7b vss 10f
cwtap tap vss 10f

.ends court_dac
