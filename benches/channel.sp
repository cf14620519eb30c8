Squill channel: gain and a small pulse after a long read
.include $ROOT/circuit/shaper_cr.spice
.include $ROOT/circuit/shaper_pole.spice
.include $ROOT/circuit/shaper_mfb.spice
.include $ROOT/circuit/slow_shaper.spice
.include $ROOT/circuit/fast_shaper.spice
.include $ROOT/circuit/channel.spice
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/preamplifier.sp
.include $ROOT/benches/common/sequencer.sp

* Pulses of 2000, 5000 and 9000 e, then a 5000 e pulse read for 3.2 us. A 500 e pulse follows 20 ns after
* re-arm, which comes six clock cycles after that read ends.
* Each pulse falls at another phase of the 50 ns clock, so the write delay is seen over the clock period.
* The first four pulses come 2.2 us apart, because the sequencer re-arms 2 us after each trigger.
VSTEP step 0 pwl(0 0
+ 0.5u 0 0.52u {2000*electron}
+ 2.7125u {2000*electron} 2.7325u {7000*electron}
+ 4.925u {7000*electron} 4.945u {16000*electron}
+ 7.1375u {16000*electron} 7.1575u {21000*electron}
+ 11.48u {21000*electron} 11.50u {21500*electron})
VREQ read_req_source 0 pwl(0 0 7.6u 0 7.601u {vddd} 11.05u {vddd} 11.051u 0)
RREQ read_req_source read_req 1k noisy=0

XDUT in out trig trk_n wr_n rd trim0 trim1 trim2 vdd vddd 0 channel

.control
save v(step) v(xdut.shout) v(out) v(trk_n) v(rd) v(valid) v(trig_out) v(vddd)
tran 2n 13.5u 0 10n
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
wrdata channel_waves.txt step shout out trk_n rd valid trig_out vddd
.endc
.end
