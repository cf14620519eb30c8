* S1 CR differentiator stage
.subckt shaper_cr IN OUT VMID T0 T1 T2 T0B T1B T2B VBN VBP VDD VSS

* Input capacitor into the virtual ground
XCIN IN VG VSS T0 T1 T2 T0B T1B T2B VDD VSS trim_cap c=9.4p wsw=6u  $ about 10 pF keeps the RD noise near 3 e, off units load IN
XAMP VMID VG OUT VBN VBP VDD VSS miller_amp cc=0.1p                 $ noise gain of 11 leaves a 30 MHz crossover with 0.1 pF

* Feedback network
* Capacitors are 0.94 of the synthesis values, so that code 3 peaks at 0.5 us with the amplifiers' delay included.
XCD OUT VG VSS T0 T1 T2 T0B T1B T2B VDD VSS trim_cap c=0.94p wsw=2u $ gain of 10 from CIN/CD, so a full-scale step swings 0.64 V
XRD OUT VG VSS rppd w=1u l=446.1u                                   $ 114.7 kOhm times 1 pF is the synthesis differentiator time constant
.ends shaper_cr
