* COURT channel: the five blocks placed, with estimated wiring between them

.subckt court_channel in out inj inj_en vinj d0 d1 d2 d3 d4 d5 d6 d7 hyst0 hyst1 vdd vss

xbias pb nb ncas vdd vss court_bias
xinj inj inj_en vinj in vdd vss court_inj
xpre in sig vmid pb ncas vdd vss court_preamp
xdac d0 d1 d2 d3 d4 d5 d6 d7 thr vmid vdd vss court_dac
xdisc sig thr hyst0 hyst1 nb out vdd vss court_disc

* bump and input routing
cwin in vss 40f
* short signal nets inside the channel
cwsig sig vss 5f
cwthr thr vss 10f
* vmid runs from the DAC string to the preamplifier's Rb
cwvmid vmid vss 20f
* bias lines across the channel
cwpb pb vss 30f
cwnb nb vss 30f
cwncas ncas vss 15f

.ends court_channel
