# ----------------------------------------------------------------------------
# stage.tcl
# Whole-stage characterisation, model calibration and IRR run
# ----------------------------------------------------------------------------
# Runs as a command bench of signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and, for a mismatch sample, SIGNOFF_SEED.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {measure stimulus session solve model} {
    source [file join $root scripts $script.tcl]
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "stage: $name is not set; run this bench through signoff"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set seeded [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
set seed [expr {$seeded ? $env(SIGNOFF_SEED) : "none"}]

# A reference run holds the codes that a normal run found, from a file of
# 'corner seed phase gain' lines, and runs the same sequence with tight
# tolerances, so the two image phasors can be compared at the same codes.
# The cal mode characterises, runs the model's calibration and stops.
set options [dict merge {-reference "" -irr_window 500 -reltol "" -max_step "" -mode stage -trip_check 0} $argv]
foreach key [dict keys $options] {
    if {$key ni {-reference -irr_window -reltol -max_step -mode -trip_check}} {
        puts stderr "stage: unknown option $key"
        exit 2
    }
}
set mode [dict get $options -mode]
if {$mode ni {stage cal hold offsets}} {
    puts stderr "stage: unknown mode $mode"
    exit 2
}
set cal [expr {$mode ne "stage"}]
set reference ""
if {[dict get $options -reference] ne ""} {
    set handle [open [file join $root [dict get $options -reference]]]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 4 && [lindex $line 0] eq $env(SIGNOFF_CORNER)
                && [lindex $line 1] eq $seed} {
            set reference [lrange $line 2 3]
        }
    }
    close $handle
    if {$reference eq ""} {
        puts stderr "stage: no reference codes for $env(SIGNOFF_CORNER), seed $seed"
        exit 2
    }
}
set nominal_tt [expr {$env(SIGNOFF_CORNER) eq "tt" && !$seeded && $reference eq ""
    && [dict get $options -irr_window] == 500 && !$cal}]
set reltol [expr {$reference eq "" ? "1e-3" : "1e-5"}]
set max_step [expr {$reference eq "" ? "0.2n" : "0.1n"}]
if {[dict get $options -reltol] ne ""} {
    set reltol [dict get $options -reltol]
}
if {[dict get $options -max_step] ne ""} {
    set max_step [dict get $options -max_step]
}

# ngspice opens the engine by a relative name from the run folder. In the
# cal modes the engine runs its sequencer from the first clock, so the
# regressor mixers and comparators run, and its chop toggles at the second
# clock. The hold mode's engine steps one count (1/8 LSB) from the start,
# the step that the calibration ends with.
set settings {}
if {$cal} {
    lappend settings CHOP_START=15
}
if {$mode eq "hold"} {
    lappend settings FIRST_STEP_LOG=0
}
exec tclsh [file join $root scripts engine.tcl] [file join $dir engine.vvp] {*}$settings 2>@ stderr
if {$reference eq ""} {
    model::prepare $root [file join $dir model]
}
cd $dir

