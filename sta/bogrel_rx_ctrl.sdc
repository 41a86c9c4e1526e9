# times in ps, loads in fF

set clk_period 2000
if {[info exists ::env(CLK_PERIOD_PS)]} {
  set clk_period $::env(CLK_PERIOD_PS)
}
set ck1_period 1000

# every port is given 20 % of its clock's period, the rest is the logic's
set port_budget 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# strobe clocks, each bit's word on its own
set ck1_clocks {}
foreach port [get_ports {ck1[*]}] {
  regexp {\[(\d+)\]} [get_full_name $port] -> bit
  create_clock -name ck1_$bit -period $ck1_period $port
  lappend ck1_clocks ck1_$bit
  set word {}
  for {set i 0} {$i < 8} {incr i} {
    lappend word [get_ports [format {dq_word[%d]} [expr {8 * $bit + $i}]]]
  }
  set_input_delay -clock ck1_$bit [expr {$port_budget * $ck1_period}] $word
}

# clk and the strobe clocks meet only at the FIFO's Gray pointers and synchronisers
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks $ck1_clocks]

# controller ports
set controller_inputs {}
foreach port [all_inputs -no_clocks] {
  if {![string match {dq_word*} [get_full_name $port]]} {
    lappend controller_inputs $port
  }
}
set_input_delay -clock clk [expr {$port_budget * $clk_period}] $controller_inputs
set_output_delay -clock clk [expr {$port_budget * $clk_period}] [all_outputs]

# rst_n is asserted asynchronously and released through reset_sync
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 3.898 [all_outputs]

set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late 1.05
