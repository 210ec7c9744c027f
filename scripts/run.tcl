# ----------------------------------------------------------------------------
# run.tcl
# Run folder, batch runs and the piped whole-stage session
# ----------------------------------------------------------------------------

foreach script {measure stimulus session} {
    source [file join [file dirname [file normalize [info script]]] $script.tcl]
}

namespace eval run {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Gmin stepping can end on a false operating point here (ss: iref at
    # 5 mV and bb at 0.07 V), so every run finds its operating point by a
    # transient of 10 us from rest alone, the power-up of the stage.
    variable optran "optran 0 0 0 100n 10u 0"

    # bb offset and common mode at the first point of a transient
    variable operating_lines [list \
        "let operating_offset = v(bb_p)\[0\] - v(bb_n)\[0\]" "print operating_offset" \
        "let operating_common = (v(bb_p)\[0\] + v(bb_n)\[0\]) / 2" "print operating_common"]

    # the piped session: its log, the end of its transient and its step
    variable log ""
    variable started 0
    variable stop 0
    variable max_step 0.2n
}

# ------------------------------------------------------------------ environment
# A bench runs through signoff, which sets these.
proc run::environment {name} {
    global env
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            puts stderr "$name: $variable is not set; run this bench through signoff"
            exit 2
        }
    }
}

proc run::seed {} {
    global env
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        return $env(SIGNOFF_SEED)
    }
    return none
}

# The engine for d_cosim in the run folder and signoff's one-thread
# settings. ngspice opens the engine by a relative name from the folder.
proc run::prepare {dir {settings {}}} {
    variable root
    exec tclsh [file join $root scripts engine.tcl] [file join $dir engine.vvp] {*}$settings 2>@ stderr
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
}

proc run::ns {value} {
    return [format %.3fn $value]
}

# ------------------------------------------------------------------ batch runs
proc run::deck {name text} {
    set handle [open $name.sp w]
    puts $handle $text
    close $handle
    return $name.sp
}

# A deck with its own control lines, run in the background into its log.
proc run::start {name text controls} {
    set handle [open $name.sp w]
    puts $handle [string map [list "\n.end" "\n.control\n[join $controls \n]\n.endc\n.end"] $text]
    close $handle
    return [open |[list ngspice -b $name.sp >& $name.log] w]
}

proc run::finish {name pipe} {
    if {[catch {close $pipe}]} {
        error "the run $name failed ($name.log)"
    }
    set handle [open $name.log]
    set text [read $handle]
    close $handle
    check_operating_point $text
    return $text
}

# A false operating point (the first cut's sat with bb at 0.18 V and every
# bias node off) recovers within the transient and voids the early windows,
# so each run's bb common mode at time zero must sit where the mixers put it.
proc run::check_operating_point {text} {
    global env
    set common [measure::value $text operating_common]
    if {$common < 1.0 || $common > $env(SIGNOFF_VDD) - 0.1} {
        error [format "bb common mode at the operating point is %.3f V, not a working stage" $common]
    }
}

# ------------------------------------------------------------------ session
# The main run of a bench: one process whose transient runs to stop_ns,
# halting at the end of each window.
proc run::open_session {deck log_name stop_ns saves {max_step 0.2n}} {
    variable optran
    variable log ""
    variable started 0
    variable stop $stop_ns
    set run::max_step $max_step
    set session [session::open $deck $log_name]
    session::command $session "set xtrtol=7"
    session::command $session $optran
    session::command $session "save $saves"
    return $session
}

# Runs the transient on to the given time and measures the given lines there.
proc run::advance {session until lines} {
    variable log
    variable started
    variable stop
    variable max_step
    session::command $session "delete all"
    session::command $session "stop when time > [ns [expr {$until + 0.5}]]"
    append log [session::command $session [expr {$started ? "resume" : "tran 0.05n [ns $stop] 0 $max_step"}]]
    set started 1
    foreach line $lines {
        append log [session::command $session $line] \n
    }
}

# The preset sources, which the engine loads at each clock edge.
proc run::preset {session phase gain {offset 1024}} {
    global env
    foreach name {phase gain offset} code [list $phase $gain $offset] {
        for {set bit 0} {$bit < 11} {incr bit} {
            set level [expr {(($code >> $bit) & 1) ? $env(SIGNOFF_VDD) : 0}]
            session::command $session "alter vpreset_$name$bit dc = $level"
        }
    }
}

# measure::tone's control lines, one a session command
proc run::tone_lines {args} {
    return [split [measure::tone {*}$args] \n]
}