# settings of signoff's own decks, so every run is one thread
set handle [open .spiceinit w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $handle

# ------------------------------------------------------------------ plan
# Times in ns. An image-type tone at 245 MHz leaves a 40 MHz residual at bb,
# read over 100 ns windows, which hold whole cycles of 40, 410 and 450 MHz.
# The cal mode stops after the lever arms.
# The tone runs on the I input alone at first, which gives one path's
# amplitude. Codes load at clock edges and settle before each window. The
# cal modes start 100 ns later, after a first clock at 27 ns has powered the
# regressor mixers up, and take the gain lever before the phase lever, so
# MX1 and MX2 are read in both chop states with D3 at mid code.
set char_frequency  245e6
set residual_frequency 40e6
set sum_frequency   450e6
set pilot_envelope  10e-3
set path_window     [expr {$cal ? {130 180} : {30 80}}]
set q_on            [expr {$cal ? 185 : 85}]
set settle          20
set window          100
set irr_settle      50
set irr_window      [dict get $options -irr_window]
set phase_lever     64
set gain_lever      -512

set mid {1024 1024}
set codes [list $mid [list [expr {1024 + $phase_lever}] 1024] [list 1024 [expr {1024 + $gain_lever}]]]
if {$cal} {
    set codes [list $mid [lindex $codes 2] [lindex $codes 1]]
}

# window k starts after edge k (none for the first, at mid codes)
set char_from [expr {$q_on + $settle}]
set windows {}
set edges {}
set from $char_from
for {set index 0} {$index < 4} {incr index} {
    lappend windows [list $from [expr {$from + $window}]]
    set edge [expr {$from + $window + 5}]
    lappend edges $edge
    set from [expr {$edge + $settle}]
}
# edges: k = 0..2 load the next characterisation or solved codes, 3 the final
set switch_at [lindex $edges 3]
set irr_from [expr {$switch_at + $irr_settle}]
set irr_to [expr {$irr_from + $irr_window}]
set stop $irr_to
set irr_runs {irr}
# In the cal modes the tones stop after the lever arms. A trip check then
# finds CMP_E's trip point against DAC_O by a binary search of 12 steps,
# each loading a code at one clock edge and reading CMP_E's decision at the
# next, first 30 ns later on a fast characterisation clock, then 200 ns
# later as at 5 MHz. The two disagree (the comparator's decision depends on
# how long it was reset), so the model does not take the trip code.
set searches {}
if {$cal} {
    set from [expr {[lindex $windows 2 1] + 85}]
    if {[dict get $options -trip_check]} {
        set searches [list fast [list $from 60 30] slow [list [expr {$from + 12 * 60 + 20}] 400 200]]
    }
    set cal_edges [list 27 [lindex $edges 0] [lindex $edges 1]]
    dict for {name search} $searches {
        lassign $search first spacing decide
        for {set step 0} {$step < 12} {incr step} {
            set load [expr {$first + $spacing * $step}]
            lappend cal_edges $load [expr {$load + $decide}]
        }
    }
    set stop [expr {$searches eq "" ? [lindex $windows 2 1] : [lindex $cal_edges end] + 5}]
}
if {$nominal_tt} {
    # DAC_P one LSB up, then down, from the final codes
    foreach name {irr_plus irr_minus} {
        set edge [expr {$stop + 5}]
        lappend edges $edge
        lappend irr_runs $name
        set stop [expr {$edge + $irr_settle + $irr_window}]
    }
}

set tones_off [expr {$cal ? [lindex $windows 2 1] : $switch_at}]
set tones [list \
    [list image $char_frequency {} $tones_off i] \
    [list image $char_frequency $q_on $tones_off q]]
if {!$cal} {
    lappend tones [list desired 209e6 $switch_at {}] [list image 211e6 $switch_at {}]
}

# ------------------------------------------------------------------ helpers
proc write_deck {name text} {
    set handle [open $name.sp w]
    puts $handle $text
    close $handle
    return $name.sp
}

proc ns {value} {
    return [format %.3fn $value]
}

# measure::tone's control lines, one a session command
proc tone_lines {args} {
    return [split [measure::tone {*}$args] \n]
}

proc magnitude {phasor} {
    return [expr {hypot([lindex $phasor 0], [lindex $phasor 1])}]
}

# A deck with its own control lines, run in the background into its log.
proc start_batch {name text controls} {
    set handle [open $name.sp w]
    puts $handle [string map [list "\n.end" "\n.control\n[join $controls \n]\n.endc\n.end"] $text]
    close $handle
    return [open |[list ngspice -b $name.sp >& $name.log] w]
}

proc finish_batch {name pipe} {
    if {[catch {close $pipe}]} {
        puts stderr "stage: the run $name failed ($name.log)"
        exit 1
    }
    set handle [open $name.log]
    set text [read $handle]
    close $handle
    check_operating_point $text
    return $text
}

set log ""

# Runs the transient on to the given time and measures the given lines there.
proc advance {session until lines} {
    global log
    session::command $session "delete all"
    session::command $session "stop when time > [ns [expr {$until + 0.5}]]"
    append log [session::command $session [expr {[info exists ::started] ? "resume" : "tran 0.05n [ns $::stop] 0 $::max_step"}]]
    set ::started 1
    foreach line $lines {
        append log [session::command $session $line] \n
    }
}

proc preset {session phase gain {offset 1024}} {
    global env
    foreach name {phase gain offset} code [list $phase $gain $offset] {
        for {set bit 0} {$bit < 11} {incr bit} {
            set level [expr {(($code >> $bit) & 1) ? $env(SIGNOFF_VDD) : 0}]
            session::command $session "alter vpreset_$name$bit dc = $level"
        }
    }
}

proc residual_lines {name span} {
    lassign $span from to
    return [tone_lines $name "v(bb_p)-v(bb_n)" $::residual_frequency [ns $from] [ns $to]]
}

proc residual {name span} {
    lassign $span from to
    return [measure::phasor $::log $name [ns $from] [ns $to]]
}

# ------------------------------------------------------------------ operating point
# A false operating point (the first cut's sat with bb at 0.18 V and every
# bias node off) recovers within the transient and voids the early windows,
# so each run's bb common mode at time zero must sit where the mixers put it.
proc check_operating_point {text} {
    global env
    set common [measure::value $text operating_common]
    if {$common < 1.0 || $common > $env(SIGNOFF_VDD) - 0.1} {
        error [format "bb common mode at the operating point is %.3f V, not a working stage" $common]
    }
}

# Gmin stepping can end on a false operating point here (ss: iref at 5 mV
# and bb at 0.07 V), so every run finds its operating point by a transient
# of 10 us from rest alone, the power-up of the stage.
set optran "optran 0 0 0 100n 10u 0"

# bb offset and common mode at the first point of a transient
set operating_lines [list \
    "let operating_offset = v(bb_p)\[0\] - v(bb_n)\[0\]" "print operating_offset" \
    "let operating_common = (v(bb_p)\[0\] + v(bb_n)\[0\]) / 2" "print operating_common"]

# ------------------------------------------------------------------ same draw
# A second process of the same text starts a transient of its own. The
# model's characterisation will run in processes of its own, so the bb offset
# at its operating point must equal the main run's, which shows that a seed
# gives one draw. Both solve the operating point the same way, so any
# difference is the draw.
set deck [write_deck stage [stimulus::deck $root -tones $tones -reltol $reltol \
    -edges [expr {$cal ? $cal_edges : $edges}] -calibrate $cal]]
set operating [start_batch operating [read [set handle [open $deck]]][close $handle] \
    [concat [list "set xtrtol=7" $optran "save v(bb_p) v(bb_n)" "tran 0.05n 0.1n 0 0.05n"] $operating_lines]]

# ------------------------------------------------------------------ before calibration
# At typical without a seed, a run beside the main one holds mid codes from
# the operating point through one IRR window.
if {$nominal_tt} {
    set before_from [expr {$q_on + $irr_settle}]
    set before_to [expr {$before_from + $irr_window}]
    set before [start_batch before [stimulus::deck $root \
        -tones [list [list desired 209e6 $q_on {}] [list image 211e6 $q_on {}]]] [concat \
        [list "set xtrtol=7" $optran "save v(bb_p) v(bb_n)" "tran 0.05n [ns $before_to] 0 $max_step"] \
        $operating_lines \
        [tone_lines before_desired "v(bb_p)-v(bb_n)" 4e6 [ns $before_from] [ns $before_to]] \
        [tone_lines before_image "v(bb_p)-v(bb_n)" 6e6 [ns $before_from] [ns $before_to]]]]
}

# ------------------------------------------------------------------ main run
set started_ms [clock milliseconds]
set main [session::open $deck stage.log]
session::command $main "set xtrtol=7"
session::command $main $optran
session::command $main "save v(bb_p) v(bb_n) v(xdut.e_p) v(xdut.e_n)[expr {$cal ? " v(xdut.r1_p) v(xdut.r1_n) v(xdut.r2_p) v(xdut.r2_n) v(xdut.sign_error)" : ""}]"

# the comparator inputs, each after its antialias cell
set error_input "v(xdut.e_p)-v(xdut.e_n)"
set regressor_inputs {x1 "v(xdut.r1_p)-v(xdut.r1_n)" x2 "v(xdut.r2_p)-v(xdut.r2_n)"}

# In the cal modes the regressors are read at 40 MHz as the error is, with
# their DC at the comparator inputs: MX1 with the I path alone (chop low),
# MX2 at mid codes (chop low) and both at the gain lever (chop high).
proc regressor_lines {span names} {
    global regressor_inputs residual_frequency
    lassign $span from to
    set lines {}
    foreach name $names {
        set input [dict get $regressor_inputs [string range $name 0 1]]
        lappend lines {*}[tone_lines $name $input $residual_frequency [ns $from] [ns $to]] \
            "let ${name}_level = $input" "meas tran ${name}_dc avg ${name}_level from=[ns $from] to=[ns $to]"
    }
    return $lines
}

# one path alone, then the residual at mid codes and the sum product at
# CMP_E's input
lassign [lindex $windows 0] from to
lassign $path_window path_from path_to
advance $main $to [concat \
    [tone_lines path "v(bb_p)-v(bb_n)" $residual_frequency [ns $path_from] [ns $path_to]] \
    [residual_lines residual_0 [lindex $windows 0]] \
    [tone_lines sum $error_input $sum_frequency [ns $from] [ns $to]] \
    [expr {$cal ? [concat [tone_lines path_e $error_input $residual_frequency [ns $path_from] [ns $path_to]] \
        [regressor_lines $path_window x1_low] [regressor_lines [lindex $windows 0] x2_low]] : ""}] \
    $operating_lines]
check_operating_point $log
set path [measure::phasor $log path [ns $path_from] [ns $path_to]]
set path_amplitude [magnitude $path]
set sum_amplitude [measure::amplitude $log sum [ns $from] [ns $to]]

# the two lever arms
set points [list [list $mid [residual residual_0 [lindex $windows 0]]]]
foreach index {1 2} {
    preset $main {*}[lindex $codes $index]
    advance $main [lindex $windows $index 1] [concat [residual_lines residual_$index [lindex $windows $index]] \
        [expr {$cal && $index == 1 ? [regressor_lines [lindex $windows 1] {x1_high x2_high}] : ""}]]
    lappend points [list [lindex $codes $index] [residual residual_$index [lindex $windows $index]]]
}

# ------------------------------------------------------------------ held codes in calibration
# The model's codes on the transistors with the engine calibrating on the
# pilot for 128 clocks after four held ones, at a step of one count. The
# offset code is held at mid, because the model's comparator offsets are
# not characterised yet and its offset code would blind the error sign.
proc hold_codes {codes} {
    global root optran operating_lines max_step reltol
    lassign $codes phase gain
    set edges {}
    for {set clock 0} {$clock < 132} {incr clock} {
        lappend edges [expr {100 + 200 * $clock}]
    }
    set release [expr {[lindex $edges 3] + 10}]
    set stop [expr {[lindex $edges end] + 100}]
    set lines [list "set xtrtol=7" $optran "save v(bb_p) v(bb_n) [join [lmap net [concat \
        [bus code_phase 11] [bus code_gain 11] [bus code_offset 11]] {string cat v( $net )}]]" \
        "tran 0.05n [ns $stop] 0 $max_step" {*}$operating_lines]
    foreach name {phase gain offset} {
        set terms [lmap bit [lsearch -all [bus x 11] *] {
            format "%d*v(code_%s%d)" [expr {1 << (10 - $bit)}] $name [expr {10 - $bit}]
        }]
        lappend lines "let ${name}_level = ([join $terms +]) / $::env(SIGNOFF_VDD)"
    }
    foreach edge [lrange $edges 4 end] index [lsearch -all [lrange $edges 4 end] *] {
        foreach name {phase gain offset} {
            lappend lines "meas tran ${name}_at_$index find ${name}_level at=[ns [expr {$edge + 50}]]"
        }
    }
    set pipe [start_batch hold [stimulus::deck $root -tones [list [list image 211.1e6 {} {}]] \
        -edges $edges -codes [list $phase $gain 1024] -release $release -reltol $reltol] $lines]
    set log [finish_batch hold $pipe]

    set worst {phase 0 gain 0 offset 0}
    puts "Codes are the model's calibration at this corner, held for four clocks and"
    puts "then calibrated on the transistors at one count a clock."
    puts [format "model_phase = %d" $phase]
    puts [format "model_gain = %d" $gain]
    foreach name {phase gain offset} start [list $phase $gain 1024] {
        set trace {}
        for {set index 0} {$index < 128} {incr index} {
            set code [expr {round([measure::value $log ${name}_at_$index])}]
            lappend trace $code
            dict set worst $name [expr {max([dict get $worst $name], abs($code - $start))}]
        }
        puts "${name}_codes: [join $trace { }]"
        puts [format "${name}_drift_lsb = %d" [dict get $worst $name]]
    }
    puts [format "drift_lsb = %d" [expr {max([dict get $worst phase], [dict get $worst gain])}]]
    puts [format "stage_us = %.3f" [expr {$stop / 1000.0}]]
}

# ------------------------------------------------------------------ regressor offsets
# The model's calibration with both regressor comparators given an offset of
# 0.5 to 1.5 times the regressor amplitude at their inputs (D5), the
# regressor mixers' offsets at zero. A run with no offset reads the
# amplitude. The chop flips the regressor, not the offset, so an offset
# above the amplitude leaves a sign with no gradient in it.
proc sweep_offsets {law} {
    global root dir
    set quiet [dict merge $law {mx1_offset 0 mx2_offset 0 cmp_x1_offset 0 cmp_x2_offset 0}]
    set baseline [model::calibrate $root [file join $dir model] $quiet offset_0]
    set amplitude [expr {[dict get $baseline regressor_mv] * 1e-3}]
    puts "Figures are the model's, with its parameters from this run's characterisation."
    puts [format "regressor_mv = %.3f" [dict get $baseline regressor_mv]]
    puts [format "IRR after with no offset: %.2f dB" [dict get $baseline irr_after_db]]
    set blind ""
    foreach ratio {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5} {
        set offset [expr {$ratio * $amplitude}]
        set result [model::calibrate $root [file join $dir model] \
            [dict merge $quiet [list cmp_x1_offset $offset cmp_x2_offset $offset]] offset_$ratio]
        set irr [dict get $result irr_after_db]
        puts [format "offset %.1f A: IRR after %.2f dB, codes %d, %d" $ratio $irr \
            [solve::code [dict get $result phase_code]] [solve::code [dict get $result gain_code]]]
        if {$blind eq "" && $irr < 50} {
            set blind $ratio
        }
    }
    if {$blind eq ""} {
        puts "blind_ratio = none below 50 dB up to 1.5"
    } else {
        puts [format "blind_ratio = %.1f" $blind]
    }
}

# ------------------------------------------------------------------ CMP_E trip point
# A higher DAC_O code makes CMP_E decide high more often, so the trip code
# is the lowest code at which it decides high.
proc trip_decision {session first spacing decide name code} {
    global env log step_count
    set step [incr step_count($name)]
    preset $session 1024 1024 $code
    set read [expr {$first + $spacing * ($step - 1) + $decide + 3}]
    advance $session $read [list "meas tran ${name}_$step find v(xdut.sign_error) at=[ns $read]"]
    return [expr {[measure::value $log ${name}_$step] > $env(SIGNOFF_VDD) / 2}]
}

proc trip_search {session first spacing decide name} {
    return [model::bisect [list trip_decision $session $first $spacing $decide $name]]
}

if {$cal} {
    dict for {name search} $searches {
        set trip($name) [trip_search $main {*}$search trip_$name]
    }
}

# ------------------------------------------------------------------ model
# rho = A_Q / A_I at each window, and its slopes in degrees and dB a code.
# The model's alias term is the sum product at CMP_E's input over the path,
# moved from 450 to 416.1 MHz through bbload's pole and the two antialias
# sections. The path is read at 40 MHz, where bbload's pole puts it about
# 4 dB below its 6.1 MHz value, so the ratio reads high.
set jacobian [solve::jacobian $points]
set rho_points [lmap point $points {list [lindex $point 0] [model::rho $path [lindex $point 1]]}]
set slopes [solve::jacobian $rho_points]
set alias_ratio [expr {$sum_amplitude / $path_amplitude * ($sum_frequency / 416.1e6) ** 3}]
set common [dict create gain_i [expr {$path_amplitude / $pilot_envelope}] alias_ratio $alias_ratio]

# Regressor gains as complex ratios to the I path at the error comparator's
# input, both read after identical antialias cells, times the path gain.
# MX2's input is the Q envelope, +j times the I envelope for this tone with
# the bench's first-IF error on top (0.5 dB, 5 degrees), which the model
# applies itself. The DC at each regressor comparator's input stands for the
# model's regmix offset.
if {$cal} {
    set error_path [measure::phasor $log path_e [ns $path_from] [ns $path_to]]
    set q_if [list [expr {10 ** (0.5 / 20) * cos(5 * acos(-1) / 180)}] [expr {10 ** (0.5 / 20) * sin(5 * acos(-1) / 180)}]]
    foreach name {x1_low x2_low x1_high x2_high} {
        set span [expr {$name eq "x1_low" ? $path_window : [lindex $windows [expr {$name eq "x2_low" ? 0 : 1}]]}]
        set ratio [model::ratio [measure::phasor $log $name {*}[lmap time $span {ns $time}]] $error_path]
        if {[string match x2* $name]} {
            set ratio [model::ratio $ratio [list [expr {-[lindex $q_if 1]}] [lindex $q_if 0]]]
        }
        set gain($name) [lmap part $ratio {expr {$part * [dict get $common gain_i]}}]
        dict set common ${name}_re [lindex $gain($name) 0]
        dict set common ${name}_im [lindex $gain($name) 1]
    }
    foreach name {x1 x2} offset {mx1_offset mx2_offset} {
        dict set common $offset [measure::value $log ${name}_low_dc]
    }
}
set law [dict merge $common [model::law $mid [lindex $rho_points 0 1] $slopes]]

if {$cal} {
    session::close $main
    set operating_log [finish_batch operating $operating]
    set draw_delta [expr {1e6 * abs([measure::value $operating_log operating_offset]
        - [measure::value $log operating_offset])}]

    # the offset sweep runs calibrations of its own
    if {$mode eq "offsets"} {
        sweep_offsets $law
        exit 0
    }
    set calibration [model::calibrate $root [file join $dir model] $law]
    if {$mode eq "hold"} {
        hold_codes [lmap name {phase gain} {solve::code [dict get $calibration ${name}_code]}]
        exit 0
    }
    puts "Figures are the model's, with its parameters from this run's characterisation."
    puts [format "irr_before_db = %.2f" [dict get $calibration irr_before_db]]
    puts [format "irr_after_db = %.2f" [dict get $calibration irr_after_db]]
    puts [format "converge_ms = %.4f" [dict get $calibration converge_ms]]
    foreach name {phase gain offset} {
        puts [format "code_$name = %d" [solve::code [dict get $calibration ${name}_code]]]
    }
    puts [format "phase_step_deg = %.4f" [lindex $slopes 0 0]]
    puts [format "gain_step_db = %.6f" [lindex $slopes 1 1]]
    puts [format "q_phase_deg = %.4f" [dict get $law q_phase_deg]]
    puts [format "q_gain_db = %.4f" [dict get $law q_gain_db]]
    puts [format "alias_ratio_db = %.2f" [expr {20.0 * log10($alias_ratio)}]]
    puts [format "path_amplitude_mv = %.4f" [expr {1e3 * $path_amplitude}]]
    foreach name {x1_low x1_high x2_low x2_high} {
        lassign $gain($name) real imaginary
        puts [format "%s_gain = %.4f at %.1f deg" $name [expr {hypot($real, $imaginary)}] \
            [expr {atan2($imaginary, $real) * 180 / acos(-1)}]]
    }
    foreach name {x1 x2} {
        puts [format "${name}_chop_ratio = %.4f" [lindex [model::ratio $gain(${name}_high) $gain(${name}_low)] 0]]
        puts [format "${name}_dc_mv = %.4f" [expr {1e3 * [measure::value $log ${name}_low_dc]}]]
    }
    puts [format "regressor_mv = %.3f" [dict get $calibration regressor_mv]]
    if {$searches ne ""} {
        puts [format "trip_code_fast = %d" $trip(fast)]
        puts [format "trip_code_slow = %d" $trip(slow)]
        puts [format "trip_delta = %d" [expr {abs($trip(fast) - $trip(slow))}]]
    }
    puts [format "draw_delta_uv = %.4f" $draw_delta]
    puts [format "stage_us = %.3f" [expr {$stop / 1000.0}]]
    exit 0
}

# The model calibrates from the law at mid, the transistors hold its codes
# for one window, and the law is moved there (Broyden's update of the slopes
# along the move) for the model's second calibration, whose codes the IRR
# runs hold.
if {$reference eq ""} {
    set first [model::calibrate $root [file join $dir model] $law first]
    set solved [lmap name {phase gain} {solve::code [dict get $first ${name}_code]}]
} else {
    set solved $reference
}
preset $main {*}$solved
advance $main [lindex $windows 3 1] [residual_lines residual_3 [lindex $windows 3]]
set landed [residual residual_3 [lindex $windows 3]]
set rho_landed [model::rho $path $landed]
set updated [solve::broyden $slopes $mid [lindex $rho_points 0 1] $solved $rho_landed]
set law [dict merge $common [model::law $solved $rho_landed $updated]]
if {$reference eq ""} {
    set second [model::calibrate $root [file join $dir model] $law second]
    set final [lmap name {phase gain} {solve::code [dict get $second ${name}_code]}]
} else {
    set final $reference
}
preset $main {*}$final

# ------------------------------------------------------------------ model against transistors
# At typical, a process beside the main run holds the calibrated codes with
# DAC_P moved 32 LSB each way and DAC_G 300 LSB each way, one IRR window a
# set, on the same text. Mid codes are the before run's.
if {$nominal_tt} {
    lassign $final phase gain
    set agree_codes [list [list [expr {$phase + 32}] $gain] [list [expr {$phase - 32}] $gain] \
        [list $phase [expr {$gain + 300}]] [list $phase [expr {$gain - 300}]]]
    set agree_steps {}
    set agree_edges {}
    set agree_windows {}
    set agree_lines {}
    set edge [expr {$q_on + 15}]
    foreach set_codes $agree_codes index {0 1 2 3} {
        lappend agree_steps [list [expr {$index == 0 ? 0 : $edge - 4}] {*}$set_codes 1024]
        lappend agree_edges $edge
        set from [expr {$edge + $irr_settle}]
        set to [expr {$from + $irr_window}]
        lappend agree_windows [list $from $to]
        lappend agree_lines {*}[tone_lines agree_${index}_desired "v(bb_p)-v(bb_n)" 4e6 [ns $from] [ns $to]] \
            {*}[tone_lines agree_${index}_image "v(bb_p)-v(bb_n)" 6e6 [ns $from] [ns $to]]
        set edge [expr {$to + 5}]
    }
    set agree_stop [lindex $agree_windows end 1]
    set agree [start_batch agree [stimulus::deck $root \
        -tones [list [list desired 209e6 $q_on {}] [list image 211e6 $q_on {}]] \
        -edges $agree_edges -steps $agree_steps -reltol $reltol] [concat \
        [list "set xtrtol=7" $optran "save v(bb_p) v(bb_n)" "tran 0.05n [ns $agree_stop] 0 $max_step"] \
        $operating_lines $agree_lines]]
}

proc irr_lines {name} {
    global irr_from irr_to
    set lines [concat \
        [tone_lines ${name}_desired "v(bb_p)-v(bb_n)" 4e6 [ns $irr_from] [ns $irr_to]] \
        [tone_lines ${name}_image "v(bb_p)-v(bb_n)" 6e6 [ns $irr_from] [ns $irr_to]]]
    if {$name eq "irr"} {
        lappend lines {*}[tone_lines alias "v(xdut.e_p)-v(xdut.e_n)" 416e6 [ns $irr_from] [ns $irr_to]]
    }
    return $lines
}

advance $main $irr_to [irr_lines irr]
set irr_windows [list irr [list $irr_from $irr_to]]
if {$nominal_tt} {
    foreach name {irr_plus irr_minus} step {1 -1} {
        preset $main [solve::code [expr {[lindex $final 0] + $step}]] [lindex $final 1]
        set irr_from [expr {$irr_to + 5 + $irr_settle}]
        set irr_to [expr {$irr_from + $irr_window}]
        advance $main $irr_to [irr_lines $name]
        lappend irr_windows $name [list $irr_from $irr_to]
    }
}
session::close $main
set main_seconds [expr {([clock milliseconds] - $started_ms) / 1000}]

if {$nominal_tt} {
    set before_log [finish_batch before $before]
    set irr_before [measure::irr_db $before_log before_desired before_image [ns $before_from] [ns $before_to]]
    set agree_log [finish_batch agree $agree]
    set transistor [list $irr_before]
    foreach window $agree_windows index {0 1 2 3} {
        lassign $window from to
        lappend transistor [measure::irr_db $agree_log agree_${index}_desired agree_${index}_image [ns $from] [ns $to]]
    }
    set modelled [model::irr_at [file join $dir model] $law [concat [list $mid] $agree_codes [list $final]]]
}
set operating_log [finish_batch operating $operating]
set draw_delta [expr {1e6 * abs([measure::value $operating_log operating_offset]
    - [measure::value $log operating_offset])}]

# ------------------------------------------------------------------ figures
proc irr_of {name} {
    global log irr_windows
    lassign [dict get $irr_windows $name] from to
    return [measure::irr_db $log ${name}_desired ${name}_image [ns $from] [ns $to]]
}

lassign [dict get $irr_windows irr] from to
set desired [measure::amplitude $log irr_desired [ns $from] [ns $to]]
set image [measure::phasor $log irr_image [ns $from] [ns $to]]
set alias [expr {20.0 * log10([measure::amplitude $log alias [ns $from] [ns $to]] / $desired)}]

# The chord sensitivities come from the residual phasors at the lever arms,
# each path's amplitude at 40 MHz taken as the I path's, the Q path's with
# the bench's 0.5 dB first-IF error on top.
lassign [solve::sensitivities $jacobian $path_amplitude [expr {$path_amplitude * 10 ** (0.5 / 20)}]] \
    phase_chord gain_chord

# whole-stage time of the run itself, and of the extra runs at typical
lassign [dict get $irr_windows irr] from to
set microseconds [expr {$to / 1000.0}]
set extra_microseconds [expr {$nominal_tt ? ($stop - $to + $before_to + $agree_stop) / 1000.0 : 0.0}]

if {$reference eq ""} {
    puts "Codes are those of the model's second calibration, its law read at the"
    puts "codes of its first, in this run at this corner and seed."
} else {
    puts "Codes are held from [dict get $options -reference]."
}
puts [format "code_phase = %d" [lindex $final 0]]
puts [format "code_gain = %d" [lindex $final 1]]
puts [format "code_offset = %d" 1024]
puts [format "first_phase = %d" [lindex $solved 0]]
puts [format "first_gain = %d" [lindex $solved 1]]
if {$reference eq ""} {
    puts [format "model_irr_after_db = %.2f" [dict get $second irr_after_db]]
    puts [format "model_converge_ms = %.4f" [dict get $second converge_ms]]
}
puts [format "residual_mid_mv = %.4f" [expr {1e3 * [magnitude [lindex $points 0 1]]}]]
puts [format "residual_first_uv = %.3f" [expr {1e6 * [magnitude $landed]}]]
puts [format "path_amplitude_mv = %.4f" [expr {1e3 * $path_amplitude}]]
puts [format "phase_step_deg = %.4f" [expr {abs([lindex $updated 0 0])}]]
puts [format "gain_step_db = %.6f" [expr {abs([lindex $updated 1 1])}]]
puts [format "phase_chord_deg = %.4f" $phase_chord]
puts [format "gain_chord_db = %.6f" $gain_chord]
puts [format "column_sine = %.4f" [solve::column_sine $updated]]
puts [format "alias_ratio_db = %.2f" [expr {20.0 * log10($alias_ratio)}]]
puts [format "irr_db = %.2f" [irr_of irr]]
puts [format "image_real = %.3e" [expr {[lindex $image 0] / $desired}]]
puts [format "image_imaginary = %.3e" [expr {[lindex $image 1] / $desired}]]
puts [format "alias_db = %.2f" $alias]
puts [format "operating_offset_uv = %.3f" [expr {1e6 * [measure::value $log operating_offset]}]]
puts [format "operating_common_v = %.4f" [measure::value $log operating_common]]
puts [format "draw_delta_uv = %.4f" $draw_delta]
if {$nominal_tt} {
    puts [format "irr_before_db = %.2f" $irr_before]
    puts [format "irr_phase_plus_lsb_db = %.2f" [irr_of irr_plus]]
    puts [format "irr_phase_minus_lsb_db = %.2f" [irr_of irr_minus]]

    # model against transistors, the calibrated codes apart
    set worst 0.0
    foreach name {"mid codes" "DAC_P +32" "DAC_P -32" "DAC_G +300" "DAC_G -300"} \
            model_irr [lrange $modelled 0 4] transistor_irr $transistor {
        set delta [expr {$model_irr - $transistor_irr}]
        puts [format "IRR at %-10s model %6.2f dB, transistors %6.2f dB, difference %+.2f dB" \
            $name: $model_irr $transistor_irr $delta]
        set worst [expr {max($worst, abs($delta))}]
    }
    puts [format "model_delta_db = %.2f" $worst]
    puts [format "model_delta_calibrated_db = %.2f" [expr {[lindex $modelled 5] - [irr_of irr]}]]
}
puts [format "stage_us = %.3f" $microseconds]
puts [format "extra_us = %.3f" $extra_microseconds]
puts "main run took $main_seconds s"
