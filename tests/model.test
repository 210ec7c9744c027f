# ----------------------------------------------------------------------------
# model.test
# Behavioural stage, its characterisation and its calibration log
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
set work [file join $root build tests model]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------ known parameters
# Anchors off mid code, both cross slopes and both curves, and regressor
# gains that differ between the chop states, so that a term dropped, a sign
# swapped or a chop state exchanged in the model's algebra shows.
set known {
    gain_i        3.0      aa_re            0.80     aa_im            -0.35
    anchor_phase  1000     anchor_gain      1100     q_phase_deg      4.0      q_gain_db   0.5
    phase_slope   -0.13    phase_gain_slope 0.001    phase_curve      2e-4
    gain_slope    0.0025   gain_phase_slope 0.0002   gain_curve       3e-6
    x1_low_re     0.3      x1_low_im        1.2      x1_high_re       -0.4     x1_high_im  -1.1
    x2_low_re     0.5      x2_low_im        0.9      x2_high_re       -0.6     x2_high_im  -0.8
    mx1_chop_dc   0.7e-3   mx2_chop_dc      -0.4e-3
    cmp_e_offset  -1.3e-3  cmp_x1_offset    -0.2e-3  cmp_x2_offset    0.3e-3
    trim_step     21e-6    alias_ratio      0.0
}
set flipped [dict replace $known aa_im 0.35]
set aliased [dict replace $known alias_ratio 0.01]

# ------------------------------------------------------------------ reference algebra
# Written out here on its own, so that a slip in the model's algebra shows.
proc rotate {phasor degrees} {
    lassign $phasor re im
    set angle [expr {$degrees * acos(-1) / 180.0}]
    return [list [expr {$re * cos($angle) - $im * sin($angle)}] [expr {$re * sin($angle) + $im * cos($angle)}]]
}

proc times {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    return [list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]]
}

# rho's angle in degrees and size in dB at the codes
proc law {parameters phase gain {curves 1}} {
    dict with parameters {}
    set dp [expr {$phase - $anchor_phase}]
    set dg [expr {$gain - $anchor_gain}]
    set angle [expr {$q_phase_deg + $phase_slope * $dp + $phase_gain_slope * $dg + $curves * $phase_curve * $dp ** 2}]
    set size [expr {$q_gain_db + $gain_slope * $dg + $gain_phase_slope * $dp + $curves * $gain_curve * $dg ** 2}]
    return [list $angle $size]
}

proc two_path_irr {parameters phase gain {curves 1}} {
    lassign [law $parameters $phase $gain $curves] angle size
    lassign [rotate [list [expr {10 ** ($size / 20.0)}] 0] $angle] rho_re rho_im
    set desired [expr {(1 + $rho_re) ** 2 + $rho_im ** 2}]
    set image [expr {(1 - $rho_re) ** 2 + $rho_im ** 2}]
    return [expr {10 * log10($desired / $image)}]
}

# LO delays phase_1, phase_2 and phase_3 at the codes
proc delays {parameters phase gain} {
    set angle [lindex [law $parameters $phase $gain] 0]
    set phase_1 [expr {-0.5 * ($angle - [dict get $parameters q_phase_deg])}]
    return [list $phase_1 [expr {$phase_1 + $angle}] [expr {$phase_1 + $angle - [dict get $parameters q_phase_deg]}]]
}

# Z = S_I exp(j phase_1) + |rho| j S_Q exp(j phase_2)
proc mixer_sum {parameters phase gain s_i s_q} {
    set magnitude [expr {10 ** ([lindex [law $parameters $phase $gain] 1] / 20.0)}]
    lassign [delays $parameters $phase $gain] phase_1 phase_2
    lassign [rotate $s_i $phase_1] a_re a_im
    lassign [rotate $s_q $phase_2] b_re b_im
    return [list [expr {$a_re - $magnitude * $b_im}] [expr {$a_im + $magnitude * $b_re}]]
}

# S_Q' of the regressor mixer, with the bench's first-IF error of 0.5 dB and 5 degrees
proc with_if_error {s_q} {
    return [lmap part [rotate $s_q 5.0] {expr {10 ** (0.5 / 20.0) * $part}}]
}

