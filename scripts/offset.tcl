# ----------------------------------------------------------------------------
# offset.tcl
# Comparator offset from a burst of decisions
# ----------------------------------------------------------------------------

namespace eval offset {
    variable mid_code 1024
    variable top_code 2047
}

# ------------------------------------------------------------------ input checks
proc offset::number {value what} {
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} number]
            || abs($number) == Inf} {
        error "$what '$value' is not a finite number"
    }
    return $number
}

proc offset::decision {value} {
    if {$value ni {0 1}} {
        error "decision '$value' is neither 0 nor 1"
    }
    return $value
}

# Codes read back from ngspice come as reals such as 1.024e3, so a whole
# value is taken in any number format.
proc offset::code {value} {
    variable top_code
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} number]
            || $number != floor($number) || $number < 0 || $number > $top_code} {
        error "code '$value' is not an integer from 0 to $top_code"
    }
    return [expr {int($number)}]
}

# A trim position in code units: a DAC code, or the code that the trim
# voltage read at the decision stands for, which a DAC still settling from
# its last code leaves between whole codes.
proc offset::position {value} {
    variable top_code
    set number [number $value "trim position"]
    if {$number < 0 || $number > $top_code} {
        error "trim position '$value' is outside 0 to $top_code"
    }
    return $number
}

proc offset::vertices {region} {
    if {[llength $region] == 0} {
        error "the region holds no vertex"
    }
    return [lmap vertex $region {
        if {[llength $vertex] != 2} {
            error "vertex '$vertex' is not {offset step}"
        }
        lmap value $vertex {number $value "vertex coordinate"}
    }]
}

# ------------------------------------------------------------------ bracket
proc offset::bracket {decisions} {
    if {[llength $decisions] == 0} {
        error "no decisions to bracket the offset with"
    }

    # thresholds at -input
    set thresholds {}
    set violations 0
    foreach pair $decisions {
        if {[llength $pair] != 2} {
            error "decision '$pair' is not {input decision}"
        }
        lassign $pair input decision
        set input [number $input input]
        lappend thresholds [list [expr {0.0 - $input}] [offset::decision $decision]]
        incr violations $decision
    }
    set thresholds [lsort -real -index 0 $thresholds]
    set count [llength $thresholds]

    # violations between neighbouring thresholds
    set best [dict create low "" high [lindex $thresholds 0 0] violations $violations]
    set index 0
    while {$index < $count} {
        set value [lindex $thresholds $index 0]
        while {$index < $count && [lindex $thresholds $index 0] == $value} {
            incr violations [expr {[lindex $thresholds $index 1] ? -1 : 1}]
            incr index
        }
        set upper [expr {$index < $count ? [lindex $thresholds $index 0] : ""}]
        set candidate [dict create low $value high $upper violations $violations]
        if {[better $candidate $best]} {
            set best $candidate
        }
    }

    # centre and width
    set width [span $best]
    dict set best width $width
    if {$width eq ""} {
        dict set best centre ""
    } else {
        dict set best centre [expr {([dict get $best low] + [dict get $best high]) / 2.0}]
    }
    return $best
}

# An open interval counts as wider than any closed one. Of two equal widths
# the lower interval, met first in the sweep, stays.
proc offset::better {candidate best} {
    set count [dict get $candidate violations]
    set least [dict get $best violations]
    if {$count != $least} {
        return [expr {$count < $least}]
    }
    set width [span $candidate]
    set narrowest [span $best]
    if {$width eq ""} {
        return 0
    }
    return [expr {$narrowest eq "" || $width < $narrowest}]
}

proc offset::span {interval} {
    dict with interval {
        if {$low eq "" || $high eq ""} {
            return ""
        }
        return [expr {$high - $low}]
    }
}

# ------------------------------------------------------------------ region
proc offset::region_start {bounds} {
    if {[llength $bounds] != 4} {
        error "bounds '$bounds' are not {v_min v_max s_min s_max}"
    }
    lassign [lmap value $bounds {number $value bound}] v_min v_max s_min s_max
    if {$v_min >= $v_max} {
        error "the offset range $v_min to $v_max is empty"
    }
    if {$s_min <= 0 || $s_min >= $s_max} {
        error "the step range $s_min to $s_max is empty or not above zero"
    }
    return [list [list $v_min $s_min] [list $v_max $s_min] \
                 [list $v_max $s_max] [list $v_min $s_max]]
}

# Sutherland-Hodgman on the side where sense * (x + V + s * delta) >= 0
proc offset::clip {region input delta sense} {
    set levels [lmap vertex $region {
        lassign $vertex v s
        expr {$sense * ($input + $v + $s * $delta)}
    }]

    # crossings and kept vertices
    set count [llength $region]
    set kept {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set a [lindex $levels $i]
        set b [lindex $levels $j]
        if {($a > 0 && $b < 0) || ($a < 0 && $b > 0)} {
            set t [expr {$a / ($a - $b)}]
            lassign [lindex $region $i] v0 s0
            lassign [lindex $region $j] v1 s1
            lappend kept [list [expr {$v0 + $t * ($v1 - $v0)}] [expr {$s0 + $t * ($s1 - $s0)}]]
        }
        if {$b >= 0} {
            lappend kept [lindex $region $j]
        }
    }

    # A region of two vertices crossed by the line gets the crossing from
    # both of its edges, so repeated vertices are dropped.
    set unique {}
    foreach vertex $kept {
        if {[llength $unique] == 0 || ![same $vertex [lindex $unique end]]} {
            lappend unique $vertex
        }
    }
    while {[llength $unique] > 1 && [same [lindex $unique 0] [lindex $unique end]]} {
        set unique [lrange $unique 0 end-1]
    }
    return $unique
}

