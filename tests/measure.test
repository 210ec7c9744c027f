# ----------------------------------------------------------------------------
# measure.test
# Known answers and bad inputs for the measurement procedures
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set work [file join $root build tests measure]
file delete -force $work
file mkdir $work

# Runs a small deck whose node out carries the given sources in series, with
# the given control lines after the transient, and returns the log.
proc run_deck {name sources controls {stop 0.75u}} {
    global work
    set path [file join $work $name.sp]
    set deck [open $path w]
    puts $deck "* $name"
    set node 0
    set index 0
    foreach source $sources {
        set next [expr {$index == [llength $sources] - 1 ? "out" : "n$index"}]
        puts $deck "v$index $next $node $source"
        set node $next
        incr index
    }
    puts $deck "rload out 0 1k"
    puts $deck ".tran 0.1n $stop"
    puts $deck ".control"
    puts $deck "run"
    puts $deck $controls
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    return [exec ngspice -b $path 2>@1]
}

proc irr_controls {node} {
    return [join [list \
        [measure::tone desired v($node) 4e6 0.25u 0.75u] \
        [measure::tone image v($node) 6e6 0.25u 0.75u]] \n]
}

# ------------------------------------------------------------------ IRR
test irr_known_ratio {40 dB with the image at a phase of its own} -body {
    set log [run_deck ratio {"sin(0 0.5 4e6 0 0 10)" "sin(0 0.005 6e6 0 0 73)"} [irr_controls out]]
    format %.3f [measure::irr_db $log desired image 0.25u 0.75u]
} -result 40.000

test irr_tones_swapped {the larger tone at 6 MHz reads negative} -body {
    set log [run_deck swapped {"sin(0 0.005 4e6 0 0 10)" "sin(0 0.5 6e6 0 0 73)"} [irr_controls out]]
    format %.3f [measure::irr_db $log desired image 0.25u 0.75u]
} -result -40.000

test irr_window_past_end {a window that runs past the end of the run fails} -body {
    set log [run_deck short {"sin(0 0.5 4e6 0 0 10)" "sin(0 0.005 6e6 0 0 73)"} \
        [irr_controls out] 0.6u]
    measure::irr_db $log desired image 0.25u 0.75u
} -returnCodes error -match glob -result {measure desired_cos ran over *}

test window_echo_missing {a windowed value without its echo fails} -body {
    measure::windowed "tone_cos = 1e-9" tone_cos 20n 40n
} -returnCodes error -result {measure tone_cos echoes no window}

test irr_unequal_amplitudes {a factor of two shows as 6.02 dB} -body {
    set log [run_deck factor {"sin(0 0.02 4e6)" "sin(0 0.01 6e6)"} [irr_controls out]]
    format %.2f [measure::irr_db $log desired image 0.25u 0.75u]
} -result 6.02

test irr_with_carrier_leak {a 205 MHz carrier of equal size moves it by under 0.1 dB} -body {
    set log [run_deck leak {"sin(0 0.1 4e6)" "sin(0 0.001 6e6)" "sin(0 0.001 205e6)"} [irr_controls out]]
    expr {abs([measure::irr_db $log desired image 0.25u 0.75u] - 40.0) < 0.1}
} -result 1

test irr_missing_waveform {a node that is not there must fail} -body {
    set log [run_deck missing {"sin(0 0.5 4e6)"} [irr_controls nowhere]]
    measure::irr_db $log desired image 0.25u 0.75u
} -returnCodes error -match glob -result {measure desired_cos*}

test irr_missing_tone {a run with no image tone must fail, not read as infinite} -body {
    set log [run_deck single {"sin(0 0.5 4e6)"} [irr_controls out]]
    measure::irr_db $log desired image 0.25u 0.75u
} -returnCodes error -match glob -result {*below the measurement floor*}

# ------------------------------------------------------------------ phase
test phase_known_answer {sin at 120 degrees is cos at 30 degrees} -body {
    set log [run_deck phase {"sin(0 0.2 205e6 0 0 120)"} [measure::tone lo v(out) 205e6 20n 39.5122n]]
    expr {abs([measure::phase_deg $log lo 20n 39.5122n] - 30.0) < 0.05}
} -result 1

