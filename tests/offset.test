# ----------------------------------------------------------------------------
# offset.test
# Known answers and bad inputs for the offset estimates
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset.tcl]

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return $value
    }
    expr {abs($value - $expected) <= $tolerance}
}

proc near_list {values expected tolerance} {
    lmap value $values answer $expected {near $value $answer $tolerance}
}

# ------------------------------------------------------------------ bracket
# A regressor comparator with an offset of -2.0 mV sees 15 mV sin(phase) at
# 2, 11, 20 ... 353 degrees. It decides high where the sine is above 2/15,
# from 11 to 164 degrees. The nearest high, at 11 degrees, puts the offset
# above -15 mV sin 11, and the nearest low, at 173 degrees, at or below
# -15 mV sin 7, an interval 15 mV (sin 11 - sin 7) = 1.03409 mV wide.
proc sine_input {degrees} {
    expr {15e-3 * sin($degrees * acos(-1) / 180.0)}
}

set sine_decisions {}
for {set k 0} {$k < 40} {incr k} {
    set input [sine_input [expr {2 + 9 * $k}]]
    lappend sine_decisions [list $input [expr {$input - 2.0e-3 > 0}]]
}
set sine_low  [expr {0.0 - [sine_input 11]}]
set sine_high [expr {0.0 - [sine_input 173]}]

test bracket_sine {the nearest high and low decisions bound the offset} -body {
    set result [offset::bracket $sine_decisions]
    list [near [dict get $result low] $sine_low 1e-15] \
         [near [dict get $result high] $sine_high 1e-15] \
         [dict get $result violations]
} -result {1 1 0}

test bracket_sine_width {width, centre and the true offset inside} -body {
    set result [offset::bracket $sine_decisions]
    dict with result {
        list [near $width 1.03409e-3 1e-8] \
             [near $centre [expr {($sine_low + $sine_high) / 2}] 1e-15] \
             [expr {$low < -2.0e-3 && -2.0e-3 <= $high}]
    }
} -result {1 1 1}

test bracket_both_orders {reversed decisions give the same interval} -body {
    expr {[offset::bracket [lreverse $sine_decisions]] eq [offset::bracket $sine_decisions]}
} -result 1

test bracket_one_flipped {a low read at 92 degrees costs one violation} -body {
    set flipped [lreplace $sine_decisions 10 10 [list [lindex $sine_decisions 10 0] 0]]
    set result [offset::bracket $flipped]
    list [dict get $result violations] \
         [near [dict get $result low] $sine_low 1e-15] \
         [near [dict get $result high] $sine_high 1e-15]
} -result {1 1 1}

test bracket_all_high {decisions from 11 to 164 degrees leave the top open} -body {
    set result [offset::bracket [lrange $sine_decisions 1 18]]
    list [near [dict get $result low] $sine_low 1e-15] [dict get $result high] \
         [dict get $result centre] [dict get $result width] [dict get $result violations]
} -result {1 {} {} {} 0}

test bracket_all_low {decisions from 173 to 353 degrees leave the bottom open} -body {
    set result [offset::bracket [lrange $sine_decisions 19 end]]
    list [dict get $result low] [near [dict get $result high] $sine_high 1e-15] \
         [dict get $result width] [dict get $result violations]
} -result {{} 1 {} 0}

# Swapping the input pins as well as the polarity is the same comparator
# seen from the other side, with the offset and its interval negated.
test bracket_pins_and_polarity {swapped pins and polarity give the other sign} -body {
    set mirrored [lmap pair $sine_decisions {
        list [expr {-[lindex $pair 0]}] [expr {1 - [lindex $pair 1]}]
    }]
    set result [offset::bracket $mirrored]
    list [near [dict get $result low] [expr {-$sine_high}] 1e-15] \
         [near [dict get $result high] [expr {-$sine_low}] 1e-15] \
         [dict get $result violations]
} -result {1 1 0}

