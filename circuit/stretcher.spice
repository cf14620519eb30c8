* Three-phase offset-free peak stretcher core
.subckt stretcher IN HOLD SENSE DRIVE OUT TRK WR RD TRKB WRB RDB VBN VBP VDD VSS

* input pair
XM1 first SENSE tail tail sg13_hv_pmos w=6u l=0.5u  $ short, so little channel charge moves onto the hold when read starts; 6 um for the write loop's margin
XM2 second inverting tail tail sg13_hv_pmos w=6u l=0.5u  $ matches XM1, body to source for the 0.4 to 1.6 V range
XM3 tail VBP VDD VDD sg13_hv_pmos w=4u l=2u m=2  $ two bias units, 20 uA

* branch loads and copies
XM4 first first VSS VSS sg13_hv_nmos w=6u l=2u  $ wide, so the pair keeps 0.3 V of drain room at a 0.4 V input at fast_hot
XM5 second second VSS VSS sg13_hv_nmos w=6u l=2u  $ matches XM4
XM6 pullup first VSS VSS sg13_hv_nmos w=6u l=2u  $ first-branch copy sinks from the pull-up node
XM7 turn second VSS VSS sg13_hv_nmos w=6u l=2u  $ second-branch copy turned up through XM8
XM8 turn turn VDD VDD sg13_hv_pmos w=8u l=2u  $ XM9 keeps 0.3 V of saturation margin at the pull-up node's standing level
XM9 pullup turn VDD VDD sg13_hv_pmos w=8u l=2u  $ second-branch copy into the pull-up node
XM10 pulldown turn VDD VDD sg13_hv_pmos w=8u l=2u  $ second-branch copy into the pull-down node
XM11 pulldown first VSS VSS sg13_hv_nmos w=6u l=2u  $ first-branch copy sinks from the pull-down node

* pull-up node standing current
* XM21 draws one VBN unit from the pull-up node in every phase. The write then stops where XM12 carries
* this current, which is also the read balance, so the pull-up node ends the write where it sits in read.
XM21 pullup VBN VSS VSS sg13_hv_nmos w=1u l=8u  $ 1.2 uA, long for matching with XM26 and XM40
XM12 pullup pullup VDD VDD sg13_hv_pmos w=2u l=1u m=2  $ small diode, its pole near 170 Mrad/s at 1.2 uA with the wiring

* class B pull-up, off in read
XM13 lift pullup source VDD sg13_hv_pmos w=2u l=1u m=6  $ three times XM12, a slower write loop ends below the peak
XM14 source late VDD VDD sg13_hv_pmos w=8u l=0.5u  $ wide, drops little at the 60 uA peak; off from the gap on
XM49 source late VSS VSS sg13_hv_nmos w=1u l=0.6u  $ minimum clamp, holds the source node at ground while XM14 is off
XM40 lift VBN VSS VSS sg13_hv_nmos w=1u l=8u m=3  $ three units of XM21 take the standing 3.6 uA of XM13
XM41 charge charge lift charge sg13_hv_pmos w=2u l=0.5u  $ one-way diode, narrow for little coupling as lift falls

* Note that XM41's well sits on the charge node. With its well on lift, the drain junction
* would conduct from the hold once lift falls to ground after the peak.

* class B pull-down
XM15 pulldown pulldown VSS VSS sg13_hv_nmos w=1u l=1u  $ small diode, as XM12
XM16 charge pulldown VSS VSS sg13_hv_nmos w=3u l=1u  $ three times XM15, slews a full-scale hold down within the 0.25 us of track after re-arm

* pull-down node parked outside track
XM19 pulldown TRKB VSS VSS sg13_hv_nmos w=1u l=0.6u  $ minimum clamp

