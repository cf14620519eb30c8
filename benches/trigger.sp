Squill trigger path: threshold on a staircase
.include $ROOT/circuit/fast_shaper.spice
.include $ROOT/benches/common/preamplifier.sp
.include $ROOT/benches/common/sequencer.sp
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* Staircase from 100 to 1200 e in 50 e steps, 0.5 us apart
VSTEP step 0 pwl(0 0
+ 1u {0*electron} 1.02u {100*electron}
+ 1.5u {100*electron} 1.52u {250*electron}
+ 2u {250*electron} 2.02u {450*electron}
+ 2.5u {450*electron} 2.52u {700*electron}
+ 3u {700*electron} 3.02u {1000*electron}
+ 3.5u {1000*electron} 3.52u {1350*electron}
+ 4u {1350*electron} 4.02u {1750*electron}
+ 4.5u {1750*electron} 4.52u {2200*electron}
+ 5u {2200*electron} 5.02u {2700*electron}
+ 5.5u {2700*electron} 5.52u {3250*electron}
+ 6u {3250*electron} 6.02u {3850*electron}
+ 6.5u {3850*electron} 6.52u {4500*electron}
+ 7u {4500*electron} 7.02u {5200*electron}
+ 7.5u {5200*electron} 7.52u {5950*electron}
+ 8u {5950*electron} 8.02u {6750*electron}
+ 8.5u {6750*electron} 8.52u {7600*electron}
+ 9u {7600*electron} 9.02u {8500*electron}
+ 9.5u {8500*electron} 9.52u {9450*electron}
+ 10u {9450*electron} 10.02u {10450*electron}
+ 10.5u {10450*electron} 10.52u {11500*electron}
+ 11u {11500*electron} 11.02u {12600*electron}
+ 11.5u {12600*electron} 11.52u {13750*electron}
+ 12u {13750*electron} 12.02u {14950*electron})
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
tran 2n 13u 0 10n
set wr_vecnames
set wr_singlescale
let step = v(step)
let trig_out = v(trig_out)
let vddd = v(vddd)
wrdata trigger_waves.txt step trig_out vddd
.endc
.end
