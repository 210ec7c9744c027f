# ----------------------------------------------------------------------------
# codes.tcl
# Characterisation and model calibration for stage and cal
# ----------------------------------------------------------------------------

foreach script {run model offset} {
    source [file join [file dirname [file normalize [info script]]] $script.tcl]
}

namespace eval codes {
    # ------------------------------------------------------------------ tones
    # A 246 MHz image tone leaves a 41 MHz residual at bb. Its windows of
    # 48.78 ns hold whole cycles of 41 MHz, of the 451 MHz sum product and of
    # 205 and 410 MHz. The pilot window holds half a 6.1 MHz cycle and is read
    # by a fit of DC, cos and sin.
    variable pilot_frequency     211.1e6
    variable pilot_offset        6.1e6
    variable pilot_envelope      30e-3
    variable char_frequency      246e6
    variable residual_frequency  41e6
    variable sum_frequency       451e6
    variable char_envelope       10e-3
    variable burst_frequency     211.1e6
    variable lo_frequency        205e6

    # ------------------------------------------------------------------ plan, ns
    # Every run of the procedure writes the same deck, so cal and stage see
    # the same transient up to the codes. The regressor mixers take about
    # 350 ns to settle after the engine enables them, while the gate of
    # their LO replica source charges, so the windows that need only bb come
    # first and the burst and the windows that read the regressors last.
    # The engine's settle holds the regressor paths' antialias coupling at
    # its common mode until the third edge after enable, the mid edge, so
    # the mixers' power-up step does not reach the regressor comparators.
    variable enable_edge    27
    variable path_window    {35 116.967}
    variable char_i_on      117
    variable char_window    {125 173.780}
    variable char_q_on      174
    variable phase_edge     179
    variable phase_window   {195 243.780}
    variable gain_edge      249
    variable gain_window    {265 313.780}
    variable mid_edge       319
    variable mid_window     {335 383.780}
    variable burst_on       384
    variable burst_first    393
    variable burst_spacing  8
    variable burst_width    5
    variable burst_count    15
    variable burst_off      513
    variable first_edge     518
    variable first_window   {534 582.780}
    variable normal_from    586
    variable final_edge     589
    variable irr_settle     40
    variable irr_window     500
    variable phase_lever    64
    variable gain_lever     -512

    # The chop window counter starts at 13, so the chop toggles at the mid
    # edge and at the first-codes edge (the third and 19th with the
    # sequencer on): the mid window and the burst see one chop state, the
    # first-codes window the other.
    variable engine_settings {CHOP_START=13}

    # Burst tone phase at the I inputs. The burst is an image-type tone at
    # the pilot's frequency, 7 mV peak at the I input and 0.8 of that at the
    # Q input, so that bb carries a residual of about a fifth of one path and
    # CMP_E's input sweeps a few mV. In its 120 ns each regressor turns
    # through 263 degrees, so each regressor comparator sees its input cross
    # every level from about -12 to +12 mV, whatever the phase, and the
    # regressors' readings give their gains at the pilot. Each decision gets
    # 5 ns, because at ss the comparator takes 4.4 ns to split 100 uV.
    variable burst_phase    0
    variable burst_levels   {3.5e-3 2.8e-3}

    # The clock's source carries a point every 50 ps over each rising edge
    # and the nanosecond after it. At a 0.2 ns step the latch's regeneration
    # was not resolved: a held trip search read codes 968 and 1057 for 30
    # and 200 ns of reset, and 971 and 973 with these points.
    variable clock_grid 0.05

    # DAC_O's step at the trim gates, for the burst's trim positions in code
    # units; the trim step's own scale comes from this run (codes::run)
    variable dac_step_nominal 197.7e-6

    # the session's log and state between the steps
    variable state {}
}

# ------------------------------------------------------------------ deck
proc codes::burst_edges {} {
    variable burst_first
    variable burst_spacing
    variable burst_count
    set edges {}
    for {set index 0} {$index < $burst_count} {incr index} {
        lappend edges [expr {$burst_first + $burst_spacing * $index}]
    }
    return $edges
}

# The IRR window after the final edge, {edge from to} in ns.
proc codes::irr_plan {} {
    variable final_edge
    variable irr_settle
    variable irr_window
    set from [expr {$final_edge + $irr_settle}]
    return [dict create irr [list $final_edge $from [expr {$from + $irr_window}]]]
}

# The deck of the procedure. With a list of later edges the IRR tones and
# edges are left out, the inputs stay quiet after the final edge and the
# sequencer runs on.
proc codes::deck {root reltol {later ""}} {
    variable enable_edge
    variable phase_edge
    variable gain_edge
    variable mid_edge
    variable burst_width
    variable first_edge
    variable final_edge
    variable normal_from
    variable pilot_frequency
    variable char_frequency
    variable burst_frequency
    variable char_i_on
    variable char_q_on
    variable burst_on
    variable burst_off
    variable burst_phase
    variable burst_levels
    variable clock_grid

    lassign $burst_levels i_level q_level
    stimulus::kind burst [list \
        if_i_p [list $i_level [expr {$burst_phase + 90}]] if_i_n [list $i_level [expr {$burst_phase + 270}]] \
        if_q_p [list $q_level [expr {$burst_phase + 180}]] if_q_n [list $q_level $burst_phase]]

    set edges [list $enable_edge $phase_edge $gain_edge $mid_edge]
    foreach edge [burst_edges] {
        lappend edges [list $edge $burst_width]
    }
    lappend edges $first_edge $final_edge
    set tones [list \
        [list image $pilot_frequency $enable_edge $char_i_on i] \
        [list image $char_frequency $char_i_on $burst_on i] \
        [list image $char_frequency $char_q_on $burst_on q] \
        [list burst $burst_frequency $burst_on $burst_off] \
        [list image $char_frequency $burst_off $final_edge]]
    if {$later eq ""} {
        lappend tones [list desired 209e6 $final_edge {}] [list image 211e6 $final_edge {}]
    } else {
        lappend edges {*}$later
    }
    if {$later eq ""} {
        return [stimulus::deck $root -tones $tones -edges $edges -reltol $reltol \
            -calibrate_until $normal_from -clock_grid $clock_grid]
    }
    return [stimulus::deck $root -tones $tones -edges $edges -reltol $reltol -calibrate 1 -clock_grid $clock_grid]
}

