* S2 real-pole stage
.subckt shaper_pole IN OUT VMID T0 T1 T2 T0B T1B T2B VBN VBP VDD VSS

* Input resistor and amplifier
* Impedances are a third of 115 kOhm and 1 pF, because the noise of RIN reaches the input divided only by the S1 gain.
XRIN IN VG VSS rppd w=1u l=48.2u                                    $ 12.45 kOhm for a gain of 3.07, full scale reaches 0.72 V above VMID
XAMP VMID VG OUT VBN VBP VDD VSS miller_amp mout=16               $ full scale takes 60 uA into S3 and RF at slow_cold, twice that is sourced

* Feedback network
XRF OUT VG VSS rppd w=1u l=148.5u                                   $ 38.2 kOhm times 3 pF is the synthesis real-pole time constant
XCF OUT VG VSS T0 T1 T2 T0B T1B T2B VDD VSS trim_cap c=2.82p wsw=2u $ 0.94 of 3 pF for the amplifiers' delay, as in S1
.ends shaper_pole
