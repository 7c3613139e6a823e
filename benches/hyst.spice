* Discriminator hysteresis at the four codes and offset before trim

.include sg13g2_stdcell.spice

.param vmid={2*vdd/3}
.param slope=2.5k
* Under mismatch the trips sit several mV off centre, so the triangle reaches
* 40 mV either side. That covers the offset row's 30 mV plus half the widest
* code 3, and an offset beyond it loses an edge and fails every row.
.param sweep=40m
.csparam sweep_time={4*sweep/slope}

vdd vdd 0 {vdd}
xbias pb nb ncas vdd 0 court_bias

* threshold held at vmid through the DAC filter
vthr thr_level 0 {vmid}
rthr thr_level thr 20k
cthr thr 0 2p

* Slow triangle on sig, up first. At 2.5 mV/us the decision delay adds under
* 0.1 mV to the measured width.
vsig sig_level 0 pwl(0 {vmid-sweep} {2*sweep/slope} {vmid+sweep} {4*sweep/slope} {vmid-sweep})
rsig sig_level sig 20k

* hysteresis code pins
vh0 h0_level 0 dc 0
rh0 h0_level hyst0 1k
vh1 h1_level 0 dc 0
rh1 h1_level hyst1 1k

xdut sig thr hyst0 hyst1 nb out vdd 0 court_disc
xload outb out vdd 0 sg13g2_inv_1
cload out 0 20f

.control
set num_threads=1
save v(sig_level) v(thr_level) v(out) v(xdut.gtail) v(xdut.ctail) v(xdut.gn) v(xdut.gp)
let supply = @vdd[dc]
let half = supply / 2
set half = "$&half"
set high = "$&supply"

* tail headroom, with the triangle at its lowest point
op
let gain_tail_vds = v(xdut.gtail)
let comp_tail_vds = v(xdut.ctail)
let gain_out_cm = (v(xdut.gn) + v(xdut.gp)) / 2
print gain_tail_vds comp_tail_vds gain_out_cm

set widths = ( )
set centres = ( )
foreach code 0 1 2 3
  if $code = 0
    alter vh0 dc=0
    alter vh1 dc=0
  end
  if $code = 1
    alter vh0 dc=$high
    alter vh1 dc=0
  end
  if $code = 2
    alter vh0 dc=0
    alter vh1 dc=$high
  end
  if $code = 3
    alter vh0 dc=$high
    alter vh1 dc=$high
  end
  * The triangle moves 0.025 mV in a 10 ns step, and ngspice shortens the step
  * at each decision, so the widths agree with a 5 ns step within 0.1% at tt
  * (code 3 6.907 against 6.908 mV) in under half the run time. At 20 ns an
  * ideal comparator's width came out up to 0.06 mV short.
  tran 10n $&sweep_time

  * Preset the edge times, because a failed meas leaves them untouched.
  let t_rise = -1
  let t_fall = -1
  let out_start = v(out)[0]
  meas tran t_rise when v(out)=$half rise=1
  meas tran t_fall when v(out)=$half fall=1
  if t_rise gt 0 & t_fall gt t_rise & out_start lt $half
    * Read the trip levels at the sources, because kickback at each decision
    * moves sig and thr for tens of ns.
    let input = v(sig_level) - v(thr_level)
    meas tran trip_rise find input at=t_rise
    meas tran trip_fall find input at=t_fall
    let width_mv = abs(trip_rise - trip_fall) * 1e3
    let centre_mv = (trip_rise + trip_fall) / 2 * 1e3
  else
    echo "hyst: code $code has no rising then falling edge on out"
    let width_mv = 1e3
    let centre_mv = 1e3
  end
  set widths = ( $widths "$&width_mv" )
  set centres = ( $centres "$&centre_mv" )
end

* A missing edge reads as 1000 mV, which fails the low and offset rows, and
* as 0 mV for the high row, so no row can pass on a broken run.
let code0_mv = $widths[1]
let code1_mv = $widths[2]
let code2_mv = $widths[3]
let code3_mv = $widths[4]
let low_mv = code0_mv
let high_mv = code3_mv * (code3_mv lt 100)
print code0_mv code1_mv code2_mv code3_mv low_mv high_mv

* offset before trim, sig minus thr at the centre of the code 0 trips
let offset_mv = $centres[1]
let offset_abs_mv = abs(offset_mv)
print offset_mv offset_abs_mv
.endc

.end
