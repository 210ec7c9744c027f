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
