# ----------------------------------------------------------------------------
# bench_figures.test
# Known answers and bad logs for the phase and gain figures
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts benches.tcl]

# ------------------------------------------------------------------ synthetic logs
# Lines of a tone A cos(w t + phi) as ngspice echoes them, over [from, to].
proc tone_lines {name amplitude degrees from to} {
    set span [expr {[measure::seconds $to] - [measure::seconds $from]}]
    set radians [expr {$degrees * acos(-1) / 180.0}]
    set cosine [expr {0.5 * $amplitude * cos($radians) * $span}]
    set sine [expr {-0.5 * $amplitude * sin($radians) * $span}]
    set window [format "from=  %.5e to=  %.5e" [measure::seconds $from] [measure::seconds $to]]
    return [format "%-19s =  %.5e %s\n%-19s =  %.5e %s\n" \
        ${name}_cos $cosine $window ${name}_sin $sine $window]
}

proc value_lines {values} {
    set text ""
    foreach {name value} $values {
        append text [format "%s = %.9e\n" $name $value]
    }
    return $text
}

# Phase log from {code lo_degrees lo_amplitude bb_amplitude pair quad
# ?bb_degrees?} rows.
proc phase_log {rows} {
    global phase_window
    lassign $phase_window from to
    set log ""
    foreach row $rows {
        lassign $row code degrees amplitude gain pair quad bb_degrees
        if {$bb_degrees eq ""} {
            set bb_degrees 37.0
        }
        append log [tone_lines lo_$code $amplitude $degrees $from $to]
        append log [tone_lines ref_$code 0.4 0.0 $from $to]
        append log [tone_lines bb_$code $gain $bb_degrees $from $to]
        append log [value_lines [list pair_margin_$code $pair quad_margin_$code $quad]]
    }
    return $log
}

set phase_rows {
    {1024 -10.0 0.25 1.0  0.120 0.150}
    {1016  -9.6 0.25 1.0  0.120 0.150}
    {1032 -10.4 0.25 1.0  0.120 0.150}
    {0     20.0 0.25 0.9  0.090 0.110}
    {2047 -35.0 0.30 1.05 0.100 0.070}
}

# Gain log from {code bb_amplitude tail_sd tail_vdsat tail_current} rows and
# the bias currents, all at nominal unless given.
proc gain_log {rows {currents {}}} {
    global gain_window bias_nominals
    lassign $gain_window from to
    set log ""
    foreach row $rows {
        lassign $row code gain source_drain vdsat current
        if {$gain ne ""} {
            append log [tone_lines bb_$code $gain 12.0 $from $to]
        }
        append log [value_lines [list tail_sd_$code $source_drain tail_vdsat_$code $vdsat \
            tail_current_$code $current]]
    }
    append log [value_lines {steer_phase_2047 270e-6 steer_cross_2047 30e-6
        steer_phase_1843 240e-6 steer_cross_1843 60e-6}]
    append log [value_lines [dict merge $bias_nominals $currents]]
    return $log
}

set gain_rows {
    {1024 1.0  0.80 0.30 0.300e-3}
    {0    0.8  0.90 0.30 0.290e-3}
    {2047 1.3  0.70 0.30 0.310e-3}
    {1843 ""   0.72 0.30 0.309e-3}
}

proc figure {figures name} {
    format %.4f [dict get $figures $name]
}

# ------------------------------------------------------------------ window check
test window_matches {the window asked for passes} -body {
    measure::window [tone_lines lo 1.0 0.0 60.976n 100n] lo_cos 60.976n 100n
} -result {}

test window_cut_short {a window that ran past the end of the run must fail} -body {
    measure::window [tone_lines lo 1.0 0.0 60.976n 90n] lo_sin 60.976n 100n
} -returnCodes error -match glob -result {measure lo_sin ran over*}

test window_not_echoed {a measure without its window must fail} -body {
    measure::window "lo_cos = 1.0e-09\n" lo_cos 60.976n 100n
} -returnCodes error -result {measure lo_cos echoes no window}

