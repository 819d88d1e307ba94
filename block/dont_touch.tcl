# nimble_block: every net on a pin of one of our cells, and our cells themselves, are dont_touch:
# an STSCL net is a current-mode pair at nanoamps, never a place for a CMOS buffer or a resize.
# The converters' CMOS pins (stscl_from_cmos A, stscl_to_cmos Y) sit on CMOS nets: those stay the
# resizer's and CTS's (the clock reaches stscl_from_cmos through the kit's clock tree).
set cmos_pins {stscl_from_cmos/A stscl_to_cmos/Y}

# supplies first: a dont_touch instance takes no new connection, and the kit's pdn.tcl makes its
# global connections later (the same rules as here)
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set n_nets 0
set n_insts 0
foreach inst [get_cells *] {
  if {![string match stscl_* [get_property $inst ref_name]]} { continue }
  # the converters face CMOS nets (CTS reconnects a clock sink): their STSCL nets are held instead
  if {[get_property $inst ref_name] ni {stscl_from_cmos stscl_to_cmos}} {
    set_dont_touch $inst
    incr n_insts
  }
  foreach pin [get_pins -of_objects $inst] {
    if {"[get_property $inst ref_name]/[get_property $pin lib_pin_name]" in $cmos_pins} { continue }
    set net [get_nets -quiet -of_objects $pin]
    if {$net ne ""} { set_dont_touch $net; incr n_nets }
  }
}
# the CMOS input buffers stay as drawn in the netlist (the block shows kit cells beside ours)
foreach inst [get_cells u_*_buf] { set_dont_touch $inst }
puts "nimble_block: dont_touch on $n_insts of our cells and $n_nets pins' nets"
