#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# dac_dnl.tcl
# DNL and INL of the dac11 static levels
# ----------------------------------------------------------------------------

set expected_count 2048

proc fail {message} {
    puts stderr "dac_dnl: $message"
    exit 1
}

# ---------------------------------------------------------------- input
if {[llength $argv] > 1} {
    fail "usage: tclsh dac_dnl.tcl ?levels_file?"
}
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) dac_levels.txt]
} else {
    fail "no levels file given and SIGNOFF_DIR is not set"
}
if {![file readable $path]} {
    fail "cannot read $path"
}

set channel [open $path r]
set text [read $channel]
close $channel

# Blank lines are skipped. Any other line must hold one finite number.
set levels {}
set line_number 0
foreach line [split $text "\n"] {
    incr line_number
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    if {![string is double -strict $line]
            || [catch {expr {double($line)}} value]
            || abs($value) == Inf} {
        fail "line $line_number of $path is not a number: $line"
    }
    lappend levels $value
}

set count [llength $levels]
if {$count != $expected_count} {
    fail "$path holds $count levels, expected $expected_count"
}

set first [lindex $levels 0]
set last  [lindex $levels end]
if {$last <= $first} {
    fail "last level $last is not above first level $first"
}

# ---------------------------------------------------------------- figures
set lsb [expr {($last - $first) / ($count - 1)}]

set dnl_min  Inf
set dnl_max -Inf
for {set i 0} {$i < $count - 1} {incr i} {
    set step [expr {[lindex $levels [expr {$i + 1}]] - [lindex $levels $i]}]
    set dnl [expr {$step / $lsb - 1.0}]
    set dnl_min [expr {min($dnl_min, $dnl)}]
    set dnl_max [expr {max($dnl_max, $dnl)}]
}

set inl_min  Inf
set inl_max -Inf
for {set i 0} {$i < $count} {incr i} {
    set inl [expr {([lindex $levels $i] - $first) / $lsb - $i}]
    set inl_min [expr {min($inl_min, $inl)}]
    set inl_max [expr {max($inl_max, $inl)}]
}

# ---------------------------------------------------------------- report
puts [format "dnl_min_lsb = %.4f" $dnl_min]
puts [format "dnl_max_lsb = %.4f" $dnl_max]
puts [format "inl_min_lsb = %.4f" $inl_min]
puts [format "inl_max_lsb = %.4f" $inl_max]
puts [format "lsb_uv = %.3f" [expr {$lsb * 1e6}]]
