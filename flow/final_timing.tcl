# Final timing of the routed sequencer at the flow's slow and fast corners
set results $::env(RESULTS_DIR)
set libs $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners {slow fast}

define_corners {*}$corners
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
# The SDC that the flow wrote at its end, read before the parasitics
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Worst paths and their points
proc worst_paths {side corner} {
  return [find_timing_paths -path_delay $side -scenes $corner -group_path_count 20 -sort_by_slack]
}

proc path_pins {path_end} {
  set pins {}
  foreach point [get_property $path_end points] { lappend pins [get_property $point pin] }
  return $pins
}

proc path_delay {path_end} {
  set points [get_property $path_end points]
  return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}

# The same pins' path, found again once the derates are gone
proc path_through {pins side corner} {
  set through {}
  foreach pin [lrange $pins 1 end-1] { lappend through -through $pin }
  return [lindex [find_timing_paths -path_delay $side -scenes $corner \
    -from [lindex $pins 0] {*}$through -to [lindex $pins end]] 0]
}

# Slacks, at full precision so that a small miss keeps its sign
foreach corner $corners {
  puts "slack setup $corner [sta::worst_slack -max -scene $corner]"
  puts "slack hold $corner [sta::worst_slack -min -scene $corner]"
}

# Worst paths
foreach corner $corners {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -fields {slew cap} -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# Derates measured on the worst paths
# Every delay after a path's first point is derated, so the ratio of the paths' delays with and
# without the derates is the factor that the flow applied. The derates are removed last.
set measured {}
foreach corner $corners {
  foreach {side sense} {max late min early} {
    set paths {}
    set derated 0.0
    foreach path_end [worst_paths $side $corner] {
      lappend paths [path_pins $path_end]
      set derated [expr {$derated + [path_delay $path_end]}]
    }
    lappend measured [list $corner $side $sense $paths $derated]
  }
}
unset_timing_derate
foreach entry $measured {
  lassign $entry corner side sense paths derated
  set plain 0.0
  foreach pins $paths {
    set plain [expr {$plain + [path_delay [path_through $pins $side $corner]]}]
  }
  puts [format "derate %s %s %.6f over %d paths of %.4f ns" $sense $corner \
    [expr {$derated / $plain}] [llength $paths] $plain]
}
