# ----------------------------------------------------------------------------
# trip.tcl
# CMP_E trip code against DAC_O by binary search
# ----------------------------------------------------------------------------
# Runs as a command bench of signoff in the whole stage at typical, with no
# tones, the engine's sequencer on and its codes preset. A higher DAC_O code
# makes CMP_E decide high more often, so the trip code is the lowest code at
# which it decides high.
#
#   tclsh scripts/trip.tcl                 on the characterisation burst's
#                                          clock against 5 MHz
#   tclsh scripts/trip.tcl -reset NS       each code held 205 ns, then one
#                                          reset phase of NS before the decision

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts codes.tcl]

run::environment trip
set options [dict merge {-reset "" -reltol 1e-3 -max_step "" -clock_grid ""} $argv]
if {[dict size $options] != 4} {
    puts stderr "trip: unknown option in $argv"
    exit 2
}
set reset [dict get $options -reset]
set dir $env(SIGNOFF_DIR)

# ------------------------------------------------------------------ clock plan
# A search is 12 decisions. Each step loads its code at one edge and decides
# at a later one, {load decide} in ns; the held search adds an edge that ends
# the reset phase before the decision.
proc plan {first spacing decide} {
    set steps {}
    for {set step 0} {$step < 12} {incr step} {
        set load [expr {$first + $spacing * $step}]
        lappend steps [list $load [expr {$load + $decide}]]
    }
    return $steps
}

# The fast search loads each code at one edge of the burst's clock and
# decides at the next, 8 ns later with 5 ns pulses; the slow one decides
# 200 ns after the load on pulses of 100 ns, as the 5 MHz clock does. The
# clock source carries the burst's 50 ps points over every edge.
set edges {27}
if {$reset eq ""} {
    set fast [plan 60 24 $codes::burst_spacing]
    set searches [dict create fast $fast slow [plan [expr {60 + 12 * 24 + 20}] 400 200]]
    dict for {name steps} $searches {
        set width [expr {$name eq "fast" ? $codes::burst_width : 100}]
        foreach step $steps {
            lappend edges [list [lindex $step 0] $width] [list [lindex $step 1] $width]
        }
    }
    set grid $codes::clock_grid
} else {
    if {![string is double -strict $reset] || $reset < 6 || $reset > 200} {
        puts stderr "trip: a reset phase of $reset ns is outside 6 to 200"
        exit 2
    }
    set searches [dict create held [plan 60 225 205]]
    foreach step [dict get $searches held] {
        lassign $step load decide
        lappend edges $load
        set before [expr {$decide - $reset - 5}]
        if {$before > $load + 5} {
            lappend edges $before
        }
        lappend edges $decide
    }
    set grid [dict get $options -clock_grid]
}
set stop [expr {[lindex $edges end 0] + 105}]

# ------------------------------------------------------------------ run
run::prepare $dir [list CHOP_START=15]
cd $dir
set deck [run::deck trip [stimulus::deck $root -edges $edges -calibrate 1 -reltol [dict get $options -reltol] \
    -clock_grid $grid]]
set main [run::open_session $deck trip.log $stop \
    "v(bb_p) v(bb_n) v(xdut.sign_error) v(xdut.e_p) v(xdut.e_n) v(xdut.dac_offset) v(xdut.dac_offset_mid)" \
    [expr {[dict get $options -max_step] ne "" ? [dict get $options -max_step] : ($reset eq "" ? "0.1n" : "0.2n")}]]

proc decision {session steps name code} {
    global env step_count
    set step [incr step_count($name)]
    lassign [lindex $steps [expr {$step - 1}]] load decide
    run::preset $session 1024 1024 $code
    set read [expr {$decide + 3}]
    set before [run::ns [expr {$decide - 1}]]
    run::advance $session $read [list "meas tran ${name}_$step find v(xdut.sign_error) at=[run::ns $read]" \
        "let input_level = v(xdut.e_p) - v(xdut.e_n)" "meas tran ${name}_input_$step find input_level at=$before" \
        "let trim_level = v(xdut.dac_offset) - v(xdut.dac_offset_mid)" \
        "meas tran ${name}_trim_$step find trim_level at=$before"]
    return [expr {[measure::value $run::log ${name}_$step] > $env(SIGNOFF_VDD) / 2}]
}

run::advance $main 50 $run::operating_lines
run::check_operating_point $run::log
dict for {name steps} $searches {
    set trip($name) [model::bisect [list decision $main $steps $name]]
}
session::close $main

# ------------------------------------------------------------------ figures
if {$reset eq ""} {
    puts "CMP_E's trip code, each code loaded at one edge and decided at the next:"
    puts "8 ns later on the characterisation burst's clock, 200 ns later as at 5 MHz."
    puts [format "trip_code_fast = %d" $trip(fast)]
    puts [format "trip_code_slow = %d" $trip(slow)]
    puts [format "trip_delta = %d" [expr {abs($trip(fast) - $trip(slow))}]]
} else {
    puts "CMP_E's trip code, each code held 205 ns with $reset ns of reset before the decision."
    puts [format "trip_code = %d" $trip(held)]
    puts [format "reset_ns = %s" $reset]
}
puts [format "stage_us = %.3f" [expr {$stop / 1000.0}]]
