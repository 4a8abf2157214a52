# Routed baglin_cal at one corner: its Liberty alone, the SDC read on the built tree, the flow's SPEF.
# slow, fast: worst setup and hold slack (5 % derate from the SDC), printed as figures.
# typ: supply current in hold at 1.2 V, from report_power with the hold activity below.
# Environment: CORNER, LIB, RESULTS (the flow's results folder), BAGLIN_SDC.
set corner $::env(CORNER)
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
set ::clock_tree_built 1
read_sdc $::env(BAGLIN_SDC)
read_spef $::env(RESULTS)/6_final.spef

if {$corner eq "typ"} {
  # hold: rst_n high, done set; the clock runs at 20 MHz (its pins take the clock's activity),
  # the comparator is idle with its clock held low, and every register keeps its state:
  # no toggles on inputs or register outputs; the synchroniser's outputs (every register's
  # reset) stay high, the other registers' levels depend on the code and are taken as 0.5
  set_power_activity -input -activity 0.0 -duty 0.5
  set_power_activity -input_ports [get_ports {rst_n cmp}] -activity 0.0 -duty 1.0
  set regs_q [get_pins -of_objects [all_registers] -filter "direction == output"]
  set sync_q {}
  foreach reg [all_registers -cells] {
    if {[string match {sync\[*} [get_full_name $reg]]} {
      lappend sync_q {*}[get_pins -of_objects $reg -filter "direction == output"]
    }
  }
  if {[llength $sync_q] != 2} { error "expected the two reset synchroniser registers, found [llength $sync_q] pins" }
  set_power_activity -pins $regs_q -activity 0.0 -duty 0.5
  set_power_activity -pins $sync_q -activity 0.0 -duty 1.0
  # run.sh reads the Total row (watts) and divides by 1.2 V. OpenSTA adds a register's unconditional
  # CLK power group on top of its conditional ones: the registers read high, an upper bound.
  report_power -digits 9
} else {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts "setup_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
  puts "hold_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
}