# ------------------------------------------------------------------ operating points
# Every instance a stage at held inputs, codes and chop, no dynamics left to
# settle. Each row names the instance, its model, its four envelope values,
# its codes and its chop.
set rows {
    irr_anchor  known    0    0    0     0    1000 1100 1024 0
    irr_moved   known    0    0    0     0    1100 900  1024 0
    irr_null    known    0    0    0     0    1030 800  1024 0
    sum_moved   known    10m  4m   -3m   8m   1100 900  1024 0
    trim_up     known    0    0    0     0    1000 1100 1100 0
    trim_down   known    0    0    0     0    1000 1100 900  0
    chop_low    known    10m  5m   10m   0    1000 1100 1024 0
    chop_high   known    10m  5m   10m   0    1000 1100 1024 1.8
    chop_moved  known    10m  0    0     0    1100 900  1024 0
    plain       known    10m  6m   0     0    1000 1100 1024 0
    alias       aliased  10m  6m   0     0    1000 1100 1024 0
}

proc model_line {name parameters} {
    return [string map [list kolweave_model $name] [model::card $parameters]]
}

set deck [open [file join $work known.sp] w]
puts $deck "* behavioural stage at held inputs"
puts $deck [model_line known $known]
puts $deck [model_line aliased $aliased]
foreach {name model i_re i_im q_re q_im phase gain offset chop} $rows {
    foreach input {i_re i_im q_re q_im phase gain offset chop} {
        puts $deck "v${input}_$name ${input}_$name 0 [set $input]"
    }
    puts $deck "n$name i_re_$name i_im_$name q_re_$name q_im_$name phase_$name gain_$name offset_$name chop_$name\
        y_$name e_$name r1_$name r2_$name irr_$name $model"
}
puts $deck ".control\npre_osdi kolweave.osdi\nset numdgt=12\nop"
foreach {name model i_re i_im q_re q_im phase gain offset chop} $rows {
    foreach output {y e r1 r2 irr} {
        puts $deck "print v(${output}_$name)"
    }
}
puts $deck ".endc\n.end"
close $deck

# ------------------------------------------------------------------ pilot envelope
# S_I = 20 mV exp(+j w t) at 6.1 MHz and S_Q = 0 at the anchor codes, where
# phase_1 is zero, so y is 3 x 20 mV cos(w t) and e is y through H alone.
# Ten cycles from 0 to 1.639344 us.
set cycles [expr {10 / 6.1e6}]
set deck [open [file join $work pilot.sp] w]
puts $deck "* behavioural stage on the pilot envelope"
puts $deck [model_line known $known]
puts $deck [model_line flipped $flipped]
puts $deck "vi_re i_re 0 dc 0 sin(0 20m 6.1e6 0 0 90)"
puts $deck "vi_im i_im 0 dc 0 sin(0 20m 6.1e6 0 0 0)"
puts $deck "vzero zero 0 0\nvphase phase 0 1000\nvgain gain 0 1100\nvoffset offset 0 1024"
puts $deck "nlag i_re i_im zero zero phase gain offset zero y e_lag r1_lag r2_lag irr_lag known"
puts $deck "nlead i_re i_im zero zero phase gain offset zero y_lead e_lead r1_lead r2_lead irr_lead flipped"
puts $deck ".control\npre_osdi kolweave.osdi\ntran 0.1n $cycles 0 0.1n"
foreach name {y e_lag e_lead} {
    puts $deck [measure::tone $name "v($name)" 6.1e6 0 $cycles]
}
puts $deck ".endc\n.end"
close $deck

set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1"
close $handle

cd $work
set log ""
set pilot_log ""

test model_compiles {openvaf builds the model} -body {
    exec openvaf [file join $root model kolweave.va] -o [file join $work kolweave.osdi] 2>@1
    file exists [file join $work kolweave.osdi]
} -result 1

test known_deck_runs {ngspice runs the held-input deck} -body {
    set ::log [exec ngspice -b known.sp 2>@1]
    regexp -line {^\s*error\M} $::log
} -result 0

test pilot_deck_runs {ngspice runs the pilot deck} -body {
    set ::pilot_log [exec ngspice -b pilot.sp 2>@1]
    regexp -line {^\s*error\M} $::pilot_log
} -result 0

proc reading {node} {
    global log
    if {![regexp -line "^v\\($node\\)\\s*=\\s*(\\S+)" $log -> value]} {
        return unread
    }
    return $value
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return $value
    }
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------ IRR
test irr_at_anchor {IRR output against the two-path sum at the anchor codes} -body {
    near [reading irr_irr_anchor] [two_path_irr $known 1000 1100] 1e-4
} -result 1

