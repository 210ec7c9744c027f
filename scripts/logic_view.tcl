# ----------------------------------------------------------------------------
# logic_view.tcl
# Writes the ngspice view of the SS-LMS engine
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/logic_view.tcl > rtl/sslms_logic.spice

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cosim.tcl]

puts [cosim::view $root [cosim::reset_state $root [file join $root build engine view]]]
