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

# ------------------------------------------------------------------ known answers
# IRR of the two-path sum from the model's default parameters, written out
# here on their own so that a slip in the model's algebra shows.
proc two_path_irr {phase gain} {
    set radians [expr {acos(-1) / 180.0}]
    set angle [expr {(5.52 - 0.138 * ($phase - 1024.0)) * $radians}]
    set size [expr {10 ** ((0.63 + 0.0023 * ($gain - 1024.0)) / 20.0)}]
    set desired [expr {(1 + $size * cos($angle)) ** 2 + ($size * sin($angle)) ** 2}]
    set image [expr {(1 - $size * cos($angle)) ** 2 + ($size * sin($angle)) ** 2}]
    return [expr {10 * log10($desired / $image)}]
}

# ------------------------------------------------------------------ deck
# Mid codes, then phase 1100 and gain 900 from 310 ns. A 40 mV step at y at
# 50 ns shows the antialias pole at e. i_im alone drives MX1 at mid codes,
# so r1 reads -2 x 10 mV plus the offsets (1 mV, -3.5 mV) with chop low and
# +2 x 10 mV plus the same offsets with chop high from 160 ns.
set deck [open [file join $work model.sp] w]
puts $deck "* behavioural stage known answers"
puts $deck "vi_re i_re 0 pwl(0 0 50n 0 50.001n 10m)"
puts $deck "vi_im i_im 0 dc 10m"
puts $deck "vq_re q_re 0 dc 0"
puts $deck "vq_im q_im 0 dc 0"
puts $deck "vphase phase 0 pwl(0 1024 310n 1024 311n 1100)"
puts $deck "vgain gain 0 pwl(0 1024 310n 1024 311n 900)"
puts $deck "voffset offset 0 dc 1024"
puts $deck "vchop chop 0 pwl(0 0 160n 0 160.2n 1.8)"
puts $deck "nstage i_re i_im q_re q_im phase gain offset chop y e r1 r2 irr stage"
puts $deck ".model stage kolweave"
puts $deck ".control"
puts $deck "pre_osdi kolweave.osdi"
puts $deck "tran 0.01n 400n 0 0.02n"
puts $deck "meas tran irr_mid find v(irr) at=150n"
puts $deck "meas tran irr_moved find v(irr) at=350n"
puts $deck "meas tran e_before find v(e) at=49n"
puts $deck "meas tran e_after find v(e) at=150n"
puts $deck "meas tran e_rise when v(e)=28.78484m rise=1"
puts $deck "meas tran r1_low find v(r1) at=150n"
puts $deck "meas tran r1_high find v(r1) at=300n"
puts $deck ".endc"
puts $deck ".end"
close $deck

set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1"
close $handle

cd $work
set log ""
test model_compiles {openvaf builds the model} -body {
    exec openvaf [file join $root model kolweave.va] -o [file join $work kolweave.osdi] 2>@1
    file exists [file join $work kolweave.osdi]
} -result 1

test deck_runs {ngspice runs the deck} -body {
    set ::log [exec ngspice -b model.sp 2>@1]
    regexp -line {^\s*error\M} $::log
} -result 0

proc reading {name} {
    global log
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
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

test irr_at_mid_codes {IRR output against the two-path sum at mid codes} -body {
    near [reading irr_mid] [two_path_irr 1024 1024] 0.001
} -result 1

test irr_at_moved_codes {IRR output against the two-path sum at phase 1100, gain 900} -body {
    near [reading irr_moved] [two_path_irr 1100 900] 0.001
} -result 1

test error_settles {e steps from CMP_E's offset to 40 mV above it} -body {
    list [near [reading e_before] 3.5e-3 1e-6] [near [reading e_after] 43.5e-3 1e-5]
} -result {1 1}

test antialias_pole {the 63 % point of the step gives a 15 MHz pole within 1 %} -body {
    set tau [expr {[reading e_rise] - 50.0005e-9}]
    near [expr {1 / (2 * acos(-1) * $tau)}] 15e6 0.15e6
} -result 1

test regressor_chop {r1 changes sign with chop and keeps its offsets} -body {
    list [near [reading r1_low] -22.5e-3 1e-5] [near [reading r1_high] 17.5e-3 1e-5]
} -result {1 1}

test irr_at_held_codes {the model's IRR readout at held codes against the two-path sum} -body {
    set readings [model::irr_at $work $model::typical {{1024 1024} {1100 900} {1064 749}}]
    lmap reading $readings codes {{1024 1024} {1100 900} {1064 749}} {
        near $reading [two_path_irr {*}$codes] 0.001
    }
} -result {1 1 1}

# ------------------------------------------------------------------ alias term
test alias_on_error {e carries alias_ratio times the I path's output} -body {
    set card [model::card [dict merge $model::typical {alias_ratio 0.01}]]
    set handle [open [file join $work alias.sp] w]
    puts $handle "* alias term\n$card\nvre i_re 0 10m\nvzero zero 0 0\nvcode code 0 1024"
    puts $handle "nplain zero zero zero zero code code code zero y0 e0 r10 r20 irr0 plain\n.model plain kolweave"
    puts $handle "nalias i_re zero zero zero code code code zero y1 e1 r11 r21 irr1 kolweave_model"
    puts $handle ".control\npre_osdi kolweave.osdi\nop\nlet moved = v(e1) - v(y1) - v(e0)\nprint moved\n.endc\n.end"
    close $handle
    set output [exec ngspice -b alias.sp 2>@1]
    regexp -line {^moved\s*=\s*(\S+)} $output -> moved
    near $moved [expr {0.01 * 4.0 * 10e-3}] 1e-9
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

test law_columns {the slopes keep their places} -body {
    set law [model::law {1000 900} {1.5 0.2} {{-0.13 0.001} {0.0002 0.0024}}]
    lmap name {anchor_phase anchor_gain q_phase_deg q_gain_db phase_slope phase_gain_slope gain_phase_slope gain_slope} {
        dict get $law $name
    }
} -result {1000 900 1.5 0.2 -0.13 0.001 0.0002 0.0024}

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
