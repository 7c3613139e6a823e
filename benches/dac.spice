* COURT threshold DAC: DC sweep through all 256 codes

vsupply vdd 0 {vdd}
xbias pb nb ncas vdd 0 court_bias

* code bits, Gray order, three sweep points a code
* One bit changes from one code to the next, and it moves in thirds of the
* supply, so no inverter in the DAC jumps rail to rail within one Newton solve.
* With whole steps the mismatch models sent most points into gmin stepping,
* about ten times slower. Below 0 C the bits step whole all the same, because
* at a third of the supply both switches of that level are deep in
* subthreshold and the tree nodes nearly float, which stalls the sweep.
vstep step 0 0
bbit0 bit0 0 v = {vdd} * (abs(floor((floor((v(step)+0.5)/3))/1)-2*floor((floor((v(step)+0.5)/3))/2)-(floor((floor((v(step)+0.5)/3))/2)-2*floor((floor((v(step)+0.5)/3))/4))) + (abs(floor((floor((v(step)+0.5)/3)+1)/1)-2*floor((floor((v(step)+0.5)/3)+1)/2)-(floor((floor((v(step)+0.5)/3)+1)/2)-2*floor((floor((v(step)+0.5)/3)+1)/4))) - abs(floor((floor((v(step)+0.5)/3))/1)-2*floor((floor((v(step)+0.5)/3))/2)-(floor((floor((v(step)+0.5)/3))/2)-2*floor((floor((v(step)+0.5)/3))/4)))) * (v(step)/3-floor((v(step)+0.5)/3))*(temper > 0))
bbit1 bit1 0 v = {vdd} * (abs(floor((floor((v(step)+0.5)/3))/2)-2*floor((floor((v(step)+0.5)/3))/4)-(floor((floor((v(step)+0.5)/3))/4)-2*floor((floor((v(step)+0.5)/3))/8))) + (abs(floor((floor((v(step)+0.5)/3)+1)/2)-2*floor((floor((v(step)+0.5)/3)+1)/4)-(floor((floor((v(step)+0.5)/3)+1)/4)-2*floor((floor((v(step)+0.5)/3)+1)/8))) - abs(floor((floor((v(step)+0.5)/3))/2)-2*floor((floor((v(step)+0.5)/3))/4)-(floor((floor((v(step)+0.5)/3))/4)-2*floor((floor((v(step)+0.5)/3))/8)))) * (v(step)/3-floor((v(step)+0.5)/3))*(temper > 0))
bbit2 bit2 0 v = {vdd} * (abs(floor((floor((v(step)+0.5)/3))/4)-2*floor((floor((v(step)+0.5)/3))/8)-(floor((floor((v(step)+0.5)/3))/8)-2*floor((floor((v(step)+0.5)/3))/16))) + (abs(floor((floor((v(step)+0.5)/3)+1)/4)-2*floor((floor((v(step)+0.5)/3)+1)/8)-(floor((floor((v(step)+0.5)/3)+1)/8)-2*floor((floor((v(step)+0.5)/3)+1)/16))) - abs(floor((floor((v(step)+0.5)/3))/4)-2*floor((floor((v(step)+0.5)/3))/8)-(floor((floor((v(step)+0.5)/3))/8)-2*floor((floor((v(step)+0.5)/3))/16)))) * (v(step)/3-floor((v(step)+0.5)/3))*(temper > 0))
bbit3 bit3 0 v = {vdd} * (abs(floor((floor((v(step)+0.5)/3))/8)-2*floor((floor((v(step)+0.5)/3))/16)-(floor((floor((v(step)+0.5)/3))/16)-2*floor((floor((v(step)+0.5)/3))/32))) + (abs(floor((floor((v(step)+0.5)/3)+1)/8)-2*floor((floor((v(step)+0.5)/3)+1)/16)-(floor((floor((v(step)+0.5)/3)+1)/16)-2*floor((floor((v(step)+0.5)/3)+1)/32))) - abs(floor((floor((v(step)+0.5)/3))/8)-2*floor((floor((v(step)+0.5)/3))/16)-(floor((floor((v(step)+0.5)/3))/16)-2*floor((floor((v(step)+0.5)/3))/32)))) * (v(step)/3-floor((v(step)+0.5)/3))*(temper > 0))
bbit4 bit4 0 v = {vdd} * (abs(floor((floor((v(step)+0.5)/3))/16)-2*floor((floor((v(step)+0.5)/3))/32)-(floor((floor((v(step)+0.5)/3))/32)-2*floor((floor((v(step)+0.5)/3))/64))) + (abs(floor((floor((v(step)+0.5)/3)+1)/16)-2*floor((floor((v(step)+0.5)/3)+1)/32)-(floor((floor((v(step)+0.5)/3)+1)/32)-2*floor((floor((v(step)+0.5)/3)+1)/64))) - abs(floor((floor((v(step)+0.5)/3))/16)-2*floor((floor((v(step)+0.5)/3))/32)-(floor((floor((v(step)+0.5)/3))/32)-2*floor((floor((v(step)+0.5)/3))/64)))) * (v(step)/3-floor((v(step)+0.5)/3))*(temper > 0))
bbit5 bit5 0 v = {vdd} * (abs(floor((floor((v(step)+0.5)/3))/32)-2*floor((floor((v(step)+0.5)/3))/64)-(floor((floor((v(step)+0.5)/3))/64)-2*floor((floor((v(step)+0.5)/3))/128))) + (abs(floor((floor((v(step)+0.5)/3)+1)/32)-2*floor((floor((v(step)+0.5)/3)+1)/64)-(floor((floor((v(step)+0.5)/3)+1)/64)-2*floor((floor((v(step)+0.5)/3)+1)/128))) - abs(floor((floor((v(step)+0.5)/3))/32)-2*floor((floor((v(step)+0.5)/3))/64)-(floor((floor((v(step)+0.5)/3))/64)-2*floor((floor((v(step)+0.5)/3))/128)))) * (v(step)/3-floor((v(step)+0.5)/3))*(temper > 0))
bbit6 bit6 0 v = {vdd} * (abs(floor((floor((v(step)+0.5)/3))/64)-2*floor((floor((v(step)+0.5)/3))/128)-(floor((floor((v(step)+0.5)/3))/128)-2*floor((floor((v(step)+0.5)/3))/256))) + (abs(floor((floor((v(step)+0.5)/3)+1)/64)-2*floor((floor((v(step)+0.5)/3)+1)/128)-(floor((floor((v(step)+0.5)/3)+1)/128)-2*floor((floor((v(step)+0.5)/3)+1)/256))) - abs(floor((floor((v(step)+0.5)/3))/64)-2*floor((floor((v(step)+0.5)/3))/128)-(floor((floor((v(step)+0.5)/3))/128)-2*floor((floor((v(step)+0.5)/3))/256)))) * (v(step)/3-floor((v(step)+0.5)/3))*(temper > 0))
bbit7 bit7 0 v = {vdd} * (abs(floor((floor((v(step)+0.5)/3))/128)-2*floor((floor((v(step)+0.5)/3))/256)-(floor((floor((v(step)+0.5)/3))/256)-2*floor((floor((v(step)+0.5)/3))/512))) + (abs(floor((floor((v(step)+0.5)/3)+1)/128)-2*floor((floor((v(step)+0.5)/3)+1)/256)-(floor((floor((v(step)+0.5)/3)+1)/256)-2*floor((floor((v(step)+0.5)/3)+1)/512))) - abs(floor((floor((v(step)+0.5)/3))/128)-2*floor((floor((v(step)+0.5)/3))/256)-(floor((floor((v(step)+0.5)/3))/256)-2*floor((floor((v(step)+0.5)/3))/512)))) * (v(step)/3-floor((v(step)+0.5)/3))*(temper > 0))
rbit0 bit0 d0 1k
rbit1 bit1 d1 1k
rbit2 bit2 d2 1k
rbit3 bit3 d3 1k
rbit4 bit4 d4 1k
rbit5 bit5 d5 1k
rbit6 bit6 d6 1k
rbit7 bit7 d7 1k

