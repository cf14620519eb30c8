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

* Seven pulses from 5% to 95% of full scale, 2.5 us apart
VSTEP step 0 pwl(0 0
+ 2u {0*electron} 2.02u {500*electron}
+ 4.5u {500*electron} 4.52u {2500*electron}
+ 7u {2500*electron} 7.02u {6000*electron}
+ 9.5u {6000*electron} 9.52u {11000*electron}
+ 12u {11000*electron} 12.02u {17500*electron}
+ 14.5u {17500*electron} 14.52u {25500*electron}
+ 17u {25500*electron} 17.02u {35000*electron})
VREQ read_req 0 0

XDUT in out trig trk_n wr_n rd trim0 trim1 trim2 vdd vddd 0 channel

.control
save v(step) v(xdut.shout) v(out) v(trk_n) v(rd) v(valid) v(trig_out) v(vddd)
tran 2n 20u 0 10n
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
