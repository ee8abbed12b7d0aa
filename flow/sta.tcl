# Sign-off figures of onecim_ctrl after the stock flow, in one openroad
# session: the routed database, the flow's RC extraction (OpenRCX, the
# platform's rules) read at both corners, the kit's slow and fast Liberty,
# and flow/constraint.sdc with the clock propagated (5 % derate in it).
# Prints, for flow/run.sh:
#   sta_setup_slack_ns CORNER X / sta_hold_slack_ns CORNER X
#   sta_electrical N (max slew, capacitance and fanout violations)
#   sta_antenna N    (nets that break the antenna rule)
#   sta_unrouted N   (nets without a route)
set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(ONECIM_SDC)

# electrical limits first: this OpenROAD (26Q2) crashes counting fanout
# violations unless report_check_types has run just before
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts "sta_electrical $electrical"

foreach corner {slow fast} {
    puts "sta_setup_slack_ns $corner [format %.4f [sta::time_sta_ui [sta::worst_slack_scene [sta::find_scene $corner] max]]]"
    puts "sta_hold_slack_ns $corner [format %.4f [sta::time_sta_ui [sta::worst_slack_scene [sta::find_scene $corner] min]]]"
}
foreach corner {slow fast} {
    report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 3
}

# latest arrival at each output at the slow corner, for the logic's delay in
# the column benches (spice/ctrl.sp); flow/run.sh reads the table after this
puts "sta_outputs slow"
report_checks -to [all_outputs] -path_delay max -scenes slow -format end -group_path_count 100 -endpoint_path_count 1
puts "sta_outputs end"

puts "sta_antenna [check_antennas]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "sta_unrouted $unrouted"
