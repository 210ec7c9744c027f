# ----------------------------------------------------------------------------
# stage.tcl
# Whole-stage IRR at the model's calibrated codes
# ----------------------------------------------------------------------------
# A command bench of signoff. Options: -reference FILE holds the codes of
# 'corner seed phase gain' lines from FILE after the characterisation, for
# runs against tighter tolerances; -irr_window NS, -reltol and -max_step.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts codes.tcl]

run::environment stage
set options [dict merge {-reference "" -irr_window 500 -reltol "" -max_step ""} $argv]
if {[dict size $options] != 4} {
    puts stderr "stage: unknown option in $argv"
    exit 2
}
set seed [run::seed]
set reference ""
if {[dict get $options -reference] ne ""} {
    set handle [open [file join $root [dict get $options -reference]]]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 4 && [lindex $line 0] eq $env(SIGNOFF_CORNER) && [lindex $line 1] eq $seed} {
            set reference [lrange $line 2 3]
        }
    }
    close $handle
    if {$reference eq ""} {
        puts stderr "stage: no reference codes for $env(SIGNOFF_CORNER), seed $seed"
        exit 2
    }
}
set codes::irr_window [dict get $options -irr_window]

# The nominal runs read the IRR at the calibration's own codes at a 0.1 ns
# step, and the procedure must see the same transient as the cal bench's, so
# the whole run takes that step. Mismatch samples keep 0.2 ns.
set nominal [expr {$seed eq "none"}]
set nominal_tt [expr {$nominal && $env(SIGNOFF_CORNER) eq "tt" && $reference eq ""
    && $codes::irr_window == 500}]
set reltol [expr {$reference eq "" ? "1e-3" : "1e-5"}]
set max_step [expr {$nominal ? "0.1n" : "0.2n"}]
foreach name {reltol max_step} {
    if {[dict get $options -$name] ne ""} {
        set $name [dict get $options -$name]
    }
}

set dir $env(SIGNOFF_DIR)
run::prepare $dir $codes::engine_settings
model::prepare $root [file join $dir model]
cd $dir
set deck_text [codes::deck $root $reltol]
set ns run::ns

# ------------------------------------------------------------------ same draw
# A second process of the same text solves its own operating point. Its bb
# offset must equal the main run's, so a seed gives one draw in every run.
set operating [run::start operating $deck_text [concat [list "set xtrtol=7" $run::optran \
    "save v(bb_p) v(bb_n)" "tran 0.05n 0.1n 0 0.05n"] $run::operating_lines]]

# ------------------------------------------------------------------ before calibration
# At typical without a seed, a run beside the main one holds mid codes
# through one IRR window.
set q_on 85
if {$nominal_tt} {
    set before_from [expr {$q_on + $codes::irr_settle}]
    set before_to [expr {$before_from + $codes::irr_window}]
    set before [run::start before [stimulus::deck $root \
        -tones [list [list desired 209e6 $q_on {}] [list image 211e6 $q_on {}]]] [concat \
        [list "set xtrtol=7" $run::optran "save v(bb_p) v(bb_n)" "tran 0.05n [$ns $before_to] 0 $max_step"] \
        $run::operating_lines \
        [run::tone_lines before_desired "v(bb_p)-v(bb_n)" 4e6 [$ns $before_from] [$ns $before_to]] \
        [run::tone_lines before_image "v(bb_p)-v(bb_n)" 6e6 [$ns $before_from] [$ns $before_to]]]]
}

# ------------------------------------------------------------------ codes
set result [codes::run $root $dir [dict create max_step $max_step reltol $reltol]]
set main [dict get $result session]
set law [dict get $result law]
set final [dict get $result final]
if {$reference ne ""} {
    set final [concat $reference 1024]
}
lassign $final phase gain offset

