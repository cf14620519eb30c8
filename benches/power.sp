Squill channel: power from both supplies
.include $ROOT/circuit/shaper_cr.spice
.include $ROOT/circuit/shaper_pole.spice
.include $ROOT/circuit/shaper_mfb.spice
.include $ROOT/circuit/slow_shaper.spice
.include $ROOT/circuit/fast_shaper.spice
.include $ROOT/circuit/channel.spice
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/preamplifier.sp
.include $ROOT/benches/common/sequencer.sp

* Two pulses in 10 us
VSTEP step 0 pwl(0 0
+ 2u {0*electron} 2.02u {5000*electron}
+ 6u {5000*electron} 6.02u {14000*electron})
VREQ read_req 0 0

XDUT in out trig trk_n wr_n rd trim0 trim1 trim2 vdd vddd 0 channel

.control
save i(vdd) i(vddd) v(vdd) v(vddd)
tran 2n 10u 0 10n
set wr_vecnames
set wr_singlescale
let vdd = v(vdd)
let supply_current = i(vdd)
let vddd = v(vddd)
let logic_current = i(vddd)
wrdata power_waves.txt vdd supply_current vddd logic_current
.endc
.end
