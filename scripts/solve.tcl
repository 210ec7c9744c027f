# ----------------------------------------------------------------------------
# solve.tcl
# Slopes of characterised residuals and their secant update
# ----------------------------------------------------------------------------
# The image residual r (a phasor, {real imaginary}) is taken as linear in the
# phase and gain codes c = {phase gain} near the windows that measured it,
# r = r0 + J (c - c0), with J a real 2 x 2 matrix {{dre/dp dre/dg} {dim/dp dim/dg}}.
# The stage takes the same slopes of rho's angle and size (model.tcl).

namespace eval solve {}

proc solve::determinant {matrix} {
    lassign $matrix top bottom
    return [expr {[lindex $top 0] * [lindex $bottom 1] - [lindex $top 1] * [lindex $bottom 0]}]
}

proc solve::inverse {matrix} {
    set det [expr {double([determinant $matrix])}]
    if {$det == 0.0} {
        error "singular matrix $matrix"
    }
    lassign $matrix top bottom
    lassign $top a b
    lassign $bottom c d
    return [list [list [expr {$d / $det}] [expr {-$b / $det}]] \
                 [list [expr {-$c / $det}] [expr {$a / $det}]]]
}

proc solve::times {matrix vector} {
    lassign $vector x y
    return [lmap row $matrix {expr {[lindex $row 0] * $x + [lindex $row 1] * $y}}]
}

proc solve::minus {a b} {
    return [lmap x $a y $b {expr {$x - $y}}]
}

# ------------------------------------------------------------------ Jacobian
# J from three windows {{phase gain} {real imaginary}} whose codes are not on
# one line.
proc solve::jacobian {windows} {
    if {[llength $windows] != 3} {
        error "the Jacobian needs three windows, not [llength $windows]"
    }
    lassign $windows first second third
    set codes_1 [minus [lindex $second 0] [lindex $first 0]]
    set codes_2 [minus [lindex $third 0] [lindex $first 0]]
    set residual_1 [minus [lindex $second 1] [lindex $first 1]]
    set residual_2 [minus [lindex $third 1] [lindex $first 1]]
    set moves [list [list [lindex $codes_1 0] [lindex $codes_2 0]] \
                    [list [lindex $codes_1 1] [lindex $codes_2 1]]]
    if {[determinant $moves] == 0.0} {
        error "the characterisation codes lie on one line"
    }
    set changes [list [list [lindex $residual_1 0] [lindex $residual_2 0]] \
                      [list [lindex $residual_1 1] [lindex $residual_2 1]]]
    set inverse [inverse $moves]
    return [lmap row $changes {
        list [expr {[lindex $row 0] * [lindex $inverse 0 0] + [lindex $row 1] * [lindex $inverse 1 0]}] \
             [expr {[lindex $row 0] * [lindex $inverse 0 1] + [lindex $row 1] * [lindex $inverse 1 1]}]
    }]
}

# Sine of the angle between the phase and gain columns, 1 when orthogonal.
proc solve::column_sine {jacobian} {
    set phase_norm [expr {hypot([lindex $jacobian 0 0], [lindex $jacobian 1 0])}]
    set gain_norm [expr {hypot([lindex $jacobian 0 1], [lindex $jacobian 1 1])}]
    if {$phase_norm == 0.0 || $gain_norm == 0.0} {
        return 0.0
    }
    return [expr {abs([determinant $jacobian]) / ($phase_norm * $gain_norm)}]
}

# ------------------------------------------------------------------ update
# Broyden's update: J changed along the last move so that it carries the
# residual change actually measured between two code sets.
proc solve::broyden {jacobian codes_from residual_from codes_to residual_to} {
    set move [minus $codes_to $codes_from]
    set length2 [expr {[lindex $move 0] ** 2 + [lindex $move 1] ** 2}]
    if {$length2 == 0.0} {
        return $jacobian
    }
    set miss [minus [minus $residual_to $residual_from] [times $jacobian $move]]
    set updated {}
    foreach row $jacobian error $miss {
        lappend updated [lmap entry $row direction $move {
            expr {$entry + $error * $direction / $length2}
        }]
    }
    return $updated
}

proc solve::code {value} {
    set code [expr {int(round($value))}]
    return [expr {$code < 0 ? 0 : ($code > 2047 ? 2047 : $code)}]
}

# ------------------------------------------------------------------ sensitivities
# With one path's amplitude at the residual's frequency, a relative phase
# change d moves the residual by amplitude d, and a gain change by
# amplitude ln(gain). Returns {degrees_a_phase_code dB_a_gain_code}.
proc solve::sensitivities {jacobian amplitude_phase amplitude_gain} {
    if {$amplitude_phase <= 0.0 || $amplitude_gain <= 0.0} {
        error "sensitivities need path amplitudes above zero"
    }
    set phase_norm [expr {hypot([lindex $jacobian 0 0], [lindex $jacobian 1 0])}]
    set gain_norm [expr {hypot([lindex $jacobian 0 1], [lindex $jacobian 1 1])}]
    return [list [expr {$phase_norm / $amplitude_phase * 180.0 / acos(-1)}] \
                 [expr {$gain_norm / $amplitude_gain * 20.0 / log(10.0)}]]
}