# ------------------------------------------------------------------ helpers
# the nearest DAC code, held inside 0 to 2047
proc codes::dac_code {value} {
    set code [expr {int(round($value))}]
    return [expr {$code < 0 ? 0 : ($code > 2047 ? 2047 : $code)}]
}

proc codes::ns {value} {
    return [run::ns $value]
}

proc codes::tone {name expression frequency span} {
    lassign $span from to
    return [run::tone_lines $name $expression $frequency [ns $from] [ns $to]]
}

proc codes::phasor {name span} {
    lassign $span from to
    return [measure::phasor $run::log $name [ns $from] [ns $to]]
}

proc codes::level_lines {name expression span} {
    lassign $span from to
    return [list "let ${name}_wave = $expression" \
        "meas tran $name avg ${name}_wave from=[ns $from] to=[ns $to]"]
}

proc codes::magnitude {phasor} {
    return [expr {hypot([lindex $phasor 0], [lindex $phasor 1])}]
}

proc codes::angle {phasor} {
    return [expr {atan2([lindex $phasor 1], [lindex $phasor 0]) * 180.0 / acos(-1)}]
}

proc codes::times {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    return [list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]]
}

# ------------------------------------------------------------------ nodes
namespace eval codes {
    variable bb      "v(bb_p)-v(bb_n)"
    variable error   "v(xdut.e_p)-v(xdut.e_n)"
    variable r1      "v(xdut.r1_p)-v(xdut.r1_n)"
    variable r2      "v(xdut.r2_p)-v(xdut.r2_n)"
    variable x1      "v(xdut.x1_p)-v(xdut.x1_n)"
    variable x2      "v(xdut.x2_p)-v(xdut.x2_n)"
    variable lo_q    "v(xdut.lo_q_p)-v(xdut.lo_q_n)"
    variable lo_x    "v(xdut.lo_x_p)-v(xdut.lo_x_n)"
    variable saves [join {
        v(bb_p) v(bb_n) v(xdut.e_p) v(xdut.e_n) v(xdut.r1_p) v(xdut.r1_n) v(xdut.r2_p) v(xdut.r2_n)
        v(xdut.x1_p) v(xdut.x1_n) v(xdut.x2_p) v(xdut.x2_n) v(xdut.lo_q_p) v(xdut.lo_q_n)
        v(xdut.lo_x_p) v(xdut.lo_x_n) v(xdut.sign_error) v(xdut.sign_x1) v(xdut.sign_x2) v(xdut.chop)
        v(xdut.dac_offset) v(xdut.dac_offset_mid) v(xdut.xcmp_e.vote_high) v(xdut.xcmp_e.vote_low)
        v(xdut.xcmp_1.vote_high) v(xdut.xcmp_1.vote_low) v(xdut.xcmp_2.vote_high) v(xdut.xcmp_2.vote_low)}]
    variable trim    "v(xdut.dac_offset)-v(xdut.dac_offset_mid)"
}

# ------------------------------------------------------------------ law
# rho's angle and size in dB against the codes about mid, from the windows
# at mid, the two lever arms and, where given, the first model codes. The
# first three give the slopes. The fourth gives a curvature: of the angle
# in the phase code and of the size in the gain code, each fitted through
# its lever arm and the fourth window. Where the fourth window lies within
# 8 phase or 32 gain codes of mid or of the lever, that curvature is left
# at zero and the slope is the lever's.
proc codes::law {rho_points} {
    variable phase_lever
    variable gain_lever
    lassign [lindex $rho_points 0] mid_codes rho_mid
    lassign $rho_mid angle_mid size_mid
    set angle_phase [expr {[lindex $rho_points 1 1 0] - $angle_mid}]
    set size_phase  [expr {[lindex $rho_points 1 1 1] - $size_mid}]
    set angle_gain  [expr {[lindex $rho_points 2 1 0] - $angle_mid}]
    set size_gain   [expr {[lindex $rho_points 2 1 1] - $size_mid}]

    set phase_slope      [expr {$angle_phase / double($phase_lever)}]
    set phase_gain_slope [expr {$angle_gain / double($gain_lever)}]
    set gain_slope       [expr {$size_gain / double($gain_lever)}]
    set gain_phase_slope [expr {$size_phase / double($phase_lever)}]
    set phase_curve 0.0
    set gain_curve 0.0

    if {[llength $rho_points] == 4} {
        lassign [lindex $rho_points 3] codes rho
        set dp [expr {[lindex $codes 0] - [lindex $mid_codes 0]}]
        set dg [expr {[lindex $codes 1] - [lindex $mid_codes 1]}]
        set angle_first [expr {[lindex $rho 0] - $angle_mid - $phase_gain_slope * $dg}]
        set size_first  [expr {[lindex $rho 1] - $size_mid - $gain_phase_slope * $dp}]
        if {abs($dp) >= 8 && abs($dp - $phase_lever) >= 8} {
            # a1 L + a3 L^2 = angle_phase, a1 dp + a3 dp^2 = angle_first
            set det [expr {double($phase_lever) * $dp * $dp - double($phase_lever) ** 2 * $dp}]
            set phase_curve [expr {($phase_lever * $angle_first - $dp * $angle_phase) / $det}]
            set phase_slope [expr {($angle_phase - $phase_curve * $phase_lever ** 2) / double($phase_lever)}]
        }
        if {abs($dg) >= 32 && abs($dg - $gain_lever) >= 32} {
            set det [expr {double($gain_lever) * $dg * $dg - double($gain_lever) ** 2 * $dg}]
            set gain_curve [expr {($gain_lever * $size_first - $dg * $size_gain) / $det}]
            set gain_slope [expr {($size_gain - $gain_curve * $gain_lever ** 2) / double($gain_lever)}]
        }
    }
    return [dict create anchor_phase [lindex $mid_codes 0] anchor_gain [lindex $mid_codes 1] \
        q_phase_deg $angle_mid q_gain_db $size_mid phase_slope $phase_slope \
        phase_gain_slope $phase_gain_slope phase_curve $phase_curve gain_slope $gain_slope \
        gain_phase_slope $gain_phase_slope gain_curve $gain_curve]
}

