* COURT preamplifier: cascoded common-source TIA with AC-coupled output

.subckt court_preamp in sig vmid pb ncas vdd vss

* input device and cascode
xm1 src in vss vss sg13_lv_nmos w=192u l=0.13u ng=48
* short L for the highest Vth, so the input rests near 0.5 V with gm near 15 mS at 900 uA.
* At 600 uA the jitter at the gain stages was 23 ps at ss, 50 C; at 900 uA it is 21 ps.
xm2 out ncas src vss sg13_lv_nmos w=92u l=0.13u ng=23
* same density as the replica diode in court_bias (1u at the unit current)
xcn ncas vss cap_cmim w=26u l=26u
* 1 pF holds the cascode gate still. Without it the gate follows the source
* through Cgs, and the unity-gain frequency drops from 125 to 80 MHz at tt.

* feedback
xrf out in vss rppd w=1u l=77u
* 20 kOhm, so the pulse area is Q times 20 kOhm
xcf out in cap_cmim w=4.24u l=4.24u
* 27 fF for 66 deg of phase margin at ff, -30 C. Each 6 fF more costs about
* 2 mV of the 10 fC peak.
xrx in vss vss rhigh w=1u l=52u
* About 70 kOhm from the input to ground lifts the output 25% above the input
* device's Vgs (0.12 V at tt), which the cascode needs at ff, 50 C. rhigh falls
* when hot, so the lift grows where Vgs is lowest.

* load bias, local diode at the load's density
xm3 nl pb vdd vdd sg13_lv_pmos w=4u l=1u
xm4 nl nl vss vss sg13_lv_nmos w=1u l=1u
xm5 pd nl vss vss sg13_lv_nmos w=1u l=1u
xm6 pd pd vdd vdd sg13_lv_pmos w=1.75u l=0.25u
* same L and finger width as the load, 1/81 of it

* load gate, filtered to vdd
xrg pd pg vss rhigh w=0.5u l=66u
xcg pg vdd cap_cmim w=58u l=58u
* 180 kOhm and 5 pF, a corner near 180 kHz, keep the bias noise out of the
* load. The capacitor goes to vdd, never to the input or to ground, so the
* load's Vsg holds through a supply step and the load stays a current source.

* load
xm8 out pg vdd vdd sg13_lv_pmos w=141.75u l=0.25u ng=81
* 81 fingers of the diode, about 900 uA at tt, with 0.38 V of saturation
* margin at tt for the pulse and the sensor leakage

* output coupling
xcc sig out cap_cmim w=45u l=45u
* 3 pF, more than ten times the discriminator input (0.2 pF)
xrb sig vmid vss rhigh w=0.5u l=1480u
* 4.8 MOhm, about 16 us with Cc, so a 60 fC hit leaves under 0.1 mV of undershoot.
* court_dac filters thr with the same resistor and capacitor, and vmid
* comes through a replica of its switch tree, so a supply step reaches sig
* and thr alike.

* wire loads
cw1 out vss 20f
cw2 src vss 5f
cw3 pg vss 10f

.ends court_preamp
