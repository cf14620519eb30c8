Squill channel: pile-up pairs
.include $ROOT/circuit/shaper_cr.spice
.include $ROOT/circuit/shaper_pole.spice
.include $ROOT/circuit/shaper_mfb.spice
.include $ROOT/circuit/slow_shaper.spice
.include $ROOT/circuit/fast_shaper.spice
.include $ROOT/circuit/channel.spice
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/preamplifier.sp
.include $ROOT/benches/common/sequencer.sp

* Pairs in this order: 5000 e 300 ns apart, 5000 e 2.5 us apart, 10000 e 300 ns apart,
* then 500 e pairs 120, 150, 250 and 600 ns apart
VSTEP step 0 pwl(0 0
+ 2u {0*electron} 2.02u {5000*electron}
+ 2.3u {5000*electron} 2.32u {10000*electron}
+ 5.5u {10000*electron} 5.52u {15000*electron}
+ 8u {15000*electron} 8.02u {20000*electron}
+ 11u {20000*electron} 11.02u {30000*electron}
+ 11.3u {30000*electron} 11.32u {40000*electron}
+ 15u {40000*electron} 15.02u {40500*electron}
+ 15.12u {40500*electron} 15.14u {41000*electron}
+ 18u {41000*electron} 18.02u {41500*electron}
+ 18.15u {41500*electron} 18.17u {42000*electron}
+ 21u {42000*electron} 21.02u {42500*electron}
+ 21.25u {42500*electron} 21.27u {43000*electron}
+ 24u {43000*electron} 24.02u {43500*electron}
+ 24.6u {43500*electron} 24.62u {44000*electron})
VREQ read_req 0 0

XDUT in out trig trk_n wr_n rd trim0 trim1 trim2 vdd vddd 0 channel

.control
save v(step) v(xdut.shout) v(out) v(trk_n) v(rd) v(valid) v(trig_out) v(pileup) v(vddd)
tran 2n 27u 0 10n
set wr_vecnames
set wr_singlescale
let step = v(step)
let shout = v(xdut.shout)
let out = v(out)
let trk_n = v(trk_n)
let rd = v(rd)
let valid = v(valid)
let trig_out = v(trig_out)
let pileup = v(pileup)
let vddd = v(vddd)
wrdata pileup_waves.txt step shout out trk_n rd valid trig_out pileup vddd
.endc
.end