# ------------------------------------------------------------------ phase figures
test phase_span_sides {the short side of the span, with both sides signed} -body {
    set figures [phase_figures [phase_log $phase_rows]]
    list [figure $figures span_deg] [figure $figures span_low_deg] [figure $figures span_high_deg]
} -result {25.0000 30.0000 25.0000}

test phase_span_other_side {the low side, when it is the shorter one} -body {
    set rows [lreplace $phase_rows 3 3 {0 12.0 0.25 0.9 0.090 0.110}]
    figure [phase_figures [phase_log $rows]] span_deg
} -result 22.0000

test phase_span_sign {a DAC of the wrong sense gives a negative span} -body {
    set rows [lreplace $phase_rows 3 4 {0 -40.0 0.25 0.9 0.09 0.11} {2047 20.0 0.30 1.05 0.1 0.07}]
    figure [phase_figures [phase_log $rows]] span_deg
} -result -30.0000

test phase_step_doubled {0.8 degree over 16 codes of one cell is 0.1 degree relative} -body {
    figure [phase_figures [phase_log $phase_rows]] step_deg
} -result 0.1000

test phase_mixer_step {2 degrees at bb over 16 codes of one cell is 0.25 degree relative} -body {
    set rows [lreplace $phase_rows 1 2 {1016 -9.6 0.25 1.0 0.120 0.150 38.0} \
        {1032 -10.4 0.25 1.0 0.120 0.150 36.0}]
    figure [phase_figures [phase_log $rows]] mixer_step_deg
} -result 0.2500

test phase_mixer_step_order {the same step with the bb phases the other way round} -body {
    set rows [lreplace $phase_rows 1 2 {1016 -9.6 0.25 1.0 0.120 0.150 36.0} \
        {1032 -10.4 0.25 1.0 0.120 0.150 38.0}]
    figure [phase_figures [phase_log $rows]] mixer_step_deg
} -result 0.2500

test phase_amplitude_ratio {slow over fast path amplitude} -body {
    figure [phase_figures [phase_log $phase_rows]] amplitude_ratio
} -result 1.2000

test phase_margins_least {the least margin of codes 0, 1024 and 2047} -body {
    set figures [phase_figures [phase_log $phase_rows]]
    list [figure $figures pair_margin_mv] [figure $figures quad_margin_mv]
} -result {90.0000 70.0000}

test phase_margins_other_order {the same margins found at the other end} -body {
    set rows [lreplace $phase_rows 3 4 {0 20.0 0.25 0.9 0.100 0.070} {2047 -35.0 0.30 1.05 0.090 0.110}]
    set figures [phase_figures [phase_log $rows]]
    list [figure $figures pair_margin_mv] [figure $figures quad_margin_mv]
} -result {90.0000 70.0000}

test phase_margins_step_codes {codes near mid do not count toward the headroom} -body {
    set rows [lreplace $phase_rows 1 1 {1016 -9.6 0.25 1.0 0.010 0.010}]
    figure [phase_figures [phase_log $rows]] quad_margin_mv
} -result 70.0000

test phase_gain_change {conversion gain change against code 1024} -body {
    set figures [phase_figures [phase_log $phase_rows]]
    list [figure $figures gain_change_low_db] [figure $figures gain_change_high_db] \
        [figure $figures gain_change_db]
} -result {-0.9151 0.4238 0.9151}

test phase_missing_tone {a log without one half of a tone must fail} -body {
    set log [phase_log $phase_rows]
    regsub -line {^bb_2047_sin.*$} $log {} log
    phase_figures $log
} -returnCodes error -match glob -result {measure bb_2047_sin*}

test phase_failed_margin {a failed margin measure must fail} -body {
    set log "[phase_log $phase_rows] meas tran quad_margin_0 min quad from=60.976n to=100n failed!\n"
    phase_figures $log
} -returnCodes error -result {measure quad_margin_0 failed}

test phase_short_window {a window cut short by the run must fail} -body {
    set log [string map {"to=  1.00000e-07" "to=  9.00000e-08"} [phase_log $phase_rows]]
    phase_figures $log
} -returnCodes error -match glob -result {measure lo_1024_cos ran over*}

