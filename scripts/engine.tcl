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
set output [lindex $argv 0]
file mkdir [file dirname $output]

set command [list iverilog -g2012 -o $output]
foreach setting [lrange $argv 1 end] {
    lappend command -P sslms_engine.$setting
}
lappend command [file join $root rtl sslms_engine.sv]
exec {*}$command 2>@ stderr
