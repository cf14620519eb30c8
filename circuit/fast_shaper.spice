* CR-RC2 fast trigger shaper, two inverting stages around VMID
.subckt fast_shaper IN FOUT VMID VBN VBP VDD VSS

* Input pole and coupling
XRS IN SERIES VSS rppd w=1u l=13.9u              $ 3.75 kOhm with CFIN gives the first 15 ns pole
XCFIN SERIES SUM1 cap_cmim w=51.6u l=51.6u         $ 4 pF, large against the pair's gate to keep amplifier noise low

* Differentiator stage
XRF1 STAGE1 SUM1 VSS rppd w=0.5u l=204u          $ 108 kOhm with CF1 sets the 15 ns differentiator
XCF1 STAGE1 SUM1 cap_cmim w=9.6u l=9.6u           $ 139 fF, CFIN/CF1 = 28.8 carries most of the gain
XA1 VMID SUM1 STAGE1 VBN VBP VDD VSS fast_amp

* Integrator stage
XRIN2 STAGE1 SUM2 VSS rppd w=1u l=20.4u          $ 5.45 kOhm, RF2/2.75 for a gain of 2.75, whose offset the discriminator's coupling removes
XRF2 FOUT SUM2 VSS rppd w=1u l=56.2u           $ 15 kOhm with CF2 sets the 15 ns pole
XCF2 FOUT SUM2 cap_cmim w=25.8u l=25.8u         $ 1 pF
XCG2 SUM2 VSS cap_cmim w=36.5u l=36.5u            $ 2 pF lowers the loop's feedback factor at high frequency for phase margin
XA2 VMID SUM2 FOUT VBN VBP VDD VSS fast_amp
.ends fast_shaper
