# vt_seq routed, judged at one corner

# one "name value" line a figure
set out [open $::env(CORNER_OUT) w]
proc say {name value} {
  global out
  puts $out "$name $value"
  puts "$::env(CORNER): $name $value"
}

# load the routed database at this corner
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# extract with the kit's rules for this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)
set spef [file rootname $::env(CORNER_OUT)].spef
write_spef $spef
read_spef $spef

# slack, recovery and removal included
say corner $::env(CORNER)
say setup_slack_ns [format %.4f [sta::worst_slack -max]]
say hold_slack_ns [format %.4f [sta::worst_slack -min]]

# count the router's DRC markers
set block [ord::get_db_block]
set drc ""
foreach category [$block getMarkerCategories] {
  if {[$category getName] eq "DRC"} {
    set drc [$category getMarkerCount]
  }
}

# Stop when the category is missing. A count of zero would then hide a
# router that never checked.
if {$drc eq ""} {
  error "6_final.odb holds no DRC marker category"
}
say route_drc $drc
say antennas [check_antennas]

# count logic cells, leaving out taps, fillers, decaps and diodes
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE" || [$master isFiller]} { continue }
  if {[string match *decap* [$master getName]]} { continue }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [$block getDbUnitsPerMicron]
say cells $cells
say area_um2 [format %.2f [expr {$area / $dbu / $dbu}]]
close $out