# rho's angle and size of the law at given codes
proc codes::law_at {law codes} {
    set dp [expr {[lindex $codes 0] - [dict get $law anchor_phase]}]
    set dg [expr {[lindex $codes 1] - [dict get $law anchor_gain]}]
    return [list \
        [expr {[dict get $law q_phase_deg] + [dict get $law phase_slope] * $dp
            + [dict get $law phase_gain_slope] * $dg + [dict get $law phase_curve] * $dp * $dp}] \
        [expr {[dict get $law q_gain_db] + [dict get $law gain_slope] * $dg
            + [dict get $law gain_phase_slope] * $dp + [dict get $law gain_curve] * $dg * $dg}]]
}

# Codes that move rho from measured to the null {0 0}, in LSB, by the law's
# local slopes at the given codes.
proc codes::code_error {law codes rho} {
    set dp [expr {[lindex $codes 0] - [dict get $law anchor_phase]}]
    set dg [expr {[lindex $codes 1] - [dict get $law anchor_gain]}]
    set a [expr {[dict get $law phase_slope] + 2.0 * [dict get $law phase_curve] * $dp}]
    set b [dict get $law phase_gain_slope]
    set c [dict get $law gain_phase_slope]
    set d [expr {[dict get $law gain_slope] + 2.0 * [dict get $law gain_curve] * $dg}]
    set det [expr {$a * $d - $b * $c}]
    if {$det == 0.0} {
        error "the law's slopes are singular at $codes"
    }
    lassign $rho angle size
    return [list [expr {(-$d * $angle + $b * $size) / $det}] [expr {($c * $angle - $a * $size) / $det}]]
}

