# Yosys: map the search logic to sky130_fd_sc_hd at the typical corner.
# Usage: yosys -c scripts/synth.tcl -- TOP OUT_JSON OUT_VERILOG
yosys -import
set top [lindex $argv 0]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang --top $top rtl/tuner_search.sv rtl/tuner_phase.sv rtl/tuner_logic.sv
hierarchy -check -top $top
synth -top $top -flatten
dfflibmap -dont_use *lpflow* -liberty $liberty
abc -dont_use *lpflow* -dont_use *probe* -liberty $liberty
opt_clean -purge
stat -liberty $liberty
write_json [lindex $argv 1]
write_verilog -noattr [lindex $argv 2]
