* Stand-ins for the hysteresis bench: ideal comparator with set trip points

.subckt court_bias pb nb ncas vdd vss
rpb pb vdd 10k
rnb nb vss 10k
rncas ncas vss 10k
.ends court_bias

* Width is hyst_base + hyst_step0 * hyst0 + hyst_step1 * hyst1 (volts), centred
* on hyst_offset. hyst_polarity = -1 turns the output over. hyst_lag is the
* time constant (s) of the decision.
.subckt court_disc sig thr hyst0 hyst1 nb out vdd vss
bwidth width vss v = {hyst_base} + {hyst_step0} * v(hyst0) / v(vdd) + {hyst_step1} * v(hyst1) / v(vdd)
bdecide decision vss v = v(vdd) * 0.5 * (1 + tanh(1e6 * ({hyst_polarity} * (v(sig) - v(thr) - {hyst_offset})
+ + v(width) * (v(state) / v(vdd) - 0.5))))
rstate decision state 1k
cstate state vss {hyst_lag / 1000}
bout out vss v = v(state)

* nodes that the bench reads at its operating point
rgtail gtail vss 1k
rg2tail g2tail vss 1k
rctail ctail vss 1k
rgn gn vss 1k
rgp gp vss 1k
.ends court_disc