# ------------------------------------------------------------------ burst
# One decision of all three comparators at each edge of a fast clock while
# an image-type tone near LO2 sweeps MX1, MX2 and the error slowly. The
# offsets come from the decisions against the inputs at each comparator's
# pins, read just before each rising edge, ahead of the decision's own
# kickback, which counts in the offset as it does at 5 MHz. A comparator
# samples its input somewhere between the edge and the moment its latch
# splits, and DAC_O may still settle from a code loaded at the same edge, so
# each decision is taken at the end of that span most in its favour, with
# the input interpolated between its readings at this edge and the next:
# anything still moving can then only widen what is left open. A decision
# whose latch did not split before the clock fell is left out. DAC_O loads a
# new code at every other edge, steered to the codes that split what is
# still unknown of CMP_E's offset and trim step.
proc codes::burst {session} {
    global env
    variable error
    variable r1
    variable r2
    variable trim
    variable dac_step_nominal
    variable burst_width
    variable burst_spacing
    set region [offset::region_start {-25e-3 25e-3 8e-6 40e-6}]
    set edges [burst_edges]
    set comparators {e {xcmp_e sign_error error_level} x1 {xcmp_1 sign_x1 r1_level} x2 {xcmp_2 sign_x2 r2_level}}
    set half [expr {$env(SIGNOFF_VDD) / 2}]
    set records {}
    set loads {}

    # readings at each edge, and at the edge after the last
    foreach edge [concat $edges [expr {[lindex $edges end] + $burst_spacing}]] index [lsearch -all [concat $edges x] *] {
        set before [expr {$edge - 0.6}]
        set last [expr {$index == [llength $edges]}]
        set end [expr {$last ? $before + 0.1 : $edge + $burst_width - 0.3}]
        set lines [list "let error_level = $error" "let r1_level = $r1" "let r2_level = $r2" "let trim_level = $trim"]
        foreach level {error_level r1_level r2_level trim_level} {
            lappend lines "meas tran ${level}_$index find $level at=[ns $before]"
        }
        if {!$last} {
            dict for {name comparator} $comparators {
                lassign $comparator instance output
                lappend lines "let split_$name = abs(v(xdut.$instance.vote_high) - v(xdut.$instance.vote_low))" \
                    "meas tran peak_${name}_$index max split_$name from=[ns $edge] to=[ns $end]" \
                    "meas tran decided_${name}_$index find v(xdut.$output) at=[ns $end]"
            }
        }
        run::advance $session $end $lines

        set record [dict create edge $edge]
        foreach level {error_level r1_level r2_level trim_level} {
            dict set record $level [measure::value $run::log ${level}_$index]
        }
        if {!$last} {
            dict for {name comparator} $comparators {
                if {[measure::value $run::log peak_${name}_$index] < 0.9} {
                    dict set record split_$name ""
                    continue
                }
                append run::log [session::command $session \
                    "meas tran split_${name}_$index when split_$name=0.9 rise=1 from=[ns $edge] to=[ns $end]"] \n
                dict set record split_$name [expr {[measure::value $run::log split_${name}_$index] * 1e9}]
                dict set record decided_$name [expr {[measure::value $run::log decided_${name}_$index] > $half}]
            }
        }
        lappend records $record

        # A new code loads at every other edge, from the region so far, for
        # the error expected then. The last edge loads mid again for the
        # windows that follow.
        if {$index % 2 == 1 && $index + 3 < [llength $edges]} {
            set region [burst_region $region [lrange $records 0 end-1]]
            set now [dict get $record error_level]
            set earlier [dict get [lindex $records end-1] error_level]
            run::preset $session 1024 1024 [offset::next_code $region [expr {1.5 * $now - 0.5 * $earlier}]]
            lappend loads [expr {$index + 1}]
        } elseif {$index + 2 == [llength $edges]} {
            run::preset $session 1024 1024 1024
            lappend loads [expr {$index + 1}]
        }
    }

    # every decision, with the inputs most in its favour
    set table {}
    set decisions {e {} x1 {} x2 {}}
    set unresolved {e 0 x1 0 x2 0}
    foreach record [lrange $records 0 end-1] next [lrange $records 1 end] index [lsearch -all [lrange $records 1 end] *] {
        set row [list [dict get $record edge]]
        dict for {name comparator} $comparators {
            set level [lindex $comparator 2]
            if {[dict get $record split_$name] eq ""} {
                dict incr unresolved $name
                lappend row - -
                continue
            }
            set decided [dict get $record decided_$name]
            set fraction [expr {([dict get $record split_$name] - [dict get $record edge] + 0.6) / $burst_spacing}]
            set start [dict get $record $level]
            set moved [expr {$start + ([dict get $next $level] - $start) * min(1.0, $fraction)}]
            set input [expr {$decided ? max($start, $moved) : min($start, $moved)}]
            set entry [list $input $decided]
            if {$name eq "e"} {
                set positions [list [dict get $record trim_level]]
                if {$index in $loads} {
                    lappend positions [dict get $next trim_level]
                }
                set trim_level [expr {$decided ? [tcl::mathfunc::max {*}$positions] : [tcl::mathfunc::min {*}$positions]}]
                lappend entry [expr {1024 + $trim_level / $dac_step_nominal}]
            }
            dict lappend decisions $name $entry
            lappend row [format %.4e $input] $decided
        }
        if {[dict get $record split_e] ne ""} {
            lappend row [format %.2f [lindex [dict get $decisions e] end 2]]
        }
        lappend table $row
    }
    lassign [cut_region [offset::region_start {-25e-3 25e-3 8e-6 40e-6}] [dict get $decisions e]] region contradictions

    set handle [open burst.txt w]
    puts $handle "# edge_ns, then input V and decision for CMP_E, CMP_X1, CMP_X2 (- unresolved), DAC_O position"
    foreach row $table {
        puts $handle [join $row " "]
    }
    close $handle
    foreach name {x1 x2} {
        if {[dict get $decisions $name] eq ""} {
            error "CMP_[string toupper $name] resolved no decision in the burst"
        }
    }
    return [dict create region [offset::region_estimate $region] contradictions $contradictions \
        unresolved $unresolved x1 [offset::bracket [dict get $decisions x1]] \
        x2 [offset::bracket [dict get $decisions x2]] table $table records $records]
}

# The CMP_E region from the records so far, each decision at its pre-edge
# readings alone, for steering the next code.
proc codes::burst_region {region records} {
    variable dac_step_nominal
    set entries {}
    foreach record $records {
        if {[dict exists $record split_e] && [dict get $record split_e] ne ""} {
            lappend entries [list [dict get $record error_level] [dict get $record decided_e] \
                [expr {1024 + [dict get $record trim_level] / $dac_step_nominal}]]
        }
    }
    return [lindex [cut_region [offset::region_start {-25e-3 25e-3 8e-6 40e-6}] $entries] 0]
}

# Cuts a region by {input decision position} entries; a cut that would
# empty it is counted and left out.
proc codes::cut_region {region entries} {
    set contradictions 0
    foreach entry $entries {
        lassign $entry input decided position
        if {[catch {offset::region_cut $region $input $position $decided} cut]} {
            incr contradictions
        } else {
            set region $cut
        }
    }
    return [list $region $contradictions]
}

