* Stand-in bias for the start-up bench: 10 uA turns on a set time after the supply is up

.subckt court_bias pb nb ncas vdd vss

* ramp length in us, held once the supply is up
bramp vss ramp_us i = 1u * (v(vdd) > 0.01 * {vdd}) * (v(vdd) < 0.99 * {vdd}) / 0.98
cramp ramp_us vss 1p
rramp ramp_us vss 1t

* time in us since the supply reached its full value
btimer vss since_us i = 1u * (v(vdd) > {vdd} * (1 - 1e-6))
ctimer since_us vss 1p
rtimer since_us vss 1t

* The delay after the ramp is picked by the ramp length, so a fast and a slow
* ramp can be given different start-up times. With the supply up from the start
* (no ramp at all) the delay counts from t = 0, since the timer's operating point
* is then already full, and the operating point itself is the live state.
bdelay delay_us vss v = v(ramp_us) < 10 ? {delay_fast_us} : {delay_slow_us}
bramped on_ramped vss v = 0.5 * (1 + tanh((v(since_us) - v(delay_us)) / 0.02))
+ - 0.5 * (1 + tanh((v(since_us) - {dropout_start_us}) / 0.02))
+ + 0.5 * (1 + tanh((v(since_us) - {dropout_end_us}) / 0.02))
bup on_up vss v = time <= 0 ? 1 : 0.5 * (1 + tanh((time * 1e6 - {delay_zero_us}) / 0.02))
bon on vss v = v(ramp_us) < 0.001 ? v(on_up) : v(on_ramped)

* reference into a diode of the bench's mirror size
bref vdd nb i = {current} * v(on)
xdiode nb nb vss vss sg13_lv_nmos w=1u l=1u
rnb nb vss 1g

* other branches off
rpb pb vdd 10k
rncas ncas vss 10k

.ends court_bias
