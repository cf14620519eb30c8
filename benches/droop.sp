Squill stretcher droop, 10 and 95 percent pulses each read for 11 us
* The stretcher's own configuration lists the core alone, so the blocks around it come from here.
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/level_up.spice
.include $ROOT/circuit/output_buffer.spice

.param fullscale=1.2 baseline=0.4 tau=0.125u period=13u start=0.2u
.param write_delay=0.1u write_time=0.65u gap_time=50n read_time=11.2u

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* bias block
XBIAS vdd 0 vbn vbp vmid vls vth bias

* shaper-like input, CR-RC4 peaking at 4 tau
.func shape(x) {u(x)*(x/tau)*(x/tau)*(x/tau)*(x/tau)*exp(4-x/tau)/256}
BSHAPER source 0 V = {baseline} + {fullscale}*(0.10*shape(time-start) + 0.95*shape(time-start-period))
RSOURCE source st_in 300

* logic phases, 1 ns edges
VTRK trk_logic 0 PULSE({vddd} 0 {start+write_delay} 1n 1n {write_time+2*gap_time+read_time-1n} {period})
VWR wr_logic 0 PULSE({vddd} 0 {start+write_delay+write_time} 1n 1n {2*gap_time+read_time-1n} {period})
VRD rd_logic 0 PULSE(0 {vddd} {start+write_delay+write_time+gap_time} 1n 1n {read_time-1n} {period})

* kit buffers and level shifters
XBTRK trk_buffered trk_logic vddd 0 sg13g2_buf_1
XBWR wr_buffered wr_logic vddd 0 sg13g2_buf_1
XBRD rd_buffered rd_logic vddd 0 sg13g2_buf_1
XLTRK trk_buffered trk trkb vddd vdd 0 level_up
XLWR wr_buffered wr wrb vddd vdd 0 level_up
XLRD rd_buffered rd rdb vddd vdd 0 level_up

* wire loads of the stretcher links; the extracted core carries its phase lines
XWIN st_in 0 cparasitic c=20f
XWDRIVE drive 0 cparasitic c=20f
XWOUT out 0 cparasitic c=20f

* device under test
XSTRETCHER st_in st_hold st_hold drive out trk wr rd trkb wrb rdb vbn vbp vdd 0 stretcher
XBUFFER drive out out vbn vbp vdd 0 output_buffer
CLOAD out 0 5p

.control
set num_threads=1
save out rd_logic st_hold
* A largest step of 10 ns moved the droop by 0.4 uV or less against 2 ns at typ and fast_hot, for a third of the time.
tran 2n 25.4u 0 10n
linearize out rd_logic st_hold
set wr_singlescale
set wr_vecnames
wrdata droop_trace.txt out rd_logic st_hold
.endc
.end
