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
VSTEP step 0 pwl(0 0
+ 2u 0 2.02u {2000*electron}
+ 6.0125u {2000*electron} 6.0325u {7000*electron}
+ 10.025u {7000*electron} 10.045u {16000*electron}
+ 14.0375u {16000*electron} 14.0575u {21000*electron}
+ 18.38u {21000*electron} 18.40u {21500*electron})
VREQ read_req_source 0 pwl(0 0 14.5u 0 14.501u {vddd} 17.95u {vddd} 17.951u 0)
RREQ read_req_source read_req 1k noisy=0

XDUT in out trig trk_n wr_n rd trim0 trim1 trim2 vdd vddd 0 channel

.control
save v(step) v(xdut.shout) v(out) v(trk_n) v(rd) v(valid) v(trig_out) v(vddd)
tran 2n 21u 0 10n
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
