* Two-stage Miller amplifier of the slow shaper stages
.subckt miller_amp INP INN OUT VBN VBP VDD VSS cc=0.8p mtail=4 mout=8

* Input pair and tail
* mtail scales the tail, pair and mirror together, so every current density stays the same.
XM5 TAIL VBP VDD VDD sg13_hv_pmos w=4u l=2u m={mtail}              $ PMOS mirror units, 40 uA tail at the default of four
XM1 MIR INN TAIL TAIL sg13_hv_pmos w=160u l=1u ng=16 m={mtail/4}   $ moderate inversion, gm over id near 15 per volt
XM2 FIRST INP TAIL TAIL sg13_hv_pmos w=160u l=1u ng=16 m={mtail/4} $ sixteen fingers keep the gate resistance out of the noise

* Mirror load
XM3 MIR MIR VSS VSS sg13_hv_nmos w=6u l=4u m={mtail/4}             $ W/L of 1.5 keeps its gm near a quarter of the pair's
XM4 FIRST MIR VSS VSS sg13_hv_nmos w=6u l=4u m={mtail/4}           $ matched to XM3, 0.25 V from triode at fast_hot

* Output stage
XM6 OUT FIRST VSS VSS sg13_hv_nmos w=48u l=1u                      $ wide for gm near 1.2 mS, the second pole sits above the crossover
XM7 OUT VBP VDD VDD sg13_hv_pmos w=4u l=2u m={mout}                $ PMOS mirror units, the only pull-up of the output

* Miller compensation
* A stage with a large noise gain may take a smaller cc for more gain-bandwidth at the same phase margin.
.param side_cc = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*cc)) / 3e-15 * 1e-6}
XCC ZERO OUT cap_cmim w={side_cc} l={side_cc}                      $ 0.8 pF by default gives 58 MHz gain-bandwidth into 3 pF
XRZ FIRST ZERO VSS rppd w=1u l=30u                                 $ 7.8 kOhm puts the zero in the left half plane
.ends miller_amp
