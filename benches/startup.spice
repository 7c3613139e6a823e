* COURT bias start-up after fast and slow supply ramps

.csparam supply = {vdd}
.csparam design_ua = 10

vsupply vdd 0 pwl(0 0 1u {vdd})
xbias pb nb ncas vdd 0 court_bias

* first mirror device of each branch
xmn dn nb 0 0 sg13_lv_nmos w=1u l=1u
vmeas vdd dn 0
xmp dp pb vdd vdd sg13_lv_pmos w=4u l=1u
rp dp 0 20k
xmc dc ncas 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
rc vdd dc 1k

* Clamps that hold the core in its zero-current state until released. The supply
* ramps alone start the core through its capacitances, so only a release from this
* state shows that the start-up circuit works.
xholdn nb holdn 0 0 sg13_lv_nmos w=2u l=0.13u
xholdp pb holdp vdd vdd sg13_lv_pmos w=4u l=0.13u
vholdn holdn 0 pwl(0 0 1 0)
vholdp vdd holdp pwl(0 0 1 0)

.control
set num_threads=1
save i(vmeas) v(vdd)

* live operating point at full supply
alter vsupply dc = $&supply
op
let iop = i(vmeas)
let iop_ua = iop * 1e6
echo "iref_ua = $&iop_ua"
set iop_val = "$&iop"

* the operating point must be the live state near the design current
set worst = 0
if iop_ua < design_ua * 0.5
  set worst = 1000
end
if iop_ua > design_ua * 2
  set worst = 1000
end

* ramps from zero, then the supply held up with the core clamped off until 1 us
foreach ramp 1e-6 100e-6 0
  if $ramp > 0
    alter @vsupply[pwl] = [ 0 0 $ramp $&supply ]
  else
    let ramp = 1e-6
    alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
    alter @vholdn[pwl] = [ 0 $&supply 1e-6 $&supply 1.01e-6 0 1 0 ]
    alter @vholdp[pwl] = [ 0 $&supply 1e-6 $&supply 1.01e-6 0 1 0 ]
    set ramp = "$&ramp"
    set zero = 1
  end
  let tstop = $ramp + 30e-6
  tran 10n $&tstop
  let cur = i(vmeas)
  let err = abs(cur - $iop_val)
  let tol = 0.05 * $iop_val
  let n = length(err)
  let k = n - 1
  while k > 0
    if err[k] > tol
      break
    end
    let k = k - 1
  end
  let settle = (time[k] - $ramp) * 1e6
  if settle < 0
    let settle = 0
  end

* the run must end settled on the live current
  if err[n-1] > tol
    let settle = 1000
  end
  if $?zero
    echo "settle_zero_us = $&settle"
  else
    if $ramp < 1e-5
      echo "settle_fast_us = $&settle"
    else
      echo "settle_slow_us = $&settle"
    end
  end
  if settle > $worst
    set worst = "$&settle"
  end
end

echo "settle_us = $worst"
.endc
.end
