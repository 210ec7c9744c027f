# ----------------------------------------------------------------------------
# netlist.tcl
# Bus names and line wrapping for generated netlists
# ----------------------------------------------------------------------------

# name(width-1) down to name0, the order of d_cosim's node lists
proc bus {name width} {
    set bits {}
    for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
        lappend bits $name$index
    }
    return $bits
}

proc wrapped {prefix items} {
    set lines {}
    set line $prefix
    foreach item $items {
        if {[string length "$line $item"] > 100} {
            lappend lines $line
            set line "+"
        }
        append line " $item"
    }
    lappend lines $line
    return [join $lines \n]
}

# PWL text of a level that steps at the given times, from {time_ns level}
# pairs; the first pair gives the level at time zero, each step takes 0.2 ns
proc stepped_pwl {steps} {
    set points "0 [lindex $steps 1]"
    set previous [lindex $steps 1]
    foreach {time level} [lrange $steps 2 end] {
        append points " ${time}n $previous [expr {$time + 0.2}]n $level"
        set previous $level
    }
    return "pwl($points)"
}
