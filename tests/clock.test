# ----------------------------------------------------------------------------
# clock.test
# One engine clock for each clock edge of the engine view, on slow edges
# ----------------------------------------------------------------------------
# The engine built as calmode builds it (chop window counter from 13) runs in
# its ngspice view with calibrate high. Clock edges of 20 ns, read at a step
# of 0.05 ns, pass half supply slowly, as the transistor runs' edges do. Each
# edge must clock the engine once, so the chop toggles at the fourth clock
# (about 660 ns) and not before. A bridge with an unknown band gives 0, x, 1
# at such an edge, two rising edges at one instant, and the chop toggles at
# the second clock instead.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests clock]
file delete -force $work
file mkdir $work

set handle [open [file join $root rtl sslms_logic.spice]]
regexp {\.subckt sslms_logic ([^\n]+(\n\+[^\n]+)*)} [read $handle] -> ports
close $handle
set ports [string map {"\n+" " "} $ports]

set deck [open [file join $work clock.sp] w]
puts $deck "* engine view clocked on slow edges"
puts $deck ".param vdd=1.8"
puts $deck ".include [file join $root rtl sslms_logic.spice]"
puts $deck ".model sslms_vvp d_cosim simulation=\"ivlng\" sim_args=\[\"engine.vvp\"\]"
puts $deck "vdd vdd 0 1.8"
puts $deck "vss vss 0 0"
# reset pulse at 10 ns while reset_n is low, then clock edges from 49.5 ns
puts $deck "vreset_pulse clock_pulse 0 pwl(0 0 9.5n 0 10.5n 1.8 19.5n 1.8 20.5n 0)"
puts $deck "vclock clock_source clock_pulse pulse(0 1.8 49.5n 20n 20n 80n 200n)"
puts $deck "rclock clock_source clk 50"
puts $deck "vreset reset_n 0 pwl(0 0 25n 0 25.2n 1.8)"
puts $deck "vcalibrate calibrate 0 dc 1.8"
puts $deck "vpreset preset 0 dc 0"
foreach port $ports {
    if {[string match preset_* $port] || [string match sign_* $port]} {
        puts $deck "v$port $port 0 0"
    }
}
puts $deck "xlogic $ports sslms_logic"
puts $deck "rload_chop chop 0 100k"
puts $deck ".control"
puts $deck "tran 0.05n 800n 0 0.05n"
foreach at {300n 500n 640n 700n 780n} {
    puts $deck "meas tran chop_$at find v(chop) at=$at"
}
puts $deck ".endc"
puts $deck ".end"
close $deck

exec tclsh [file join $root scripts engine.tcl] [file join $work engine.vvp] CHOP_START=13
cd $work
set log [exec ngspice -b clock.sp 2>@1]

proc chop_levels {} {
    global log
    set levels {}
    foreach at {300n 500n 640n 700n 780n} {
        if {![regexp -line "^chop_$at\\s*=\\s*(\\S+)" $log -> volts]} {
            lappend levels unread
        } else {
            lappend levels [expr {$volts > 0.9}]
        }
    }
    return $levels
}

test chop_at_fourth_clock {the chop toggles at the fourth clock edge and at no other} -body {
    chop_levels
} -result {0 0 0 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
