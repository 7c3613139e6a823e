* Stand-ins for the DAC benches: ideal ladder with set step errors and noise

.subckt court_bias pb nb ncas vdd vss
rpb pb vdd 10k
rnb nb vss 10k
rncas ncas vss 10k
.ends court_bias

.subckt court_disc sig thr hyst0 hyst1 nb out vdd vss
rout out vss 1k
.ends court_disc

* The level is vmid + dac_lsb * (code - 128) + dac_offset, with dac_error_a
* and dac_error_b (in steps) added from codes dac_code_a and dac_code_b up.
* The bits are read through comparisons, so the noise of their feed resistors
* does not reach thr.
.subckt court_dac d0 d1 d2 d3 d4 d5 d6 d7 thr vmid vdd vss
bcode code vss v = (v(d0) > {vdd/2}) + 2 * (v(d1) > {vdd/2}) + 4 * (v(d2) > {vdd/2})
+ + 8 * (v(d3) > {vdd/2}) + 16 * (v(d4) > {vdd/2}) + 32 * (v(d5) > {vdd/2})
+ + 64 * (v(d6) > {vdd/2}) + 128 * (v(d7) > {vdd/2})
bvmid vmid vss v = {2 * vdd / 3}

* kT/C noise of 10 kOhm and 1 pF, scaled at codes 0, 128 and 255
rnoise noise vss 10k
cnoise noise vss 1p
bgain gain vss v = v(code) < 64 ? {dac_noise_0} : (v(code) < 192 ? {dac_noise_128} : {dac_noise_255})

btarget target vss v = {2 * vdd / 3} + {dac_lsb} * (v(code) - 128 + {dac_error_a} * (v(code) > {dac_code_a} - 0.5)
+ + {dac_error_b} * (v(code) > {dac_code_b} - 0.5)) + {dac_offset} + v(gain) * v(noise)

* Drive through a conductance that dac_float_255 = 1 removes at code 255.
bdrive vss thr i = (v(target) - v(thr)) * 1m * (1 - {dac_float_255} * (v(code) > 254.5))
.ends court_dac
