# One corner of the routed sequencer, for tools/flow.sh, which sets the four variables below.
foreach name {FLOW_RESULTS FLOW_SDC FLOW_CORNER FLOW_LIBERTY} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set results $::env(FLOW_RESULTS)
set sdc $::env(FLOW_SDC)
set corner $::env(FLOW_CORNER)
set liberty $::env(FLOW_LIBERTY)

read_db $results/6_final.odb
read_liberty $liberty
read_sdc $sdc
read_spef $results/6_final.spef
set_propagated_clock [get_clocks ref_clk]

# CODE ARRIVAL
# Taken from the last point of each code pin's worst path, so it includes the clock's source
# latency and counts from the reference edge at the core.
proc code_arrival {delay} {
  set ends [find_timing_paths -to [get_ports {code[*]}] -path_delay $delay \
    -group_path_count 100 -endpoint_path_count 1]
  if {[llength $ends] != 4} {
    error "expected paths to 4 code pins, found [llength $ends]"
  }
  set arrivals {}
  foreach end $ends {
    set last [lindex [get_property $end points] end]
    lappend arrivals [get_property $last arrival]
  }
  if {$delay eq "max"} {
    return [tcl::mathfunc::max {*}$arrivals]
  }
  return [tcl::mathfunc::min {*}$arrivals]
}

puts "corner = $corner"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "code_arrival_min_ns = [format %.4f [code_arrival min]]"
puts "code_arrival_max_ns = [format %.4f [code_arrival max]]"
