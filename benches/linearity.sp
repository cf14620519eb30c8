Squill channel: held peak against charge, seven pulses
.include $ROOT/circuit/shaper_cr.spice
.include $ROOT/circuit/shaper_pole.spice
.include $ROOT/circuit/shaper_mfb.spice
.include $ROOT/circuit/slow_shaper.spice
.include $ROOT/circuit/fast_shaper.spice
.include $ROOT/circuit/channel.spice
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/preamplifier.sp
.include $ROOT/benches/common/sequencer.sp

* Seven pulses from 5% to 95% of full scale, 2.2 us apart
* The sequencer re-arms 2 us after each trigger, which comes 0.1 us after the step.
VSTEP step 0 pwl(0 0
+ 0.5u {0*electron} 0.52u {500*electron}
+ 2.7u {500*electron} 2.72u {2500*electron}
+ 4.9u {2500*electron} 4.92u {6000*electron}
+ 7.1u {6000*electron} 7.12u {11000*electron}
+ 9.3u {11000*electron} 9.32u {17500*electron}
+ 11.5u {17500*electron} 11.52u {25500*electron}
+ 13.7u {25500*electron} 13.72u {35000*electron})
VREQ read_req 0 0

XDUT in out trig trk_n wr_n rd trim0 trim1 trim2 vdd vddd 0 channel

.control
save v(step) v(xdut.shout) v(out) v(trk_n) v(rd) v(valid) v(trig_out) v(vddd)
tran 2n 15.7u 0 10n
set wr_vecnames
set wr_singlescale
let step = v(step)
let shout = v(xdut.shout)
let out = v(out)
let trk_n = v(trk_n)
let rd = v(rd)
let valid = v(valid)
let trig_out = v(trig_out)
let vddd = v(vddd)
wrdata linearity_waves.txt step shout out trk_n rd valid trig_out vddd
.endc
.end