test bracket_narrowest {of two intervals one violation away the narrower wins} -body {
    set result [offset::bracket {{0.0 1} {-1e-3 0} {-2e-3 1} {-2.5e-3 0}}]
    list [dict get $result violations] [near_list [list [dict get $result low] \
        [dict get $result high] [dict get $result width]] {2e-3 2.5e-3 0.5e-3} 1e-15]
} -result {1 {1 1 1}}

test bracket_equal_widths {of two equal widths the lower interval stays} -body {
    set result [offset::bracket {{0.0 1} {-0.0009765625 0} {-0.001953125 1} {-0.0029296875 0}}]
    list [dict get $result violations] [dict get $result low] [dict get $result high]
} -result {1 0.0 0.0009765625}

test bracket_open_tie {of two open intervals the lower one stays} -body {
    set result [offset::bracket {{5e-3 0} {-5e-3 1}}]
    list [dict get $result low] [dict get $result high] [dict get $result violations]
} -result {{} -0.005 1}

test bracket_one_threshold {a high and a low at one input cannot both hold} -body {
    dict get [offset::bracket {{1e-3 1} {1e-3 0}}] violations
} -result 1

# ------------------------------------------------------------------ region geometry
# The box 0 to 1 by 1 to 2 cut at code 1025 and input -2 along V + s = 2,
# through two of its corners.
test cut_through_corners {a diagonal cut leaves a triangle either side} -body {
    set box [offset::region_start {0 1 1 2}]
    set high [offset::region_cut $box -2 1025 1]
    set low [offset::region_cut $box -2 1025 0]
    set upper [offset::region_estimate $high]
    set lower [offset::region_estimate $low]
    list [llength $high] [llength $low] \
         [near_list [list [dict get $upper area] [dict get $upper offset] [dict get $upper step]] \
             {0.5 0.666666666666667 1.666666666666667} 1e-12] \
         [near_list [list [dict get $lower area] [dict get $lower offset] [dict get $lower step]] \
             {0.5 0.333333333333333 1.333333333333333} 1e-12]
} -result {3 3 {1 1 1} {1 1 1}}

test start_counter_clockwise {the box starts at its lower left corner} -body {
    near_list [concat {*}[offset::region_start {-1e-3 2e-3 10e-6 30e-6}]] \
        {-1e-3 10e-6 2e-3 10e-6 2e-3 30e-6 -1e-3 30e-6} 1e-18
} -result {1 1 1 1 1 1 1 1}

test degenerate_segment {a region of zero area gives its vertex mean} -body {
    set estimate [offset::region_estimate {{1e-3 10e-6} {3e-3 30e-6}}]
    near_list [lmap key {area offset step trip} {dict get $estimate $key}] \
        {0.0 2e-3 20e-6 924.0} 1e-12
} -result {1 1 1 1}

test degenerate_point {a region of one point proposes its own trip code} -body {
    offset::next_code {{1e-3 20e-6}} 0.0
} -result 974

test next_code_mid {no predicted input splits the symmetric box at mid code} -body {
    offset::next_code [offset::region_start {-10e-3 10e-3 10e-6 40e-6}] 0.0
} -result 1024

# One code moves the boundary by s along V, a strip of (40 uV^2 - 10 uV^2) / 2
# across the box. The code proposed splits the box no worse than either of
# its neighbours, so each side is within half a strip of half the box.
proc split_error {box input code} {
    set half [expr {[dict get [offset::region_estimate $box] area] / 2}]
    set part [dict get [offset::region_estimate [offset::region_cut $box $input $code 1]] area]
    expr {abs($part - $half)}
}

test next_code_halves {the proposed code splits the box evenly} -body {
    set box [offset::region_start {-10e-3 10e-3 10e-6 40e-6}]
    set strip [expr {(40e-6 ** 2 - 10e-6 ** 2) / 2}]
    lmap input {3.0075e-3 -2.6925e-3 7.1175e-3 0.3425e-3} {
        set code [offset::next_code $box $input]
        set error [split_error $box $input $code]
        expr {$error <= $strip / 2
            && $error <= [split_error $box $input [expr {$code - 1}]]
            && $error <= [split_error $box $input [expr {$code + 1}]]}
    }
} -result {1 1 1 1}

