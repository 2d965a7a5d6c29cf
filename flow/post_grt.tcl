# Antenna repair after global routing, with diodes only
# The flow's own repair here is skipped (SKIP_ANTENNA_REPAIR). It fixes most nets with jumpers to
# another layer, which the detailed router does not keep, so the same nets broke the rule again
# after detailed routing and cost a second routing pass. A diode holds whatever layers the route
# takes, and the margin covers routes that come out a little longer.
repair_antennas -diode_only -ratio_margin 10 -iterations 5

# Guard against hops that the detailed router drops
# Where a global route climbs to a higher layer for one or two gcells and comes down again, the
# detailed router often stays on the lower layer, which joins the gate to metal that the check
# above saw only through the higher layer. flow/antenna_guard.py finds such gates from the route
# guides, and each gets a diode beside it, with the same 10 % margin.
set guard_db $::env(RESULTS_DIR)/5_1_grt_guard.odb
set guard_list $::env(RESULTS_DIR)/5_1_grt_guard.txt
write_db $guard_db
puts [exec [info nameofexecutable] -python -exit $::env(TRIO_FLOW_DIR)antenna_guard.py $guard_db 360 2 $guard_list 2>@1]
file delete $guard_db

set block [ord::get_db_block]
set diode_master ""
foreach library [[ord::get_db] getLibs] {
  foreach master [$library getMasters] {
    if {$diode_master eq "" && [$master getType] eq "CORE_ANTENNACELL"} {
      set diode_master $master
    }
  }
}
foreach mterm [$diode_master getMTerms] {
  if {[$mterm getSigType] eq "SIGNAL"} {
    set diode_pin [$mterm getName]
  }
}
set guard_file [open $guard_list]
set exposed [split [string trim [read $guard_file]] "\n"]
close $guard_file

if {[llength $exposed] > 0 && [lindex $exposed 0] ne ""} {
  global_route -start_incremental
  set guard_count 0
  foreach line $exposed {
    lassign [split $line " "] net_name gate_name
    set net [$block findNet $net_name]
    set gate [$block findInst $gate_name]
    if {$net eq "NULL" || $gate eq "NULL"} {
      error "antenna guard: no net $net_name or cell $gate_name"
    }
    incr guard_count
    set diode [odb::dbInst_create $block $diode_master ANTENNA_GUARD_$guard_count]
    lassign [$gate getLocation] x y
    $diode setOrient [$gate getOrient]
    $diode setLocation [expr {$x - [$diode_master getWidth]}] $y
    $diode setPlacementStatus PLACED
    [$diode findITerm $diode_pin] connect $net
  }
  detailed_placement
  global_route -end_incremental
  puts "antenna guard: $guard_count diodes"
}
check_placement -verbose
