Squill stretcher held error, 100, 5 and 10 percent pulses from the untrimmed slow shaper
.include $ROOT/circuit/shaper_cr.spice
.include $ROOT/circuit/shaper_pole.spice
.include $ROOT/circuit/shaper_mfb.spice
.include $ROOT/circuit/slow_shaper.spice
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/preamplifier.sp

* The stretcher sees the shaper's own pulse, which peaks 0.43 us after the step at fast_hot and 0.63 us at
* slow_cold. The phases keep the channel's timing from the step (write 0.1 to 0.75 us, read from 0.8 us).
* The next step follows 0.2 us after each read, so the hold has 0.25 us of track to come down, the least that
* the channel gives after re-arm.
.param start=0.2u period=2.0u
.param write_delay=0.1u write_time=0.65u gap_time=50n read_time=1u

* bias block
XBIAS vdd 0 vbn vbp vmid vls vth bias

* preamplifier steps of 10000, 500 and 1000 e, each after the one before has been read
VSTEP step 0 pwl(0 0 {start} 0 {start+20n} {10000*electron}
+ {start+period} {10000*electron} {start+period+20n} {10500*electron}
+ {start+2*period} {10500*electron} {start+2*period+20n} {11500*electron})

* untrimmed slow shaper, code 3
XUPT0 trim0 t0 t0b vddd vdd 0 level_up
XUPT1 trim1 t1 t1b vddd vdd 0 level_up
XUPT2 trim2 t2 t2b vddd vdd 0 level_up
XSLOW in st_in vmid vls t0 t1 t2 t0b t1b t2b vbn vbp vdd 0 slow_shaper

* logic phases, 1 ns edges
VTRK trk_logic 0 PULSE({vddd} 0 {start+write_delay} 1n 1n {write_time+2*gap_time+read_time-1n} {period})
VWR wr_logic 0 PULSE({vddd} 0 {start+write_delay+write_time} 1n 1n {2*gap_time+read_time-1n} {period})
VRD rd_logic 0 PULSE(0 {vddd} {start+write_delay+write_time+gap_time} 1n 1n {read_time-1n} {period})
VVALID valid 0 PULSE(0 {vddd} {start+write_delay+write_time+gap_time+0.4u} 1n 1n {read_time-0.4u-1n} {period})

* kit buffers and level shifters
XBTRK trk_buffered trk_logic vddd 0 sg13g2_buf_1
XBWR wr_buffered wr_logic vddd 0 sg13g2_buf_1
XBRD rd_buffered rd_logic vddd 0 sg13g2_buf_1
XLTRK trk_buffered trk trkb vddd vdd 0 level_up
XLWR wr_buffered wr wrb vddd vdd 0 level_up
XLRD rd_buffered rd rdb vddd vdd 0 level_up

* wire loads of the stretcher links
XWIN st_in 0 cparasitic c=30f
XWDRIVE drive 0 cparasitic c=20f
XWOUT out 0 cparasitic c=20f

* device under test, loaded by the supplies' 5 pF on out
XSTRETCHER st_in st_hold st_hold drive out trk wr rd trkb wrb rdb vbn vbp vdd 0 stretcher
XBUFFER drive out out vbn vbp vdd 0 output_buffer

.control
set num_threads=1
save st_in out valid rd_logic xstretcher.up
* A largest step of 3 ns lowered the held error by 0.030 mV or less against 2 ns on four seeds of slow_cold, the
* worst corner, and the full-scale error by 0.11 mV or less on two seeds each of typ and fast_hot, for 15 to 25%
* less time. The trace is written on a 2 ns grid.
tran 2n 6.02u 0 3n

* read stage's up node against OUT 5 ns before each read starts, at 1.0, 3.0 and 5.0 us
meas tran up_1 find v(xstretcher.up) at=0.995u
meas tran out_1 find v(out) at=0.995u
meas tran up_2 find v(xstretcher.up) at=2.995u
meas tran out_2 find v(out) at=2.995u
meas tran up_3 find v(xstretcher.up) at=4.995u
meas tran out_3 find v(out) at=4.995u
let up_offset_1 = (up_1 - out_1)*1e3
let up_offset_2 = (up_2 - out_2)*1e3
let up_offset_3 = (up_3 - out_3)*1e3
let up_offset = abs(up_offset_1)
if abs(up_offset_2) > up_offset
  let up_offset = abs(up_offset_2)
end
if abs(up_offset_3) > up_offset
  let up_offset = abs(up_offset_3)
end
echo "up_offset_1_mv = $&up_offset_1"
echo "up_offset_2_mv = $&up_offset_2"
echo "up_offset_3_mv = $&up_offset_3"
echo "up_offset_mv = $&up_offset"
linearize st_in out valid rd_logic
set wr_singlescale
set wr_vecnames
wrdata held_trace.txt st_in out valid rd_logic
.endc
.end
