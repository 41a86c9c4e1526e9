yosys -import

set platform $::env(FLOW_HOME)/platforms/asap7
set scripts $::env(FLOW_HOME)/scripts
set build $::env(STA_BUILD)
set liberty $::env(STA_LIBERTY)

set liberty_args {}
foreach lib $liberty {
  lappend liberty_args -liberty $lib
}
# the flow's DONT_USE_CELLS
set dont_use_args {}
foreach pattern {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*} {
  lappend dont_use_args -dont_use $pattern
}

# cells as black boxes, then the design
read_liberty -overwrite -setattr liberty_cell -lib {*}$liberty
read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions \
  --top bogrel_rx_ctrl {*}$::env(STA_SOURCES)
setattr -unset init
hierarchy -check -top bogrel_rx_ctrl

synth -top bogrel_rx_ctrl -flatten -extra-map $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v

chformal -remove
delete t:\$print
yosys rename -wire
opt -purge

# adders, latches and flops
extract_fa
techmap -map $platform/yoSys/cells_adders_R.v
techmap
opt -fast -purge
techmap -map $platform/yoSys/cells_latch_R.v
dfflibmap {*}$liberty_args {*}$dont_use_args
opt
setundef -zero

# abc targets the fastest clock, ck1, so one netlist serves both clk periods
set constraints [open $build/abc.constr w]
puts $constraints "set_driving_cell BUFx2_ASAP7_75t_R"
puts $constraints "set_load 3.898"
close $constraints
abc -script $scripts/abc_speed.script {*}$liberty_args {*}$dont_use_args \
  -constr $build/abc.constr -D 1000

splitnets
opt_clean -purge
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
insbuf -buf BUFx2_ASAP7_75t_R A Y

# reports
tee -o $build/synth_check.txt check -mapped
tee -o $build/synth_unmapped.txt select -count t:\$*
tee -o $build/synth_stat.txt stat {*}$liberty_args

write_verilog -noattr -noexpr -nohex -nodec $build/bogrel_rx_ctrl.v
