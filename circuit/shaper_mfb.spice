* Multiple-feedback low-pass biquad stage
.subckt shaper_mfb IN OUT REF T0 T1 T2 T0B T1B T2B VBN VBP VDD VSS
+ r1=16.39k r2=29.70k r3=25.515k c1=7.52p c2=1.88p wsw=5u

* Resistor lengths from the typical rppd of 256.9 Ohm per square and 70 Ohm of heads at w=1u
XR1 IN X VSS rppd w=1u l={(r1 - 70) / 256.9 * 1e-6}      $ DC gain is r2/r1
XR2 X OUT VSS rppd w=1u l={(r2 - 70) / 256.9 * 1e-6}     $ r2 r3 c1 c2 set f0, with Q from c1/c2
XR3 X VG VSS rppd w=1u l={(r3 - 70) / 256.9 * 1e-6}      $ near r2 for the lowest Q sensitivity

* Grounded capacitor
* Its units are switched at X, because a switch at the ground side would have AC ground on both sides and
* never trim. It returns to VSS, not to REF, so that no signal current reaches the shared reference divider.
XC1 VSS X VSS T0 T1 T2 T0B T1B T2B VDD VSS trim_cap c={c1} wsw={wsw}  $ wsw keeps the switch time constant under 1 ns

* Feedback capacitor and amplifier
XC2 OUT VG VSS T0 T1 T2 T0B T1B T2B VDD VSS trim_cap c={c2} wsw=2u    $ small switch, it sits at the virtual ground
XAMP REF VG OUT VBN VBP VDD VSS miller_amp
.ends shaper_mfb
