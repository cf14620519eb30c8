Fast trigger path: gain, peaking, tail, threshold staircase and noise

.include $ROOT/circuit/fast_shaper.spice

* Supplies, one per block for the current figures
VDDB vdd_bias 0 {vdd}
VDDS vdd_shaper 0 {vdd}
VDDC vdd_disc 0 {vdd}
VDDL vdd_level 0 {vdd}
VDDD vddd 0 {vddd}

* Bias and references
XBIAS vdd_bias 0 vbn vbp vmid vls vth bias

* Preamplifier charge in electrons
* A 1000 e pulse at 0.5 us, a 10000 e pulse at 1.5 us, then a staircase of 100 to 1200 e every 0.5 us from 3 us.
VPULSE charge1 0 pwl(0 0 0.5u 0 0.52u 1000 1.5u 1000 1.52u 11000)
VSTAIR charge2 charge1 pwl(0 0 3.00u 0 3.02u 100 3.50u 100 3.52u 250 4.00u 250 4.02u 450
+ 4.50u 450 4.52u 700 5.00u 700 5.02u 1000 5.50u 1000 5.52u 1350 6.00u 1350
+ 6.02u 1750 6.50u 1750 6.52u 2200 7.00u 2200 7.02u 2700 7.50u 2700 7.52u 3250
+ 8.00u 3250 8.02u 3850 8.50u 3850 8.52u 4500 9.00u 4500 9.02u 5200 9.50u 5200
+ 9.52u 5950 10.00u 5950 10.02u 6750 10.50u 6750 10.52u 7600 11.00u 7600
+ 11.02u 8500 11.50u 8500 11.52u 9450 12.00u 9450 12.02u 10450 12.50u 10450
+ 12.52u 11500 13.00u 11500 13.02u 12600 13.50u 12600 13.52u 13750 14.00u 13750
+ 14.02u 14950)

* Bench preamplifier, 6.41 uV per electron with a 1 ms decay
ESTEP step 0 charge2 0 6.41u
VNOISE step step_ac dc 0 ac 1
CDECAY step_ac decay 1u
RDECAY decay 0 1k noisy=0
RSOURCE decay in 500 noisy=0

* Slow shaper input capacitor loading IN
* Its far plate is returned to VSS here, because on chip it sits at a virtual ground and not on the VMID line.
XCSLOW in 0 cap_cmim w=81.6u l=81.6u

* Fast path
XSHAPER in fout vmid vbn vbp vdd_shaper 0 fast_shaper
XWFOUT fout 0 cparasitic c=20f
XDISC fout vth vmid disc vbn vbp vdd_disc 0 discriminator
XWDISC disc 0 cparasitic c=20f
XLEVEL disc trig vddd vdd_level 0 level_down
XWTRIG trig 0 cparasitic c=20f
XLOAD clk_out trig vddd 0 sg13g2_buf_1

.control
set num_threads=1

* Noise at FOUT
op
noise v(fout) VNOISE dec 20 1k 2g
print noise2.onoise_total

* Pulses and staircase
save fout trig vddd VDDB#branch VDDS#branch VDDC#branch VDDD#branch
* A 2 ns step moved the noise estimate by 0.003 e and the peaking time by 0.6 ns against 0.5 ns, for half the time.
tran 2n 14.5u
meas tran baseline avg v(fout) from=0.3u to=0.49u
meas tran peak_small max v(fout) from=0.5u to=0.9u
meas tran time_small max_at v(fout) from=0.5u to=0.9u
meas tran baseline_large avg v(fout) from=1.3u to=1.49u
meas tran peak_large max v(fout) from=1.5u to=1.9u
meas tran time_large max_at v(fout) from=1.5u to=1.9u
meas tran tail_large find v(fout) at=time_large+300n
meas tran current_bias avg i(VDDB) from=0.3u to=0.49u
meas tran current_shaper avg i(VDDS) from=0.3u to=0.49u
meas tran current_disc avg i(VDDC) from=0.3u to=0.49u
meas tran current_level avg i(VDDD) from=0.3u to=0.49u
meas tran first_edge when v(trig)={vddd/2} rise=1 from=2.9u
meas tran first_release when v(trig)={vddd/2} fall=1 from=2.9u

let gain_mv = (peak_small-baseline)*1e3
let peaking_ns = (time_small-0.5u)*1e9
let tail_pct = (tail_large-baseline_large)/(peak_large-baseline_large)*100
let threshold_e = 100+50*floor((first_edge-3u)/0.5u)
let release_ns = (first_release-first_edge)*1e9
let noise_e = noise2.onoise_total/((peak_small-baseline)/1000)
let bias_ua = -current_bias*1e6
let shaper_ua = -current_shaper*1e6
let disc_ua = -current_disc*1e6
let level_ua = -current_level*1e6

echo "fout_gain_mv_per_ke = $&gain_mv"
echo "fout_peaking_ns = $&peaking_ns"
echo "fout_tail_pct = $&tail_pct"
echo "fast_threshold_e = $&threshold_e"
echo "trig_release_ns = $&release_ns"
echo "fout_noise_e = $&noise_e"
echo "bias_supply_ua = $&bias_ua"
echo "fast_shaper_supply_ua = $&shaper_ua"
echo "discriminator_supply_ua = $&disc_ua"
echo "level_down_vddd_ua = $&level_ua"
.endc
.end
