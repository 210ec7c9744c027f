# ----------------------------------------------------------------------------
# codes.test
# Law fit, code error and plan of the shared procedure
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts codes.tcl]

proc near_list {values expected tolerance} {
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} {
            return "$values, not $expected"
        }
    }
    return ok
}

# ------------------------------------------------------------------ synthetic law
# angle = 5.5 - 0.14 dp - 0.0008 dg + 0.0003 dp^2
# size  = 0.6 + 0.0022 dg + 0.002 dp + 1e-7 dg^2
proc true_rho {codes} {
    set dp [expr {[lindex $codes 0] - 1024.0}]
    set dg [expr {[lindex $codes 1] - 1024.0}]
    return [list [expr {5.5 - 0.14 * $dp - 0.0008 * $dg + 0.0003 * $dp * $dp}] \
                 [expr {0.6 + 0.0022 * $dg + 0.002 * $dp + 1e-7 * $dg * $dg}]]
}

proc points {codes_list} {
    lmap codes $codes_list {list $codes [true_rho $codes]}
}

test law_four_windows {four windows give back the curved law} -body {
    set law [codes::law [points {{1024 1024} {1088 1024} {1024 512} {1060 760}}]]
    near_list [lmap name {q_phase_deg q_gain_db phase_slope phase_gain_slope phase_curve gain_slope
        gain_phase_slope gain_curve} {dict get $law $name}] \
        {5.5 0.6 -0.14 -0.0008 0.0003 0.0022 0.002 1e-7} 1e-9
} -result ok

test law_three_windows {three windows give the chords and no curve} -body {
    set law [codes::law [points {{1024 1024} {1088 1024} {1024 512}}]]
    near_list [lmap name {phase_slope phase_curve gain_slope gain_curve} {dict get $law $name}] \
        [list [expr {-0.14 + 0.0003 * 64}] 0 [expr {0.0022 - 1e-7 * 512}] 0] 1e-12
} -result ok

test law_through_points {the law passes through every window} -body {
    set windows {{1024 1024} {1088 1024} {1024 512} {1040 900}}
    set law [codes::law [points $windows]]
    near_list [concat {*}[lmap codes $windows {codes::law_at $law $codes}]] \
        [concat {*}[lmap codes $windows {true_rho $codes}]] 1e-9
} -result ok

test law_near_lever {a fourth window beside the phase lever leaves the phase curve at zero} -body {
    set law [codes::law [points {{1024 1024} {1088 1024} {1024 512} {1084 700}}]]
    list [dict get $law phase_curve] [expr {[dict get $law gain_curve] != 0.0}]
} -result {0.0 1}

# ------------------------------------------------------------------ code error
test code_error_known {the step from a known miss lands on the null} -body {
    set law [codes::law [points {{1024 1024} {1088 1024} {1024 512} {1060 760}}]]
    set codes {1060 760}
    set rho [codes::law_at $law $codes]
    lassign [codes::code_error $law $codes $rho] phase gain
    # one Newton step of a nearly linear law lands close to the null
    set landed [codes::law_at $law [list [expr {1060 + $phase}] [expr {760 + $gain}]]]
    near_list $landed {0 0} 0.05
} -result ok

test code_error_signs {a phase lag asks for a lower phase code, a gain excess for a lower gain code} -body {
    set law {anchor_phase 1024 anchor_gain 1024 q_phase_deg 0 q_gain_db 0 phase_slope -0.1
        phase_gain_slope 0 phase_curve 0 gain_slope 0.002 gain_phase_slope 0 gain_curve 0}
    near_list [concat [codes::code_error $law {1024 1024} {-0.2 0}] [codes::code_error $law {1024 1024} {0 0.01}]] \
        {-2.0 0 0 -5.0} 1e-9
} -result ok

# ------------------------------------------------------------------ regressor ratio
test regressor_ratio_known {amplitude in the weaker chop state over both offsets} -body {
    set parameters {x1_low_re 0 x1_low_im 1.2 x1_high_re -1.0 x1_high_im 0 x2_low_re 0.6 x2_low_im 0.8
        x2_high_re 0 x2_high_im -2 cmp_x1_offset -1.5e-3 cmp_x2_offset 0.5e-3 mx1_chop_dc 5e-4 mx2_chop_dc -1e-3}
    set ratios [codes::regressor_ratios $parameters {x1 2e-3 x2 1e-3}]
    # the pilot's envelope E at the I input, and 0.5 dB more at the Q input
    set e $codes::pilot_envelope
    set q [expr {$e * 10 ** 0.025}]
    near_list [concat [dict get $ratios x1] [dict get $ratios x2]] \
        [list $e 2e-3 [expr {$e / 2e-3}] [expr {$e / 2.5e-3}] $q 1.5e-3 [expr {$q / 1.5e-3}] \
            [expr {$q / 2e-3}]] 1e-9
} -result ok

