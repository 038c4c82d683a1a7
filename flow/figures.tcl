set results $::env(RESULTS)
set reports $::env(REPORTS)

# corners as the flow defined them
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

puts "setup_slack_ns = [format %.3f [sta::worst_slack -corner slow -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -corner fast -min]]"

# routing markers from the detailed router, and antenna violations on the routed wires
set drc_file $reports/5_route_drc.rpt
if {![file exists $drc_file]} {
    puts stderr "missing $drc_file"
    exit 1
}
set stream [open $drc_file]
set route_markers [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream
set antenna_nets [check_antennas]
puts "route_markers = $route_markers"
puts "antenna_nets = $antenna_nets"
puts "violations = [expr {$route_markers + $antenna_nets}]"
