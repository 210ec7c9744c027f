# ----------------------------------------------------------------------------
# reset.test
# Whole-stage bench stimulus resets the engine and enables it
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stimulus.tcl]
set work [file join $root build tests reset]
file delete -force $work
file mkdir $work

# The clock, reset, calibrate and preset lines of a calibration deck, around
# the engine alone. A reset that never reaches the engine leaves enable low.
set env(SIGNOFF_HEADER) unused
set env(SIGNOFF_NETLIST) unused
set text [stimulus::deck $root {} {{49.5 1024 1024 1024}} 1 1u {}]
set lines {}
foreach line [split $text \n] {
    if {[regexp {^(vreset_clock|vclock|rclock|vreset |vcalibrate|vpreset)} $line]} {
        lappend lines $line
    }
}

set handle [open [file join $root rtl sslms_logic.spice]]
regexp {\.subckt sslms_logic ([^\n]+(\n\+[^\n]+)*)} [read $handle] -> ports
close $handle
set ports [string map {"\n+" " "} $ports]

set deck [open [file join $work reset.sp] w]
puts $deck "* engine reset from the bench stimulus"
puts $deck ".param vdd=1.8"
puts $deck ".include [file join $root rtl sslms_logic.spice]"
puts $deck ".model sslms_vvp d_cosim simulation=\"ivlng\" sim_args=\[\"engine.vvp\"\]"
puts $deck "vdd vdd 0 1.8"
puts $deck "vss vss 0 0"
puts $deck [join $lines \n]
foreach sign {sign_error sign_x1 sign_x2} {
    puts $deck "v$sign $sign 0 0"
}
puts $deck "xlogic $ports sslms_logic"
puts $deck ".tran 1n 1u"
puts $deck ".control"
puts $deck "run"
puts $deck "meas tran enable_early find v(enable) at=300n"
puts $deck "meas tran chop_late find v(chop) at=900n"
puts $deck ".endc"
puts $deck ".end"
close $deck

test stimulus_enables_the_engine {enable high one clock after the preset edge, chop toggled later} -body {
    exec tclsh [file join $root scripts engine.tcl] [file join $work engine.vvp] CHOP_START=13
    cd $work
    set log [exec ngspice -b reset.sp 2>@1]
    regexp -line {^enable_early\s*=\s*(\S+)} $log -> enable
    regexp -line {^chop_late\s*=\s*(\S+)} $log -> chop
    list [expr {$enable > 0.9}] [expr {$chop > 0.9}]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