test next_code_ends {a prediction beyond the trim range gives an end code} -body {
    set box [offset::region_start {-10e-3 10e-3 10e-6 40e-6}]
    list [offset::next_code $box 0.1] [offset::next_code $box -0.1]
} -result {0 2047}

# ------------------------------------------------------------------ CMP_E burst
# CMP_E with an offset of 1.3 mV and a trim step of 20.5 uV a code, whose trip
# code at zero input is 1024 - 1.3 mV / 20.5 uV = 960.59. The predicted input
# ramps from -4 mV to 8 mV over 40 decisions and the input at the decision
# differs from it by 20 uV sin(0.7 k), about one code.
set true_offset 1.3e-3
set true_step   20.5e-6
set bounds      {-10e-3 10e-3 10e-6 40e-6}

proc cmp_e {input code} {
    expr {$input + $::true_offset + $::true_step * ($code - 1024) > 0}
}

proc replay {burst} {
    set region [offset::region_start $::bounds]
    foreach entry $burst {
        set region [offset::region_cut $region {*}$entry]
    }
    return $region
}

set burst  {}
set region {}
test burst_runs {40 decisions probed with next_code} -body {
    set region [offset::region_start $bounds]
    for {set k 0} {$k < 40} {incr k} {
        set predicted [expr {-4e-3 + 12e-3 * $k / 39.0}]
        set input [expr {$predicted + 20e-6 * sin(0.7 * $k)}]
        set code [offset::next_code $region $predicted]
        set decision [cmp_e $input $code]
        lappend burst [list $input $code $decision]
        set region [offset::region_cut $region $input $code $decision]
    }
    llength $burst
} -result 40

test burst_known_answer {centroid within 0.05 mV and 0.5 uV, trip within one code} -body {
    set estimate [offset::region_estimate $region]
    list [near [dict get $estimate offset] $true_offset 0.05e-3] \
         [near [dict get $estimate step] $true_step 0.5e-6] \
         [near [dict get $estimate trip] [expr {1024 - $true_offset / $true_step}] 1.0]
} -result {1 1 1}

test burst_holds_truth {the true offset and step lie within the extents} -body {
    set estimate [offset::region_estimate $region]
    dict with estimate {
        list [expr {$offset_low <= $true_offset && $true_offset <= $offset_high}] \
             [expr {$step_low <= $true_step && $true_step <= $step_high}]
    }
} -result {1 1}

# Equal regions up to rounding, vertex by vertex and estimate by estimate.
# The area is a small difference of products and keeps fewer digits.
proc same_region {first second} {
    set sorted_first [lsort -real -index 0 $first]
    set sorted_second [lsort -real -index 0 $second]
    if {[llength $sorted_first] != [llength $sorted_second]} {
        return "[llength $sorted_first] vertices against [llength $sorted_second]"
    }
    foreach a [concat {*}$sorted_first] b [concat {*}$sorted_second] {
        if {abs($a - $b) > 1e-12 * abs($a)} {
            return "vertex coordinate $a against $b"
        }
    }
    set one [offset::region_estimate $first]
    set other [offset::region_estimate $second]
    dict for {key value} $one {
        set tolerance [expr {$key eq "area" ? 1e-9 : 1e-12}]
        if {abs($value - [dict get $other $key]) > $tolerance * abs($value)} {
            return "$key $value against [dict get $other $key]"
        }
    }
    return same
}

test burst_reversed {the decisions in reverse give the same region} -body {
    same_region [replay [lreverse $burst]] $region
} -result same

test burst_shuffled {the decisions shuffled give the same region} -body {
    set shuffled {}
    for {set k 0} {$k < 40} {incr k} {
        lappend shuffled [lindex $burst [expr {(17 * $k) % 40}]]
    }
    same_region [replay $shuffled] $region
} -result same

