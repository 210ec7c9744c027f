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

exec tclsh [file join $root scripts engine.tcl] [file join $dir engine.vvp] 2>@ stderr

# ------------------------------------------------------------------ plan
# Characterisation: an image-type tone at 225 MHz gives a 20 MHz residual,
# measured over the last 150 ns (three cycles) of each 300 ns code window,
# after the DACs have settled.
set char_frequency 225e6
set residual_frequency 20e6
set phase_delta 48
set gain_delta 160
set code_sets [list \
    [list 1024 1024] \
    [list [expr {1024 + $phase_delta}] 1024] \
    [list 1024 [expr {1024 + $gain_delta}]]]
set window_ns 300

# IRR window: 0.5 us after 0.25 us, whole cycles of 4, 6 and 416 MHz
set irr_from 0.25u
set irr_to 0.75u

# ------------------------------------------------------------------ runs
proc run_deck {name text} {
    global dir
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        set handle [open [file join $dir $name.log] w]
        puts $handle $log
        close $handle
        puts stderr "stage: ngspice failed in $name (log in $name.log)"
        exit 1
    }
    set handle [open [file join $dir $name.log] w]
    puts $handle $log
    close $handle
    puts "run $name took [expr {([clock milliseconds] - $started) / 1000}] s"
    return $log
}

# characterisation
set windows {}
set schedule {}
set edge 50
foreach codes $code_sets {
    lappend schedule [list $edge {*}$codes 1024]
    lappend windows [format %dn [expr {$edge + $window_ns - 150}]] [format %dn [expr {$edge + $window_ns}]]
    incr edge $window_ns
}
set controls {}
set index 0
foreach {from to} $windows {
    lappend controls [measure::tone residual_$index "v(bb_p)-v(bb_n)" $residual_frequency $from $to]
    incr index
}
set text [stimulus::deck $root $dir $vdd \
    [stimulus::image_tones $char_frequency] $schedule 0 [expr {$edge}]n \
    [join $controls \n]]
set log [run_deck characterise $text]
set draw_char [expr {1e6 * [measure::value $log op_offset]}]

set residuals {}
set index 0
foreach {from to} $windows {
    lappend residuals [measure::phasor $log residual_$index $from $to]
    incr index
}

# ------------------------------------------------------------------ solve for zero image
# Fit residual = r0 + jp dp + jg dg by least squares, separately for the real
# and imaginary parts, then solve for the codes where the residual vanishes.
# This is the point an ideal loop converges to.
proc least_squares {rows values} {
    # normal equations of a three-column fit
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set vector {0 0 0}
    foreach row $rows value $values {
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $value}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [solve3 $matrix $vector]
}

proc solve3 {matrix vector} {
    lassign $matrix a b c
    set determinant [expr {
        [lindex $a 0] * ([lindex $b 1] * [lindex $c 2] - [lindex $b 2] * [lindex $c 1])
      - [lindex $a 1] * ([lindex $b 0] * [lindex $c 2] - [lindex $b 2] * [lindex $c 0])
      + [lindex $a 2] * ([lindex $b 0] * [lindex $c 1] - [lindex $b 1] * [lindex $c 0])}]
    if {abs($determinant) < 1e-30} {
        error "characterisation fit is singular"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $vector $row]
        }
        lassign $replaced a b c
        lappend result [expr {(
            [lindex $a 0] * ([lindex $b 1] * [lindex $c 2] - [lindex $b 2] * [lindex $c 1])
          - [lindex $a 1] * ([lindex $b 0] * [lindex $c 2] - [lindex $b 2] * [lindex $c 0])
          + [lindex $a 2] * ([lindex $b 0] * [lindex $c 1] - [lindex $b 1] * [lindex $c 0])
          ) / $determinant}]
    }
    return $result
}

set rows {}
foreach codes $code_sets {
    lappend rows [list 1.0 [expr {[lindex $codes 0] - 1024}] [expr {[lindex $codes 1] - 1024}]]
}
set fits {}
foreach part {0 1} {
    lappend fits [least_squares $rows [lmap residual $residuals {lindex $residual $part}]]
}
lassign [lindex $fits 0] real_r0 real_jp real_jg
lassign [lindex $fits 1] imag_r0 imag_jp imag_jg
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

set fit_error 0.0
foreach row $rows residual $residuals {
    lassign $row one dp dg
    set error_real [expr {$real_r0 + $real_jp * $dp + $real_jg * $dg - [lindex $residual 0]}]
    set error_imag [expr {$imag_r0 + $imag_jp * $dp + $imag_jg * $dg - [lindex $residual 1]}]
    set fit_error [expr {max($fit_error, hypot($error_real, $error_imag))}]
}

# ------------------------------------------------------------------ IRR runs
proc irr_run {name phase gain offset} {
    global root dir vdd irr_from irr_to
    set controls [join [list \
        [measure::tone desired "v(bb_p)-v(bb_n)" 4e6 $irr_from $irr_to] \
        [measure::tone image "v(bb_p)-v(bb_n)" 6e6 $irr_from $irr_to] \
        [measure::tone alias "v(xdut.e_p)-v(xdut.e_n)" 416e6 $irr_from $irr_to]] \n]
    set text [stimulus::deck $root $dir $vdd [stimulus::weaver_tones] \
        [list [list 50 $phase $gain $offset]] 0 $irr_to $controls]
    return [run_deck $name $text]
}

set log [irr_run irr $code_phase $code_gain $code_offset]
set irr [measure::irr_db $log desired image $irr_from $irr_to]
set alias [expr {20.0 * log10([measure::amplitude $log alias $irr_from $irr_to]
    / [measure::amplitude $log desired $irr_from $irr_to])}]
set draw_irr [expr {1e6 * [measure::value $log op_offset]}]

puts "Codes are the zero-image point of the characterised residual, the point an ideal loop reaches."
puts [format "code_phase = %d" $code_phase]
puts [format "code_gain = %d" $code_gain]
puts [format "code_offset = %d" $code_offset]
puts [format "fit_error_mv = %.4f" [expr {1e3 * $fit_error}]]
puts [format "residual_mid_mv = %.4f" [expr {1e3 * hypot($real_r0, $imag_r0)}]]
puts [format "irr_db = %.2f" $irr]
puts [format "alias_db = %.2f" $alias]
puts [format "draw_characterise_uv = %.3f" $draw_char]
puts [format "draw_irr_uv = %.3f" $draw_irr]
puts [format "draw_delta_uv = %.4f" [expr {abs($draw_char - $draw_irr)}]]

if {$nominal_tt} {
    set log [run_deck before [stimulus::deck $root $dir $vdd [stimulus::weaver_tones] \
        [list [list 50 1024 1024 1024]] 0 $irr_to [join [list \
        [measure::tone desired "v(bb_p)-v(bb_n)" 4e6 $irr_from $irr_to] \
        [measure::tone image "v(bb_p)-v(bb_n)" 6e6 $irr_from $irr_to]] \n]]]
    puts [format "irr_before_db = %.2f" [measure::irr_db $log desired image $irr_from $irr_to]]
    foreach {name move} {plus 1 minus -1} {
        set log [irr_run irr_$name [clamp_code [expr {$code_phase + $move}]] $code_gain $code_offset]
        puts [format "irr_phase_${name}_lsb_db = %.2f" [measure::irr_db $log desired image $irr_from $irr_to]]
    }
}
