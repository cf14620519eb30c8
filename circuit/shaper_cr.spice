* S1 CR differentiator stage
.subckt shaper_cr IN OUT VMID T0 T1 T2 T0B T1B T2B VBN VBP VDD VSS

* Input capacitor into the virtual ground
XCIN IN VG VSS T0 T1 T2 T0B T1B T2B VDD VSS trim_cap c=9.4p wsw=6u  $ about 10 pF keeps the RD noise near 3 e, off units load IN
XAMP QUIET VG OUT VBN VBP VDD VSS miller_amp cc=0.4p mtail=16     $ four times the first stage for a third of its noise power, cc scaled with it

* Quiet reference
* The divider's VMID carries about 20 nV/rtHz, which S1 amplifies with the same noise gain of 11 as its own
* input noise. This low-pass of 8 kHz takes it out of the shaper's band. Its own resistor noise reaches the
* input like that of a 2 MOhm feedback resistor, about 1 e.
XRQ VMID QUIET VSS rppd w=1u l=7700u                                 $ 2 MOhm, the gate draws no current, so no DC drop
XCQ QUIET VSS cap_cmim w=115u l=115u                                 $ 20 pF, the low-pass settles in 0.2 ms after power-up

* Feedback network
* Capacitors are 0.94 of the synthesis values, so that code 3 peaks at 0.5 us with the amplifiers' delay included.
XCD OUT VG VSS T0 T1 T2 T0B T1B T2B VDD VSS trim_cap c=0.94p wsw=2u $ gain of 10 from CIN/CD, so a full-scale step swings 0.64 V
XRD OUT VG VSS rppd w=1u l=446.1u                                   $ 114.7 kOhm times 1 pF is the synthesis differentiator time constant
.ends shaper_cr
