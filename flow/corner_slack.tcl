# Each corner is timed in a session of its own. With both loaded, the forwarded comp_clk
# takes one corner's latency against the other's data.
set results $::env(RESULTS_DIR)
set corner $::env(CORNER)
set report $::env(REPORTS_DIR)/6_slack_$corner.rpt

read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb

# the SDC's loads need the SPEF read again after it
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
read_spef $results/6_final.spef

# glitch-free strobes
# comp_clk and sample must each come from one AND gate behind buffers alone
proc driver_pin {net} {
  foreach pin [get_pins -of_objects $net] {
    if {[get_property $pin direction] eq "output"} { return $pin }
  }
  return {}
}

proc source_behind_buffers {net} {
  while {1} {
    set pin [driver_pin $net]
    if {$pin eq ""} { return [list [get_full_name $net] port] }
    set instance [$pin instance]
    set cell [get_property $instance ref_name]
    if {![regexp {__(clk)?buf_\d+$|__clkdlybuf\w*$|__dlygate\w*$|__dlymetal\w*$} $cell]} {
      return [list [get_full_name $instance] $cell]
    }
    set net [get_nets -of_objects [get_pins [get_full_name $instance]/A]]
  }
}

proc check_and_gate {port inputs} {
  lassign [source_behind_buffers [get_nets $port]] gate cell
  if {![regexp {__and2_\d+$} $cell]} { error "$port is driven by $gate ($cell), not by an AND gate" }
  set found {}
  foreach input {A B} {
    lappend found [lindex [source_behind_buffers [get_nets -of_objects [get_pins $gate/$input]]] 0]
  }
  foreach pattern $inputs {
    if {[llength [lsearch -all -regexp $found $pattern]] != 1} {
      error "$port: AND gate $gate has inputs $found, expected one matching $pattern"
    }
  }
  return "$port = $cell $gate ([join $found {, }])"
}

set gates [list \
  [check_and_gate comp_clk {{^clk$} {^strobe\$}}] \
  [check_and_gate sample {{^sample_rise\$} {^sample_fall\$}}]]

set stream [open $report w]
puts $stream "corner $corner: $::env(CORNER_LIB)"
puts $stream [join $gates "\n"]
close $stream

report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
report_check_types -violators >> $report
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded \
  -fields {slew cap input net fanout} >> $report
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded \
  -fields {slew cap input net fanout} >> $report
report_checks -through [get_ports comp_out] -path_delay min_max -format full_clock_expanded >> $report
report_checks -to [get_ports {dp[*] dn[*]}] -path_delay min_max -format full_clock_expanded >> $report
