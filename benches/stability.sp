Squill loop gains of every feedback loop, each broken with a probe

* Each loop is a copy of its block's network with a probe source at one amplifier or transistor gate, because a
* probe cannot sit inside a block. A change of size in a block must be made in its copy here as well.
* Nodes carry a prefix for their family: sl_ slow shaper, fa_ fast shaper and bias, st_ stretcher and buffer.
.include $ROOT/circuit/shaper_cr.spice
.include $ROOT/circuit/shaper_pole.spice
.include $ROOT/circuit/shaper_mfb.spice

.param probe_first=1 probe_second=0 probe_bias=0

* Slow shaper supplies and bias
VSL_VDD sl_vdd 0 {vdd}
XSL_BIAS sl_vdd 0 sl_vbn sl_vbp sl_vmid sl_vls sl_vth bias

* Trim at code 3
VSL_T0 sl_t0 0 {vdd}
VSL_T1 sl_t1 0 {vdd}
VSL_T2 sl_t2 0 0
VSL_T0B sl_t0b 0 0
VSL_T1B sl_t1b 0 0
VSL_T2B sl_t2b 0 {vdd}

* Preamplifier source impedance
VSL_PRE sl_pre 0 0
RSL_SRC sl_pre sl_in 500 noisy=0

* S1 loop, copy of the shaper_cr network, loaded by a real S2
XSL_CIN1 sl_in sl_vg1 0 sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=9.4p wsw=6u
XSL_A1 sl_vmid sl_g1 sl_o1 sl_vbn sl_vbp sl_vdd 0 miller_amp cc=0.1p
VSL_PROBE1 sl_g1 sl_vg1 0 ac 1
XSL_CD1 sl_o1 sl_vg1 0 sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=0.94p wsw=2u
XSL_RD1 sl_o1 sl_vg1 0 rppd w=1u l=446.1u
XSL_W1 sl_o1 0 cparasitic c=20f
XSL_L1 sl_o1 sl_l1 sl_vmid sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vbn sl_vbp sl_vdd 0 shaper_pole

* S2 loop, copy of the shaper_pole network, loaded by a real S3
VSL_S2IN sl_s2in 0 {0.364*vdd}
XSL_RIN2 sl_s2in sl_vg2 0 rppd w=1u l=48.2u
XSL_A2 sl_vmid sl_g2 sl_o2 sl_vbn sl_vbp sl_vdd 0 miller_amp
VSL_PROBE2 sl_g2 sl_vg2 0 ac 1
XSL_RF2 sl_o2 sl_vg2 0 rppd w=1u l=148.5u
XSL_CF2 sl_o2 sl_vg2 0 sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=2.82p wsw=2u
XSL_W2 sl_o2 0 cparasitic c=20f
XSL_L2 sl_o2 sl_l2 sl_vmid sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vbn sl_vbp sl_vdd 0 shaper_mfb
+ r1=16.39k r2=29.70k r3=25.515k c1=7.52p c2=1.88p wsw=4u

* S3 loop, copy of the first shaper_mfb, loaded by a real S4
VSL_S3IN sl_s3in 0 {0.364*vdd}
XSL_R13 sl_s3in sl_x3 0 rppd w=1u l={(16.39k - 70) / 256.9 * 1e-6}
XSL_R23 sl_x3 sl_o3 0 rppd w=1u l={(29.70k - 70) / 256.9 * 1e-6}
XSL_R33 sl_x3 sl_vg3 0 rppd w=1u l={(25.515k - 70) / 256.9 * 1e-6}
XSL_C13 0 sl_x3 0 sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=7.52p wsw=4u
XSL_C23 sl_o3 sl_vg3 0 sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=1.88p wsw=2u
XSL_A3 sl_vmid sl_g3 sl_o3 sl_vbn sl_vbp sl_vdd 0 miller_amp
VSL_PROBE3 sl_g3 sl_vg3 0 ac 1
XSL_W3 sl_o3 0 cparasitic c=20f
XSL_L3 sl_o3 sl_l3 sl_vls sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vbn sl_vbp sl_vdd 0 shaper_mfb
+ r1=25.60k r2=38.41k r3=36.61k c1=6.11p c2=0.94p wsw=4u

* S4 loop, copy of the second shaper_mfb, loaded by the stretcher input stand-in
VSL_S4IN sl_s4in 0 {0.364*vdd}
XSL_R14 sl_s4in sl_x4 0 rppd w=1u l={(25.60k - 70) / 256.9 * 1e-6}
XSL_R24 sl_x4 sl_o4 0 rppd w=1u l={(38.41k - 70) / 256.9 * 1e-6}
XSL_R34 sl_x4 sl_vg4 0 rppd w=1u l={(36.61k - 70) / 256.9 * 1e-6}
XSL_C14 0 sl_x4 0 sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=6.11p wsw=4u
XSL_C24 sl_o4 sl_vg4 0 sl_t0 sl_t1 sl_t2 sl_t0b sl_t1b sl_t2b sl_vdd 0 trim_cap c=0.94p wsw=2u
XSL_A4 sl_vls sl_g4 sl_o4 sl_vbn sl_vbp sl_vdd 0 miller_amp
VSL_PROBE4 sl_g4 sl_vg4 0 ac 1
XSL_LOAD4 sl_o4 0 cparasitic c=100f


