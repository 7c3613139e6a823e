* COURT threshold DAC: noise at thr for codes 0, 128 and 255

.csparam supply = {vdd}

* The supply carries the AC input that .noise needs for its input-referred
* figure; only the output noise at thr is used.
vsupply vdd 0 dc {vdd} ac 1
xbias pb nb ncas vdd 0 court_bias

* code bits, set by alter below
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
vbit7 bit7 0 0
rbit0 bit0 d0 1k
rbit1 bit1 d1 1k
rbit2 bit2 d2 1k
rbit3 bit3 d3 1k
rbit4 bit4 d4 1k
rbit5 bit5 d5 1k
rbit6 bit6 d6 1k
rbit7 bit7 d7 1k

xdac d0 d1 d2 d3 d4 d5 d6 d7 thr vmid vdd 0 court_dac

* discriminator, sig held at vmid through the preamplifier's coupling network
xdisc sig thr hyst0 hyst1 nb out vdd 0 court_disc
xrb vmid sig 0 rhigh w=0.5u l=1480u
xcc sig 0 cap_cmim w=45u l=45u
vhyst0 hystsrc0 0 0
vhyst1 hystsrc1 0 0
rhyst0 hystsrc0 hyst0 1k
rhyst1 hystsrc1 hyst1 1k
cout out 0 20f

.control
set num_threads=1

* Every noise run solves its operating point from scratch. At tt the plain
* Newton start failed at all three codes before gmin stepping took over, so go
* to gmin stepping at once.
option noopiter
let noise_mv = 0

foreach code 0 128 255
  setplot const
  let bit = 0
  while bit < 8
    let level = supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
    alter vbit$&bit dc = $&level
    let bit = bit + 1
  end

* Old plots are dropped, so a noise run that fails cannot leave a stale total behind.
  destroy all
  noise v(thr) vsupply dec 25 1k 10g
  let total_mv = onoise_total * 1e3
  echo "noise_code{$code}_mv = $&total_mv"
  set total = "$&total_mv"
  setplot const
  if $total > noise_mv
    let noise_mv = $total
  end
end

echo "noise_mv = $&noise_mv"
.endc

.end
