# Timing of the routed phasegen at one corner, from the flow's extracted parasitics
set corner $::env(CORNER)
set out $::env(OUT)
set libs {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libs $corner]
read_db $::env(RESULTS)/6_final.odb
read_sdc [file dirname [info script]]/phasegen.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Full reports for the record
report_checks -path_delay max -group_path_count 6 -format full_clock_expanded -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 6 -format full_clock_expanded -digits 3 > $out/$corner.hold.rpt

# Figures, the worst path of every group, each only if a constrained path exists
set figures [open $out/$corner.figures w]
foreach {name kind} {setup_slack_ns max hold_slack_ns min} {
  set worst none
  foreach path [find_timing_paths -path_delay $kind -group_path_count 1] {
    set slack [get_property $path slack]
    if { $worst eq "none" || $slack < $worst } {
      set worst $slack
    }
  }
  if { $worst eq "none" } {
    puts $figures "$name none"
  } else {
    puts $figures "$name [format %.4f $worst]"
  }
}
close $figures

write_sdf -divider / -digits 4 $out/phasegen_$corner.sdf
