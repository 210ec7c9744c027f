# ----------------------------------------------------------------------------
# calmode.test
# Code steps and power of the calibration-mode run
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts calmode.tcl]

set power "supply_power        =  9.530000e-03 from=  2.495000e-07 to=  1.249500e-06"
set readings {
    {199.5n 1024 1024 1024}
    {399.5n 1032 1008 1016}
    {599.5n 1048 992 1008}
    {799.5n 1048 1000 1000}
    {999.5n 1040 1000 1000}
    {1199.5n 1040 1000 1000}
}

proc log_of {rows} {
    global power
    return [join [concat [list $power] [lmap row $rows {string cat "codes_at " [join $row " "]}]] \n]
}

test figures_known {power, moves and change of each code} -body {
    set figures [calmode::figures [log_of $readings]]
    list [format %.2f [dict get $figures power_mw]] \
        [dict get $figures phase_moves] [dict get $figures phase_change] \
        [dict get $figures gain_moves] [dict get $figures gain_change] \
        [dict get $figures offset_moves] [dict get $figures offset_change]
} -output * -match glob -result {9.53 3 16 3 -24 3 -24}

test codes_any_order {readings are put in time order} -body {
    dict get [calmode::codes [log_of [lreverse $readings]]] phase
} -result {1024 1032 1048 1048 1040 1040}

test change_sign {a code that only falls gives a negative change} -body {
    set falling [lmap row $readings {lreplace $row 1 1 [expr {2048 - [lindex $row 1]}]}]
    dict get [calmode::figures [log_of $falling]] phase_change
} -output * -match glob -result -16

test reading_missing {five readings instead of six fail} -body {
    calmode::codes [log_of [lrange $readings 1 end]]
} -returnCodes error -result {5 code readings, not 6}

test reading_garbled {a code that is no DAC code fails} -body {
    calmode::codes [log_of [lreplace $readings 2 2 {599.5n 1048.5 992 1008}]]
} -returnCodes error -match glob -result {code '1048.5'*}

test run_error {an error line of the run fails} -body {
    calmode::codes "[log_of $readings]\nError: measure  phase_now  find(AT) : out of interval"
} -returnCodes error -match glob -result {the run reports*}

test power_missing {no power measure fails} -body {
    calmode::figures [join [lmap row $readings {string cat "codes_at " [join $row " "]}] \n]
} -returnCodes error -result {measure supply_power is missing from the log}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
