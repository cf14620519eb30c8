Loop gain of the fast shaper stages and of the bias loop, each broken with a probe

* The two shaper stages and the bias core are copied here from their blocks with a probe source at one
* amplifier or transistor gate. Any change of a size in fast_shaper or bias must be made here as well.

.param probe_first=1 probe_second=0 probe_bias=0

* Supplies and bias
VDD fa_vdd 0 {vdd}
XBIAS fa_vdd 0 fa_vbn fa_vbp fa_vmid fa_vls fa_vth bias

* Bench preamplifier source impedance and slow shaper input capacitor
RSOURCE fa_in 0 500 noisy=0
XCSLOW fa_in 0 cap_cmim w=81.6u l=81.6u

* Differentiator stage, loop opened at the inverting gate of the first amplifier
XRS fa_in fa_series 0 rppd w=1u l=18.5u
XCFIN fa_series fa_sum1 cap_cmim w=51.6u l=51.6u
XRF1 fa_stage1 fa_sum1 0 rppd w=0.5u l=272u
XCF1 fa_stage1 fa_sum1 cap_cmim w=9.6u l=9.6u
VPROBE1 fa_sum1 fa_gate1 dc 0 ac {probe_first}
XA1 fa_vmid fa_gate1 fa_stage1 fa_vbn fa_vbp fa_vdd 0 fast_amp

* Integrator stage, loop opened at the inverting gate of the second amplifier
XRIN2 fa_stage1 fa_sum2 0 rppd w=1u l=37.5u
XRF2 fa_fout fa_sum2 0 rppd w=1u l=75u
XCF2 fa_fout fa_sum2 cap_cmim w=25.8u l=25.8u
XCG2 fa_sum2 0 cap_cmim w=36.5u l=36.5u
VPROBE2 fa_sum2 fa_gate2 dc 0 ac {probe_second}
XA2 fa_vmid fa_gate2 fa_fout fa_vbn fa_vbp fa_vdd 0 fast_amp

* Shaper load, discriminator input and wire
XDISC fa_fout fa_vth fa_disc fa_vbn fa_vbp fa_vdd 0 discriminator
XWFOUT fa_fout 0 cparasitic c=20f

* Beta multiplier copy, loop opened at the gate of the four-unit NMOS
XM1 fa_bn fa_bn 0 0 sg13_hv_nmos w=2u l=2u
VPROBE3 fa_bn fa_bn_gate dc 0 ac {probe_bias}
XM2 fa_bp fa_bn_gate fa_bsource 0 sg13_hv_nmos w=2u l=2u m=4
XRB fa_bsource 0 0 rppd w=1u l=74u
XM3 fa_bp fa_bp fa_vdd fa_vdd sg13_hv_pmos w=4u l=2u
XM4 fa_bn fa_bp fa_vdd fa_vdd sg13_hv_pmos w=4u l=2u
XM7 fa_kick 0 fa_vdd fa_vdd sg13_hv_pmos w=1u l=20u
XM6 fa_kick fa_bn 0 0 sg13_hv_nmos w=2u l=2u
XM5 fa_bp fa_kick fa_bn 0 sg13_hv_nmos w=1u l=1u

.control
set num_threads=1

* Differentiator stage
ac dec 40 10k 3g
let loop = -v(fa_sum1)/v(fa_gate1)
let phase = 180/pi*cph(loop)
meas ac cross_first when vdb(loop)=0 fall=1
meas ac cross_last when vdb(loop)=0 fall=last
meas ac phase_first find phase at=cross_first
meas ac phase_last find phase at=cross_last
* The unwrapped phase can jump by a turn near a doublet, so each crossing is folded into one turn below zero.
let phase_first = phase_first+360*floor(-phase_first/360)
let phase_last = phase_last+360*floor(-phase_last/360)
let margin = 180+phase_first
if phase_last < phase_first
  let margin = 180+phase_last
end
echo "loop: fast shaper differentiator stage"
echo "phase_margin_deg = $&margin"

* Integrator stage
alterparam probe_first=0
alterparam probe_second=1
reset
ac dec 40 10k 3g
let loop = -v(fa_sum2)/v(fa_gate2)
let phase = 180/pi*cph(loop)
meas ac cross_first when vdb(loop)=0 fall=1
meas ac cross_last when vdb(loop)=0 fall=last
meas ac phase_first find phase at=cross_first
meas ac phase_last find phase at=cross_last
* The unwrapped phase can jump by a turn near a doublet, so each crossing is folded into one turn below zero.
let phase_first = phase_first+360*floor(-phase_first/360)
let phase_last = phase_last+360*floor(-phase_last/360)
let margin = 180+phase_first
if phase_last < phase_first
  let margin = 180+phase_last
end
echo "loop: fast shaper integrator stage"
echo "phase_margin_deg = $&margin"

* Bias loop
* Its positive feedback stays below unity gain, so it has no crossing and no phase margin to print.
* The search stops at 100 MHz because above it the gate of the four-unit NMOS no longer looks high-impedance
* against the diode that drives it, so the injected voltage no longer opens the loop.
alterparam probe_second=0
alterparam probe_bias=1
reset
ac dec 40 10k 3g
let loop = v(fa_bn)/v(fa_bn_gate)
meas ac bias_loop_max max vdb(loop) from=10k to=100meg
meas ac bias_loop_dc find vdb(loop) at=10k
echo "loop: bias beta multiplier, largest gain in dB up to 100 MHz"
echo "bias_loop_gain_db = $&bias_loop_max"
.endc
.end