# ------------------------------------------------------------------ procedure
# Runs the main session through the characterisation, the burst and the two
# model calibrations, and returns the final codes, the law, the model's
# parameters with their sources and the figures. The session stays open at
# the end of the window at the first model codes. Options: max_step, reltol,
# and deck and stop for a deck of codes::deck with later edges.
proc codes::run {root dir options} {
    global env
    variable enable_edge
    variable path_window
    variable char_window
    variable mid_window
    variable phase_window
    variable gain_window
    variable first_window
    variable phase_edge
    variable gain_edge
    variable first_edge
    variable phase_lever
    variable gain_lever
    variable pilot_offset
    variable pilot_envelope
    variable char_envelope
    variable residual_frequency
    variable sum_frequency
    variable lo_frequency
    variable saves
    variable bb
    variable error
    variable r1
    variable r2
    variable x1
    variable x2
    variable lo_q
    variable lo_x
    variable trim
    variable dac_step_nominal

    set max_step [dict get $options max_step]
    set reltol [dict get $options reltol]
    set model_dir [file join $dir model]

    if {[dict exists $options deck]} {
        set deck [dict get $options deck]
        set stop [dict get $options stop]
    } else {
        set deck [run::deck stage [deck $root $reltol]]
        set stop [lindex [dict get [irr_plan] irr] 2]
    }
    set session [run::open_session $deck stage.log $stop $saves $max_step]
    set started [clock milliseconds]
    run::advance $session [expr {$enable_edge - 2}] [concat $run::operating_lines \
        [list "let trim_wave = $trim" "meas tran trim_1024 find trim_wave at=[ns [expr {$enable_edge - 3}]]"]]
    run::check_operating_point $run::log

    # The I path alone at the pilot's frequency, and at the residual
    # frequency. The fit's straight line takes up any slow drift.
    lassign $path_window from to
    run::advance $session [lindex $char_window 1] [concat \
        [split [measure::fit path6 $bb $pilot_offset [ns $from] [ns $to]] \n] \
        [split [measure::fit error6 $error $pilot_offset [ns $from] [ns $to]] \n] \
        [tone path $bb $residual_frequency $char_window] \
        [tone path_e $error $residual_frequency $char_window]]
    set path6 [measure::fit_phasor $run::log path6 $pilot_offset [ns $from] [ns $to]]
    set error6 [measure::fit_phasor $run::log error6 $pilot_offset [ns $from] [ns $to]]
    set path [phasor path $char_window]
    set path_e [phasor path_e $char_window]

    # Lever arms. DAC_O moves 256 codes down at the phase lever and is read
    # settled in the gain lever's window, for its step at the trim gates.
    run::preset $session [expr {1024 + $phase_lever}] 1024 768
    run::advance $session [lindex $phase_window 1] [tone residual_1 $bb $residual_frequency $phase_window]
    run::preset $session 1024 [expr {1024 + $gain_lever}] 768
    run::advance $session [lindex $gain_window 1] [concat \
        [tone residual_2 $bb $residual_frequency $gain_window] \
        [level_lines trim_768 $trim $gain_window]]

    # mid codes
    run::preset $session 1024 1024 1024
    run::advance $session [lindex $mid_window 1] [concat \
        [tone residual_0 $bb $residual_frequency $mid_window] \
        [tone sum $error $sum_frequency $mid_window] \
        [regressor_lines mid $mid_window]]

    set burst [burst $session]

    # ------------------------------------------------------------------ parameters
    set windows [list mid $mid_window phase $phase_window gain $gain_window]
    set codes_of [dict create mid {1024 1024} phase [list [expr {1024 + $phase_lever}] 1024] \
        gain [list 1024 [expr {1024 + $gain_lever}]]]
    set rho_points {}
    foreach name {mid phase gain} index {0 1 2} {
        lappend rho_points [list [dict get $codes_of $name] \
            [model::rho $path [phasor residual_$index [dict get $windows $name]]]]
    }

    # gain to bb per volt of envelope, and the antialias response, at the pilot
    set gain_i [expr {[magnitude $path6] / $char_envelope}]
    lassign [model::ratio $error6 $path6] aa_re aa_im
    set error_gain [list [expr {$gain_i * $aa_re}] [expr {$gain_i * $aa_im}]]

    # Regressor gains in the burst's chop state, at the pilot frequency,
    # from each regressor's readings against its envelope. The mid window
    # reads them at 41 MHz in the same state, and their ratio carries the
    # other state's 41 MHz readings of the first-codes window to the pilot.
    # The first calibration takes the other state's gains as these inverted.
    set half [expr {$env(SIGNOFF_VDD) / 2}]
    set state_a [expr {[measure::value $run::log chop_mid] > $half ? "high" : "low"}]
    set state_b [expr {$state_a eq "high" ? "low" : "high"}]
    foreach name {x1 x2} {
        set gain(${name}_$state_a) [burst_gain $name [dict get $burst records]]
        set correction($name) [model::ratio $gain(${name}_$state_a) [regressor_gain $name mid $path_e $error_gain {1 0}]]
        set gain(${name}_$state_b) [lmap part $gain(${name}_$state_a) {expr {-$part}}]
    }

    # The sum product at CMP_E's input over the I path at bb, per volt of
    # envelope, taken from 451 to 416.1 MHz by the cube of the frequencies:
    # bbload's pole and the two antialias sections all lie far below both.
    set sum_amplitude [magnitude [phasor sum $mid_window]]
    set alias_ratio [expr {$sum_amplitude / $char_envelope / $gain_i * ($sum_frequency / 416.1e6) ** 3}]

    # The burst's trim step is per code of the nominal DAC step, so it is
    # scaled to this run's DAC step.
    set estimate [dict get $burst region]
    set dac_step [expr {([measure::value $run::log trim_768] - [measure::value $run::log trim_1024]) / -256.0}]
    set trim_step [expr {[dict get $estimate step] * $dac_step / $dac_step_nominal}]
    set parameters [dict create gain_i $gain_i aa_re $aa_re aa_im $aa_im alias_ratio $alias_ratio \
        cmp_e_offset [expr {[dict get $estimate offset] + [dict get $estimate step]
            * [measure::value $run::log trim_1024] / $dac_step_nominal}] trim_step $trim_step \
        vdd $env(SIGNOFF_VDD) mx1_chop_dc 0.0 mx2_chop_dc 0.0]

    # A regressor comparator's offset is the middle of its bracket, and its
    # far end bounds the offset for the regressor ratio. A bracket left open
    # puts the offset beyond the largest input swept, which the model takes;
    # such a bracket has no far end, so the ratio's bound is zero.
    foreach name {x1 x2} {
        set bracket [dict get $burst $name]
        set column [expr {$name eq "x1" ? 3 : 5}]
        set swept [tcl::mathfunc::max {*}[lmap row [dict get $burst table] {
            set value [lindex $row $column]
            if {$value eq "-"} continue
            expr {abs($value)}
        }]]
        if {[dict get $bracket centre] ne ""} {
            set offset [dict get $bracket centre]
            set far [expr {abs($offset) + [dict get $bracket width] / 2.0}]
        } elseif {[dict get $bracket low] ne ""} {
            set offset [expr {max([dict get $bracket low], $swept)}]
            set far Inf
        } elseif {[dict get $bracket high] ne ""} {
            set offset [expr {min([dict get $bracket high], -$swept)}]
            set far Inf
        } else {
            error "CMP_[string toupper $name] made no decision in the burst"
        }
        dict set parameters cmp_${name}_offset $offset
        dict set far_offset $name $far
    }

    # ------------------------------------------------------------------ first calibration
    set parameters [dict merge $parameters [gain_parameters [array get gain]] [law $rho_points]]
    set first [model::calibrate $root $model_dir $parameters first]
    set first_codes [lmap name {phase gain} {dac_code [dict get $first ${name}_code]}]
    run::preset $session {*}$first_codes 1024
    run::advance $session [lindex $first_window 1] [concat \
        [tone residual_3 $bb $residual_frequency $first_window] \
        [regressor_lines first $first_window]]
    if {([measure::value $run::log chop_first] > $half) == ($state_a eq "high")} {
        error "the chop did not toggle between the mid and first-codes windows"
    }
    lappend rho_points [list $first_codes [model::rho $path [phasor residual_3 $first_window]]]
    set law [law $rho_points]

    # The first-codes window's regressors, turned back by D3's phase there,
    # which the law gives: the model turns them by the same phase.
    set angle [expr {([lindex [law_at $law $first_codes] 0] - [dict get $law q_phase_deg]) * acos(-1) / 360.0}]
    set back [list [expr {cos($angle)}] [expr {-sin($angle)}]]
    foreach name {x1 x2} {
        set gain(${name}_$state_b) [times [regressor_gain $name first $path_e $error_gain $correction($name)] $back]
    }

    # the regressor mixers' output DC that flips with the chop
    foreach name {x1 x2} {
        set step [expr {([measure::value $run::log m${name}_first] - [measure::value $run::log m${name}_mid]) / 2.0}]
        dict set parameters m${name}_chop_dc [expr {$state_b eq "high" ? $step : -$step}]
    }

    # D2 against D3 at the LO ports, regressor mixers running
    set lo_skew {}
    foreach window {mid first} {
        lappend lo_skew [measure::wrap_deg [expr {[angle [phasor lo_q_$window [set ${window}_window]]]
            - [angle [phasor lo_x_$window [set ${window}_window]]]}]]
    }

    # ------------------------------------------------------------------ second calibration
    set parameters [dict merge $parameters [gain_parameters [array get gain]] $law]
    set second [model::calibrate $root $model_dir $parameters second]
    set final [lmap name {phase gain offset} {dac_code [dict get $second ${name}_code]}]

    return [dict create session $session parameters $parameters law $law first $first second $second \
        final $final first_codes $first_codes rho_points $rho_points burst $burst path $path path6 $path6 \
        dac_step $dac_step trim_1024 [measure::value $run::log trim_1024] correction [array get correction] \
        lo_skew $lo_skew far_offset $far_offset \
        seconds [expr {([clock milliseconds] - $started) / 1000}]]
}

