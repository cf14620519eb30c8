Squill stretcher and output buffer loop gains, each loop broken at an amplifier input

* supplies
VDD st_vdd 0 {vdd}

* bias block
XBIAS st_vdd 0 st_vbn st_vbp st_vmid st_vls st_vth bias

* static phase levels
VLEVEL st_level 0 1.0
VHIGH st_high 0 {vdd}

* output buffer as a follower into 5 pF
XBUFFER st_level st_bfb st_bout st_vbn st_vbp st_vdd 0 output_buffer
VPB st_bout st_bfb 0 ac 1
CB st_bout 0 5p

* write loop, 1 uA charging current
XW1 st_level st_w1_hold st_w1_sense st_w1_drive st_w1_out 0 st_high 0 st_high 0 st_high st_vbn st_vbp st_vdd 0 stretcher
XW1BUF st_w1_drive st_w1_out st_w1_out st_vbn st_vbp st_vdd 0 output_buffer
VPW1 st_w1_hold st_w1_sense 0 ac 1
IW1 st_w1_hold 0 1u
CW1 st_w1_out 0 5p

* write loop, 10 uA charging current
XW10 st_level st_w10_hold st_w10_sense st_w10_drive st_w10_out 0 st_high 0 st_high 0 st_high st_vbn st_vbp st_vdd 0 stretcher
XW10BUF st_w10_drive st_w10_out st_w10_out st_vbn st_vbp st_vdd 0 output_buffer
VPW10 st_w10_hold st_w10_sense 0 ac 1
IW10 st_w10_hold 0 10u
CW10 st_w10_out 0 5p

* write loop, full-scale slewing current
* A full-scale pulse rises at up to 4.4 V/us, and in write the pull-up charges the 2 pF hold and
* the 2 pF buffer input preset together, so we bias it at 18 uA.
XW18 st_level st_w18_hold st_w18_sense st_w18_drive st_w18_out 0 st_high 0 st_high 0 st_high st_vbn st_vbp st_vdd 0 stretcher
XW18BUF st_w18_drive st_w18_out st_w18_out st_vbn st_vbp st_vdd 0 output_buffer
VPW18 st_w18_hold st_w18_sense 0 ac 1
IW18 st_w18_hold 0 18u
CW18 st_w18_out 0 5p

* read loop into 5 pF, hold node held
XREAD st_level st_level st_level st_r_drive st_r_fb 0 0 st_high st_high st_high 0 st_vbn st_vbp st_vdd 0 stretcher
XRBUF st_r_drive st_r_out st_r_out st_vbn st_vbp st_vdd 0 output_buffer
VPR st_r_out st_r_fb 0 ac 1
CR st_r_out 0 5p

.control
set num_threads=1
op
ac dec 40 1k 1g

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
.endc
.end
