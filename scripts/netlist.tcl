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
