# ----------------------------------------------------------------------------
# engine.tcl
# Compiles the SS-LMS engine for d_cosim
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/engine.tcl OUTPUT.vvp [PARAMETER=VALUE ...]

if {[llength $argv] < 1} {
    puts stderr "usage: engine.tcl OUTPUT.vvp \[PARAMETER=VALUE ...\]"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cosim.tcl]
set output [file normalize [lindex $argv 0]]
set settings [lrange $argv 1 end]
set work [file rootname $output]_wrapper
file mkdir $work

# the committed view inverts the bits that are high in reset with default
# parameters, so an override must leave the reset state as it is
set state [cosim::reset_state $root $work $settings]
if {$settings ne "" && $state ne [cosim::reset_state $root [file join $work default]]} {
    puts stderr "engine.tcl: the settings $settings change the engine's reset state"
    exit 1
}

set wrapper [file join $work sslms_cosim.sv]
set handle [open $wrapper w]
puts $handle [cosim::wrapper $root $state $settings]
close $handle
exec iverilog -g2012 -s sslms_cosim -o $output [file join $root rtl sslms_engine.sv] $wrapper 2>@ stderr
