Squill noise of the slow shaper and stretcher referred to the preamplifier input, estimate from .noise
.include $ROOT/circuit/shaper_cr.spice
.include $ROOT/circuit/shaper_pole.spice
.include $ROOT/circuit/shaper_mfb.spice
.include $ROOT/circuit/slow_shaper.spice

* Supplies, bias and trim code 3
VDD vdd 0 {vdd}
XBIAS vdd 0 vbn vbp vmid vls vth bias
VHIGH high 0 {vdd}

* Noiseless preamplifier, 5000 e step for the gain
VSTEP step 0 dc 0 ac 1 pwl(0 0 0.3u 0 0.32u {5000*6.40871e-6})
CDECAY step pre 1u
RDECAY pre 0 1k noisy=0
RSOURCE pre in 500 noisy=0

* Slow shaper loaded by the stretcher input and its wire
XSHAPER in shout vmid vls high high 0 0 0 high vbn vbp vdd 0 slow_shaper
XWIRE shout 0 cparasitic c=30f
XLOAD shout hold_load hold_load load_drive load_out high high 0 0 0 high vbn vbp vdd 0 stretcher
XLOAD_BUFFER load_drive load_out load_out vbn vbp vdd 0 output_buffer
CLOAD load_out 0 5p

* Stretcher in read, hold node held, loop closed through the buffer
VHOLD read_hold 0 dc 1.0 ac 1
XREAD read_hold read_hold read_hold read_drive read_out 0 0 high high high 0 vbn vbp vdd 0 stretcher
XREAD_BUFFER read_drive read_out read_out vbn vbp vdd 0 output_buffer
CREAD read_out 0 5p

* Stretcher in write, driver conducting 10 uA into a bench sink at the hold node
VWRITE write_in 0 dc 1.0 ac 1
XWRITE write_in write_hold write_hold write_drive write_out 0 high 0 high 0 high vbn vbp vdd 0 stretcher
XWRITE_BUFFER write_drive write_out write_out vbn vbp vdd 0 output_buffer
IWRITE write_hold 0 10u
CWRITE write_out 0 5p

* Poly resistor alone, to show that rppd makes noise in .noise
IPROBE 0 rtest dc 0 ac 1
XRTEST rtest 0 0 rppd w=1u l=389u
CRTEST rtest 0 10p

.control
set num_threads=1

* rppd against 4kTR of 100 kOhm at 27 C, with bounds wide enough for every corner
noise v(rtest) IPROBE lin 1 10k 10k
let rppd_ratio = onoise_spectrum/sqrt(4*1.380649e-23*300.15*1e5)
set rppd_ratio = "$&rppd_ratio"

* Shaper output noise at SHOUT
noise v(shout) VSTEP dec 20 100 200meg
let shaper_vrms = onoise_total
set shaper_vrms = "$&shaper_vrms"

* Stretcher output noise in read and in write
noise v(read_out) VHOLD dec 20 1k 100meg
let read_vrms = onoise_total
set read_vrms = "$&read_vrms"
noise v(write_out) VWRITE dec 20 1k 100meg
let write_vrms = onoise_total
set write_vrms = "$&write_vrms"

* Shaper peak per electron
tran 2n 2.3u 0 2n
meas tran baseline find v(shout) at=0.29u
meas tran peak max v(shout) from=0.3u to=2.3u
let volts_per_electron = (peak - baseline)/5000
let total_vrms = sqrt($shaper_vrms^2 + $read_vrms^2 + $write_vrms^2)
let enc = total_vrms/volts_per_electron
let enc_shaper = $shaper_vrms/volts_per_electron
let shaper_uv = $shaper_vrms*1e6
let read_uv = $read_vrms*1e6
let write_uv = $write_vrms*1e6

echo "Estimate from .noise: shaper noise at SHOUT over 100 Hz to 200 MHz, with the stretcher's noise in read and"
echo "in write at OUT over 1 kHz to 100 MHz added in quadrature, divided by the transient peak per electron"
echo "rppd_noise_ratio = $rppd_ratio"
echo "shaper_noise_uv = $&shaper_uv"
echo "read_noise_uv = $&read_uv"
echo "write_noise_uv = $&write_uv"
echo "enc_shaper_e = $&enc_shaper"
if $rppd_ratio > 0.7 and $rppd_ratio < 1.35 and peak > baseline
  echo "enc_e = $&enc"
else
  echo "enc_e = fail"
end
.endc
.end