# Read with every decision swapped, the first probe (-4 mV at code 1184) puts
# V + 160 s at or below 4 mV and the second (-3.68 mV at code 972) puts
# V - 52 s above 3.68 mV, which needs s below 1.5 uV, outside the box.
test burst_swapped_polarity {a swapped decision polarity is caught at the second decision} -body {
    set swapped [offset::region_start $bounds]
    set count 0
    foreach entry $burst {
        lassign $entry input code decision
        if {[catch {offset::region_cut $swapped $input $code [expr {1 - $decision}]} result]} {
            break
        }
        set swapped $result
        incr count
    }
    list $count [lrange [lindex $burst 0] 1 2] [lrange [lindex $burst 1] 1 2] \
        [string match {the decisions are inconsistent*} $result]
} -result {1 {1184 1} {972 0} 1}

test code_as_real {a code read back as 1.024e3 is code 1024} -body {
    set box [offset::region_start $bounds]
    expr {[offset::region_cut $box 1e-3 1.024e3 1] eq [offset::region_cut $box 1e-3 1024 1]}
} -result 1

# ------------------------------------------------------------------ bad inputs
test bad_input_text {a non-numeric input fails} -body {
    offset::bracket {{1e-3 1} {abc 0}}
} -returnCodes error -result {input 'abc' is not a finite number}

test bad_input_nan {an input of NaN fails} -body {
    offset::region_cut [offset::region_start $bounds] NaN 1024 1
} -returnCodes error -result {input 'NaN' is not a finite number}

test bad_input_infinite {an infinite input fails} -body {
    offset::bracket {{Inf 1}}
} -returnCodes error -result {input 'Inf' is not a finite number}

test bad_decision {a decision of 2 fails} -body {
    offset::bracket {{1e-3 2}}
} -returnCodes error -result {decision '2' is neither 0 nor 1}

test bad_decision_cut {a decision of 2 fails in a cut as well} -body {
    offset::region_cut [offset::region_start $bounds] 1e-3 1024 2
} -returnCodes error -result {decision '2' is neither 0 nor 1}

test bad_code_high {a trim position of 2048 fails} -body {
    offset::region_cut [offset::region_start $bounds] 1e-3 2048 1
} -returnCodes error -result {trim position '2048' is outside 0 to 2047}

test fraction_code_cuts {a trim position between codes cuts between their cuts} -body {
    set region [offset::region_start $bounds]
    set low [offset::region_estimate [offset::region_cut $region 1e-3 1000 1]]
    set middle [offset::region_estimate [offset::region_cut $region 1e-3 1000.5 1]]
    set high [offset::region_estimate [offset::region_cut $region 1e-3 1001 1]]
    expr {[dict get $low area] < [dict get $middle area] && [dict get $middle area] < [dict get $high area]}
} -result 1

test bad_code_negative {a trim position of -1 fails} -body {
    offset::region_cut [offset::region_start $bounds] 1e-3 -1 0
} -returnCodes error -result {trim position '-1' is outside 0 to 2047}

test bad_empty {an empty decision list fails} -body {
    offset::bracket {}
} -returnCodes error -result {no decisions to bracket the offset with}

test bad_pair {a decision without its input fails} -body {
    offset::bracket {{1e-3 1} 1}
} -returnCodes error -result {decision '1' is not {input decision}}

test bad_prediction {an empty predicted input fails} -body {
    offset::next_code [offset::region_start $bounds] ""
} -returnCodes error -result {predicted input '' is not a finite number}

test bad_bounds {a step range reaching zero fails} -body {
    offset::region_start {-1e-3 1e-3 0 40e-6}
} -returnCodes error -match glob -result {the step range 0.0 to * is empty or not above zero}

test bad_vertex {a vertex that is not a number fails} -body {
    offset::region_estimate {{1e-3 10e-6} {2e-3 x}}
} -returnCodes error -result {vertex coordinate 'x' is not a finite number}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