* Supplies and bias
VFA_DD fa_vdd 0 {vdd}
XFA_BIAS fa_vdd 0 fa_vbn fa_vbp fa_vmid fa_vls fa_vth bias

* Bench preamplifier source impedance and slow shaper input capacitor
RFA_SOURCE fa_in 0 500 noisy=0
XFA_CSLOW fa_in 0 cap_cmim w=81.6u l=81.6u

* Differentiator stage, loop opened at the inverting gate of the first amplifier
XFA_RS fa_in fa_series 0 rppd w=1u l=18.5u
XFA_CFIN fa_series fa_sum1 cap_cmim w=51.6u l=51.6u
XFA_RF1 fa_stage1 fa_sum1 0 rppd w=0.5u l=272u
XFA_CF1 fa_stage1 fa_sum1 cap_cmim w=9.6u l=9.6u
VFA_PROBE1 fa_sum1 fa_gate1 dc 0 ac {probe_first}
XFA_A1 fa_vmid fa_gate1 fa_stage1 fa_vbn fa_vbp fa_vdd 0 fast_amp

* Integrator stage, loop opened at the inverting gate of the second amplifier
XFA_RIN2 fa_stage1 fa_sum2 0 rppd w=1u l=37.5u
XFA_RF2 fa_fout fa_sum2 0 rppd w=1u l=75u
XFA_CF2 fa_fout fa_sum2 cap_cmim w=25.8u l=25.8u
XFA_CG2 fa_sum2 0 cap_cmim w=36.5u l=36.5u
VFA_PROBE2 fa_sum2 fa_gate2 dc 0 ac {probe_second}
XFA_A2 fa_vmid fa_gate2 fa_fout fa_vbn fa_vbp fa_vdd 0 fast_amp

* Shaper load, discriminator input and wire
XFA_DISC fa_fout fa_vth fa_disc fa_vbn fa_vbp fa_vdd 0 discriminator
XFA_WFOUT fa_fout 0 cparasitic c=20f

* Beta multiplier copy, loop opened at the gate of the four-unit NMOS
XFA_M1 fa_bn fa_bn 0 0 sg13_hv_nmos w=2u l=2u
VFA_PROBE3 fa_bn fa_bn_gate dc 0 ac {probe_bias}
XFA_M2 fa_bp fa_bn_gate fa_bsource 0 sg13_hv_nmos w=2u l=2u m=4
XFA_RB fa_bsource 0 0 rppd w=1u l=74u
XFA_M3 fa_bp fa_bp fa_vdd fa_vdd sg13_hv_pmos w=4u l=2u
XFA_M4 fa_bn fa_bp fa_vdd fa_vdd sg13_hv_pmos w=4u l=2u
XFA_M7 fa_kick 0 fa_vdd fa_vdd sg13_hv_pmos w=1u l=20u
XFA_M6 fa_kick fa_bn 0 0 sg13_hv_nmos w=2u l=2u
XFA_M5 fa_bp fa_kick fa_bn 0 sg13_hv_nmos w=1u l=1u


* supplies
VST_DD st_vdd 0 {vdd}

* bias block
XST_BIAS st_vdd 0 st_vbn st_vbp st_vmid st_vls st_vth bias

* static phase levels
VST_LEVEL st_level 0 1.0
VST_HIGH st_high 0 {vdd}

* output buffer as a follower into 5 pF
XST_BUFFER st_level st_bfb st_bout st_vbn st_vbp st_vdd 0 output_buffer
VST_PB st_bout st_bfb 0 ac 1
CST_B st_bout 0 5p

* write loop, 1 uA charging current
XST_W1 st_level st_w1_hold st_w1_sense st_w1_drive st_w1_out 0 st_high 0 st_high 0 st_high st_vbn st_vbp st_vdd 0 stretcher
XST_W1BUF st_w1_drive st_w1_out st_w1_out st_vbn st_vbp st_vdd 0 output_buffer
VST_PW1 st_w1_hold st_w1_sense 0 ac 1
IST_W1 st_w1_hold 0 1u
CST_W1 st_w1_out 0 5p

* write loop, 10 uA charging current
XST_W10 st_level st_w10_hold st_w10_sense st_w10_drive st_w10_out 0 st_high 0 st_high 0 st_high st_vbn st_vbp st_vdd 0 stretcher
XST_W10BUF st_w10_drive st_w10_out st_w10_out st_vbn st_vbp st_vdd 0 output_buffer
VST_PW10 st_w10_hold st_w10_sense 0 ac 1
IST_W10 st_w10_hold 0 10u
CST_W10 st_w10_out 0 5p

