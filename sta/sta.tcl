foreach lib $::env(STA_LIBERTY) {
  read_liberty $lib
}
read_verilog $::env(STA_NETLIST)
link_design bogrel_rx_ctrl
read_sdc $::env(STA_SDC)

puts "section units"
report_units

puts "section design"
puts "cells [llength [get_cells *]]"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"

puts "section check_setup"
check_setup -verbose

# one path for each group a domain captures: its clocks and the recovery and removal checks
foreach {domain clocks} [list clk [get_clocks clk] ck1 [get_clocks ck1_*]] {
  foreach {check delay} {setup max hold min} {
    puts "section ${check}_$domain"
    report_checks -path_delay $delay -to $clocks -format full -digits 1
  }
}

puts "section end"
