# ----------------------------------------------------------------------------
# benches.tcl
# Figures of the phase and gain benches
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/benches.tcl post BENCH     (figures from $SIGNOFF_DIR/run.log)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# ------------------------------------------------------------------ schedules
# Codes and measure windows of the hand-written phase and gain decks. The
# phase window holds eight LO periods, the gain window two 20 MHz periods.
set phase_codes  {1024 1016 1032 0 2047}
set phase_window {60.976n 100n}
set gain_codes   {1024 0 2047}
set gain_window  {80n 180n}

# Headroom and gain change are judged at the ends and the middle of the range.
set range_codes  {0 1024 2047}

# Nominal currents of the gain bench's operating point, in A
set bias_nominals {
    bias_out_mix_q   20e-6
    bias_out_mix_i   20e-6
    bias_out_delay_2 20e-6
    bias_out_reg_2   20e-6
    bias_dac_gain    25e-6
    bias_rf_source_q 20e-6
    bias_rf_source_i 20e-6
    bias_aa_source_e 20e-6
    mix_main_tail    1.0e-3
    mix_bleed_p      0.56e-3
    mix_bleed_n      0.56e-3
    mix_replica      13.333e-6
    reg_tail         0.25e-3
    reg_replica      13.333e-6
}
set steer_nominal 0.3e-3

proc read_log {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this through signoff"
    }
    set path [file join $env(SIGNOFF_DIR) run.log]
    set handle [open $path]
    set log [read $handle]
    close $handle
    return $log
}

# The window that ngspice echoes is the only sign of a tone window that runs
# past the end of the run, so both halves of every tone are checked.
proc check_tone {log name from to} {
    measure::window $log ${name}_cos $from $to
    measure::window $log ${name}_sin $from $to
}

proc least {log prefix codes} {
    set values {}
    foreach code $codes {
        lappend values [measure::value $log ${prefix}_$code]
    }
    return [tcl::mathfunc::min {*}$values]
}

# LO phase at the mixer's port against LO2 at one code
proc lo_phase {log code} {
    global phase_window
    lassign $phase_window from to
    return [measure::wrap_deg [expr {
        [measure::phase_deg $log lo_$code $from $to] - [measure::phase_deg $log ref_$code $from $to]}]]
}

proc phase_figures {log} {
    global phase_codes phase_window range_codes
    lassign $phase_window from to
    foreach code $phase_codes {
        foreach name {lo ref bb} {
            check_tone $log ${name}_$code $from $to
        }
        set phase($code) [lo_phase $log $code]
        set amplitude($code) [measure::amplitude $log lo_$code $from $to]
        set gain($code) [measure::amplitude $log bb_$code $from $to]
        set conversion($code) [measure::phase_deg $log bb_$code $from $to]
    }

    # a longer delay is a later phase, so the span sides are signed
    set low [measure::wrap_deg [expr {$phase(0) - $phase(1024)}]]
    set high [measure::wrap_deg [expr {$phase(1024) - $phase(2047)}]]

    # two cells move in opposite senses, so the relative phase moves twice
    set step [expr {2.0 * abs([measure::wrap_deg [expr {$phase(1016) - $phase(1032)}]]) / 16.0}]

    # The quad commutes near the LO's zero crossings, which move further a
    # code than the fundamental, so the mixer's own phase at bb moves more.
    set mixer_step [expr {2.0 * abs([measure::wrap_deg [expr {$conversion(1016) - $conversion(1032)}]]) / 16.0}]

    set gain_low [expr {20.0 * log10($gain(0) / $gain(1024))}]
    set gain_high [expr {20.0 * log10($gain(2047) / $gain(1024))}]
    return [list \
        span_deg [expr {min($low, $high)}] \
        span_low_deg $low \
        span_high_deg $high \
        step_deg $step \
        mixer_step_deg $mixer_step \
        amplitude_ratio [expr {$amplitude(2047) / $amplitude(0)}] \
        lo_amplitude_mv [expr {1e3 * $amplitude(1024)}] \
        pair_margin_mv [expr {1e3 * [least $log pair_margin $range_codes]}] \
        quad_margin_mv [expr {1e3 * [least $log quad_margin $range_codes]}] \
        gain_change_low_db $gain_low \
        gain_change_high_db $gain_high \
        gain_change_db [expr {max(abs($gain_low), abs($gain_high))}]]
}

# Share of the steering current on the in-phase side, in percent.
proc steer_split_pct {log code} {
    set phase [measure::value $log steer_phase_$code]
    set cross [measure::value $log steer_cross_$code]
    return [expr {100.0 * ($phase - $cross) / ($phase + $cross)}]
}

proc gain_figures {log} {
    global gain_codes gain_window range_codes bias_nominals steer_nominal
    lassign $gain_window from to
    set margin {}
    set spread 0.0
    foreach code $gain_codes {
        check_tone $log bb_$code $from $to
        set gain($code) [measure::amplitude $log bb_$code $from $to]
        set conversion($code) [measure::phase_deg $log bb_$code $from $to]
    }
    foreach code $range_codes {
        lappend margin [expr {[measure::value $log tail_sd_$code] - [measure::value $log tail_vdsat_$code]}]
        set error [expr {abs([measure::value $log tail_current_$code] / $steer_nominal - 1.0)}]
        set spread [expr {max($spread, $error)}]
    }
    set up [expr {20.0 * log10($gain(2047) / $gain(1024))}]
    set down [expr {20.0 * log10($gain(1024) / $gain(0))}]
    set figures [list \
        trim_db [expr {min($up, $down)}] \
        trim_up_db $up \
        trim_down_db $down \
        tail_margin_mv [expr {1e3 * [tcl::mathfunc::min {*}$margin]}] \
        tail_current_spread_pct [expr {100.0 * $spread}] \
        steer_split_full_pct [steer_split_pct $log 2047] \
        steer_split_80_pct [steer_split_pct $log 1843]]

    # every bias current against its own nominal
    set worst 0.0
    foreach {name nominal} $bias_nominals {
        set error [expr {100.0 * ([measure::value $log $name] / $nominal - 1.0)}]
        lappend figures ${name}_error_pct $error
        set worst [expr {max($worst, abs($error))}]
    }
    lappend figures bias_error_pct $worst
    return $figures
}

proc print_figures {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

# ------------------------------------------------------------------ entry
if {[info exists argv0] && [file tail $argv0] eq "benches.tcl"} {
    switch -- [lindex $argv 0] {
        post {
            set bench [lindex $argv 1]
            if {$bench ni {phase gain}} {
                puts stderr "benches.tcl: no post for '$bench'"
                exit 2
            }
            print_figures [${bench}_figures [read_log]]
        }
        default {
            puts stderr "usage: benches.tcl post phase|gain"
            exit 2
        }
    }
}