* write loop, full-scale slewing current
* A full-scale pulse rises at up to 4.4 V/us, and in write the pull-up charges the 2 pF hold and
* the 2 pF buffer input preset together, so we bias it at 18 uA.
XST_W18 st_level st_w18_hold st_w18_sense st_w18_drive st_w18_out 0 st_high 0 st_high 0 st_high st_vbn st_vbp st_vdd 0 stretcher
XST_W18BUF st_w18_drive st_w18_out st_w18_out st_vbn st_vbp st_vdd 0 output_buffer
VST_PW18 st_w18_hold st_w18_sense 0 ac 1
IST_W18 st_w18_hold 0 18u
CST_W18 st_w18_out 0 5p

* read loop into 5 pF, hold node held
XST_READ st_level st_level st_level st_r_drive st_r_fb 0 0 st_high st_high st_high 0 st_vbn st_vbp st_vdd 0 stretcher
XST_RBUF st_r_drive st_r_out st_r_out st_vbn st_vbp st_vdd 0 output_buffer
VST_PR st_r_out st_r_fb 0 ac 1
CST_R st_r_out 0 5p


.control
set num_threads=1
ac dec 40 1k 3g

* Loop gain is minus the return over the injected side
let t1 = -v(sl_vg1)/v(sl_g1)
let t2 = -v(sl_vg2)/v(sl_g2)
let t3 = -v(sl_vg3)/v(sl_g3)
let t4 = -v(sl_vg4)/v(sl_g4)

* Phase margin per loop
foreach loop 1 2 3 4
  let unity_found = 0
  meas ac crossover when vdb(t$loop)=0 fall=1
  if crossover > 0
    let unity_found = 1
  end
  let phase = 180 + 180/pi*cph(t$loop)
  meas ac margin find phase at=crossover
  if unity_found = 1
    echo "loop: S$loop shaper stage, amplifier inverting input, code 3"
    echo "phase_margin_deg = $&margin"
  else
    echo "loop: S$loop shaper stage has no unity crossover"
    echo "phase_margin_deg = fail"
  end
end

* buffer loop
let magnitude = abs(v(st_bout)/v(st_bfb))
let phase = 180/pi*cph(-v(st_bout)/v(st_bfb))
let unity_hz = -1
meas ac unity_hz when magnitude=1 fall=1
if unity_hz > 0
  meas ac phase_at_unity_deg find phase at=unity_hz
  let margin = 180 + phase_at_unity_deg
  echo "loop buffer: unity gain at $&unity_hz Hz"
  echo "phase_margin_deg = $&margin"
else
  echo "loop buffer: no unity-gain crossing"
  echo "phase_margin_deg = -999"
end

* write 1u loop
let magnitude = abs(v(st_w1_hold)/v(st_w1_sense))
let phase = 180/pi*cph(-v(st_w1_hold)/v(st_w1_sense))
let unity_hz = -1
meas ac unity_hz when magnitude=1 fall=1
if unity_hz > 0
  meas ac phase_at_unity_deg find phase at=unity_hz
  let margin = 180 + phase_at_unity_deg
  echo "loop write_1u: unity gain at $&unity_hz Hz"
  echo "phase_margin_deg = $&margin"
else
  echo "loop write_1u: no unity-gain crossing"
  echo "phase_margin_deg = -999"
end

* write 10u loop
let magnitude = abs(v(st_w10_hold)/v(st_w10_sense))
let phase = 180/pi*cph(-v(st_w10_hold)/v(st_w10_sense))
let unity_hz = -1
meas ac unity_hz when magnitude=1 fall=1
if unity_hz > 0
  meas ac phase_at_unity_deg find phase at=unity_hz
  let margin = 180 + phase_at_unity_deg
  echo "loop write_10u: unity gain at $&unity_hz Hz"
  echo "phase_margin_deg = $&margin"
else
  echo "loop write_10u: no unity-gain crossing"
  echo "phase_margin_deg = -999"
end

* write 18u loop
let magnitude = abs(v(st_w18_hold)/v(st_w18_sense))
let phase = 180/pi*cph(-v(st_w18_hold)/v(st_w18_sense))
let unity_hz = -1
meas ac unity_hz when magnitude=1 fall=1
if unity_hz > 0
  meas ac phase_at_unity_deg find phase at=unity_hz
  let margin = 180 + phase_at_unity_deg
  echo "loop write_18u: unity gain at $&unity_hz Hz"
  echo "phase_margin_deg = $&margin"
else
  echo "loop write_18u: no unity-gain crossing"
  echo "phase_margin_deg = -999"
end

* read loop
let magnitude = abs(v(st_r_out)/v(st_r_fb))
let phase = 180/pi*cph(-v(st_r_out)/v(st_r_fb))
let unity_hz = -1
meas ac unity_hz when magnitude=1 fall=1
if unity_hz > 0
  meas ac phase_at_unity_deg find phase at=unity_hz
  let margin = 180 + phase_at_unity_deg
  echo "loop read: unity gain at $&unity_hz Hz"
  echo "phase_margin_deg = $&margin"
else
  echo "loop read: no unity-gain crossing"
  echo "phase_margin_deg = -999"
end

* Fast shaper differentiator stage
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