* read output stage
XM22 copy pullup VDD VDD sg13_hv_pmos w=2u l=1u  $ half of XM12, so the copy node runs at twice the current of XM24
XM23 copy copy VSS VSS sg13_hv_nmos w=4u l=4u  $ large for matching
XM24 DRIVE copy down VSS sg13_hv_nmos w=2u l=4u  $ half of XM23, so XM22 and XM24 together copy a quarter of XM12
XM25 down RD VSS VSS sg13_hv_nmos w=1u l=0.6u  $ minimum switch, read only
XM51 DRIVE lateb down VSS sg13_hv_nmos w=1u l=0.6u  $ minimum switch, ties down to DRIVE until the gap
XM26 turned VBN VSS VSS sg13_hv_nmos w=1u l=8u  $ matches XM21
XM27 turned turned VDD VDD sg13_hv_pmos w=4u l=8u m=4  $ long for matching
XM28 up turned VDD VDD sg13_hv_pmos w=4u l=8u  $ a quarter of XM27, as XM22 to XM12, so read balances where write ends
XM29 DRIVE RDB up VDD sg13_hv_pmos w=1u l=0.5u  $ minimum switch, read only
XM48 OUT RD up VDD sg13_hv_pmos w=1u l=0.5u  $ with XM50, passes XM28's current into OUT outside read
XM50 OUT RDB up VSS sg13_hv_nmos w=1u l=0.6u  $ NMOS half, holds up within 2 mV of OUT over the whole range

* input switches
* OUT reaches the inverting input from the gap on (late), once IN has left it, so the pair already compares
* the hold with OUT in the gap and the pull-up node is at its read level when read begins.
XM30 inverting WR IN VSS sg13_hv_nmos w=2u l=0.6u  $ with XM31, passes the whole 0.4 to 1.6 V range
XM31 inverting WRB IN VDD sg13_hv_pmos w=4u l=0.5u  $ twice XM30 for a flat on-resistance
XM32 inverting late OUT VSS sg13_hv_nmos w=2u l=0.6u  $ as XM30
XM33 inverting lateb OUT VDD sg13_hv_pmos w=4u l=0.5u  $ as XM31

* hold switch, guarded by OUT in read
* The PMOS is off for holds below about 1.1 V, so each half gets its own half-size dummy on the hold. The
* dummies and the buffer preset switch act only after WR has fallen (late, lateb), so the preset still holds
* the charge node on 2 pF while the hold switch opens, its charge splits evenly and the dummies take back the hold's half.
XM34 HOLD WR charge VSS sg13_hv_nmos w=2u l=0.6u  $ twice XM42, low on-resistance inside the write loop
XM35 HOLD WRB charge VDD sg13_hv_pmos w=2u l=0.6u  $ twice XM43, passes the top of the range
XM36 charge RD OUT VSS sg13_hv_nmos w=1u l=0.6u  $ guard switch, carries no current
XM37 charge RDB OUT VDD sg13_hv_pmos w=1u l=0.5u  $ guard switch, complement
XM42 HOLD late HOLD VSS sg13_hv_nmos w=1u l=0.6u  $ dummy of XM34
XM43 HOLD lateb HOLD VDD sg13_hv_pmos w=1u l=0.6u  $ dummy of XM35

* late copies of write
XM44 late WR VSS VSS sg13_hv_nmos w=4u l=0.6u  $ strong, so late rises only once WR is below 1 V and XM34 is off
XM45 late WR VDD VDD sg13_hv_pmos w=1u l=4u  $ weak
XM46 lateb late VSS VSS sg13_hv_nmos w=1u l=0.6u  $ minimum inverter
XM47 lateb late VDD VDD sg13_hv_pmos w=2u l=0.5u  $ minimum inverter

* buffer input preset to the hold outside read
* XM38 and XM39 take the hold switch's sizes, so drive and the hold follow the charge node with one time
* constant over the whole range and supply, and they share no charge once write stops.
XM38 DRIVE late charge VDD sg13_hv_pmos w=2u l=0.6u  $ as XM35, so drive lags charge as the hold does
XM39 DRIVE lateb charge VSS sg13_hv_nmos w=2u l=0.6u  $ as XM34, opens after the hold switch

* capacitors
XC1 HOLD VSS cap_cmim w=36.5u l=36.5u  $ 2 pF hold
XC2 DRIVE VSS cap_cmim w=36.5u l=36.5u  $ 2 pF, dominant pole of the read loop
.ends stretcher
