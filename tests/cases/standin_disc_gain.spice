* Stand-ins for the gain-stage bench: linear stage with one pole

.subckt court_bias pb nb ncas vdd vss
rpb pb vdd 10k
rnb nb vss 10k
rncas ncas vss 10k
.ends court_bias

* Differential gain is gain_centre + gain_slope * (common level - 2/3 vdd), with
* a pole of 1 kOhm and gain_pole_cap on each side and gain_input_cap on sig.
.subckt court_disc sig thr hyst0 hyst1 nb out vdd vss
bplus plus vss v = ({gain_centre} + {gain_slope} * ((v(sig) + v(thr)) / 2 - 2 * v(vdd) / 3)) * (v(sig) - v(thr)) / 2
bminus minus vss v = -v(plus)
rplus plus g2p 1k
cplus g2p vss {gain_pole_cap}
rminus minus g2n 1k
cminus g2n vss {gain_pole_cap}
csig sig vss {gain_input_cap}
rout out vss 1k
.ends court_disc
