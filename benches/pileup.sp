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
* Each pair starts on the 50 ns clock grid at least 2.2 us after the pulse before, because the sequencer
* re-arms 2 us after the last trigger.
VSTEP step 0 pwl(0 0
+ 0.5u {0*electron} 0.52u {5000*electron}
+ 0.8u {5000*electron} 0.82u {10000*electron}
+ 3u {10000*electron} 3.02u {15000*electron}
+ 5.5u {15000*electron} 5.52u {20000*electron}
+ 7.7u {20000*electron} 7.72u {30000*electron}
+ 8u {30000*electron} 8.02u {40000*electron}
+ 10.2u {40000*electron} 10.22u {40500*electron}
+ 10.32u {40500*electron} 10.34u {41000*electron}
+ 12.55u {41000*electron} 12.57u {41500*electron}
+ 12.7u {41500*electron} 12.72u {42000*electron}
+ 14.9u {42000*electron} 14.92u {42500*electron}
+ 15.15u {42500*electron} 15.17u {43000*electron}
+ 17.35u {43000*electron} 17.37u {43500*electron}
+ 17.95u {43500*electron} 17.97u {44000*electron})
VREQ read_req 0 0

XDUT in out trig trk_n wr_n rd trim0 trim1 trim2 vdd vddd 0 channel

.control
save v(step) v(xdut.shout) v(out) v(trk_n) v(rd) v(valid) v(trig_out) v(pileup) v(vddd)
tran 2n 19.95u 0 10n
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
