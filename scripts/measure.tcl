# ----------------------------------------------------------------------------
# measure.tcl
# Tone, IRR, phase and power measurements from ngspice runs
# ----------------------------------------------------------------------------
# The bench adds the control lines that these procedures return, and reads the
# results back from the ngspice log. A result that is missing or failed is an
# error, never a zero, because a failed .meas keeps its old value.

namespace eval measure {}

# ------------------------------------------------------------------ control lines
# Correlation of a waveform with cos and sin over [from, to], which must hold
# whole cycles of every tone that matters.
proc measure::tone {name expression frequency from to} {
    return [join [list \
        "let ${name}_cos_wave = ($expression) * cos(2*pi*$frequency*time)" \
        "let ${name}_sin_wave = ($expression) * sin(2*pi*$frequency*time)" \
        "meas tran ${name}_cos integ ${name}_cos_wave from=$from to=$to" \
        "meas tran ${name}_sin integ ${name}_sin_wave from=$from to=$to"] \n]
}

# Integrals of a waveform against 1, t, cos and sin over [from, to], for a
# window that holds no whole cycle of the tone (measure::fit_phasor).
proc measure::fit {name expression frequency from to} {
    set middle [expr {([seconds $from] + [seconds $to]) / 2.0}]
    return [join [list \
        "let ${name}_level_wave = $expression" \
        "let ${name}_slope_wave = ($expression) * (time - $middle)" \
        "let ${name}_cos_wave = ($expression) * cos(2*pi*$frequency*time)" \
        "let ${name}_sin_wave = ($expression) * sin(2*pi*$frequency*time)" \
        "meas tran ${name}_level integ ${name}_level_wave from=$from to=$to" \
        "meas tran ${name}_slope integ ${name}_slope_wave from=$from to=$to" \
        "meas tran ${name}_cos integ ${name}_cos_wave from=$from to=$to" \
        "meas tran ${name}_sin integ ${name}_sin_wave from=$from to=$to"] \n]
}

# Average power drawn from a supply source, over whole clocks.
proc measure::power {name source node from to} {
    return [join [list \
        "let ${name}_wave = -v($node) * i($source)" \
        "meas tran $name avg ${name}_wave from=$from to=$to"] \n]
}

# ------------------------------------------------------------------ results
proc measure::value {log name} {
    set pattern "^[string tolower $name]\\s*=\\s*(\\S+)"
    if {![regexp -line -nocase $pattern $log -> text]} {
        error "measure $name is missing from the log"
    }
    if {![string is double -strict $text]} {
        error "measure $name reads '$text', not a number"
    }
    if {[regexp -line -nocase "^\\s*meas\[^\\n\]*\\m$name\\M\[^\\n\]*failed" $log]} {
        error "measure $name failed"
    }
    return $text
}

# Checks that a measure ran over the window asked for. ngspice cuts a window
# that runs past the end of the run and reports no failure.
proc measure::window {log name from to} {
    set pattern "^[string tolower $name]\\s*=\\s*\\S+\\s+from=\\s*(\\S+)\\s+to=\\s*(\\S+)"
    if {![regexp -line -nocase $pattern $log -> start stop]} {
        error "measure $name echoes no window"
    }
    set span [expr {[seconds $to] - [seconds $from]}]
    foreach echoed [list $start $stop] asked [list [seconds $from] [seconds $to]] {
        if {![string is double -strict $echoed] || abs($echoed - $asked) > 1e-4 * $span} {
            error "measure $name ran over $start to $stop, not $from to $to"
        }
    }
}

# A windowed measure's value, once its window is checked.
proc measure::windowed {log name from to} {
    set result [value $log $name]
    window $log $name $from $to
    return $result
}

# Phasor A exp(j phi) of A cos(w t + phi), as {real imaginary}.
proc measure::phasor {log name from to} {
    set span [expr {[seconds $to] - [seconds $from]}]
    set cosine [windowed $log ${name}_cos $from $to]
    set sine [windowed $log ${name}_sin $from $to]
    return [list [expr {2.0 * $cosine / $span}] [expr {-2.0 * $sine / $span}]]
}

