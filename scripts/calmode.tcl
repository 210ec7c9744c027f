# ----------------------------------------------------------------------------
# calmode.tcl
# Supply power and code steps of the calibration-mode run
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/calmode.tcl ?LOG?   (default $SIGNOFF_DIR/run.log)

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval calmode {
    variable clocks 9
    # LO windows of the deck, 41 cycles of 205 MHz each
    variable windows {early {440n 640n} late {1000n 1200n}}
}

# Codes after each clock, as {phase {...} gain {...} offset {...}}, from the
# lines 'codes_at TIME PHASE GAIN OFFSET' in time order.
proc calmode::codes {log} {
    variable clocks
    if {[regexp -line -nocase {^\s*error\M.*$} $log line]} {
        error "the run reports '$line'"
    }
    set rows {}
    foreach {match at phase gain offset} [regexp -all -inline -line \
            {^codes_at\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log] {
        foreach value [list $phase $gain $offset] {
            if {![string is double -strict $value] || $value != round($value)
                    || $value < 0 || $value > 2047} {
                error "code '$value' at $at is no DAC code"
            }
        }
        lappend rows [list [measure::seconds $at] [expr {int($phase)}] [expr {int($gain)}] \
            [expr {int($offset)}]]
    }
    if {[llength $rows] != $clocks} {
        error "[llength $rows] code readings, not $clocks"
    }
    set rows [lsort -real -index 0 $rows]
    set result {}
    foreach name {phase gain offset} column {1 2 3} {
        dict set result $name [lmap row $rows {lindex $row $column}]
    }
    return $result
}

# D2 against D3 at the LO ports in each chop state, with the regressor mixers
# running: the worst of the two windows, which must see opposite chop levels.
proc calmode::lo_skew {log} {
    variable windows
    set levels {}
    set worst 0.0
    dict for {name span} $windows {
        lappend levels [expr {[measure::value $log chop_$name] > [measure::value $log supply_level] / 2}]
        lassign $span from to
        set skew [measure::wrap_deg [expr {[measure::phase_deg $log lo_q_$name $from $to]
            - [measure::phase_deg $log lo_x_$name $from $to]}]]
        puts [format "lo_skew_%s_deg = %.3f" $name $skew]
        set worst [expr {max($worst, abs($skew))}]
    }
    if {[lindex $levels 0] == [lindex $levels 1]} {
        error "the two lo_skew windows see one chop level ([lindex $levels 0])"
    }
    return $worst
}

proc calmode::figures {log} {
    set figures [list power_mw [measure::power_mw $log supply_power] lo_skew_deg [lo_skew $log]]
    dict for {name sequence} [codes $log] {
        set moves 0
        foreach before [lrange $sequence 0 end-1] after [lrange $sequence 1 end] {
            incr moves [expr {$after != $before}]
        }
        lappend figures ${name}_moves $moves \
            ${name}_change [expr {[lindex $sequence end] - [lindex $sequence 0]}]
        puts "$name codes by clock: $sequence"
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "calmode.tcl"} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "calmode: no log given and SIGNOFF_DIR is not set"
        exit 2
    }
    set handle [open $path]
    set log [read $handle]
    close $handle
    foreach {name value} [calmode::figures $log] {
        puts [format "%s = %.4f" $name $value]
    }
}
