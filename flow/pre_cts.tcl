# The tree ends at the phase gating: CTS would build trees on the nets that
# the phase cells drive, the delay chain and the carrier's car_buf among them,
# so it skips them, and READY, which preserve.tcl keeps as the comparator
# drives it. It feeds u_gclk from a tree buffer like a register, which its
# dont_touch forbids (ODB-0370), so that is lifted here and set again in
# post_cts.tcl.
set phase_nets {ready}
foreach pin [get_pins -of_objects [get_cells u_phase.*] -filter "direction == output"] {
  lappend phase_nets [get_full_name [get_nets -of_objects $pin]]
}
set_cts_config -skip_nets $phase_nets
unset_dont_touch [get_cells u_phase.u_gclk]