test regressor_ratio_open_bracket {an open bracket has no far end, so its bound is zero} -body {
    set parameters {x1_low_re 0 x1_low_im 1.2 x1_high_re -1.0 x1_high_im 0 x2_low_re 0.6 x2_low_im 0.8
        x2_high_re 0 x2_high_im -2 cmp_x1_offset -1.5e-3 cmp_x2_offset 9e-3 mx1_chop_dc 5e-4 mx2_chop_dc -1e-3}
    set ratios [codes::regressor_ratios $parameters {x1 2e-3 x2 Inf}]
    list [expr {[lindex [dict get $ratios x1] 3] > 0}] [lindex [dict get $ratios x2] 3]
} -result {1 0.0}

# ------------------------------------------------------------------ plan
test dac_code_range {} -body {
    list [codes::dac_code -3.2] [codes::dac_code 1023.5] [codes::dac_code 2050]
} -result {0 1024 2047}

# The engine toggles chop at an edge when its window counter, which starts
# at CHOP_START (0 by default) and counts every edge after the enable edge,
# reads 15.
test chop_toggles_around_burst {toggles at the mid edge and the first-codes edge, none in the burst} -body {
    set start 0
    regexp {CHOP_START=(\d+)} $codes::engine_settings -> start
    set edges [concat $codes::phase_edge $codes::gain_edge $codes::mid_edge [codes::burst_edges] \
        $codes::first_edge]
    set toggles {}
    set count $start
    foreach edge $edges {
        if {$count % 16 == 15} {
            lappend toggles $edge
        }
        incr count
    }
    set toggles
} -result [list $codes::mid_edge $codes::first_edge]

test windows_in_order {windows, edges and tone changes do not overlap} -body {
    set times [list $codes::enable_edge {*}$codes::path_window $codes::char_i_on {*}$codes::char_window \
        $codes::char_q_on $codes::phase_edge {*}$codes::phase_window $codes::gain_edge \
        {*}$codes::gain_window $codes::mid_edge {*}$codes::mid_window $codes::burst_on \
        [lindex [codes::burst_edges] 0] [expr {[lindex [codes::burst_edges] end] + $codes::burst_width}] \
        $codes::burst_off $codes::first_edge {*}$codes::first_window $codes::normal_from $codes::final_edge]
    expr {$times eq [lsort -real $times]}
} -result 1

# ------------------------------------------------------------------ regressor gain from the burst
# readings of Re{k S(t)} plus a drifting DC before each burst edge
proc burst_records {name gain} {
    lassign $codes::burst_levels i_level q_level
    set amplitude [expr {2.0 * ($name eq "x1" ? $i_level : $q_level)}]
    set shift [expr {($codes::burst_phase + ($name eq "x1" ? 0 : 90)) * acos(-1) / 180.0}]
    set records {}
    foreach edge [codes::burst_edges] {
        set time [expr {($edge - 0.6) * 1e-9}]
        set angle [expr {2.0 * acos(-1) * $codes::pilot_offset * $time + $shift}]
        set value [expr {$amplitude * ([lindex $gain 0] * cos($angle) - [lindex $gain 1] * sin($angle))
            + 1e-3 + 2e-6 * ($edge - 400)}]
        lappend records [dict create edge $edge r1_level $value r2_level $value]
    }
    return $records
}

test burst_gain_known {a known complex gain comes back from the burst's readings} -body {
    concat [near_list [codes::burst_gain x1 [burst_records x1 {0.4 1.7}]] {0.4 1.7} 1e-9] \
        [near_list [codes::burst_gain x2 [burst_records x2 {-1.1 0.3}]] {-1.1 0.3} 1e-9]
} -result {ok ok}

test burst_gain_sign {a gain of the other sign reads as such} -body {
    near_list [codes::burst_gain x1 [burst_records x1 {-0.4 -1.7}]] {-0.4 -1.7} 1e-9
} -result ok

test stage_within_budget {the stage run ends within 1.2 us} -body {
    expr {[lindex [dict get [codes::irr_plan] irr] 2] <= 1200}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
