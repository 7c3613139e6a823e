* Discriminator hysteresis at the four codes and offset before trim

.include sg13g2_stdcell.spice

.param vmid={2*vdd/3}
.param slope=2.5k
* The triangle moves at the slow slope only near the trips that the DC sweeps
* find, from 2 mV before each until its edge, which must come within 2 mV
* after it, and fast elsewhere. A 1.5 mV lead left code 1 at ss_1v14_m30c
* 0.003 mV wider than on the fully slow triangle, because the circuit was
* still settling from the fast ramp.
.param fast_slope=250k
.param dc_step=2m
.param lead=2m
.param trail=2m
* Under mismatch the trips sit several mV off centre, so the triangle reaches
* 40 mV either side. That covers the offset row's 30 mV plus half the widest
* code 3, and an offset beyond it loses an edge and fails every row.
.param sweep=40m
.csparam slope={slope}
.csparam fast_slope={fast_slope}
.csparam dc_step={dc_step}
.csparam lead={lead}
.csparam trail={trail}
.csparam sweep={sweep}
.csparam sig_low={vmid-sweep}
.csparam sig_high={vmid+sweep}
.csparam dc_low={vmid-sweep-dc_step}
.csparam dc_high={vmid+sweep+dc_step}

vdd vdd 0 {vdd}
xbias pb nb ncas vdd 0 court_bias

* threshold held at vmid through the DAC filter
vthr thr_level 0 {vmid}
rthr thr_level thr 20k
cthr thr 0 2p

* Triangle on sig, up first, rebuilt by the control block for each code
vsig sig_level 0 pwl(0 {vmid-sweep} {2*sweep/fast_slope} {vmid+sweep} {4*sweep/fast_slope} {vmid-sweep})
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
save v(sig_level) v(thr_level) v(out) v(xdut.gtail) v(xdut.g2tail) v(xdut.ctail) v(xdut.gn) v(xdut.gp)
let supply = @vdd[dc]
let half = supply / 2
set half = "$&half"
set high = "$&supply"

