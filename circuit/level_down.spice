* Level shifter from the 3.3 V discriminator output to 1.2 V logic
.subckt level_down A Y VDDD VDD VSS

* Thick-oxide inverter on the logic supply
XM1 AB A VSS VSS sg13_hv_nmos w=1u l=0.6u          $ minimum length for speed, the full 3.3 V gate swing is allowed
XM2 AB A VDDD VDDD sg13_hv_pmos w=8u l=0.5u        $ wide because it sees only 1.08 V of gate drive at slow_cold

* Logic inverter restores the polarity
XINV Y AB VDDD VSS sg13g2_inv_1
.ends level_down
