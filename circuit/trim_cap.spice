* Trimmed cap_cmim bank, 0.711 to 1.341 of c over codes 0 to 7
.subckt trim_cap A B REF T0 T1 T2 T0B T1B T2B VDD VSS c=1p wsw=2u

* Plate sides from the area and fringe terms of cap_cmim (1.5 fF/um2, 40 aF/um)
.param side_base = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*0.711*c)) / 3e-15 * 1e-6}
.param side_unit1 = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*0.09*c)) / 3e-15 * 1e-6}
.param side_unit2 = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*0.18*c)) / 3e-15 * 1e-6}
.param side_unit4 = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*0.36*c)) / 3e-15 * 1e-6}

* Base capacitor
* The slow corner needs 0.80 of c and the fast corner 1.22 at 27 C, amplifier delay included. Steps of 0.09
* put them at codes 1.0 and 5.7, and code 3 at 0.981 is the typical trim.
XCB A B cap_cmim w={side_base} l={side_base}         $ 0.711 c, the value at code 0

* Binary units
XC0 A U0 cap_cmim w={side_unit1} l={side_unit1}      $ 0.09 c, one code step
XC1 A U1 cap_cmim w={side_unit2} l={side_unit2}      $ two steps
XC2 A U2 cap_cmim w={side_unit4} l={side_unit4}      $ four steps

* Unit switches to B
XN0 U0 T0 B VSS sg13_hv_nmos w={wsw} l=0.6u          $ wsw sets on-resistance times the unit below 1 ns
XP0 U0 T0B B VDD sg13_hv_pmos w={2*wsw} l=0.5u       $ PMOS half keeps the gate on near the top of the range
XN1 U1 T1 B VSS sg13_hv_nmos w={wsw} l=0.6u m=2      $ twice the unit switch for twice the unit
XP1 U1 T1B B VDD sg13_hv_pmos w={2*wsw} l=0.5u m=2   $ twice the unit switch
XN2 U2 T2 B VSS sg13_hv_nmos w={wsw} l=0.6u m=4      $ four times the unit switch
XP2 U2 T2B B VDD sg13_hv_pmos w={2*wsw} l=0.5u m=4   $ four times the unit switch

* Off units parked at REF
XR0 U0 T0B REF VSS sg13_hv_nmos w=1u l=0.6u          $ only holds a floating plate
XQ0 U0 T0 REF VDD sg13_hv_pmos w=1u l=0.5u           $ only holds a floating plate
XR1 U1 T1B REF VSS sg13_hv_nmos w=1u l=0.6u          $ only holds a floating plate
XQ1 U1 T1 REF VDD sg13_hv_pmos w=1u l=0.5u           $ only holds a floating plate
XR2 U2 T2B REF VSS sg13_hv_nmos w=1u l=0.6u          $ only holds a floating plate
XQ2 U2 T2 REF VDD sg13_hv_pmos w=1u l=0.5u           $ only holds a floating plate
.ends trim_cap
