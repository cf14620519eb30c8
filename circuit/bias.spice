* Beta-multiplier bias and reference divider
.subckt bias VDD VSS VBN VBP VMID VLS VTH

* Beta multiplier
XM1 VBN VBN VSS VSS sg13_hv_nmos w=2u l=2u          $ NMOS mirror unit, diode sets VBN
XM2 VBP VBN SOURCE VSS sg13_hv_nmos w=2u l=2u m=4   $ four units against XM1 for the beta ratio
XRB SOURCE VSS VSS rppd w=1u l=74u                  $ 19 kOhm sets the 10 uA master current
XM3 VBP VBP VDD VDD sg13_hv_pmos w=4u l=2u          $ PMOS mirror unit, diode sets VBP
XM4 VBN VBP VDD VDD sg13_hv_pmos w=4u l=2u          $ copies the XM2 current into XM1

* Start-up
XM7 KICK VSS VDD VDD sg13_hv_pmos w=1u l=20u        $ weak pull-up, about 2 uA at full drive
XM6 KICK VBN VSS VSS sg13_hv_nmos w=2u l=2u         $ NMOS unit pulls KICK low once the loop runs
XM5 VBP KICK VBN VSS sg13_hv_nmos w=1u l=1u         $ injects current while VBN is near zero

* Reference divider
XRTOP VDD VTH VSS rppd w=1u l=268.3u                 $ 69 kOhm
XRTH VTH VMID VSS rppd w=1u l=3.37u                  $ 0.94 kOhm sets the threshold at 0.0085 VDD above VMID
XRMID VMID VLS VSS rppd w=1u l=41.56u                $ 10.75 kOhm
XRLS VLS VSS VSS rppd w=1u l=113.77u                 $ 29.35 kOhm, VLS at 0.2667 VDD for the S4 reference
XCTH VTH VSS cap_cmim w=57.7u l=57.7u                 $ 5 pF filters the threshold
XCMID VMID VSS cap_cmim w=57.7u l=57.7u               $ 5 pF filters VMID
XCLS VLS VSS cap_cmim w=57.7u l=57.7u                 $ 5 pF filters VLS
.ends bias