# A regressor's complex gain from the envelope to its comparator's input
# at the pilot frequency, from its readings before each burst edge, by a
# least-squares fit of a straight line and the envelope's two parts. The
# burst's envelope is 2 x i_level at the I input, at the burst phase, and
# +j times 0.8 of that at the Q input, which is the whole Q stimulus, so
# the fitted gain already holds what the model's first-IF error adds.
proc codes::burst_gain {name records} {
    variable burst_levels
    variable burst_phase
    variable pilot_offset
    lassign $burst_levels i_level q_level
    set level [expr {$name eq "x1" ? "r1_level" : "r2_level"}]
    set amplitude [expr {2.0 * ($name eq "x1" ? $i_level : $q_level)}]
    set shift [expr {($burst_phase + ($name eq "x1" ? 0 : 90)) * acos(-1) / 180.0}]
    set omega [expr {2.0 * acos(-1) * $pilot_offset}]
    set times [lmap record $records {expr {([dict get $record edge] - 0.6) * 1e-9}}]
    set middle [expr {([lindex $times 0] + [lindex $times end]) / 2.0}]
    set rows {}
    foreach record $records time $times {
        set angle [expr {$omega * $time + $shift}]
        lappend rows [list 1.0 [expr {($time - $middle) * 1e9}] [expr {$amplitude * cos($angle)}] \
            [expr {-$amplitude * sin($angle)}] [dict get $record $level]]
    }
    set normal {}
    set right {}
    foreach i {0 1 2 3} {
        set row {}
        foreach j {0 1 2 3} {
            lappend row [tcl::mathop::+ {*}[lmap data $rows {expr {[lindex $data $i] * [lindex $data $j]}}]]
        }
        lappend normal $row
        lappend right [tcl::mathop::+ {*}[lmap data $rows {expr {[lindex $data $i] * [lindex $data 4]}}]]
    }
    lassign [measure::solve $normal $right] level slope real imaginary
    return [list $real $imaginary]
}

