# ----------------------------------------------------------------------------
# stimulus.test
# Gated first-IF tones of the stage deck
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stimulus.tcl]
set work [file join $root build tests stimulus]
file delete -force $work
file mkdir $work

# A 245 MHz image-type tone on I from zero to 300 ns, on Q from 100 ns to
# 300 ns, and a 209 MHz desired tone from 300 ns on, at the source nodes.
set lines [stimulus::tones {{image 245e6 {} 300 i} {image 245e6 100 300 q} {desired 209e6 300 {}}}]
set deck [open [file join $work tones.sp] w]
puts $deck "* gated tones"
puts $deck [join $lines \n]
foreach pin {if_i_p if_i_n if_q_p if_q_n} {
    puts $deck "rload_$pin $pin 0 50"
}
puts $deck ".control"
puts $deck "tran 0.01n 500n 0 0.01n"
foreach pin {if_i_p if_q_p} {
    puts $deck "let ${pin}_wave = v(${pin}_source)"
    puts $deck "meas tran ${pin}_early max ${pin}_wave from=0 to=95n"
    puts $deck "meas tran ${pin}_early_low min ${pin}_wave from=0 to=95n"
    puts $deck "meas tran ${pin}_middle max ${pin}_wave from=150n to=290n"
    puts $deck "meas tran ${pin}_late max ${pin}_wave from=305n to=500n"
}
# what remains of the 245 MHz tone after it is cancelled
puts $deck "let rest = v(if_i_p_source) - 5m * sin(2*pi*209e6*time + pi/2)"
puts $deck "meas tran rest_late max rest from=305n to=500n"
puts $deck "meas tran rest_late_low min rest from=305n to=500n"
puts $deck ".endc"
puts $deck ".end"
close $deck
cd $work
set log [exec ngspice -b tones.sp 2>@1]

proc value {name} {
    global log
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> text]} {
        error "no $name in the log"
    }
    return $text
}

test crossing_known {the first zero crossing of a cosine after 300 ns} -body {
    lassign [stimulus::crossing 245e6 90 300] time count
    list [format %.4f $time] $count
} -result {301.0204 148}

test i_tone_runs_from_zero {the I tone runs at 5 mV until it is cancelled} -body {
    list [format %.4f [value if_i_p_early]] [format %.4f [value if_i_p_middle]]
} -result {0.0050 0.0050}

test q_tone_gated_on {the Q tone is zero before 100 ns and 5.3 mV after} -body {
    list [format %.6f [value if_q_p_early]] [format %.6f [value if_q_p_early_low]] \
        [format %.4f [value if_q_p_middle]]
} -result {0.000000 0.000000 0.0053}

test cancelled_tone_gone {after 300 ns only the desired tone is left on I} -body {
    expr {abs([value rest_late]) < 1e-9 && abs([value rest_late_low]) < 1e-9}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
