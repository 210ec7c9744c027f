# ----------------------------------------------------------------------------
# cal.tcl
# Model calibration from the stage's own characterisation
# ----------------------------------------------------------------------------
# A command bench of signoff. -mode cal prints the calibration's figures,
# -mode offsets sweeps planted regressor comparator offsets on the model
# (D5), and -mode hold holds the codes on the transistors while the engine
# calibrates for 128 clocks (D1).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts codes.tcl]

run::environment cal
set options [dict merge {-mode cal} $argv]
set mode [dict get $options -mode]
if {[dict size $options] != 1 || $mode ni {cal offsets hold}} {
    puts stderr "cal: unknown option or mode in $argv"
    exit 2
}

# the nominal run's tolerances, so the codes are the stage bench's
set reltol 1e-3
set max_step [expr {[run::seed] eq "none" ? "0.1n" : "0.2n"}]

set dir $env(SIGNOFF_DIR)
run::prepare $dir $codes::engine_settings
model::prepare $root [file join $dir model]
cd $dir
set model_dir [file join $dir model]

set operating [run::start operating [codes::deck $root $reltol] [concat [list "set xtrtol=7" \
    $run::optran "save v(bb_p) v(bb_n)" "tran 0.05n 0.1n 0 0.05n"] $run::operating_lines]]
set result [codes::run $root $dir [dict create max_step $max_step reltol $reltol]]
session::close [dict get $result session]
set operating_log [run::finish operating $operating]
set draw_delta [expr {1e6 * abs([measure::value $operating_log operating_offset]
    - [measure::value $run::log operating_offset])}]
set parameters [dict get $result parameters]

# ------------------------------------------------------------------ regressor offsets
# The model's calibration with both regressor comparators given an offset of
# 0.5 to 3 times the regressor amplitude at their inputs, the regressor
# mixers' chop-dependent offsets at zero. The chop flips the regressor, not
# the offset, so an offset above the amplitude leaves a sign with no
# gradient in it.
proc sweep_offsets {parameters} {
    global root model_dir
    set quiet [dict merge $parameters {mx1_chop_dc 0 mx2_chop_dc 0 cmp_x1_offset 0 cmp_x2_offset 0}]
    set baseline [model::calibrate $root $model_dir $quiet offset_0]
    set amplitude [expr {[dict get $baseline regressor_mv] * 1e-3}]
    puts "Figures are the model's, with its parameters from this run's characterisation."
    puts [format "regressor_mv = %.3f" [dict get $baseline regressor_mv]]
    puts [format "IRR after with no offset: %.2f dB" [dict get $baseline irr_after_db]]
    set blind ""
    foreach ratio {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 2.0 2.5 3.0} {
        set offset [expr {$ratio * $amplitude}]
        set figures [model::calibrate $root $model_dir \
            [dict merge $quiet [list cmp_x1_offset $offset cmp_x2_offset $offset]] offset_$ratio]
        set irr [dict get $figures irr_after_db]
        puts [format "offset %.1f A: IRR after %.2f dB, codes %d, %d" $ratio $irr \
            [codes::dac_code [dict get $figures phase_code]] [codes::dac_code [dict get $figures gain_code]]]
        if {$blind eq "" && $irr < 50} {
            set blind $ratio
        }
    }
    puts [expr {$blind eq "" ? "blind_ratio = none below 50 dB up to 3.0" : [format "blind_ratio = %.1f" $blind]}]
}

# ------------------------------------------------------------------ held codes in calibration
# The model's codes on the transistors, held for four clocks, then the
# engine calibrating on the pilot for 128 clocks at a step of one count.
proc hold_codes {codes} {
    global root max_step reltol env
    lassign $codes phase gain offset
    set edges {}
    for {set clock 0} {$clock < 132} {incr clock} {
        lappend edges [expr {100 + 200 * $clock}]
    }
    set release [expr {[lindex $edges 3] + 10}]
    set stop [expr {[lindex $edges end] + 100}]
    set lines [list "set xtrtol=7" $run::optran "save v(bb_p) v(bb_n) [join [lmap net [concat \
        [bus code_phase 11] [bus code_gain 11] [bus code_offset 11]] {string cat v( $net )}]]" \
        "tran 0.05n [run::ns $stop] 0 $max_step" {*}$run::operating_lines]
    foreach name {phase gain offset} {
        set terms [lmap bit [lsearch -all [bus x 11] *] {
            format "%d*v(code_%s%d)" [expr {1 << (10 - $bit)}] $name [expr {10 - $bit}]
        }]
        lappend lines "let ${name}_level = ([join $terms +]) / $env(SIGNOFF_VDD)"
    }
    foreach edge [lrange $edges 4 end] index [lsearch -all [lrange $edges 4 end] *] {
        foreach name {phase gain offset} {
            lappend lines "meas tran ${name}_at_$index find ${name}_level at=[run::ns [expr {$edge + 50}]]"
        }
    }
    set pipe [run::start hold [stimulus::deck $root -tones [list [list pilot 211.1e6 {} {}]] \
        -edges $edges -codes [list $phase $gain $offset] -release $release -reltol $reltol] $lines]
    set log [run::finish hold $pipe]

    puts "Codes are the model's calibration at this corner, held for four clocks and"
    puts "then calibrated on the transistors at one count a clock."
    set worst {phase 0 gain 0 offset 0}
    foreach name {phase gain offset} start [list $phase $gain $offset] {
        set trace {}
        for {set index 0} {$index < 128} {incr index} {
            set code [expr {round([measure::value $log ${name}_at_$index])}]
            lappend trace $code
            dict set worst $name [expr {max([dict get $worst $name], abs($code - $start))}]
        }
        puts [format "model_$name = %d" $start]
        puts "${name}_codes: [join $trace { }]"
        puts [format "${name}_drift_lsb = %d" [dict get $worst $name]]
    }
    puts [format "drift_lsb = %d" [expr {max([dict get $worst phase], [dict get $worst gain])}]]
    puts [format "hold_us = %.3f" [expr {$stop / 1000.0}]]
}

# ------------------------------------------------------------------ figures
codes::report $result
switch $mode {
    offsets {
        sweep_offsets $parameters
    }
    hold {
        hold_codes [dict get $result final]
    }
    cal {
        set second [dict get $result second]
        puts "Figures are the model's, with its parameters from this run's characterisation."
        puts [format "irr_before_db = %.2f" [dict get $second irr_before_db]]
        puts [format "irr_after_db = %.2f" [dict get $second irr_after_db]]
        puts [format "converge_ms = %.4f" [dict get $second converge_ms]]
        puts [format "regressor_mv = %.3f" [dict get $second regressor_mv]]
    }
}
puts [format "draw_delta_uv = %.4f" $draw_delta]
puts [format "stage_us = %.3f" [expr {[lindex $codes::first_window 1] / 1000.0}]]