# Measure lines of one window for the regressors, the LO ports, the regressor
# mixers' output DC and the chop level.
proc codes::regressor_lines {window span} {
    foreach name {r1 r2 x1 x2 lo_q lo_x residual_frequency lo_frequency} {
        variable $name
    }
    return [concat \
        [tone x1_$window $r1 $residual_frequency $span] \
        [tone x2_$window $r2 $residual_frequency $span] \
        [tone lo_q_$window $lo_q $lo_frequency $span] \
        [tone lo_x_$window $lo_x $lo_frequency $span] \
        [level_lines mx1_$window $x1 $span] [level_lines mx2_$window $x2 $span] \
        [list "meas tran chop_$window find v(xdut.chop) at=[ns [lindex $span 0]]"]]
}

# A regressor's complex gain from the envelope to its comparator's input:
# its 41 MHz ratio to the I path at CMP_E's input, times the error path's
# gain and the correction to the pilot. MX2's envelope is +j times the I
# envelope for an image tone, with the bench's first-IF error on top, which
# the model applies itself.
proc codes::regressor_gain {name window path_e error_gain correction} {
    set span [set [namespace current]::${window}_window]
    set ratio [model::ratio [phasor ${name}_$window $span] $path_e]
    if {$name eq "x2"} {
        set q_if [list [expr {10 ** (0.5 / 20) * cos(5 * acos(-1) / 180)}] \
            [expr {10 ** (0.5 / 20) * sin(5 * acos(-1) / 180)}]]
        set ratio [model::ratio $ratio [list [expr {-[lindex $q_if 1]}] [lindex $q_if 0]]]
    }
    return [times [times $ratio $error_gain] $correction]
}

proc codes::gain_parameters {gains} {
    set result {}
    dict for {name value} $gains {
        dict set result ${name}_re [lindex $value 0]
        dict set result ${name}_im [lindex $value 1]
    }
    return $result
}

# ------------------------------------------------------------------ report
proc codes::span_text {name window} {
    return [format "%s %.0f-%.0f ns" $name {*}$window]
}

# The source of each model parameter, one line each.
proc codes::sources {} {
    foreach name {path_window char_window mid_window phase_window \
            gain_window first_window} {
        variable $name
    }
    set pilot [span_text "pilot window" $path_window]
    set char [span_text "I window" $char_window]
    set mid [span_text "mid window" $mid_window]
    set phase [span_text "phase lever window" $phase_window]
    set gain [span_text "gain lever window" $gain_window]
    set first [span_text "first-codes window" $first_window]
    return [dict create \
        gain_i           "$pilot, 211.1 MHz at 10 mV on I alone, bb" \
        aa_re            "$pilot, CMP_E input over bb" \
        aa_im            "$pilot, CMP_E input over bb" \
        alias_ratio      "$mid, 451 MHz at CMP_E input, cubed to 416.1 MHz" \
        x1_low_re        "burst or $first, whichever has chop low, MX1 at CMP_X1: in the burst against its envelope at the pilot, in the window at 41 MHz over the I path at CMP_E ($char), carried to the pilot by the burst's ratio to the $mid" \
        x1_low_im        "as x1_low_re" \
        x1_high_re       "burst or $first, whichever has chop high, as x1_low_re" \
        x1_high_im       "as x1_high_re" \
        x2_low_re        "burst or $first, chop low, MX2 at CMP_X2, as x1_low_re" \
        x2_low_im        "as x2_low_re" \
        x2_high_re       "burst or $first, chop high, as x2_low_re" \
        x2_high_im       "as x2_high_re" \
        mx1_chop_dc      "MX1 output DC, $mid and $first" \
        mx2_chop_dc      "MX2 output DC, $mid and $first" \
        cmp_e_offset     "burst, CMP_E decisions against its input and DAC_O code" \
        trim_step        "burst, CMP_E decisions against its input and DAC_O code" \
        cmp_x1_offset    "burst, CMP_X1 decisions against its input" \
        cmp_x2_offset    "burst, CMP_X2 decisions against its input" \
        vdd              "the corner's supply" \
        anchor_phase     "mid codes" \
        anchor_gain      "mid codes" \
        q_phase_deg      "$mid over $char, 246 MHz" \
        q_gain_db        "$mid over $char, 246 MHz" \
        phase_slope      "$phase, with $first for the curve" \
        phase_gain_slope "$gain" \
        phase_curve      "$phase and $first" \
        gain_slope       "$gain, with $first for the curve" \
        gain_phase_slope "$phase" \
        gain_curve       "$gain and $first"]
}

