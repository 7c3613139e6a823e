* COURT threshold DAC: DC sweep through all 256 codes

vsupply vdd 0 {vdd}
xbias pb nb ncas vdd 0 court_bias

* code bits, Gray order, two sweep points a code
* Above 0 C the changing bit stops at two thirds of its swing on the way, where
* the inverter of that bit has already switched. Whole steps sent some mismatch
* samples into gmin stepping. Below 0 C the bits step whole and each code is
* solved twice, because at a third of the supply both switches of that level
* are deep in subthreshold and the tree nodes nearly float, which stalls the
* sweep. The slope of ease at each sweep point leads the bit to its next value
* and saves Newton about one iteration a point.
.func gray(index, weight) = abs(floor(index/weight) - 3*floor(index/(2*weight)) + 2*floor(index/(4*weight)))
.func ease(part) = 4/3*part + 4/3*part*part - 8/3*part*part*part
vstep step 0 0
bbit0 bit0 0 v = {vdd} * (gray(floor((v(step)+0.5)/2), 1) + (gray(floor((v(step)+0.5)/2)+1, 1) - gray(floor((v(step)+0.5)/2), 1)) * ease(v(step)/2-floor((v(step)+0.5)/2)) * (temper > 0))
bbit1 bit1 0 v = {vdd} * (gray(floor((v(step)+0.5)/2), 2) + (gray(floor((v(step)+0.5)/2)+1, 2) - gray(floor((v(step)+0.5)/2), 2)) * ease(v(step)/2-floor((v(step)+0.5)/2)) * (temper > 0))
bbit2 bit2 0 v = {vdd} * (gray(floor((v(step)+0.5)/2), 4) + (gray(floor((v(step)+0.5)/2)+1, 4) - gray(floor((v(step)+0.5)/2), 4)) * ease(v(step)/2-floor((v(step)+0.5)/2)) * (temper > 0))
bbit3 bit3 0 v = {vdd} * (gray(floor((v(step)+0.5)/2), 8) + (gray(floor((v(step)+0.5)/2)+1, 8) - gray(floor((v(step)+0.5)/2), 8)) * ease(v(step)/2-floor((v(step)+0.5)/2)) * (temper > 0))
bbit4 bit4 0 v = {vdd} * (gray(floor((v(step)+0.5)/2), 16) + (gray(floor((v(step)+0.5)/2)+1, 16) - gray(floor((v(step)+0.5)/2), 16)) * ease(v(step)/2-floor((v(step)+0.5)/2)) * (temper > 0))
bbit5 bit5 0 v = {vdd} * (gray(floor((v(step)+0.5)/2), 32) + (gray(floor((v(step)+0.5)/2)+1, 32) - gray(floor((v(step)+0.5)/2), 32)) * ease(v(step)/2-floor((v(step)+0.5)/2)) * (temper > 0))
bbit6 bit6 0 v = {vdd} * (gray(floor((v(step)+0.5)/2), 64) + (gray(floor((v(step)+0.5)/2)+1, 64) - gray(floor((v(step)+0.5)/2), 64)) * ease(v(step)/2-floor((v(step)+0.5)/2)) * (temper > 0))
bbit7 bit7 0 v = {vdd} * (gray(floor((v(step)+0.5)/2), 128) + (gray(floor((v(step)+0.5)/2)+1, 128) - gray(floor((v(step)+0.5)/2), 128)) * ease(v(step)/2-floor((v(step)+0.5)/2)) * (temper > 0))
rbit0 bit0 d0 1k
rbit1 bit1 d1 1k
rbit2 bit2 d2 1k
rbit3 bit3 d3 1k
rbit4 bit4 d4 1k
rbit5 bit5 d5 1k
rbit6 bit6 d6 1k
rbit7 bit7 d7 1k

xdac d0 d1 d2 d3 d4 d5 d6 d7 thr vmid vdd 0 court_dac

* discriminator input gate on thr
xinput 0 thr 0 0 sg13_lv_nmos w=2.6u l=0.5u

* preamplifier coupling network on vmid
xrb vmid sig 0 rhigh w=0.5u l=1480u
xcc sig 0 cap_cmim w=45u l=45u

.control
set num_threads=1
save v(thr) v(vmid)

* At reltol 1e-5 a level can stop up to 8 uV short of its solution, near a
* hundredth of a step, and which levels do depends on the sweep path. At 1e-6
* the paths tried agree within 1.5 uV. KLU is left out: in some mismatch
* samples it fell into gmin stepping and then left many levels up to 70 uV off.
option reltol=1e-6
dc vstep 0 510 1

let points = length(v(thr))
let bad = 0
if points <> 511
  echo "error: the sweep returned $&points points, not 511"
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
    let level[code] = sweep_thr[2 * index]
    let centre[code] = sweep_mid[2 * index]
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