xdac d0 d1 d2 d3 d4 d5 d6 d7 thr vmid pb nb vdd 0 court_dac

* discriminator input gate on thr
xinput 0 thr 0 0 sg13_lv_nmos w=2.6u l=0.5u

* preamplifier coupling network on vmid
xrb vmid sig 0 rhigh w=0.5u l=1480u
xcc sig 0 cap_cmim w=45u l=45u

.control
set num_threads=1
save v(thr) v(vmid)

* Tighter than the run's reltol, which allows 80 uV at 0.8 V, near a tenth of a step.
option reltol=1e-5
dc vstep 0 765 1

let points = length(v(thr))
let bad = 0
if points <> 766
  echo "error: the sweep returned $&points points, not 766"
  let bad = 1
end

* back to code order
let level = vector(256) * 0
let centre = vector(256) * 0
let filled = vector(256) * 0
if bad = 0
  let sweep_thr = v(thr)
  let sweep_mid = v(vmid)
  let index = 0
  while index < 256
    let code = 0
    let weight = 1
    while weight < 256
      let low = floor(index/weight) - 2*floor(index/(2*weight))
      let high = floor(index/(2*weight)) - 2*floor(index/(4*weight))
      let code = code + weight * abs(low - high)
      let weight = 2 * weight
    end
    let level[code] = sweep_thr[3 * index]
    let centre[code] = sweep_mid[3 * index]
    let filled[code] = filled[code] + 1
    let index = index + 1
  end
  if vecmin(filled) <> 1
    echo "error: the Gray order does not cover every code once"
    let bad = 1
  end
  if vecmax(filled) <> 1
    let bad = 1
  end
end

* step, DNL, INL and monotonicity
let lsb = (level[255] - level[0]) / 255
let steps = level[1,255] - level[0,254]
let dnl_max_lsb = 1000
let inl_max_lsb = 1000
let monotonic = 0
if bad = 0
  wrdata dac_levels.txt level vs vector(256)
  if lsb > 0
    let dnl = steps / lsb - 1
    let dnl_max_lsb = vecmax(abs(dnl))
    let inl = (level - level[0]) / lsb - vector(256)
    let inl_max_lsb = vecmax(abs(inl))
    if vecmin(steps) > 0
      let monotonic = 1
    end
  end
end
let lsb_mv = lsb * 1e3
let vmid_mv = centre[128] * 1e3
let offset_128_mv = (level[128] - centre[128]) * 1e3

echo "lsb_mv = $&lsb_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "monotonic = $&monotonic"
echo "vmid_mv = $&vmid_mv"
echo "offset_128_mv = $&offset_128_mv"
.endc

.end
