* Three-phase offset-free peak stretcher core
.subckt stretcher IN HOLD SENSE DRIVE OUT TRK WR RD TRKB WRB RDB VBN VBP VDD VSS

* input pair
XM1 first SENSE tail tail sg13_hv_pmos w=8u l=0.5u  $ short, so little channel charge moves onto the hold when read starts
XM2 second inverting tail tail sg13_hv_pmos w=8u l=0.5u  $ matches XM1, body to source for the 0.4 to 1.6 V range
XM3 tail VBP VDD VDD sg13_hv_pmos w=4u l=2u m=2  $ two bias units, 20 uA

* branch loads and copies
XM4 first first VSS VSS sg13_hv_nmos w=2u l=2u  $ unit size, 10 uA per branch
XM5 second second VSS VSS sg13_hv_nmos w=2u l=2u  $ matches XM4
XM6 pullup first VSS VSS sg13_hv_nmos w=2u l=2u  $ first-branch copy sinks from the pull-up node
XM7 turn second VSS VSS sg13_hv_nmos w=2u l=2u  $ second-branch copy turned up through XM8
XM8 turn turn VDD VDD sg13_hv_pmos w=4u l=2u  $ unit PMOS size
XM9 pullup turn VDD VDD sg13_hv_pmos w=4u l=2u  $ second-branch copy into the pull-up node
XM10 pulldown turn VDD VDD sg13_hv_pmos w=4u l=2u  $ second-branch copy into the pull-down node
XM11 pulldown first VSS VSS sg13_hv_nmos w=2u l=2u  $ first-branch copy sinks from the pull-down node

* class B pull-up, off in read
XM12 pullup pullup VDD VDD sg13_hv_pmos w=1u l=1u m=4  $ small diode keeps the pull-up node fast at low current
XM13 charge pullup source VDD sg13_hv_pmos w=1u l=1u m=12  $ three times XM12, up to 60 uA, enough for full-scale slewing with the write loop stable at 1 uA
XM14 source RD VDD VDD sg13_hv_pmos w=8u l=0.5u  $ wide, drops little at the 60 uA peak

* class B pull-down
XM15 pulldown pulldown VSS VSS sg13_hv_nmos w=1u l=1u  $ small diode, as XM12
XM16 charge pulldown VSS VSS sg13_hv_nmos w=4u l=1u  $ four times XM15

* pull-up node parked in gap, pull-down node parked outside track
XM17 pullup WR clamp VDD sg13_hv_pmos w=1u l=0.5u  $ minimum clamp, carries only 10 uA
XM18 clamp RD VDD VDD sg13_hv_pmos w=1u l=0.5u  $ in series with XM17, off when WR or RD is high
XM19 pulldown TRKB VSS VSS sg13_hv_nmos w=1u l=0.6u  $ minimum clamp

* read bias of the pull-up node
XM20 pullup RD inject VSS sg13_hv_nmos w=1u l=0.6u  $ minimum switch
XM21 inject VBN VSS VSS sg13_hv_nmos w=1u l=16u  $ 0.6 uA keeps the pull-up node awake in read, small so ratio errors stay small

* read output stage
XM22 copy pullup VDD VDD sg13_hv_pmos w=1u l=1u  $ one unit of XM12, a quarter of it, sets the read loop gain
XM23 copy copy VSS VSS sg13_hv_nmos w=4u l=4u  $ large for matching
XM24 DRIVE copy down VSS sg13_hv_nmos w=4u l=4u  $ matches XM23
XM25 down RD VSS VSS sg13_hv_nmos w=1u l=0.6u  $ minimum switch, read only
XM26 turned VBN VSS VSS sg13_hv_nmos w=1u l=16u  $ matches XM21
XM27 turned turned VDD VDD sg13_hv_pmos w=4u l=8u m=4  $ long for matching
XM28 up turned VDD VDD sg13_hv_pmos w=4u l=8u  $ a quarter of XM27, as XM22 to XM12, so read balances where write ends
XM29 DRIVE RDB up VDD sg13_hv_pmos w=1u l=0.5u  $ minimum switch, read only

* input switches
XM30 inverting WR IN VSS sg13_hv_nmos w=2u l=0.6u  $ with XM31, passes the whole 0.4 to 1.6 V range
XM31 inverting WRB IN VDD sg13_hv_pmos w=4u l=0.5u  $ twice XM30 for a flat on-resistance
XM32 inverting RD OUT VSS sg13_hv_nmos w=2u l=0.6u  $ as XM30
XM33 inverting RDB OUT VDD sg13_hv_pmos w=4u l=0.5u  $ as XM31

* hold switch, guarded by OUT in read
XM34 HOLD WR charge VSS sg13_hv_nmos w=1u l=0.6u  $ minimum size for little charge injection
XM35 HOLD WRB charge VDD sg13_hv_pmos w=1u l=0.6u  $ equal gate area to XM34, so their injections cancel
XM36 charge RD OUT VSS sg13_hv_nmos w=1u l=0.6u  $ guard switch, carries no current
XM37 charge RDB OUT VDD sg13_hv_pmos w=1u l=0.5u  $ guard switch, complement

* buffer input preset to the hold outside read
XM38 DRIVE WR charge VSS sg13_hv_nmos w=1u l=0.6u  $ minimum switch
XM39 DRIVE WRB charge VDD sg13_hv_pmos w=1u l=0.5u  $ complement

* capacitors
XC1 HOLD VSS cap_cmim w=36.5u l=36.5u  $ 2 pF hold
XC2 DRIVE VSS cap_cmim w=36.5u l=36.5u  $ 2 pF, dominant pole of the read loop
.ends stretcher
