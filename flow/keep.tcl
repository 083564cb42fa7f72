# Keep the phase paths as the RTL draws them
# Every instance from synthesis but the hold register's flip-flops is dont_touch, and so is every
# net on one of them, so that no step resizes, buffers or removes them. The register's own nets
# stay free for the clock tree and hold repair.

# Supplies first, because global_connect skips dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set kept 0
foreach inst [get_cells *] {
  if { [string match "sg13g2_dfrbp*" [get_property [get_lib_cells -of_objects $inst] name]] } {
    continue
  }
  set_dont_touch $inst
  incr kept
  foreach pin [get_pins -of_objects $inst] {
    set net [get_nets -quiet -of_objects $pin]
    if { $net ne "" && [get_full_name $net] ne "EN" && ![string match "hold*" [get_full_name $net]] } {
      set_dont_touch $net
    }
  }
}
puts "phasegen: $kept instances kept"
