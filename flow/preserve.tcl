# The phase cells set the strobe and the non-overlap, so the flow neither
# resizes nor removes them, nor buffers the nets they drive or READY.
set phase [get_cells u_phase.*]
if { [llength $phase] == 0 } {
  error "preserve.tcl: no u_phase cells in the netlist"
}
set_dont_touch $phase
foreach pin [get_pins -of_objects $phase -filter "direction == output"] {
  set_dont_touch [get_nets -of_objects $pin]
}
set_dont_touch [get_nets ready]
puts "preserve.tcl: [llength $phase] phase cells kept"
