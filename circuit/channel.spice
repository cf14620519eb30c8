* Squill channel top level
.subckt channel IN OUT TRIG TRK_N WR_N RD TRIM0 TRIM1 TRIM2 VDD VDDD VSS

* bias and references
XBIAS VDD VSS VBN VBP VMID VLS VTH bias

* trim code
XUP_T0 TRIM0 T0 T0B VDDD VDD VSS level_up
XUP_T1 TRIM1 T1 T1B VDDD VDD VSS level_up
XUP_T2 TRIM2 T2 T2B VDDD VDD VSS level_up

* slow path
XSLOW IN SHOUT VMID VLS T0 T1 T2 T0B T1B T2B VBN VBP VDD VSS slow_shaper
XSTRETCH SHOUT HOLD HOLD DRIVE OUT TRK_H WR_H RD_H TRK_HB WR_HB RD_HB VBN VBP VDD VSS stretcher
XBUFFER DRIVE OUT OUT VBN VBP VDD VSS output_buffer

* phase level shifters
* Track and write arrive active low, so the shifters' complement outputs carry them.
XUP_TRK TRK_N TRK_HB TRK_H VDDD VDD VSS level_up
XUP_WR WR_N WR_HB WR_H VDDD VDD VSS level_up
XUP_RD RD RD_H RD_HB VDDD VDD VSS level_up

* trigger path
XFAST IN FOUT VMID VBN VBP VDD VSS fast_shaper
XDISC FOUT VTH DISC VBN VBP VDD VSS discriminator
XDOWN DISC TRIG VDDD VDD VSS level_down

* wire loads
XW_IN IN VSS cparasitic c=40f  $ input pad to both shapers
XW_SHOUT SHOUT VSS cparasitic c=30f  $ shaper to stretcher
XW_DRIVE DRIVE VSS cparasitic c=10f  $ stretcher to buffer, abutted
XW_OUT OUT VSS cparasitic c=60f  $ buffer to pad and read loop return
XW_FOUT FOUT VSS cparasitic c=20f  $ fast shaper to discriminator
XW_VBN VBN VSS cparasitic c=50f  $ bias lines to every block
XW_VBP VBP VDD cparasitic c=50f  $ as VBN, to the supply it is referred to
XW_VMID VMID VSS cparasitic c=30f  $ reference to the four slow stages
XW_TRIG TRIG VSS cparasitic c=20f  $ to the sequencer
.ends channel
