# ----------------------------------------------------------------------------
# stimulus.test
# Gated first-IF tones and preset steps of the stage deck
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

# ------------------------------------------------------------------ preset steps
# Code 1064 has bits 3 and 10 set, 1096 bits 3, 6 and 10, 1032 bits 3 and
# 10, so bit 6 rises at 150 ns and falls at 700 ns and bit 3 holds.
set steps [stimulus::preset_steps {{0 1064 758 1024} {150 1096 758 1024} {700 1032 758 1024}}]

proc source_of {lines name} {
    foreach line $lines {
        if {[regexp "^$name \\S+ 0 (.*)$" $line -> source]} {
            return $source
        }
    }
    return missing
}

test steps_bit_moves {a bit that changes follows each step in 0.2 ns} -body {
    source_of $steps vpreset_phase6
} -result "pwl(0 0 150.0n 0 150.2n {vdd} 700.0n {vdd} 700.2n 0)"

test steps_bit_holds {a bit that never changes is a DC source} -body {
    list [source_of $steps vpreset_phase3] [source_of $steps vpreset_gain0]
} -result [list "dc {vdd}" "dc 0"]

test steps_all_bits {33 preset sources} -body {
    llength $steps
} -result 33

test steps_start_at_zero {a first set after time zero fails} -body {
    stimulus::preset_steps {{10 1064 758 1024}}
} -returnCodes error -match glob -result {*time zero*}

test release_levels {calibrate high and preset falling at the release} -body {
    stimulus::release_lines 890
} -result {{vcalibrate calibrate 0 dc {vdd}} {vpreset   preset 0 pwl(0 {vdd} 890.0n {vdd} 890.2n 0)}}

test calibrate_held {calibrate and preset both high} -body {
    stimulus::release_lines "" 1
} -result {{vcalibrate calibrate 0 dc {vdd}} {vpreset   preset 0 dc {vdd}}}

test held_by_default {calibrate low and preset high} -body {
    stimulus::release_lines ""
} -result {{vcalibrate calibrate 0 dc 0} {vpreset   preset 0 dc {vdd}}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
