Squill trigger path: threshold on a staircase
.include $ROOT/circuit/fast_shaper.spice
.include $ROOT/benches/common/preamplifier.sp
.include $ROOT/benches/common/sequencer.sp
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* Staircase from 100 to 1200 e in 50 e steps, 0.4 us apart
* The discriminator releases within 160 ns of a 1200 e step and TRIG_OUT follows each step within 155 ns
* (slow_cold and fast_hot, schematic). At 0.3 us the tail of the step before lifted the next peak by about
* 0.5 e, which moved the threshold of a seed at slow_cold from 400 to 350 e; at 0.4 us it adds about 0.1 e.
VSTEP step 0 pwl(0 0
+ 0.5u {0*electron} 0.52u {100*electron}
+ 0.9u {100*electron} 0.92u {250*electron}
+ 1.3u {250*electron} 1.32u {450*electron}
+ 1.7u {450*electron} 1.72u {700*electron}
+ 2.1u {700*electron} 2.12u {1000*electron}
+ 2.5u {1000*electron} 2.52u {1350*electron}
+ 2.9u {1350*electron} 2.92u {1750*electron}
+ 3.3u {1750*electron} 3.32u {2200*electron}
+ 3.7u {2200*electron} 3.72u {2700*electron}
+ 4.1u {2700*electron} 4.12u {3250*electron}
+ 4.5u {3250*electron} 4.52u {3850*electron}
+ 4.9u {3850*electron} 4.92u {4500*electron}
+ 5.3u {4500*electron} 5.32u {5200*electron}
+ 5.7u {5200*electron} 5.72u {5950*electron}
+ 6.1u {5950*electron} 6.12u {6750*electron}
+ 6.5u {6750*electron} 6.52u {7600*electron}
+ 6.9u {7600*electron} 6.92u {8500*electron}
+ 7.3u {8500*electron} 7.32u {9450*electron}
+ 7.7u {9450*electron} 7.72u {10450*electron}
+ 8.1u {10450*electron} 8.12u {11500*electron}
+ 8.5u {11500*electron} 8.52u {12600*electron}
+ 8.9u {12600*electron} 8.92u {13750*electron}
+ 9.3u {13750*electron} 9.32u {14950*electron})
VREQ read_req 0 0

XBIAS vdd 0 vbn vbp vmid vls vth bias

* Slow shaper input bank at code 3, as in the channel
* Its far side sits on the S1 virtual ground, which the bench holds at the VMID level.
XCIN in slow_vg 0 vdd vdd 0 0 0 vdd vdd 0 trim_cap c=9.4p wsw=6u
VSLOW_VG slow_vg 0 {0.364*vdd}
XW_IN in 0 cparasitic c=40f
XFAST in fout vmid vbn vbp vdd 0 fast_shaper
XDISC fout vth vmid disc vbn vbp vdd 0 discriminator
XDOWN disc trig vddd vdd 0 level_down
XW_FOUT fout 0 cparasitic c=20f
XW_TRIG trig 0 cparasitic c=20f

.control
save v(step) v(trig_out) v(vddd)
tran 2n 9.6u 0 10n
set wr_vecnames
set wr_singlescale
let step = v(step)
let trig_out = v(trig_out)
let vddd = v(vddd)
wrdata trigger_waves.txt step trig_out vddd
.endc
.end
