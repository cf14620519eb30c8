* Continuous-time discriminator with a small hysteresis and an AC-coupled input
.subckt discriminator INP INN REF OUT VBN VBP VDD VSS

* Preamplifier
XM0 TAIL VBP VDD VDD sg13_hv_pmos w=4u l=2u m=4    $ four PMOS mirror units, 40 uA tail for speed
XM1 PRELEFT SENSE TAIL TAIL sg13_hv_pmos w=40u l=1u  $ 40 um2 keeps the offset near 0.7 mV per device
XM2 PRERIGHT INN TAIL TAIL sg13_hv_pmos w=40u l=1u $ matched to XM1
XM3 PRELEFT PRELEFT VSS VSS sg13_hv_nmos w=3u l=6u   $ weak diode load for a gain of about 4, 18 um2 for matching
XM4 PRERIGHT PRERIGHT VSS VSS sg13_hv_nmos w=3u l=6u $ matched to XM3

* Hysteresis stage
XM5 TAIL2 VBP VDD VDD sg13_hv_pmos w=4u l=2u m=4   $ four PMOS mirror units, 40 uA tail
XM6 LEFT PRERIGHT TAIL2 TAIL2 sg13_hv_pmos w=10u l=1u  $ crossed inputs restore the polarity, its offset counts a quarter
XM7 RIGHT PRELEFT TAIL2 TAIL2 sg13_hv_pmos w=10u l=1u  $ matched to XM6
XM8 LEFT LEFT VSS VSS sg13_hv_nmos w=4u l=2u       $ diode load
XM9 RIGHT RIGHT VSS VSS sg13_hv_nmos w=4u l=2u     $ matched to XM8
XM10 LEFT RIGHT VSS VSS sg13_hv_nmos w=4.2u l=2u   $ 5% above XM8, the positive feedback sets about 4 mV of hysteresis
XM11 RIGHT LEFT VSS VSS sg13_hv_nmos w=4.2u l=2u   $ matched to XM10

* Differential to single-ended stage
XM12 UPPER RIGHT VSS VSS sg13_hv_nmos w=4u l=2u    $ copies the right-hand current
XM13 DECIDE LEFT VSS VSS sg13_hv_nmos w=4u l=2u    $ copies the left-hand current
XM14 UPPER UPPER VDD VDD sg13_hv_pmos w=4u l=1u     $ diode of the output mirror
XM15 DECIDE UPPER VDD VDD sg13_hv_pmos w=4u l=1u    $ matched to XM14

* Output inverters
XM16 DECIDEB DECIDE VSS VSS sg13_hv_nmos w=1u l=0.6u $ small first inverter loads DECIDE lightly
XM17 DECIDEB DECIDE VDD VDD sg13_hv_pmos w=2u l=0.5u $ twice XM16 for a mid-rail trip point
XM18 OUT DECIDEB VSS VSS sg13_hv_nmos w=2u l=0.6u  $ drives the level shifter
XM19 OUT DECIDEB VDD VDD sg13_hv_pmos w=4u l=0.5u  $ twice XM18 for symmetric edges

* Input coupling and gated baseline restorer
* The fast stages bring up to 20 mV of offset to INP, so the pair sees INP through CC on a baseline held
* at REF. RB is cut while the output is high, so that a pulse leaves no undershoot on CC. TIMER closes it
* after about 2 us of high output, so that a SENSE left above threshold at power-up cannot lock it open.
XCC1 SENSE INP cap_cmim w=57.7u l=57.7u          $ 5 pF, bottom plate on the low-impedance side
XCC2 SENSE INP cap_cmim w=57.7u l=57.7u          $ second 5 pF unit, one cmim may not exceed 5625 um2
XRB SENSE RESTORE VSS rppd w=0.5u l=3846u         $ 2 MOhm with 10 pF, 20 us
XMG RESTORE DECIDEB REF VSS sg13_hv_nmos w=1u l=0.6u  $ open while the output is high, a few kOhm on against RB
XMF RESTORE TIMER REF VSS sg13_hv_nmos w=1u l=0.6u    $ forced close after a long high output
XRT OUT TIMER VSS rppd w=0.5u l=885u              $ 460 kOhm
XCT TIMER VSS cap_cmim w=57.7u l=57.7u            $ 5 pF, TIMER reaches the switch threshold 2 to 3 us after OUT rises
.ends discriminator
