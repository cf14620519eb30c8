* Bench charge preamplifier: 25 fF feedback, 1 ms decay, 500 Ohm source
* The bench gives VSTEP, a staircase of charge steps with 20 ns rises, in volts at 'electron' per electron.
.param electron = 6.40871e-6
CPRE_DECAY step pre 1u
RPRE_DECAY pre pre_dc 1k noisy=0
VPRE_DC pre_dc 0 1.0
RPRE_SOURCE pre in 500 noisy=0