* tail headroom, with the triangle at its lowest point
op
let gain_tail_vds = v(xdut.gtail)
let second_tail_vds = v(xdut.g2tail)
let comp_tail_vds = v(xdut.ctail)
let gain_out_cm = (v(xdut.gn) + v(xdut.gp)) / 2
print gain_tail_vds second_tail_vds comp_tail_vds gain_out_cm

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

  * Coarse trips from DC sweeps, which alone read code 3 at tt about 0.2 mV
  * narrower, because they miss the decision lag. Each sweep starts outside
  * the band, because its first point is a cold operating point that lands in
  * either state inside it. The sweeps reach one step beyond the triangle,
  * because meas misses a crossing in the first step of a sweep. The trips
  * are kept as variables, because vectors stay in the plot of their analysis.
  dc vsig $&dc_low $&dc_high $&dc_step
  let coarse_rise = 0
  meas dc coarse_rise when v(out)=$half rise=1
  set coarse_rise = "$&coarse_rise"
  dc vsig $&dc_high $&dc_low -$&dc_step
  let coarse_fall = 0
  meas dc coarse_fall when v(out)=$half fall=1
  set coarse_fall = "$&coarse_fall"

  set width_mv = 1e3
  set centre_mv = 1e3
  if $coarse_rise gt 0 & $coarse_fall gt 0
    * slow spans, as distances along each half of the triangle, clipped to it
    let rise_at = $coarse_rise - sig_low
    let fall_at = sig_high - $coarse_fall
    let rise_from = (rise_at - lead) * (rise_at gt lead)
    let rise_to = rise_at + trail
    let rise_to = rise_to - (rise_to - 2*sweep) * (rise_to gt 2*sweep)
    let fall_from = (fall_at - lead) * (fall_at gt lead)
    let fall_to = fall_at + trail
    let fall_to = fall_to - (fall_to - 2*sweep) * (fall_to gt 2*sweep)

    * rising half, fast up to its slow span
    let rise_start = rise_from / fast_slope
    let rise_end = rise_start + (rise_to - rise_from) / slope
    let finish = rise_end + (2*sweep - rise_to + fall_from) / fast_slope + (fall_to - fall_from) / slope
    let start_level = sig_low + rise_from
    let end_level = sig_low + rise_to
    if rise_start gt 0
      alter @vsig[pwl] = [ 0 $&sig_low $&rise_start $&start_level $&rise_end $&end_level ]
    else
      alter @vsig[pwl] = [ 0 $&sig_low $&rise_end $&end_level ]
    end
    set rise_start = "$&rise_start"
    set rise_end = "$&rise_end"
    set start_level = "$&start_level"
    set fall_from = "$&fall_from"
    set fall_to = "$&fall_to"

    * The slow spans move 0.025 mV in a 10 ns step, and ngspice shortens the
    * step at each decision. A 5 ns step moved code 3 at tt by 0.001 mV, and
    * at 20 ns an ideal comparator's width came out up to 0.06 mV short. The
    * run pauses at each edge, and stop conditions outlive their run, so each
    * is deleted.
    stop when v(out) > $half
    tran 10n $&finish
    delete all

    * Preset the edge times, because a failed meas leaves them untouched.
    let t_rise = -1
    let out_start = v(out)[0]
    meas tran t_rise when v(out)=$half rise=1
    if t_rise ge $rise_start & t_rise lt $rise_end & out_start lt $half
      * Rebuild the triangle while the run is paused, so that it leaves the
      * slow span one step after the rising edge. The points already passed
      * stay as they were.
      let knee = time[length(time) - 1] + 10n
      let knee = knee - (knee - $rise_end) * (knee gt $rise_end)
      let knee_level = $start_level + (knee - $rise_start) * slope
      let peak = knee + (sig_high - knee_level) / fast_slope
      let fall_start = peak + $fall_from / fast_slope
      let fall_end = fall_start + ($fall_to - $fall_from) / slope
      set points = ( 0 $&sig_low )
      if $rise_start gt 0
        set points = ( $points $rise_start $start_level )
      end
      set points = ( $points $&knee $&knee_level )
      if peak gt knee
        set points = ( $points $&peak $&sig_high )
      end
      if fall_start gt peak
        let level = sig_high - $fall_from
        set points = ( $points $&fall_start $&level )
      end
      let level = sig_high - $fall_to
      set points = ( $points $&fall_end $&level )
      alter @vsig[pwl] = [ $points ]
      set fall_start = "$&fall_start"

      stop when v(out) < $half
      resume
      delete all
      let t_fall = -1
      meas tran t_fall when v(out)=$half fall=1
      if t_fall ge $fall_start
        * Read the trip levels at the sources, because kickback at each
        * decision moves sig and thr for tens of ns.
        let input = v(sig_level) - v(thr_level)
        meas tran trip_rise find input at=t_rise
        meas tran trip_fall find input at=t_fall
        let width_mv = abs(trip_rise - trip_fall) * 1e3
        let centre_mv = (trip_rise + trip_fall) / 2 * 1e3
        set width_mv = "$&width_mv"
        set centre_mv = "$&centre_mv"
      else
        echo "hyst: code $code has no falling edge in its slow span"
      end
    else
      echo "hyst: code $code has no rising edge in its slow span"
    end
  else
    echo "hyst: code $code has no rising then falling trip in the DC sweeps"
  end
  set widths = ( $widths $width_mv )
  set centres = ( $centres $centre_mv )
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

* each code step, its smallest, and 1 when every step rises by 0.15 mV and no code is missing
let step1_mv = code1_mv - code0_mv
let step2_mv = code2_mv - code1_mv
let step3_mv = code3_mv - code2_mv
let min_step_mv = step1_mv
if step2_mv lt min_step_mv
  let min_step_mv = step2_mv
end
if step3_mv lt min_step_mv
  let min_step_mv = step3_mv
end
let complete = (code0_mv lt 100) * (code1_mv lt 100) * (code2_mv lt 100) * (code3_mv lt 100)
let hyst_rising = (min_step_mv ge 0.15) * complete
print step1_mv step2_mv step3_mv min_step_mv hyst_rising

* offset before trim, sig minus thr at the centre of the code 0 trips
let offset_mv = $centres[1]
let offset_abs_mv = abs(offset_mv)
print offset_mv offset_abs_mv
.endc

.end
