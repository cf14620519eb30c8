* Level shifter, 1.2 V logic to 3.3 V
.subckt level_up A Y YB VDDD VDD VSS

* logic inverter
XM1 abar A VDDD VDDD sg13_lv_pmos w=1u l=0.13u  $ drives the 1.2 V complement of A
XM2 abar A VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ half the PMOS width for a centred trip point

* cross-coupled core
XM3 setbar A VSS VSS sg13_hv_nmos w=4u l=0.6u  $ wide, its gate sees only 1.08 V at slow_cold
XM4 set abar VSS VSS sg13_hv_nmos w=4u l=0.6u  $ matches XM3
XM5 setbar set VDD VDD sg13_hv_pmos w=0.5u l=2u  $ weak and long so the NMOS wins the flip
XM6 set setbar VDD VDD sg13_hv_pmos w=0.5u l=2u  $ matches XM5

* output drivers
XM7 Y setbar VDD VDD sg13_hv_pmos w=4u l=0.5u  $ sharp edges into the switch gates
XM8 Y setbar VSS VSS sg13_hv_nmos w=2u l=0.6u  $ half the PMOS width for equal edges
XM9 YB set VDD VDD sg13_hv_pmos w=4u l=0.5u  $ same as XM7
XM10 YB set VSS VSS sg13_hv_nmos w=2u l=0.6u  $ same as XM8
.ends level_up