# ------------------------------------------------------------------ gain figures
test gain_trim_down_side {the smaller side of the trim} -body {
    set figures [gain_figures [gain_log $gain_rows]]
    list [figure $figures trim_db] [figure $figures trim_up_db] [figure $figures trim_down_db]
} -result {1.9382 2.2789 1.9382}

test gain_trim_up_side {the up side, when it is the smaller one} -body {
    set rows [lreplace $gain_rows 1 2 {0 0.7 0.9 0.3 0.29e-3} {2047 1.2 0.7 0.3 0.31e-3}]
    figure [gain_figures [gain_log $rows]] trim_db
} -result 1.5836

test gain_trim_sign {a gain that falls with code gives a negative trim} -body {
    set rows [lreplace $gain_rows 1 2 {0 1.25 0.9 0.3 0.29e-3} {2047 0.8 0.7 0.3 0.31e-3}]
    figure [gain_figures [gain_log $rows]] trim_db
} -result -1.9382

test gain_tail_margin {the least Vsd - Vdsat of the three codes} -body {
    figure [gain_figures [gain_log $gain_rows]] tail_margin_mv
} -result 400.0000

test gain_tail_margin_other_order {the least margin at code 0} -body {
    set rows [lreplace $gain_rows 1 2 {0 0.8 0.65 0.3 0.29e-3} {2047 1.3 0.9 0.3 0.31e-3}]
    figure [gain_figures [gain_log $rows]] tail_margin_mv
} -result 350.0000

test gain_tail_current_nominal {the spread is against the nominal, not code 1024} -body {
    set rows [lreplace $gain_rows 0 2 {1024 1.0 0.8 0.3 0.27e-3} {0 0.8 0.9 0.3 0.27e-3} \
        {2047 1.3 0.7 0.3 0.27e-3}]
    figure [gain_figures [gain_log $rows]] tail_current_spread_pct
} -result 10.0000

test gain_tail_current_both_ways {a high and a low current, the larger error wins} -body {
    set high [lreplace $gain_rows 1 2 {0 0.8 0.9 0.3 0.294e-3} {2047 1.3 0.7 0.3 0.315e-3}]
    set low [lreplace $gain_rows 1 2 {0 0.8 0.9 0.3 0.285e-3} {2047 1.3 0.7 0.3 0.306e-3}]
    list [figure [gain_figures [gain_log $high]] tail_current_spread_pct] \
        [figure [gain_figures [gain_log $low]] tail_current_spread_pct]
} -result {5.0000 5.0000}

test gain_steer_split {share of the steering current at full and 80 % code} -body {
    set figures [gain_figures [gain_log $gain_rows]]
    list [figure $figures steer_split_full_pct] [figure $figures steer_split_80_pct]
} -result {80.0000 60.0000}

test gain_bias_worst {the largest error of any bias current, high or low} -body {
    set low [gain_figures [gain_log $gain_rows {mix_bleed_p 0.5152e-3 bias_out_mix_q 21e-6}]]
    set high [gain_figures [gain_log $gain_rows {mix_bleed_p 0.6048e-3 bias_out_mix_q 19e-6}]]
    list [figure $low bias_error_pct] [figure $low mix_bleed_p_error_pct] \
        [figure $high bias_error_pct] [figure $high bias_out_mix_q_error_pct]
} -result {8.0000 -8.0000 8.0000 -5.0000}

test gain_missing_current {a bias current missing from the log must fail} -body {
    set log [gain_log $gain_rows]
    regsub -line {^reg_tail = .*$} $log {} log
    gain_figures $log
} -returnCodes error -result {measure reg_tail is missing from the log}

test gain_garbled_tone {a tone that reads as text must fail} -body {
    set log [gain_log $gain_rows]
    regsub -line {^(bb_0_cos\s+=\s+)\S+} $log {\1nan(ind)} log
    gain_figures $log
} -returnCodes error -match glob -result {measure bb_0_cos*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