# ------------------------------------------------------------------ side runs at typical
# At typical, processes beside the main run hold code sets on the same text,
# one IRR window a set, at the stage's 0.2 ns step: the calibrated codes with
# DAC_P moved 32 LSB each way and DAC_G 300 LSB each way (model_agree, with
# mid codes from the before run), and DAC_P one LSB up and down.
proc code_set_run {name code_sets} {
    global root q_on reltol ns
    set steps {}
    set edges {}
    set windows {}
    set lines {}
    set edge [expr {$q_on + 15}]
    foreach set_codes $code_sets index [lsearch -all $code_sets *] {
        lappend steps [list [expr {$index == 0 ? 0 : $edge - 4}] {*}$set_codes 1024]
        lappend edges $edge
        set from [expr {$edge + $codes::irr_settle}]
        set to [expr {$from + $codes::irr_window}]
        lappend windows [list $from $to]
        lappend lines {*}[run::tone_lines ${name}_${index}_desired "v(bb_p)-v(bb_n)" 4e6 [$ns $from] [$ns $to]] \
            {*}[run::tone_lines ${name}_${index}_image "v(bb_p)-v(bb_n)" 6e6 [$ns $from] [$ns $to]]
        set edge [expr {$to + 5}]
    }
    set stop [lindex $windows end 1]
    set pipe [run::start $name [stimulus::deck $root \
        -tones [list [list desired 209e6 $q_on {}] [list image 211e6 $q_on {}]] \
        -edges $edges -steps $steps -reltol $reltol] [concat \
        [list "set xtrtol=7" $run::optran "save v(bb_p) v(bb_n)" "tran 0.05n [$ns $stop] 0 0.2n"] \
        $run::operating_lines $lines]]
    return [list $pipe $windows $stop]
}

proc code_set_irr {name run} {
    global ns
    lassign $run pipe windows
    set log [run::finish $name $pipe]
    return [lmap window $windows index [lsearch -all $windows *] {
        lassign $window from to
        measure::irr_db $log ${name}_${index}_desired ${name}_${index}_image [$ns $from] [$ns $to]
    }]
}

if {$nominal_tt} {
    set agree_codes [list [list [expr {$phase + 32}] $gain] [list [expr {$phase - 32}] $gain] \
        [list $phase [expr {$gain + 300}]] [list $phase [expr {$gain - 300}]]]
    set side(agree_phase) [code_set_run agree_phase [lrange $agree_codes 0 1]]
    set side(agree_gain) [code_set_run agree_gain [lrange $agree_codes 2 3]]
    set side(step) [code_set_run step [list [list [codes::dac_code [expr {$phase + 1}]] $gain] \
        [list [codes::dac_code [expr {$phase - 1}]] $gain]]]
}

# ------------------------------------------------------------------ IRR
# The calibration blocks power down at the final edge, so the IRR windows
# see the stage in normal mode.
proc irr_lines {name from to} {
    global ns
    set lines [concat \
        [run::tone_lines ${name}_desired "v(bb_p)-v(bb_n)" 4e6 [$ns $from] [$ns $to]] \
        [run::tone_lines ${name}_image "v(bb_p)-v(bb_n)" 6e6 [$ns $from] [$ns $to]]]
    if {$name eq "irr"} {
        lappend lines {*}[run::tone_lines alias "v(xdut.e_p)-v(xdut.e_n)" 416e6 [$ns $from] [$ns $to]] \
            "meas tran enable_level find v(xdut.enable) at=[$ns $from]"
    }
    return $lines
}

set plan [codes::irr_plan]
lassign [dict get $plan irr] edge from to
run::preset $main $phase $gain $offset
run::advance $main $to [irr_lines irr $from $to]
session::close $main
if {[measure::value $run::log enable_level] > $env(SIGNOFF_VDD) / 2} {
    error "the calibration blocks are still enabled in the IRR window"
}

proc irr_of {name} {
    global plan
    lassign [dict get $plan $name] edge from to
    return [measure::irr_db $run::log ${name}_desired ${name}_image [$::ns $from] [$::ns $to]]
}