# Antiderivatives at time of the products of 1, t - middle, cos and sin that
# make measure::fit_phasor's Gram matrix.
proc measure::fit_antiderivative {omega middle time} {
    set angle [expr {$omega * $time}]
    set shifted [expr {$time - $middle}]
    return [list $time [expr {$shifted ** 2 / 2.0}] [expr {$shifted ** 3 / 3.0}] \
        [expr {sin($angle) / $omega}] [expr {-cos($angle) / $omega}] \
        [expr {$shifted * sin($angle) / $omega + cos($angle) / $omega ** 2}] \
        [expr {-$shifted * cos($angle) / $omega + sin($angle) / $omega ** 2}] \
        [expr {$time / 2.0 + sin(2.0 * $angle) / (4.0 * $omega)}] \
        [expr {$time / 2.0 - sin(2.0 * $angle) / (4.0 * $omega)}] \
        [expr {sin($angle) ** 2 / (2.0 * $omega)}]]
}

# Phasor of the tone in a least-squares fit of a straight line, cos and sin
# over a window of any length (at least a third of a cycle), from
# measure::fit's lines. The line takes up DC and a slow drift, such as an
# AC coupling still settling.
proc measure::fit_phasor {log name frequency from to} {
    set start [seconds $from]
    set stop [seconds $to]
    set middle [expr {($start + $stop) / 2.0}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    if {$omega * ($stop - $start) < 2.0} {
        error "a fit of $name needs a third of a cycle at least"
    }
    set sums [lmap part {level slope cos sin} {windowed $log ${name}_$part $from $to}]

    # Gram matrix of 1, t - middle, cos and sin over the window, in closed form
    lassign [lmap high [fit_antiderivative $omega $middle $stop] low [fit_antiderivative $omega $middle $start] {
        expr {$high - $low}}] one line line2 cosine sine line_cosine line_sine cosine2 sine2 product
    set gram [list [list $one $line $cosine $sine] [list $line $line2 $line_cosine $line_sine] \
        [list $cosine $line_cosine $cosine2 $product] [list $sine $line_sine $product $sine2]]
    lassign [solve $gram $sums] level slope a b
    return [list $a [expr {-$b}]]
}

# x of a x = b, by Gaussian elimination with partial pivoting
proc measure::solve {matrix vector} {
    set size [llength $vector]
    set rows [lmap row $matrix value $vector {concat $row $value}]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0.0} {
            error "singular fit"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            lset rows $row [lmap a [lindex $rows $row] b [lindex $rows $column] {expr {$a - $factor * $b}}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $result
}

proc measure::amplitude {log name from to} {
    lassign [phasor $log $name $from $to] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc measure::phase_deg {log name from to} {
    lassign [phasor $log $name $from $to] real imaginary
    if {$real == 0.0 && $imaginary == 0.0} {
        error "tone $name has no amplitude, so no phase"
    }
    return [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
}

# IRR of one run: desired over image amplitude in dB.
proc measure::irr_db {log desired image from to} {
    set wanted [amplitude $log $desired $from $to]
    set unwanted [amplitude $log $image $from $to]
    if {$wanted <= 0.0 || $unwanted <= 0.0} {
        error "IRR needs two tones with amplitude ($wanted, $unwanted)"
    }
    # beyond 120 dB the image is numerical noise, so the run has no image tone
    if {$wanted / $unwanted > 1e6} {
        error "image tone $image is below the measurement floor ($unwanted against $wanted)"
    }
    return [expr {20.0 * log10($wanted / $unwanted)}]
}

# Supply power in mW from measure::power.
proc measure::power_mw {log name} {
    return [expr {1000.0 * [value $log $name]}]
}

# Wrap an angle difference into (-180, 180].
proc measure::wrap_deg {angle} {
    set wrapped [expr {fmod($angle + 180.0, 360.0)}]
    if {$wrapped <= 0.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return [expr {$wrapped - 180.0}]
}

# ------------------------------------------------------------------ units
proc measure::seconds {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit]} {
        if {$unit eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scale $unit]}]
    }
    error "cannot read the time '$text'"
}
