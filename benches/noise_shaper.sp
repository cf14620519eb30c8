* Slow shaper noise, preamplifier noiseless, trim code 3
.include $ROOT/circuit/shaper_cr.spice
.include $ROOT/circuit/shaper_pole.spice
.include $ROOT/circuit/shaper_mfb.spice
.include $ROOT/circuit/slow_shaper.spice

* Supplies, bias and references
VDD vdd 0 {vdd}
IBN vdd vbn 10u
XMBN vbn vbn 0 0 sg13_hv_nmos w=2u l=2u
IBP vbp 0 10u
XMBP vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u
VMID vmid 0 {0.364*vdd}
VLS vls 0 {0.2667*vdd}

* Preamplifier step of 5000 e with its 1 ms decay and source resistance
VSTEP step 0 dc 0 ac 1 pwl(0 0 1u 0 1.02u 32.05m)
CDECAY step pre 1u
RDECAY pre 0 1k noisy=0
RSOURCE pre in 500 noisy=0

* Shaper at code 3, loaded by the stretcher input stand-in
XDUT in shout vmid vls vdd vdd 0 0 0 vdd vbn vbp vdd 0 slow_shaper
XLOAD shout 0 cparasitic c=100f

* Poly resistor alone, to show that rppd is not silent in .noise
IPROBE 0 rtest dc 0 ac 1
XRTEST rtest 0 0 rppd w=1u l=389u
CRTEST rtest 0 10p

.control
* Poly resistor check, 100 kOhm against 4kTR at 27 C and 10 kHz, wide enough for every corner
noise v(rtest) IPROBE lin 1 10k 10k
setplot noise1
let rppd_ratio = onoise_spectrum/sqrt(4*1.380649e-23*300.15*1e5)
set rppd_ratio = "$&rppd_ratio"

* Output noise of the shaper
noise v(shout) VSTEP dec 20 100 200meg
set output_noise = "$&onoise_total"

* Peak per electron
tran 2n 3u 0 2n
meas tran baseline find v(shout) at=0.99u
meas tran peak max v(shout) from=1u to=3u
let volts_per_electron = (peak - baseline)/5000
let enc = $output_noise/volts_per_electron

echo "Estimate from .noise: shaper output noise over 100 Hz to 200 MHz, divided by the transient peak per electron"
echo "rppd noise over 4kTR: $rppd_ratio"
echo "output noise V rms: $output_noise"
echo "gain V per electron: $&volts_per_electron"
if $rppd_ratio > 0.7 and $rppd_ratio < 1.35 and peak > baseline
  echo "enc_shaper_e = $&enc"
else
  echo "enc_shaper_e = fail"
end
.endc
.end