proc offset::same {first second} {
    lassign $first v0 s0
    lassign $second v1 s1
    return [expr {$v0 == $v1 && $s0 == $s1}]
}

proc offset::region_cut {region input code decision} {
    variable mid_code
    set region [vertices $region]
    set input  [number $input input]
    set code   [position $code]
    set sense  [expr {[offset::decision $decision] ? 1 : -1}]

    # cut
    set result [clip $region $input [expr {$code - $mid_code}] $sense]
    if {[llength $result] == 0} {
        error "the decisions are inconsistent, as no offset and step in the\
            region gives decision $decision at input $input and code $code"
    }
    return $result
}

# ------------------------------------------------------------------ area and centroid
# The shoelace sums run about the vertex mean, so that a small region far
# from the origin loses no digits.
proc offset::moments {region} {
    # vertex mean and bounding box
    set count [llength $region]
    set mean_v 0.0
    set mean_s 0.0
    foreach vertex $region {
        lassign $vertex v s
        set mean_v [expr {$mean_v + $v / $count}]
        set mean_s [expr {$mean_s + $s / $count}]
    }
    set v_values [lmap vertex $region {lindex $vertex 0}]
    set s_values [lmap vertex $region {lindex $vertex 1}]
    set box [expr {([tcl::mathfunc::max {*}$v_values] - [tcl::mathfunc::min {*}$v_values])
        * ([tcl::mathfunc::max {*}$s_values] - [tcl::mathfunc::min {*}$s_values])}]

    # shoelace
    set twice 0.0
    set sum_v 0.0
    set sum_s 0.0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $region $i] v0 s0
        lassign [lindex $region [expr {($i + 1) % $count}]] v1 s1
        set v0 [expr {$v0 - $mean_v}]
        set s0 [expr {$s0 - $mean_s}]
        set v1 [expr {$v1 - $mean_v}]
        set s1 [expr {$s1 - $mean_s}]
        set cross [expr {$v0 * $s1 - $v1 * $s0}]
        set twice [expr {$twice + $cross}]
        set sum_v [expr {$sum_v + ($v0 + $v1) * $cross}]
        set sum_s [expr {$sum_s + ($s0 + $s1) * $cross}]
    }

    # Rounding leaves a collinear polygon a tiny area of either sign, whose
    # centroid can fall off the segment, so that counts as zero as well.
    if {$box == 0.0 || abs($twice) <= 1e-9 * $box} {
        return [list 0.0 $mean_v $mean_s]
    }
    return [list [expr {$twice / 2.0}] \
                 [expr {$mean_v + $sum_v / (3.0 * $twice)}] \
                 [expr {$mean_s + $sum_s / (3.0 * $twice)}]]
}

proc offset::trip {offset step} {
    variable mid_code
    if {$step <= 0} {
        error "a step of $step V a code has no trip code"
    }
    return [expr {$mid_code - $offset / $step}]
}

# ------------------------------------------------------------------ next code
proc offset::next_code {region predicted_input} {
    variable mid_code
    variable top_code
    set region    [vertices $region]
    set predicted [number $predicted_input "predicted input"]

    lassign [moments $region] area offset step
    if {$area == 0.0} {
        # trip code of a degenerate region
        set code [expr {round([trip [expr {$offset + $predicted}] $step])}]
        return [expr {max(0, min($top_code, $code))}]
    }

    # bisection on the high side's area
    set half [expr {$area / 2.0}]
    set high_area($top_code) [high_area $region $predicted [expr {$top_code - $mid_code}]]
    if {$high_area($top_code) < $half} {
        return $top_code
    }
    set below -1
    set above $top_code
    while {$above - $below > 1} {
        set middle [expr {($above + $below) / 2}]
        set high_area($middle) [high_area $region $predicted [expr {$middle - $mid_code}]]
        if {$high_area($middle) >= $half} {
            set above $middle
        } else {
            set below $middle
        }
    }
    if {$below < 0} {
        return $above
    }

    # nearer of the two codes about the half
    if {$half - $high_area($below) < $high_area($above) - $half} {
        return $below
    }
    return $above
}

# area on the high side
proc offset::high_area {region input delta} {
    set side [clip $region $input $delta 1]
    if {[llength $side] == 0} {
        return 0.0
    }
    return [lindex [moments $side] 0]
}

# ------------------------------------------------------------------ estimate
proc offset::region_estimate {region} {
    set region [vertices $region]
    lassign [moments $region] area offset step
    set v_values [lmap vertex $region {lindex $vertex 0}]
    set s_values [lmap vertex $region {lindex $vertex 1}]
    return [dict create \
        offset      $offset \
        step        $step \
        offset_low  [tcl::mathfunc::min {*}$v_values] \
        offset_high [tcl::mathfunc::max {*}$v_values] \
        step_low    [tcl::mathfunc::min {*}$s_values] \
        step_high   [tcl::mathfunc::max {*}$s_values] \
        trip        [trip $offset $step] \
        area        $area]
}
