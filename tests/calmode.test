# ----------------------------------------------------------------------------
# calmode.test
# Code steps and power of the calibration-mode run
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts calmode.tcl]

set power "supply_power        =  9.530000e-03 from=  2.495000e-07 to=  1.249500e-06"
# readings in the shape of a run: codes held over the first clocks, then
# stepping (the values are made up)
set readings {
    {199.5n 1024 1024 1024}
    {399.5n 1024 1024 1024}
    {599.5n 1024 1024 1024}
    {799.5n 1024 1024 1024}
    {999.5n 1024 1024 1024}
    {1199.5n 1024 1024 1024}
    {1399.5n 1032 1008 1016}
    {1599.5n 1048 992 1008}
    {1799.5n 1040 1000 1000}
}

# LO tones: D2 at 0 degrees in both windows, D3 1.5 degrees late before the
# chop toggles and 0.5 degree early after it; chop low, then high
proc lo_lines {{late_chop 1.8}} {
    set lines [list "supply_level = 1.800000e+00" "chop_early = 0.000000e+00" "chop_late = $late_chop"]
    foreach {name from to x_deg} {early 4.400000e-07 6.400000e-07 -1.5 late 1.000000e-06 1.200000e-06 0.5} {
        foreach {wave deg} [list q 0.0 x $x_deg] {
            set radians [expr {$deg * acos(-1) / 180.0}]
            lappend lines [format "lo_%s_%s_cos = %e from= %s to= %s" $wave $name [expr {1e-8 * cos($radians)}] $from $to]
            lappend lines [format "lo_%s_%s_sin = %e from= %s to= %s" $wave $name [expr {-1e-8 * sin($radians)}] $from $to]
        }
    }
    return $lines
}

proc log_of {rows} {
    global power
    return [join [concat [list $power] [lo_lines] [lmap row $rows {string cat "codes_at " [join $row " "]}]] \n]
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
} -result {1024 1024 1024 1024 1024 1024 1032 1048 1040}

test change_sign {a code that only falls gives a negative change} -body {
    set falling [lmap row $readings {lreplace $row 1 1 [expr {2048 - [lindex $row 1]}]}]
    dict get [calmode::figures [log_of $falling]] phase_change
} -output * -match glob -result -16

test reading_missing {eight readings instead of nine fail} -body {
    calmode::codes [log_of [lrange $readings 1 end]]
} -returnCodes error -result {8 code readings, not 9}

test reading_garbled {a code that is no DAC code fails} -body {
    calmode::codes [log_of [lreplace $readings 2 2 {599.5n 1048.5 992 1008}]]
} -returnCodes error -match glob -result {code '1048.5'*}

test run_error {an error line of the run fails} -body {
    calmode::codes "[log_of $readings]\nError: measure  phase_now  find(AT) : out of interval"
} -returnCodes error -match glob -result {the run reports*}

test lo_skew_worst {the worse chop state sets lo_skew} -body {
    format %.3f [dict get [calmode::figures [log_of $readings]] lo_skew_deg]
} -output {*lo_skew_early_deg = 1.500*lo_skew_late_deg = -0.500*} -match glob -result 1.500

test lo_skew_one_chop {two windows in one chop state fail} -body {
    calmode::lo_skew [join [lo_lines 0.0] \n]
} -output * -match glob -returnCodes error -result {the two lo_skew windows see one chop level*}

test lo_skew_missing {no LO tone in the log fails} -body {
    calmode::lo_skew [join [lrange [lo_lines] 0 2] \n]
} -returnCodes error -match glob -result {measure lo_q_early_cos*}

test power_missing {no power measure fails} -body {
    calmode::figures [join [lmap row $readings {string cat "codes_at " [join $row " "]}] \n]
} -returnCodes error -result {measure supply_power is missing from the log}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