test irr_at_moved_codes {IRR output against the two-path sum at phase 1100, gain 900} -body {
    near [reading irr_irr_moved] [two_path_irr $known 1100 900] 1e-4
} -result 1

# At phase 1030, gain 800 the curves hold rho within 0.02 degree and 0.03 dB
# of the null, where the straight law would leave 0.2 degree and 0.24 dB.
test irr_curves_matter {the curve terms carry the IRR near the null} -body {
    list [expr {[two_path_irr $known 1030 800] - [two_path_irr $known 1030 800 0] > 15}] \
        [near [reading irr_irr_null] [two_path_irr $known 1030 800] 1e-3]
} -result {1 1}

test irr_at_held_codes {the model's IRR readout at held codes against the two-path sum} -body {
    set codes {{1024 1024} {1100 900} {1064 749}}
    lmap reading [model::irr_at $work $model::typical $codes] code_set $codes {
        near $reading [two_path_irr $model::typical {*}$code_set] 1e-4
    }
} -result {1 1 1}

test irr_at_held_codes_curved {the IRR readout keeps the curves and the anchors} -body {
    set codes {{1000 1100} {1100 900} {1030 800}}
    lmap reading [model::irr_at $work $known $codes] code_set $codes {
        near $reading [two_path_irr $known {*}$code_set] 1e-3
    }
} -result {1 1 1}

# ------------------------------------------------------------------ error path
# |H| is 0.87321 and its angle -23.63 degrees, so e lags y.
test error_through_response {e on the pilot is 3 x 20 mV |H| at H's angle from y} -body {
    set amplitude [measure::amplitude $pilot_log e_lag 0 $cycles]
    set lag [expr {[measure::phase_deg $pilot_log e_lag 0 $cycles] - [measure::phase_deg $pilot_log y 0 $cycles]}]
    list [near [measure::amplitude $pilot_log y 0 $cycles] 60e-3 1e-5] \
        [near $amplitude [expr {60e-3 * hypot(0.80, 0.35)}] 1e-5] \
        [near $lag [expr {atan2(-0.35, 0.80) * 180 / acos(-1)}] 0.05]
} -result {1 1 1}

test error_response_sign {aa_im of the other sign moves e ahead of y} -body {
    set lead [expr {[measure::phase_deg $pilot_log e_lead 0 $cycles] - [measure::phase_deg $pilot_log y 0 $cycles]}]
    near $lead [expr {atan2(0.35, 0.80) * 180 / acos(-1)}] 0.05
} -result 1

# y is gain_i Re{Z}, and e gain_i Re{H Z} plus CMP_E's offset
test sum_at_moved_codes {y and e against Z at phase 1100, gain 900} -body {
    set sum [mixer_sum $known 1100 900 {10e-3 4e-3} {-3e-3 8e-3}]
    set through [times {0.80 -0.35} $sum]
    list [near [reading y_sum_moved] [expr {3.0 * [lindex $sum 0]}] 1e-8] \
        [near [reading e_sum_moved] [expr {3.0 * [lindex $through 0] - 1.3e-3}] 1e-8]
} -result {1 1}

# -1.3 mV of offset and 21 uV a code from 1024
test trim_on_error {e at DAC_O codes 1100 and 900 with no envelope} -body {
    list [near [reading e_trim_up] 0.296e-3 1e-9] [near [reading e_trim_down] -3.904e-3 1e-9]
} -result {1 1}

# alias_ratio gain_i Re{S_I exp(j phase_1)}, with no H on it
test alias_on_error {e carries alias_ratio times the I path's output} -body {
    near [expr {[reading e_alias] - [reading e_plain]}] [expr {0.01 * 3.0 * 10e-3}] 1e-10
} -result 1

# ------------------------------------------------------------------ regressors
# S_I = 10 + 5j mV at the anchor codes, where phase_3 is zero. Chop low gives
# Re{(0.3 + 1.2j) S_I} - 0.7 mV - 0.2 mV and chop high
# Re{(-0.4 - 1.1j) S_I} + 0.7 mV - 0.2 mV.
test regressor_chop_low {r1 with chop low} -body {
    near [reading r1_chop_low] -3.9e-3 1e-9
} -result 1

