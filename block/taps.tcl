# nimble_block taps: the kit's own step (its cells are self-tapped: cut_rows only), then a column of
# stscl_tap on every double row (stscl_dh) every $::env(STSCL_TAP_PITCH_UM) um from the row's start,
# and one at its end, so no transistor of ours is more than LU.b (LU.a) from a ptap (ntap):
# flow/block.py computes the pitch from the kit rule (2 LU.b less the tap's width, as the abutment
# arrays' taps, docs/row-architecture.md "Taps").
cut_rows

set block [ord::get_db_block]
set master [[ord::get_db] findMaster stscl_tap]
if {$master eq "NULL"} { error "nimble_block: no LEF master stscl_tap" }
set dbu [$block getDbUnitsPerMicron]
set pitch [expr {round($::env(STSCL_TAP_PITCH_UM) * $dbu)}]
set w [$master getWidth]
set n 0
foreach row [$block getRows] {
  if {[[$row getSite] getName] ne "stscl_dh"} { continue }
  set box [$row getBBox]
  set site_w [[$row getSite] getWidth]
  set step [expr {($pitch / $site_w) * $site_w}]   ;# whole sites, never more than the pitch
  set xs {}
  for {set x [$box xMin]} {$x + $w <= [$box xMax]} {incr x $step} { lappend xs $x }
  set last [expr {[$box xMax] - $w}]
  set last [expr {[$box xMin] + (($last - [$box xMin]) / $site_w) * $site_w}]
  if {[lindex $xs end] != $last} { lappend xs $last }
  foreach x $xs {
    set inst [odb::dbInst_create $block $master "stscl_tap_[incr n]"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$box yMin]
    $inst setPlacementStatus FIRM
  }
}
puts "nimble_block: $n stscl_tap cells on the double rows (pitch [expr {$pitch / double($dbu)}] um)"
