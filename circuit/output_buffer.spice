* Unity-gain output buffer, PMOS input, class A common-source output
.subckt output_buffer IN FB OUT VBN VBP VDD VSS

* input pair
XM1 first IN tail tail sg13_hv_pmos w=8u l=1u  $ body to source keeps the 0.4 to 1.6 V input range
XM2 mirror FB tail tail sg13_hv_pmos w=8u l=1u  $ matches XM1
XM3 tail VBP VDD VDD sg13_hv_pmos w=4u l=2u m=2  $ two bias units, 20 uA

* mirror load
XM4 mirror mirror VSS VSS sg13_hv_nmos w=2u l=2u  $ unit size, sets the first stage at the output gate bias
XM5 first mirror VSS VSS sg13_hv_nmos w=2u l=2u  $ matches XM4

* output stage
XM6 OUT first VSS VSS sg13_hv_nmos w=2u l=2u m=12  $ twelve times XM4 for no systematic offset
XM7 OUT VBP VDD VDD sg13_hv_pmos w=4u l=2u m=12  $ twelve bias units, 120 uA

* Miller compensation
XR1 first zero VSS rppd w=1u l=3u  $ about 1 kOhm, near 1/gm of XM6 to push the zero out
XC1 zero OUT cap_cmim w=36.5u l=36.5u  $ 2 pF, sets the gain-bandwidth below the 5 pF output pole
.ends output_buffer