# Regressor amplitude at each regressor comparator with the pilot, in the
# weaker chop state, over the comparator's offset and the regressor mixer's
# chop-dependent offset: {amplitude offset ratio bound}, where the bound
# takes the far end of the offset's bracket.
proc codes::regressor_ratios {parameters far_offset} {
    variable pilot_envelope
    set ratios {}
    foreach name {x1 x2} {
        set envelope [expr {$name eq "x1" ? $pilot_envelope : $pilot_envelope * 10 ** (0.5 / 20)}]
        set amplitude [expr {$envelope * min(
            hypot([dict get $parameters ${name}_low_re], [dict get $parameters ${name}_low_im]),
            hypot([dict get $parameters ${name}_high_re], [dict get $parameters ${name}_high_im]))}]
        set mixer [expr {abs([dict get $parameters m${name}_chop_dc])}]
        set offset [expr {abs([dict get $parameters cmp_${name}_offset]) + $mixer}]
        set far [expr {[dict get $far_offset $name] + $mixer}]
        lappend ratios $name [list $amplitude $offset [expr {$amplitude / max($offset, 1e-9)}] \
            [expr {$amplitude / max($far, 1e-9)}]]
    }
    return $ratios
}

proc codes::report {result} {
    set parameters [dict get $result parameters]
    puts "Model parameters, each from this run at this corner and seed:"
    set sources [sources]
    dict for {name value} $parameters {
        puts [format "  %-17s %14.6g   %s" $name $value [dict get $sources $name]]
    }

    # the burst's region is in code units of the nominal DAC step
    set estimate [dict get $result burst region]
    set scale [expr {[dict get $result dac_step] / $codes::dac_step_nominal}]
    set offset [dict get $parameters cmp_e_offset]
    set step [dict get $parameters trim_step]
    puts [format "dac_o_step_uv = %.3f" [expr {1e6 * [dict get $result dac_step]}]]
    puts [format "cmp_e_offset_mv = %.4f" [expr {1e3 * $offset}]]
    puts [format "cmp_e_offset_spread_mv = %.4f" [expr {1e3 * ([dict get $estimate offset_high] - [dict get $estimate offset_low])}]]
    puts [format "trim_step_uv = %.4f" [expr {1e6 * $step}]]
    puts [format "trim_step_spread_uv = %.4f" [expr {1e6 * $scale * ([dict get $estimate step_high] - [dict get $estimate step_low])}]]
    puts [format "trip_code_burst = %.1f" [expr {1024 - $offset / $step}]]
    puts [format "burst_contradictions = %d" [dict get $result burst contradictions]]
    dict for {name count} [dict get $result burst unresolved] {
        puts [format "burst_unresolved_%s = %d" $name $count]
    }
    foreach name {x1 x2} {
        set bracket [dict get $result burst $name]
        if {[dict get $bracket centre] eq ""} {
            # an open bracket: the offset lies beyond every input swept, and
            # the model takes the bound (codes::run)
            puts "CMP_[string toupper $name]'s bracket is open: its offset lies beyond the inputs that the burst swept."
            puts [format "cmp_%s_offset_mv = %.4f" $name [expr {1e3 * [dict get $parameters cmp_${name}_offset]}]]
            puts [format "cmp_%s_bracket_open = 1" $name]
        } else {
            puts [format "cmp_%s_offset_mv = %.4f" $name [expr {1e3 * [dict get $bracket centre]}]]
            puts [format "cmp_%s_bracket_mv = %.4f" $name [expr {1e3 * [dict get $bracket width]}]]
        }
        puts [format "cmp_%s_violations = %d" $name [dict get $bracket violations]]
    }

    set worst inf
    set bound inf
    dict for {name figures} [regressor_ratios $parameters [dict get $result far_offset]] {
        lassign $figures amplitude offset ratio far
        puts [format "regressor_%s_mv = %.3f" $name [expr {1e3 * $amplitude}]]
        puts [format "regressor_%s_offset_mv = %.3f" $name [expr {1e3 * $offset}]]
        puts [format "regressor_%s_ratio = %.3f" $name $ratio]
        set worst [expr {min($worst, $ratio)}]
        set bound [expr {min($bound, $far)}]
    }
    puts [format "regressor_ratio = %.3f" $worst]
    puts [format "regressor_ratio_bound = %.3f" $bound]

    # the regressors' correction from 41 MHz to the pilot
    dict for {name value} [dict get $result correction] {
        puts [format "%s_correction = %.4f at %.2f deg" $name [magnitude $value] [angle $value]]
    }

    lassign [dict get $result lo_skew] mid first
    puts [format "lo_skew_mid_deg = %.3f" $mid]
    puts [format "lo_skew_first_deg = %.3f" $first]
    puts [format "lo_skew_deg = %.3f" [expr {max(abs($mid), abs($first))}]]

    lassign [dict get $result first_codes] phase gain
    puts [format "first_phase = %d" $phase]
    puts [format "first_gain = %d" $gain]
    lassign [dict get $result final] phase gain offset
    puts [format "code_phase = %d" $phase]
    puts [format "code_gain = %d" $gain]
    puts [format "code_offset = %d" $offset]
    set second [dict get $result second]
    puts [format "model_irr_before_db = %.2f" [dict get $second irr_before_db]]
    puts [format "model_irr_after_db = %.2f" [dict get $second irr_after_db]]
    puts [format "model_converge_ms = %.4f" [dict get $second converge_ms]]
    puts [format "phase_step_deg = %.4f" [expr {abs([dict get $parameters phase_slope])}]]
    puts [format "gain_step_db = %.6f" [expr {abs([dict get $parameters gain_slope])}]]
}
