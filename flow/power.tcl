# Power of the routed sequencer at typ, with the channel's activity from the gate-level bench
set results $::env(RESULTS_DIR)
set libs $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

read_liberty $libs/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
read_vcd -scope activity/dut activity.vcd
report_power -digits 9
