# ----------------------------------------------------------------------------
# solve.test
# Zero-image solve, Broyden step and sensitivities
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts solve.tcl]

# ------------------------------------------------------------------ synthetic residual
# r = base + J (c - {1024 1024}) with a known J
set known {{2.0e-6 -1.0e-6} {5.0e-7 3.0e-6}}
set base {1.0e-4 -2.0e-4}

proc residual {jacobian codes} {
    global base
    set move [list [expr {[lindex $codes 0] - 1024}] [expr {[lindex $codes 1] - 1024}]]
    return [lmap offset $base change [solve::times $jacobian $move] {expr {$offset + $change}}]
}

proc window {jacobian codes} {
    return [list $codes [residual $jacobian $codes]]
}

proc close_to {a b tolerance} {
    foreach x $a y $b {
        if {abs($x - $y) > $tolerance} {
            return 0
        }
    }
    return 1
}

set windows [list [window $known {1024 1024}] [window $known {1088 1024}] [window $known {1024 512}]]

# ------------------------------------------------------------------ tests
test jacobian_known {three windows give J back} -body {
    set jacobian [solve::jacobian $windows]
    close_to [concat {*}$jacobian] [concat {*}$known] 1e-15
} -result 1

test jacobian_any_order {the windows may come in any order} -body {
    set jacobian [solve::jacobian [lreverse $windows]]
    close_to [concat {*}$jacobian] [concat {*}$known] 1e-15
} -result 1

test jacobian_collinear {codes on one line give no Jacobian} -body {
    solve::jacobian [list [window $known {1024 1024}] [window $known {1056 1056}] \
        [window $known {1088 1088}]]
} -returnCodes error -match glob -result {*one line*}

test broyden_secant {the updated J carries the measured change along the move} -body {
    set wrong {{1.0e-6 -1.0e-6} {1.0e-6 3.0e-6}}
    set from {1024 1024}
    set to {1010 1080}
    set updated [solve::broyden $wrong $from [residual $known $from] $to [residual $known $to]]
    set predicted [solve::times $updated [solve::minus $to $from]]
    set measured [solve::minus [residual $known $to] [residual $known $from]]
    close_to $predicted $measured 1e-18
} -result 1

test broyden_keeps_exact {an exact J is left as it is} -body {
    set updated [solve::broyden $known {1024 1024} [residual $known {1024 1024}] \
        {1000 900} [residual $known {1000 900}]]
    close_to [concat {*}$updated] [concat {*}$known] 1e-20
} -result 1

test code_clamps {codes round and stay inside the DAC} -body {
    list [solve::code -3.2] [solve::code 1023.5] [solve::code 2050]
} -result {0 1024 2047}

test sensitivities_known {unit conversion of the columns} -body {
    # phase column 1e-3 of the amplitude a code, gain column 2e-3
    set jacobian {{6.0e-7 0.0} {8.0e-7 2.0e-6}}
    lassign [solve::sensitivities $jacobian 1.0e-3 1.0e-3] degrees decibels
    list [format %.4f $degrees] [format %.5f $decibels]
} -result {0.0573 0.01737}

test sensitivities_both_orders {phase and gain amplitudes are not exchanged} -body {
    lassign [solve::sensitivities {{1.0e-6 1.0e-6} {0.0 0.0}} 1.0e-3 2.0e-3] degrees decibels
    list [format %.4f $degrees] [format %.5f $decibels]
} -result {0.0573 0.00434}

test sensitivities_no_amplitude {a missing path amplitude fails} -body {
    solve::sensitivities $known 0.0 1.0e-3
} -returnCodes error -match glob -result {*above zero*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
