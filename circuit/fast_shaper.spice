* CR-RC2 fast trigger shaper, two inverting stages around VMID
.subckt fast_shaper IN FOUT VMID VBN VBP VDD VSS

* Input pole and coupling
XRS IN SERIES VSS rppd w=1u l=18.5u              $ 5 kOhm with CFIN gives the first 20 ns pole
XCFIN SERIES SUM1 cap_cmim w=51.6u l=51.6u         $ 4 pF, large against the pair's gate to keep amplifier noise low

* Differentiator stage
XRF1 STAGE1 SUM1 VSS rppd w=0.5u l=272u          $ 144 kOhm with CF1 sets the 20 ns differentiator
XCF1 STAGE1 SUM1 cap_cmim w=9.6u l=9.6u           $ 139 fF, CFIN/CF1 = 28.8 carries most of the gain
XA1 VMID SUM1 STAGE1 VBN VBP VDD VSS fast_amp

* Integrator stage
XRIN2 STAGE1 SUM2 VSS rppd w=1u l=37.5u          $ 10 kOhm, half of RF2 for a gain of 2
XRF2 FOUT SUM2 VSS rppd w=1u l=75u               $ 20 kOhm with CF2 sets the 20 ns pole
XCF2 FOUT SUM2 cap_cmim w=25.8u l=25.8u           $ 1 pF
XCG2 SUM2 VSS cap_cmim w=36.5u l=36.5u            $ 2 pF lowers the loop's feedback factor at high frequency for phase margin
XA2 VMID SUM2 FOUT VBN VBP VDD VSS fast_amp
.ends fast_shaper