test phase_sign {sin at 60 degrees is cos at -30 degrees} -body {
    set log [run_deck behind {"sin(0 0.2 205e6 0 0 60)"} [measure::tone lo v(out) 205e6 20n 39.5122n]]
    expr {abs([measure::phase_deg $log lo 20n 39.5122n] + 30.0) < 0.05}
} -result 1

test phase_garbled {a log without the tone must fail} -body {
    measure::phase_deg "lo_cos = 1e-9 from= 2e-08 to= 4e-08\nlo_sin = garbage" lo 20n 40n
} -returnCodes error -result {measure lo_sin reads 'garbage', not a number}

test wrap_both_ways {} -body {
    list [measure::wrap_deg 190.0] [measure::wrap_deg -190.0] [measure::wrap_deg 180.0]
} -result {-170.0 170.0 180.0}

# ------------------------------------------------------------------ power
test power_known_answer {1.8 V into 1 kohm is 3.24 mW} -body {
    set log [run_deck power {"dc 1.8"} [measure::power supply_power v0 out 0.1u 0.5u]]
    format %.4f [measure::power_mw $log supply_power]
} -result 3.2400

test power_factor_of_two {0.9 V into 1 kohm is a quarter of that} -body {
    set log [run_deck quarter {"dc 0.9"} [measure::power supply_power v0 out 0.1u 0.5u]]
    format %.4f [measure::power_mw $log supply_power]
} -result 0.8100

test power_failed_measure {a missing supply source must fail} -body {
    set log [run_deck nopower {"dc 1.8"} [measure::power supply_power vmissing out 0.1u 0.5u]]
    measure::power_mw $log supply_power
} -returnCodes error -match glob -result {measure supply_power*}

# ------------------------------------------------------------------ fit over part of a cycle
proc fit_log {sources from to frequency} {
    run_deck fit [lmap source $sources {set source}] [measure::fit part v(out) $frequency $from $to] 0.2u
}

test fit_half_cycle {DC, tone and a fast tone, half a 6.1 MHz cycle} -body {
    set log [fit_log {"dc 3m" "sin(0 20m 6.1e6 0 0 35)" "sin(0 0.3m 205e6)"} 15n 96.967n 6.1e6]
    lassign [measure::fit_phasor $log part 6.1e6 15n 96.967n] real imaginary
    # 20 mV sin at 35 degrees is 20 mV cos at -55 degrees
    # the 205 MHz tone leaks about 0.5 % into a fit over half a cycle
    list [expr {abs(1e3 * hypot($real, $imaginary) - 20.0) < 0.2}] \
        [expr {abs(atan2($imaginary, $real) * 180 / acos(-1) + 55.0) < 0.3}]
} -result {1 1}

test fit_other_phase {the same tone at another phase reads it} -body {
    set log [fit_log {"dc -5m" "sin(0 7m 6.1e6 0 0 -120)"} 15n 96.967n 6.1e6]
    lassign [measure::fit_phasor $log part 6.1e6 15n 96.967n] real imaginary
    list [format %.2f [expr {1e3 * hypot($real, $imaginary)}]] \
        [format %.1f [expr {atan2($imaginary, $real) * 180 / acos(-1)}]]
} -result {7.00 150.0}

test fit_drift {a DC that drifts by 2 mV over the window leaves the tone} -body {
    set log [fit_log {"pwl(0 4m 0.2u 0)" "sin(0 7m 6.1e6 0 0 -120)"} 15n 96.967n 6.1e6]
    lassign [measure::fit_phasor $log part 6.1e6 15n 96.967n] real imaginary
    list [format %.2f [expr {1e3 * hypot($real, $imaginary)}]] \
        [format %.1f [expr {atan2($imaginary, $real) * 180 / acos(-1)}]]
} -result {7.00 150.0}

test fit_too_short {a window under a third of a cycle fails} -body {
    set log [fit_log {"sin(0 7m 6.1e6)"} 15n 60n 6.1e6]
    measure::fit_phasor $log part 6.1e6 15n 60n
} -returnCodes error -match glob -result {*third of a cycle*}

test fit_missing {a missing integral fails} -body {
    set log [fit_log {"sin(0 7m 6.1e6)"} 15n 96.967n 6.1e6]
    measure::fit_phasor [string map {part_level other_level} $log] part 6.1e6 15n 96.967n
} -returnCodes error -match glob -result {*part_level*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
