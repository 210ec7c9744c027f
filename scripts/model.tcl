# ----------------------------------------------------------------------------
# model.tcl
# Behavioural model parameters, calibration run and IRR readout
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    # hand-set typical figures, for make loop and the model's own tests
    variable typical {
        gain_i        4.0     aa_re            0.80    aa_im            -0.35
        anchor_phase  1024    anchor_gain      1024    q_phase_deg      5.52    q_gain_db   0.63
        phase_slope   -0.138  phase_gain_slope 0.0     phase_curve      0.0
        gain_slope    0.0023  gain_phase_slope 0.0     gain_curve       0.0
        x1_low_re     0.0     x1_low_im        2.0     x1_high_re       0.0     x1_high_im  -2.0
        x2_low_re     0.0     x2_low_im        2.0     x2_high_re       0.0     x2_high_im  -2.0
        mx1_chop_dc   0.0     mx2_chop_dc      0.0
        cmp_e_offset  0.0     cmp_x1_offset    0.0     cmp_x2_offset    0.0
        trim_step     21e-6   alias_ratio      0.0
    }
    variable figures {irr_before_db irr_after_db phase_code gain_code offset_code done_level converge_ms regressor_mv}
}

# ------------------------------------------------------------------ characterisation
# rho = A_Q / A_I from the I path alone (path) and both paths (residual) on
# one image-type tone, as {angle_deg size_db}. Both paths add, so the
# residual is path (1 - rho).
proc model::rho {path residual} {
    if {[catch {ratio $residual $path} quotient]} {
        error "the path phasor is zero"
    }
    lassign $quotient ratio_re ratio_im
    set rho_re [expr {1.0 - $ratio_re}]
    set rho_im [expr {-$ratio_im}]
    return [list [expr {atan2($rho_im, $rho_re) * 180.0 / acos(-1)}] \
                 [expr {10.0 * log10($rho_re ** 2 + $rho_im ** 2)}]]
}

# a / b of two phasors {real imaginary}
proc model::ratio {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    set size2 [expr {double($b_re) ** 2 + double($b_im) ** 2}]
    if {$size2 == 0.0} {
        error "division by a zero phasor"
    }
    return [list [expr {($a_re * $b_re + $a_im * $b_im) / $size2}] \
                 [expr {($a_im * $b_re - $a_re * $b_im) / $size2}]]
}

# Lowest code of 0 to 2047 at which a comparator decides high, from at most
# 12 decisions; the command prefix decide takes a code and returns 1 for
# high. A comparator high at every code gives 0, and one low at every code
# 2048.
proc model::bisect {decide} {
    set low -1
    set high 2048
    while {$high - $low > 1} {
        set code [expr {min(2047, ($low + $high + 1) / 2)}]
        if {[{*}$decide $code]} {
            set high $code
        } else {
            set low $code
        }
    }
    return $high
}

# ------------------------------------------------------------------ files
proc model::card {parameters} {
    set items [lmap {name value} $parameters {format "+ %-17s = %.9g" $name $value}]
    return ".model kolweave_model kolweave\n[join $items \n]"
}

# A run folder with the compiled model, the engine and one-thread settings.
proc model::prepare {root dir} {
    file mkdir $dir
    exec openvaf [file join $root model kolweave.va] -o [file join $dir kolweave.osdi] 2>@1
    exec tclsh [file join $root scripts engine.tcl] [file join $dir engine.vvp] 2>@ stderr
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset norefvalue"
    close $handle
}

# ------------------------------------------------------------------ calibration
# Runs the model's calibration with the engine in dir (model::prepare) and
# returns its figures. A figure that is missing or failed stops the bench.
proc model::calibrate {root dir parameters {name loop}} {
    set handle [open [file join $dir model_parameters.spice] w]
    puts $handle "* model card written by scripts/model.tcl"
    puts $handle [card $parameters]
    close $handle
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file join $root benches model_loop.sp] > $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "the model's calibration run failed: $message ([file join $dir $name.log])"
    }
    set handle [open [file join $dir $name.log]]
    set log [read $handle]
    close $handle
    if {[catch {figures $log} result]} {
        error "$result ([file join $dir $name.log])"
    }
    return $result
}

proc model::figures {log} {
    variable figures
    set result {}
    foreach figure $figures {
        if {[catch {measure::value $log $figure} value]} {
            error "the model's calibration printed no $figure: $value"
        }
        dict set result $figure $value
    }
    if {[dict get $result done_level] < 0.9} {
        error "cal_done did not rise in the model's calibration"
    }
    return $result
}

# ------------------------------------------------------------------ IRR at held codes
# The model's irr output at each of a list of {phase gain} code sets, from an
# operating point of one instance a set in dir (model::prepare).
proc model::irr_at {dir parameters code_sets} {
    set lines [list "* model IRR at held codes, written by scripts/model.tcl" [card $parameters] \
        "vzero zero 0 0" "vlow low 0 0" "voffset offset 0 1024"]
    foreach codes $code_sets index [lsearch -all $code_sets *] {
        lassign $codes phase gain
        lappend lines "vphase_$index phase_$index 0 $phase" "vgain_$index gain_$index 0 $gain" \
            "nstage_$index zero zero zero zero phase_$index gain_$index offset low y_$index e_$index r1_$index r2_$index irr_$index kolweave_model"
    }
    lappend lines ".control" "pre_osdi kolweave.osdi" "op"
    foreach index [lsearch -all $code_sets *] {
        lappend lines "print v(irr_$index)"
    }
    lappend lines ".endc" ".end"
    set handle [open [file join $dir irr_at.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b irr_at.sp 2>@1} log]
    cd $here
    if {$status} {
        error "the model's IRR run failed: $log"
    }
    set result {}
    foreach index [lsearch -all $code_sets *] {
        if {![regexp -line "^v\\(irr_$index\\)\\s*=\\s*(\\S+)" $log -> value]} {
            error "the model's IRR run printed no v(irr_$index)"
        }
        lappend result $value
    }
    return $result
}

# ------------------------------------------------------------------ make loop
# tclsh scripts/model.tcl DIR runs the calibration on the typical figures.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/model.tcl RUN_FOLDER"
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set dir [file normalize [lindex $argv 0]]
    model::prepare $root $dir
    dict for {name value} [model::calibrate $root $dir $model::typical] {
        puts [format "%-14s = %s" $name $value]
    }
}
