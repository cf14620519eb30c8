* Slow semi-Gaussian shaper, four inverting stages
.subckt slow_shaper IN SHOUT VMID VLS T0 T1 T2 T0B T1B T2B VBN VBP VDD VSS

* S1 differentiator and S2 real pole
XS1 IN S1OUT VMID T0 T1 T2 T0B T1B T2B VBN VBP VDD VSS shaper_cr
XW1 S1OUT VSS cparasitic c=20f                          $ estimated wire between stages
XS2 S1OUT S2OUT VMID T0 T1 T2 T0B T1B T2B VBN VBP VDD VSS shaper_pole
XW2 S2OUT VSS cparasitic c=20f                          $ estimated wire between stages

* S3 biquad
* Resistors give the synthesis pair of Q 0.543 at 1.445 MHz with a gain of 1.81 and C1 of 4 C2.
* Capacitors are 0.94 of those values for the amplifiers' delay, and the impedances are halved for noise.
XS3 S2OUT S3OUT VMID T0 T1 T2 T0B T1B T2B VBN VBP VDD VSS shaper_mfb
+ r1=16.39k r2=29.70k r3=25.515k c1=7.52p c2=1.88p wsw=5u
XW3 S3OUT VSS cparasitic c=20f                          $ estimated wire between stages

* S4 biquad
* Resistors give the pair of Q 0.736 at 1.665 MHz with a gain of 1.5 and C1 of 6.5 C2.
* The DC gain of 1.5 around VLS (0.2667 of VDD) moves the VMID baseline of S3 to 0.40 V.
XS4 S3OUT SHOUT VLS T0 T1 T2 T0B T1B T2B VBN VBP VDD VSS shaper_mfb
+ r1=25.60k r2=38.41k r3=36.61k c1=6.11p c2=0.94p wsw=5u
.ends slow_shaper
