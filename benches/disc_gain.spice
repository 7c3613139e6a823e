* Discriminator gain stage across the threshold span

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
xbias pb nb ncas vdd 0 court_bias

* inputs at a common level, small signal on sig only
vthr thr 0 dc {2*vdd/3}
vsig sig 0 dc {2*vdd/3} ac 1

vh0 h0_level 0 dc 0
rh0 h0_level hyst0 1k
vh1 h1_level 0 dc 0
rh1 h1_level hyst1 1k

xdut sig thr hyst0 hyst1 nb out vdd 0 court_disc
xload outb out vdd 0 sg13g2_inv_1
cload out 0 20f

.control
set num_threads=1
let supply = @vdd[dc]
let span = 0.128
set gains = ( )

foreach step -1 0 1
  let level = supply * 2 / 3 + $step * span
  set level = "$&level"
  alter vthr dc=$level
  alter vsig dc=$level
  ac dec 20 100k 10G
  let gain = vm(xdut.g2p, xdut.g2n)
  meas ac gain_at_1m find gain at=1meg
  set gains = ( $gains "$&gain_at_1m" )

  * bandwidth and input capacitance at the span centre
  if $step eq 0
    let corner_gain = gain_at_1m / sqrt(2)
    meas ac bandwidth when gain=corner_gain fall=1
    let input_cap = abs(imag(i(vsig))) / (2 * pi * frequency)
    meas ac cin find input_cap at=1meg
    let bw_mhz = bandwidth / 1e6
    let cin_ff = cin * 1e15
    set bw_mhz = "$&bw_mhz"
    set cin_ff = "$&cin_ff"
  end
end

let gain_low = $gains[1]
let gain_mid = $gains[2]
let gain_high = $gains[3]
let gain_end = gain_low
if gain_high lt gain_low
  let gain_end = gain_high
end
let span_ratio = gain_end / gain_mid
set gain_mid = "$&gain_mid"
let bw_mhz = $bw_mhz
let cin_ff = $cin_ff
print gain_low gain_mid gain_high span_ratio bw_mhz cin_ff

* input-referred noise of the stage and bias, 1 kHz to 10 GHz, at the span centre
let level = supply * 2 / 3
set level = "$&level"
alter vthr dc=$level
alter vsig dc=$level
noise v(xdut.g2p, xdut.g2n) vsig dec 20 1k 10G
let noise_in_mv = onoise_total / $gain_mid * 1e3
print noise_in_mv
.endc

.end
