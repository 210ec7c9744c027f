#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# dac_dnl.tcl
# DNL, INL and tree checks of dac11
# ----------------------------------------------------------------------------

set expected_count 2048

# An output further than this from the string level that its code selects
# is a tree error. A wrong node is at least one LSB away, while leakage
# through the off switches moves out by far less.
set tree_tolerance_lsb 0.1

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

# Each line is a code, its string level and, in an output sweep, the level
# read at out. Codes run from 0 in steps of 1, and every line has the same
# number of fields. Blank lines are skipped.
set strings {}
set outputs {}
set width 0
set line_number 0
foreach line [split $text "\n"] {
    incr line_number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    if {[llength $fields] ni {2 3}} {
        fail "line $line_number of $path holds [llength $fields] fields, expected 2 or 3"
    }
    if {$width == 0} {
        set width [llength $fields]
    } elseif {[llength $fields] != $width} {
        fail "line $line_number of $path holds [llength $fields] fields, the first line $width"
    }
    set values {}
    foreach field $fields {
        if {![string is double -strict $field]
                || [catch {expr {double($field)}} value]
                || abs($value) == Inf} {
            fail "line $line_number of $path is not a number: $field"
        }
        lappend values $value
    }
    set code [lindex $values 0]
    if {$code != [llength $strings]} {
        fail "line $line_number of $path holds code [lindex $fields 0], expected [llength $strings]"
    }
    lappend strings [lindex $values 1]
    if {$width == 3} {
        lappend outputs [lindex $values 2]
    }
}

set count [llength $strings]
if {$count != $expected_count} {
    fail "$path holds $count levels, expected $expected_count"
}

# An output sweep is judged at out, otherwise at the string nodes.
set levels [expr {$width == 3 ? $outputs : $strings}]

set first [lindex $levels 0]
set last  [lindex $levels end]
if {$last <= $first} {
    fail "last level $last is not above first level $first"
}

# ---------------------------------------------------------------- linearity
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

# ---------------------------------------------------------------- tree
# A code counts once, whether its output is off its string level, below or
# level with the output of the code before, or both.
if {$width == 3} {
    set tree_errors 0
    set tree_offset 0.0
    for {set i 0} {$i < $count} {incr i} {
        set offset [expr {abs([lindex $outputs $i] - [lindex $strings $i]) / $lsb}]
        set tree_offset [expr {max($tree_offset, $offset)}]
        set wrong [expr {$offset > $tree_tolerance_lsb}]
        if {$i > 0 && [lindex $outputs $i] <= [lindex $outputs [expr {$i - 1}]]} {
            set wrong 1
        }
        incr tree_errors $wrong
    }
}

# ---------------------------------------------------------------- report
if {$width == 3} {
    puts "dac_dnl: levels read at out"
} else {
    puts "dac_dnl: levels read at the fine-string nodes"
}
puts [format "dnl_min_lsb = %.4f" $dnl_min]
puts [format "dnl_max_lsb = %.4f" $dnl_max]
puts [format "inl_min_lsb = %.4f" $inl_min]
puts [format "inl_max_lsb = %.4f" $inl_max]
puts [format "lsb_uv = %.3f" [expr {$lsb * 1e6}]]
if {$width == 3} {
    puts "tree_errors = $tree_errors"
    puts [format "tree_offset_lsb = %.5f" $tree_offset]
}
