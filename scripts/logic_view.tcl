# ----------------------------------------------------------------------------
# logic_view.tcl
# Writes the ngspice view of the SS-LMS engine
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/logic_view.tcl > rtl/sslms_logic.spice
#        tclsh scripts/logic_view.tcl codes > rtl/sslms_codes.spice

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cosim.tcl]

set kind [expr {[llength $argv] > 0 ? [lindex $argv 0] : "logic"}]
if {$kind ni {logic codes}} {
    puts stderr "logic_view.tcl: unknown view $kind"
    exit 2
}
puts [cosim::view $root [cosim::reset_state $root [file join $root build engine view]] $kind]
