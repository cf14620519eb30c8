* Two-stage amplifier of the fast shaper stages
.subckt fast_amp INP INN OUT VBN VBP VDD VSS

* Input pair and tail
XM5 TAIL VBP VDD VDD sg13_hv_pmos w=4u l=2u m=10   $ ten PMOS mirror units, 100 uA tail for gm
XM1 MIR INN TAIL TAIL sg13_hv_pmos w=150u l=0.5u    $ wide short pair for gm, 75 um2 keeps the offset near 0.5 mV
XM2 FIRST INP TAIL TAIL sg13_hv_pmos w=150u l=0.5u  $ matched to XM1, body at source

* Mirror load
XM3 MIR MIR VSS VSS sg13_hv_nmos w=10u l=1u         $ low W/L keeps the load offset well below the pair offset
XM4 FIRST MIR VSS VSS sg13_hv_nmos w=10u l=1u       $ matched to XM3

* Output stage
XM6 OUT FIRST VSS VSS sg13_hv_nmos w=30u l=1u      $ three times XM4 at its current density, 150 uA
XM7 OUT VBP VDD VDD sg13_hv_pmos w=4u l=2u m=15    $ fifteen PMOS mirror units, 150 uA

* Miller compensation
XCC ZERO OUT cap_cmim w=16u l=16u                   $ 0.38 pF sets the unity-gain frequency
XRZ FIRST ZERO VSS rppd w=1u l=8u                  $ 2.1 kOhm cancels the right-half-plane zero
.ends fast_amp