test regressor_chop_high {r1 with chop high} -body {
    near [reading r1_chop_high] 2.0e-3 1e-9
} -result 1

test regressor_q_chop {r2 on S_Q' in both chop states} -body {
    set s_q [with_if_error {10e-3 0}]
    list [near [reading r2_chop_low] [expr {[lindex [times {0.5 0.9} $s_q] 0] + 0.4e-3 + 0.3e-3}] 1e-9] \
        [near [reading r2_chop_high] [expr {[lindex [times {-0.6 -0.8} $s_q] 0] - 0.4e-3 + 0.3e-3}] 1e-9]
} -result {1 1}

test regressor_delay {r1 turns with phase_3 at phase 1100, gain 900} -body {
    set phase_3 [lindex [delays $known 1100 900] 2]
    set mixed [times {0.3 1.2} [rotate {10e-3 0} $phase_3]]
    near [reading r1_chop_moved] [expr {[lindex $mixed 0] - 0.7e-3 - 0.2e-3}] 1e-9
} -result 1

# ------------------------------------------------------------------ characterisation
proc near_list {values expected tolerance} {
    lmap value $values answer $expected {near $value $answer $tolerance}
}

test rho_real {a residual in phase with the path leaves rho short of one} -body {
    near_list [model::rho {0.02 0} {0.002 0}] [list 0.0 [expr {20 * log10(0.9)}]] 1e-9
} -result {1 1}

test rho_quadrature {a residual leading the path turns rho back} -body {
    near_list [model::rho {0 0.02} {-0.002 0.002}] \
        [list [expr {atan2(-0.1, 0.9) * 180 / acos(-1)}] [expr {10 * log10(0.82)}]] 1e-9
} -result {1 1}

test rho_both_orders {path and residual are not exchanged} -body {
    expr {[model::rho {0.02 0} {0.002 0}] eq [model::rho {0.002 0} {0.02 0}]}
} -result 0

test rho_no_path {a missing path fails} -body {
    model::rho {0 0} {0.002 0}
} -returnCodes error -match glob -result {*path phasor is zero*}

test ratio_known {(1 + 2j) / (1 - 1j) is -0.5 + 1.5j} -body {
    near_list [model::ratio {1 2} {1 -1}] {-0.5 1.5} 1e-12
} -result {1 1}

test ratio_both_orders {the divisor is the second phasor} -body {
    near_list [model::ratio {1 -1} {1 2}] {-0.2 -0.6} 1e-12
} -result {1 1}

test ratio_by_zero {a zero divisor fails} -body {
    model::ratio {1 2} {0 0}
} -returnCodes error -match glob -result {*zero phasor*}

# ------------------------------------------------------------------ trip search
proc above {threshold code} {
    expr {$code >= $threshold}
}

test bisect_known {a comparator high from code 990 on} -body {
    model::bisect {above 990}
} -result 990

test bisect_ends {high everywhere gives 0, low everywhere 2048} -body {
    list [model::bisect {above -5}] [model::bisect {above 3000}] [model::bisect {above 2047}] [model::bisect {above 1}]
} -result {0 2048 2047 1}

proc below {threshold code} {
    expr {$code < $threshold}
}

test bisect_sense {a comparator of the other sense does not give its threshold} -body {
    expr {[model::bisect {below 990}] == 990}
} -result 0

# ------------------------------------------------------------------ calibration log
set good "irr_before_db = 2.4e1\nirr_after_db = 6.5e1\nphase_code = 1.066e3\ngain_code = 7.56e2
offset_code = 8.57e2\ndone_level = 1.8\nconverge_ms = 4.88e-1\nregressor_mv = 18.5"

test figures_read {every figure of a whole log} -body {
    dict get [model::figures $good] converge_ms
} -result 4.88e-1

test figures_missing {a log without converge_ms fails} -body {
    model::figures [string map {"converge_ms = 4.88e-1" ""} $good]
} -returnCodes error -match glob -result {*no converge_ms*}

test figures_garbled {a figure that is not a number fails} -body {
    model::figures [string map {"irr_after_db = 6.5e1" "irr_after_db = 6.5e1dB"} $good]
} -returnCodes error -match glob -result {*no irr_after_db*}

test figures_not_done {a run whose cal_done stayed low fails} -body {
    model::figures [string map {"done_level = 1.8" "done_level = 0"} $good]
} -returnCodes error -match glob -result {*cal_done*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
