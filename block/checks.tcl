# Checks on a routed, filled database (OpenROAD), of nimble_block (make block) and nimble_tiles (make tiles):
# run by flow/orfs_run.py as
#   openroad -exit block/checks.tcl   with NB_ODB (6_final.odb), NB_OUT (a folder), NB_CDL (CDL masters)
# Writes $NB_OUT/checks.txt, one "key value..." line per figure, and $NB_OUT/<top>_top.cdl
# (write_cdl: the schematic of the routed netlist, for the kit LVS).
read_db $::env(NB_ODB)
set out [open [file join $::env(NB_OUT) checks.txt] w]
proc say {args} { puts $::out [join $args " "]; puts "checks: [join $args { }]" }

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
say die_um [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]
say core_um [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]

# --- placement: the detailed placer's own check
if {[catch {check_placement -verbose} msg]} { say check_placement FAIL [string map {"\n" " "} $msg] } else { say check_placement OK }

# --- every one of our cells on a legal row pair: its bottom on an even CoreSite row (VSS there),
#     the pair's VDD on the shared edge, VSS on top (the detailed placer does not check multi-height rails)
set row_y {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "CoreSite"} { lappend row_y [lindex [$row getOrigin] 1] }
}
set row_y [lsort -integer -unique $row_y]
set row_x {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "CoreSite"} { lappend row_x [lindex [$row getOrigin] 0] }
}
# the rows' origin (the lowest row's y, the leftmost row's x) and the database unit: the tiler's frame
say rows_origin_dbu [lindex [lsort -integer $row_x] 0] [lindex $row_y 0] $dbu
set y0 [lindex $row_y 0]
set pitch [expr {[lindex $row_y 1] - $y0}]
set ours 0; set kit 0; set ours_phys 0; set kit_phys 0; set odd {}; set area_ours 0; set area_kit 0; set loose {}
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set a [expr {[$m getWidth] * double([$m getHeight]) / ($dbu * $dbu)}]
  # taps and fillers (CORE WELLTAP / SPACER) are counted apart and left out of the utilisation
  set phys [expr {[string match CORE_* [$m getType]] || [string match *fill* [$m getName]] || [string match *tap* [$m getName]]}]
  if {[string match stscl_* [$m getName]]} {
    if {$phys} { incr ours_phys } else { incr ours; set area_ours [expr {$area_ours + $a}] }
    set y [[$inst getBBox] yMin]
    set k [expr {($y - $y0) / double($pitch)}]
    if {$k != round($k) || (round($k) % 2) != 0 || [$m getHeight] != 2 * $pitch} {
      lappend odd "[$inst getName]([$m getName])@[expr {$y / double($dbu)}]"
    }
    if {[$inst getPlacementStatus] ne "FIRM"} { lappend loose "[$inst getName]([$inst getPlacementStatus])" }
  } elseif {$phys} {
    incr kit_phys
  } else {
    incr kit
    set area_kit [expr {$area_kit + $a}]
  }
}
say cells_ours $ours
say cells_ours_tap_fill $ours_phys
say cells_kit $kit
say cells_kit_fill $kit_phys
say area_ours_um2 $area_ours
say area_kit_um2 $area_kit
say utilisation [expr {($area_ours + $area_kit) * $dbu * $dbu / ([$core dx] * double([$core dy]))}]
say rows_off_pair [llength $odd] {*}$odd
# the tiler places every one of ours FIRM (make tiles); the block's placer leaves them PLACED
say ours_not_firm [llength $loose] {*}[lrange $loose 0 9]

# --- antennas and the power grid (the kit's recipe: every VDD / VSS shape reaches the grid)
set ant [check_antennas -verbose]
say antenna_violations $ant
foreach net {VDD VSS} {
  if {[catch {check_power_grid -net $net} msg]} { say power_grid_$net FAIL [string map {"\n" " "} $msg] } else { say power_grid_$net OK }
}

# --- the PDN's own shapes (special wires and their via stacks), for the overlap check (flow/block.py)
set pdn [open [file join $::env(NB_OUT) pdn_shapes.txt] w]
foreach name {VDD VSS} {
  set net [$block findNet $name]
  foreach sw [$net getSWires] {
    foreach w [$sw getWires] {
      if {[$w isVia]} {
        # a via's own boxes (every layer of the stack) moved from the via's frame to where it stands
        set v [$w getBlockVia]
        if {$v eq "NULL"} { set v [$w getTechVia] }
        set vb [$v getBBox]
        set dx [expr {[$w xMin] - [$vb xMin]}]
        set dy [expr {[$w yMin] - [$vb yMin]}]
        foreach b [$v getBoxes] {
          puts $pdn "$name [[$b getTechLayer] getName] [expr {[$b xMin] + $dx}] [expr {[$b yMin] + $dy}] [expr {[$b xMax] + $dx}] [expr {[$b yMax] + $dy}]"
        }
      } else {
        puts $pdn "$name [[$w getTechLayer] getName] [$w xMin] [$w yMin] [$w xMax] [$w yMax]"
      }
    }
  }
}
close $pdn

# --- where our cells stand (for the overlap check): name master x y orient
set pl [open [file join $::env(NB_OUT) placement.txt] w]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[string match stscl_* [$m getName]]} {
    set o [$inst getOrigin]
    puts $pl "[$inst getName] [$m getName] [lindex $o 0] [lindex $o 1] [$inst getOrient]"
  }
}
close $pl

# --- the schematic of the routed netlist for LVS, pin order from the CDL masters
write_cdl -masters $::env(NB_CDL) [file join $::env(NB_OUT) [$block getName]_top.cdl]
close $out