# ------------------------------------------------------------------ side runs
set operating_log [run::finish operating $operating]
set draw_delta [expr {1e6 * abs([measure::value $operating_log operating_offset]
    - [measure::value $run::log operating_offset])}]
set model_dir [file join $dir model]
if {$nominal_tt} {
    set before_log [run::finish before $before]
    set irr_before [measure::irr_db $before_log before_desired before_image [$ns $before_from] [$ns $before_to]]
    set transistor [concat [list $irr_before] [code_set_irr agree_phase $side(agree_phase)] \
        [code_set_irr agree_gain $side(agree_gain)]]
    lassign [code_set_irr step $side(step)] irr_plus irr_minus
    set modelled [model::irr_at $model_dir [dict get $result parameters] \
        [concat [list {1024 1024}] $agree_codes]]
}

# ------------------------------------------------------------------ figures
lassign [dict get $plan irr] edge from to
set desired [measure::amplitude $run::log irr_desired [$ns $from] [$ns $to]]
set image [measure::phasor $run::log irr_image [$ns $from] [$ns $to]]
set alias [expr {20.0 * log10([measure::amplitude $run::log alias [$ns $from] [$ns $to]] / $desired)}]
set irr [irr_of irr]

# rho at the held codes from the image over the I path at 6.1 MHz, read
# with the same envelope 0.1 MHz away
set rho_held [model::rho [dict get $result path6] $image]
lassign [codes::code_error $law [lrange $final 0 1] $rho_held] phase_error gain_error
set model_irr [lindex [model::irr_at $model_dir [dict get $result parameters] [list [lrange $final 0 1]]] 0]

codes::report $result
if {$reference ne ""} {
    puts "Codes are held from [dict get $options -reference]."
}
puts [format "irr_db = %.2f" $irr]
puts [format "model_irr_at_codes_db = %.2f" $model_irr]
puts [format "model_delta_calibrated_db = %.2f" [expr {$model_irr - $irr}]]
puts [format "rho_held_deg = %.4f" [lindex $rho_held 0]]
puts [format "rho_held_db = %.5f" [lindex $rho_held 1]]
puts [format "code_error_phase_lsb = %.2f" $phase_error]
puts [format "code_error_gain_lsb = %.2f" $gain_error]
puts [format "image_real = %.3e" [expr {[lindex $image 0] / $desired}]]
puts [format "image_imaginary = %.3e" [expr {[lindex $image 1] / $desired}]]
puts [format "alias_db = %.2f" $alias]
puts [format "operating_offset_uv = %.3f" [expr {1e6 * [measure::value $run::log operating_offset]}]]
puts [format "operating_common_v = %.4f" [measure::value $run::log operating_common]]
puts [format "draw_delta_uv = %.4f" $draw_delta]
if {$nominal_tt} {
    puts [format "irr_before_db = %.2f" $irr_before]
    puts [format "irr_phase_plus_lsb_db = %.2f" $irr_plus]
    puts [format "irr_phase_minus_lsb_db = %.2f" $irr_minus]

    # model against transistors, five code sets away from the null
    set worst 0.0
    foreach name {"mid codes" "DAC_P +32" "DAC_P -32" "DAC_G +300" "DAC_G -300"} \
            model_value $modelled transistor_value $transistor {
        set delta [expr {$model_value - $transistor_value}]
        puts [format "IRR at %-10s model %6.2f dB, transistors %6.2f dB, difference %+.2f dB" \
            $name: $model_value $transistor_value $delta]
        set worst [expr {max($worst, abs($delta))}]
    }
    puts [format "model_delta_db = %.2f" $worst]
}
puts [format "stage_us = %.3f" [expr {$to / 1000.0}]]
if {$nominal_tt} {
    set extra [expr {$before_to + [lindex $side(agree_phase) 2] + [lindex $side(agree_gain) 2] + [lindex $side(step) 2]}]
    puts [format "extra_us = %.3f" [expr {$extra / 1000.0}]]
}
puts "main run took [dict get $result seconds] s"
