# ----------------------------------------------------------------------------
# stimulus.tcl
# Whole-stage deck text for the command benches
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval stimulus {}

proc stimulus::weaver_tones {} {
    return "xtones if_i_p if_i_n if_q_p if_q_n weaver_tones"
}

proc stimulus::image_tones {frequency} {
    return "xtones if_i_p if_i_n if_q_p if_q_n image_tone frequency=$frequency"
}

proc stimulus::top_ports {root} {
    set handle [open [file join $root circuits kolweave.spice]]
    set text [read $handle]
    close $handle
    if {![regexp {\.subckt kolweave ([^\n]+(\n\+[^\n]+)*)} $text -> ports]} {
        error "no kolweave subcircuit in circuits/kolweave.spice"
    }
    return [string map {"\n+" " "} $ports]
}

# Preset code lines from a schedule of {edge_ns phase gain offset}. Each code
# is in place 20 ns before its clock edge.
proc stimulus::presets {schedule} {
    set lines {}
    foreach name {phase gain offset} column {1 2 3} {
        for {set bit 0} {$bit < 11} {incr bit} {
            set steps {}
            foreach entry $schedule {
                lappend steps [expr {[lindex $entry 0] - 20}] \
                    [expr {(([lindex $entry $column] >> $bit) & 1) ? "{vdd}" : "0"}]
            }
            lappend lines "vpreset_$name$bit preset_$name$bit 0 [stepped_pwl $steps]"
        }
    }
    return [join $lines \n]
}

# A whole deck: the stage, LO2, the given tones, clock and controls. With
# calibrate 0 the preset line stays high, so each scheduled code holds from
# its edge. With calibrate 1 the first code is preset and the engine runs.
# A command bench includes signoff's header and cells by path and compiles
# engine.vvp into its run folder. A plain deck leaves models and cells to
# signoff and copies the engine given under $ROOT into its run folder.
# ngspice lowercases the d_cosim path, so the engine is always opened by a
# relative lowercase name from the run folder.
proc stimulus::deck {root tones schedule calibrate stop controls {engine ""} {saves ""}} {
    global env
    if {$engine eq ""} {
        set includes [list \
            ".include $env(SIGNOFF_HEADER)" \
            ".include $env(SIGNOFF_NETLIST)" \
            ".include [file join $root circuits kolweave.spice]" \
            ".include [file join $root rtl sslms_logic.spice]" \
            ".include [file join $root benches sources.spice]"]
        set copy {}
    } else {
        set includes [list \
            ".include \$ROOT/circuits/kolweave.spice" \
            ".include \$ROOT/rtl/sslms_logic.spice" \
            ".include \$ROOT/benches/sources.spice"]
        set copy [list "shell cp \"$engine\" engine.vvp"]
    }
    set first_edge [lindex $schedule 0 0]
    if {$calibrate} {
        set preset "pwl(0 {vdd} [expr {$first_edge + 100}]n {vdd} [expr {$first_edge + 100.2}]n 0)"
        set calibrate_level "{vdd}"
    } else {
        set preset "dc {vdd}"
        set calibrate_level 0
    }
    return [join [list \
        "* kolweave whole stage" \
        {*}$includes \
        ".model sslms_vvp d_cosim simulation=\"ivlng\" sim_args=\[\"engine.vvp\"\]" \
        "* KLU takes about 44 % off a whole-stage run here, and bypass 19 %" \
        ".options reltol=1e-4 bypass=1 klu" \
        "" \
        [wrapped xdut [concat [top_ports $root] kolweave]] \
        "vdd       vdd 0 {vdd}" \
        "vss       vss 0 0" \
        "iref      vdd iref dc 20u" \
        "xlo       lo2_i_p lo2_i_n lo2_q_p lo2_q_n lo2_source common={vdd/2}" \
        $tones \
        "* next stage at bb" \
        "cnext_p   bb_p 0 0.2p" \
        "cnext_n   bb_n 0 0.2p" \
        "* An extra clock pulse at 10 ns, while reset_n is low, applies the" \
        "* engine's asynchronous reset, because a reset low from time zero has" \
        "* no edge in the co-simulation and would leave the sequencer unknown." \
        "vreset_clock clock_pulse 0 pwl(0 0 9.5n 0 10.5n {vdd} 29.5n {vdd} 30.5n 0)" \
        "vclock    clock_source clock_pulse pulse(0 {vdd} 49.5n 1n 1n 99n 200n)" \
        "rclock    clock_source clk 50" \
        "vreset    reset_n 0 pwl(0 0 20n 0 20.2n {vdd})" \
        "vcalibrate calibrate 0 dc $calibrate_level" \
        "vpreset   preset 0 $preset" \
        [presets $schedule] \
        "" \
        ".control" \
        {*}$copy \
        "save v(bb_p) v(bb_n) v(xdut.e_p) v(xdut.e_n) v(vdd) i(vdd) $saves" \
        "tran 0.05n $stop 0 0.2n" \
        "* The tones are AC coupled, so the bb offset at the operating point" \
        "* depends on the circuit and its mismatch draw alone." \
        "let op_offset = v(bb_p)\[0\] - v(bb_n)\[0\]" \
        "print op_offset" \
        $controls \
        ".endc" \
        ".end"] \n]
}
