# ----------------------------------------------------------------------------
# stage.tcl
# Whole-stage characterisation, code solve and IRR runs
# ----------------------------------------------------------------------------
# Runs as a command bench of signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and, for a mismatch sample, SIGNOFF_SEED.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts stimulus.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "stage: $name is not set; run this bench through signoff"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set seeded [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
set nominal_tt [expr {$corner eq "tt" && !$seeded}]

# ngspice opens the engine by a relative name from the run folder
exec tclsh [file join $root scripts engine.tcl] [file join $dir engine.vvp] 2>@ stderr
cd $dir

# ------------------------------------------------------------------ plan
# Characterisation: an image-type tone at 245 MHz gives a 40 MHz residual,
# measured over the last 75 ns (three cycles) of each 200 ns code window,
# after the DACs have settled.
set char_frequency 245e6
set residual_frequency 40e6
set phase_delta 32
set gain_delta 128
set code_sets [list \
    [list 1024 1024] \
    [list [expr {1024 + $phase_delta}] 1024] \
    [list 1024 [expr {1024 + $gain_delta}]]]
set window_ns 200
set measure_ns 75

# IRR window: 0.5 us after 0.25 us, whole cycles of 4, 6 and 416 MHz
set irr_from 0.25u
set irr_to 0.75u

# ------------------------------------------------------------------ runs
# Decks given as name, text pairs run side by side, one ngspice each, and
# their logs come back by name. Each ngspice writes its own log file, because
# a full pipe would stall it until the runs before it had been read. A failed
# run stops the bench.
proc run_decks {decks} {
    global dir
    set started [clock milliseconds]
    set pipes {}
    foreach {name text} $decks {
        set handle [open [file join $dir $name.sp] w]
        puts $handle $text
        close $handle
        dict set pipes $name [open |[list ngspice -b $name.sp >& $name.log] w]
    }
    set logs {}
    set failed {}
    dict for {name pipe} $pipes {
        if {[catch {close $pipe}]} {
            lappend failed $name
        }
        set handle [open [file join $dir $name.log]]
        dict set logs $name [read $handle]
        close $handle
    }
    if {$failed ne ""} {
        puts stderr "stage: ngspice failed in $failed (logs in the run folder)"
        exit 1
    }
    puts "runs [dict keys $pipes] took [expr {([clock milliseconds] - $started) / 1000}] s"
    return $logs
}

# characterisation
set windows {}
set schedule {}
set edge 50
foreach codes $code_sets {
    lappend schedule [list $edge {*}$codes 1024]
    lappend windows [format %dn [expr {$edge + $window_ns - $measure_ns}]] [format %dn [expr {$edge + $window_ns}]]
    incr edge $window_ns
}
set controls {}
set index 0
foreach {from to} $windows {
    lappend controls [measure::tone residual_$index "v(bb_p)-v(bb_n)" $residual_frequency $from $to]
    incr index
}
set text [stimulus::deck $root \
    [stimulus::image_tones $char_frequency] $schedule 0 [expr {$edge}]n \
    [join $controls \n]]
set log [dict get [run_decks [list characterise $text]] characterise]
set draw_char [expr {1e6 * [measure::value $log op_offset]}]

set residuals {}
set index 0
foreach {from to} $windows {
    lappend residuals [measure::phasor $log residual_$index $from $to]
    incr index
}

# ------------------------------------------------------------------ solve for zero image
# The residual phasor is taken as linear in the codes, r = r0 + jp dp + jg dg,
# with jp and jg from the two moved windows. The codes where r vanishes are
# the point an ideal loop converges to.
lassign $residuals r0 r1 r2
lassign $r0 real_r0 imag_r0
set real_jp [expr {([lindex $r1 0] - $real_r0) / $phase_delta}]
set imag_jp [expr {([lindex $r1 1] - $imag_r0) / $phase_delta}]
set real_jg [expr {([lindex $r2 0] - $real_r0) / $gain_delta}]
set imag_jg [expr {([lindex $r2 1] - $imag_r0) / $gain_delta}]
set determinant [expr {$real_jp * $imag_jg - $real_jg * $imag_jp}]
if {abs($determinant) < 1e-30} {
    puts stderr "stage: phase and gain moves are parallel, no zero-image point"
    exit 1
}
set step_phase [expr {(-$real_r0 * $imag_jg + $imag_r0 * $real_jg) / $determinant}]
set step_gain [expr {(-$imag_r0 * $real_jp + $real_r0 * $imag_jp) / $determinant}]

proc clamp_code {value} {
    set code [expr {int(round($value))}]
    return [expr {$code < 0 ? 0 : ($code > 2047 ? 2047 : $code)}]
}
set code_phase [clamp_code [expr {1024 + $step_phase}]]
set code_gain [clamp_code [expr {1024 + $step_gain}]]
set code_offset 1024

# ------------------------------------------------------------------ IRR runs
# At typical without a seed the runs at mid codes and with DAC_P moved by one
# LSB each way go alongside the main one.
proc irr_deck {phase gain offset} {
    global root irr_from irr_to
    set controls [join [list \
        [measure::tone desired "v(bb_p)-v(bb_n)" 4e6 $irr_from $irr_to] \
        [measure::tone image "v(bb_p)-v(bb_n)" 6e6 $irr_from $irr_to] \
        [measure::tone alias "v(xdut.e_p)-v(xdut.e_n)" 416e6 $irr_from $irr_to]] \n]
    return [stimulus::deck $root [stimulus::weaver_tones] \
        [list [list 50 $phase $gain $offset]] 0 $irr_to $controls]
}

set decks [list irr [irr_deck $code_phase $code_gain $code_offset]]
if {$nominal_tt} {
    lappend decks \
        before [irr_deck 1024 1024 1024] \
        irr_plus [irr_deck [clamp_code [expr {$code_phase + 1}]] $code_gain $code_offset] \
        irr_minus [irr_deck [clamp_code [expr {$code_phase - 1}]] $code_gain $code_offset]
}
set logs [run_decks $decks]

set log [dict get $logs irr]
set irr [measure::irr_db $log desired image $irr_from $irr_to]
set alias [expr {20.0 * log10([measure::amplitude $log alias $irr_from $irr_to]
    / [measure::amplitude $log desired $irr_from $irr_to])}]
set draw_irr [expr {1e6 * [measure::value $log op_offset]}]

puts "Codes are the zero-image point of the characterised residual, the point an ideal loop reaches."
puts [format "code_phase = %d" $code_phase]
puts [format "code_gain = %d" $code_gain]
puts [format "code_offset = %d" $code_offset]
puts [format "residual_mid_mv = %.4f" [expr {1e3 * hypot($real_r0, $imag_r0)}]]
puts [format "irr_db = %.2f" $irr]
puts [format "alias_db = %.2f" $alias]
puts [format "draw_characterise_uv = %.3f" $draw_char]
puts [format "draw_irr_uv = %.3f" $draw_irr]
puts [format "draw_delta_uv = %.4f" [expr {abs($draw_char - $draw_irr)}]]
if {$nominal_tt} {
    foreach {name figure} {before irr_before_db irr_plus irr_phase_plus_lsb_db irr_minus irr_phase_minus_lsb_db} {
        puts [format "$figure = %.2f" [measure::irr_db [dict get $logs $name] desired image $irr_from $irr_to]]
    }
}
