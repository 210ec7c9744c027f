# ----------------------------------------------------------------------------
# stimulus.tcl
# Whole-stage deck text and gated tones for the stage bench
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval stimulus {
    # First-IF tones at each input pin: amplitude and phase in degrees. The Q
    # input carries the bench's first-IF error of +0.5 dB and +5 degrees, and
    # a positive sequence has Q lagging I by 90 degrees. The pilot is an image
    # tone at three times the level.
    variable kinds {
        desired {if_i_p {5m 90}  if_i_n {5m 270}  if_q_p {5.296m 5}    if_q_n {5.296m 185}}
        image   {if_i_p {5m 90}  if_i_n {5m 270}  if_q_p {5.296m 185}  if_q_n {5.296m 5}}
        pilot   {if_i_p {15m 90} if_i_n {15m 270} if_q_p {15.889m 185} if_q_n {15.889m 5}}
    }
}

# Registers a tone kind, {pin {amplitude phase_deg} ...} for the four pins.
proc stimulus::kind {name table} {
    variable kinds
    foreach pin {if_i_p if_i_n if_q_p if_q_n} {
        if {![dict exists $table $pin] || [llength [dict get $table $pin]] != 2} {
            error "tone kind $name has no amplitude and phase for $pin"
        }
    }
    dict set kinds $name $table
}

# ------------------------------------------------------------------ gated tones
# The first zero crossing at or after the given time of A sin(2 pi f t + phase),
# as {time_ns crossing_count}.
proc stimulus::crossing {frequency phase after_ns} {
    set half_period_ns [expr {0.5e9 / $frequency}]
    set offset_ns [expr {$phase / 180.0 * $half_period_ns}]
    set count [expr {int(ceil(($after_ns + $offset_ns) / $half_period_ns - 1e-9))}]
    return [list [expr {$count * $half_period_ns - $offset_ns}] $count]
}

# Source lines of one tone at one pin, on from on_ns and off from off_ns (an
# empty time leaves that edge out). Each edge falls on a zero crossing of the
# tone, so the gate adds no step, and a SIN source with its delay there sits
# at zero before it. The tone is the same waveform as one running from time
# zero, and the source that ends it cancels it exactly.
proc stimulus::gated_tone {name from to frequency amplitude phase on_ns off_ns} {
    if {$on_ns eq ""} {
        set parts [list [list 0 $phase]]
    } else {
        lassign [crossing $frequency $phase $on_ns] start count
        set parts [list [list [format %.9fn $start] [expr {($count % 2) * 180}]]]
    }
    if {$off_ns ne ""} {
        lassign [crossing $frequency $phase $off_ns] start count
        lappend parts [list [format %.9fn $start] [expr {(($count + 1) % 2) * 180}]]
    }
    set lines {}
    set node $from
    set last [expr {[llength $parts] - 1}]
    foreach part $parts index [lsearch -all $parts *] {
        lassign $part delay start_phase
        set next [expr {$index == $last ? $to : "${name}_$index"}]
        lappend lines "v${name}_$index $next $node dc 0 sin(0 $amplitude $frequency $delay 0 $start_phase)"
        set node $next
    }
    return $lines
}

# Tone lines of every first-IF pin from a list of {kind frequency on_ns off_ns
# ?side?}, where kind is desired or image and side, i or q, keeps the tone on
# one input. Each pin's sources sit in series behind 50 ohm.
proc stimulus::tones {tones} {
    variable kinds
    set lines {}
    foreach pin {if_i_p if_i_n if_q_p if_q_n} {
        set mine [lmap tone $tones {
            set side [lindex $tone 4]
            if {$side ne "" && ![string match if_${side}_* $pin]} continue
            set tone
        }]
        if {$mine eq ""} {
            lappend lines "v${pin}_quiet ${pin}_source 0 0"
        }
        set node 0
        set last [expr {[llength $mine] - 1}]
        foreach tone $mine index [lsearch -all $mine *] {
            lassign $tone kind frequency on_ns off_ns
            if {![dict exists $kinds $kind]} {
                error "no tone kind $kind"
            }
            lassign [dict get $kinds $kind $pin] amplitude phase
            set next [expr {$index == $last ? "${pin}_source" : "${pin}_$index"}]
            lappend lines {*}[gated_tone ${pin}_$index $node $next $frequency \
                $amplitude $phase $on_ns $off_ns]
            set node $next
        }
        lappend lines "r$pin ${pin}_source $pin 50"
    }
    return $lines
}

# ------------------------------------------------------------------ deck
proc stimulus::release_lines {release {calibrate 0} {until ""}} {
    if {$until ne ""} {
        set from [format %.1fn $until]
        set to [format %.1fn [expr {$until + 0.2}]]
        return [list "vcalibrate calibrate 0 pwl(0 {vdd} $from {vdd} $to 0)" "vpreset   preset 0 dc {vdd}"]
    }
    if {$release eq ""} {
        return [list "vcalibrate calibrate 0 dc [expr {$calibrate ? "{vdd}" : 0}]" "vpreset   preset 0 dc {vdd}"]
    }
    set from [format %.1fn $release]
    set to [format %.1fn [expr {$release + 0.2}]]
    return [list "vcalibrate calibrate 0 dc {vdd}" "vpreset   preset 0 pwl(0 {vdd} $from {vdd} $to 0)"]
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

# DC preset bit sources at the given codes; the bench alters them.
proc stimulus::presets {phase gain offset} {
    set lines {}
    foreach name {phase gain offset} code [list $phase $gain $offset] {
        for {set bit 0} {$bit < 11} {incr bit} {
            lappend lines [format "vpreset_%s%d preset_%s%d 0 dc %s" $name $bit $name $bit \
                [expr {(($code >> $bit) & 1) ? "{vdd}" : "0"}]]
        }
    }
    return $lines
}

# Preset bit sources that step through code sets, from {{time_ns phase gain
# offset} ...} with the first at time zero. Each bit moves in 0.2 ns.
proc stimulus::preset_steps {steps} {
    if {[lindex $steps 0 0] != 0} {
        error "the first code set must start at time zero"
    }
    set lines {}
    foreach name {phase gain offset} column {1 2 3} {
        for {set bit 0} {$bit < 11} {incr bit} {
            set points ""
            set last ""
            foreach step $steps {
                set time [lindex $step 0]
                set level [expr {(([lindex $step $column] >> $bit) & 1) ? "{vdd}" : "0"}]
                if {$last eq ""} {
                    set points "0 $level"
                } elseif {$level ne $last} {
                    append points [format " %.1fn %s %.1fn %s" $time $last [expr {$time + 0.2}] $level]
                }
                set last $level
            }
            set source [expr {[llength $points] == 2 ? "dc $last" : "pwl($points)"}]
            lappend lines [format "vpreset_%s%d preset_%s%d 0 %s" $name $bit $name $bit $source]
        }
    }
    return $lines
}

# A whole-stage deck for a command bench. Options:
#   -tones   {{kind frequency on_ns off_ns} ...}, see stimulus::tones
#   -edges   clock edges in ns after the reset pulse; each loads the presets.
#            An edge is a time, for a 5 ns pulse, or {time width}, whose
#            pulse stays high for width ns between its 1 ns edges
#   -codes   {phase gain offset} of the preset sources at time zero
#   -steps   {{time_ns phase gain offset} ...}, preset sources that step
#            through code sets instead (stimulus::preset_steps)
#   -reltol  1e-3 holds with xtrtol 7, which the bench sets before tran
#   -calibrate 1 holds calibrate high with preset high, so the engine runs
#            its sequencer (regressor mixers and comparators on) and holds
#            the preset codes
#   -release time in ns at which preset falls, with calibrate high from the
#            start, so the engine calibrates from the codes held before it
#   -calibrate_until time in ns at which calibrate falls, with preset high,
#            so the sequencer runs until the next edge and then powers the
#            calibration blocks down
#   -clock_grid step in ns of extra points on the clock's waveform from
#            each rising edge to 1 ns after it. Each point is a breakpoint,
#            so the simulator takes steps no longer than this while the
#            comparators regenerate.
# The preset line is high, so every edge loads the preset sources and the
# engine holds them. The engine's view gives mid codes from time zero.
proc stimulus::deck {root args} {
    global env
    set options [dict merge {-tones {} -edges {} -codes {1024 1024 1024} -steps {} -reltol 1e-3
        -calibrate 0 -release "" -calibrate_until "" -clock_grid ""} $args]
    dict for {key value} $options {
        if {$key ni {-tones -edges -codes -steps -reltol -calibrate -release -calibrate_until -clock_grid}} {
            error "stimulus::deck has no option $key"
        }
    }

    # A pulse at 10 ns, while reset_n is low, applies the engine's
    # asynchronous reset, which has no edge in the co-simulation otherwise.
    set clock "0 0 9.5n 0 10.5n {vdd} 19.5n {vdd} 20.5n 0"
    set last 20.5
    set grid [dict get $options -clock_grid]
    foreach item [dict get $options -edges] {
        lassign [concat $item 5] edge width
        if {$width < 2 || $edge < $last + 2} {
            error "clock edge at $edge ns is too close to the one before, or narrower than 2 ns"
        }
        append clock [format " %.3fn 0" [expr {$edge - 0.5}]]
        if {$grid ne ""} {
            # points on the edge and after it, on the same waveform
            for {set time [expr {$edge - 0.5 + $grid}]} {$time < $edge + 1.5 - $grid / 2} \
                    {set time [expr {$time + $grid}]} {
                set level [expr {$time < $edge + 0.5 ? ($time - $edge + 0.5) : 1.0}]
                append clock [format " %.3fn {%.4f*vdd}" $time $level]
            }
            append clock [format " %.3fn {vdd}" [expr {$edge + 1.5}]]
        } else {
            append clock [format " %.3fn {vdd}" [expr {$edge + 0.5}]]
        }
        append clock [format " %.3fn {vdd} %.3fn 0" [expr {$edge + $width - 0.5}] [expr {$edge + $width + 0.5}]]
        set last [expr {$edge + $width + 0.5}]
    }

    return [join [list \
        "* kolweave whole stage" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root circuits kolweave.spice]" \
        ".include [file join $root rtl sslms_logic.spice]" \
        ".include [file join $root benches sources.spice]" \
        ".model sslms_vvp d_cosim simulation=\"ivlng\" sim_args=\[\"engine.vvp\"\]" \
        ".options reltol=[dict get $options -reltol] bypass=1 klu" \
        "" \
        [wrapped xdut [concat [top_ports $root] kolweave]] \
        "vdd       vdd 0 {vdd}" \
        "vss       vss 0 0" \
        "iref      vdd iref dc 20u" \
        "xlo       lo2_i_p lo2_i_n lo2_q_p lo2_q_n lo2_source common={vdd/2}" \
        {*}[tones [dict get $options -tones]] \
        "" \
        "* next stage at bb" \
        "cnext_p   bb_p 0 0.2p" \
        "cnext_n   bb_n 0 0.2p" \
        "" \
        "vclock    clock_source 0 pwl($clock)" \
        "rclock    clock_source clk 50" \
        "vreset    reset_n 0 pwl(0 0 25n 0 25.2n {vdd})" \
        {*}[release_lines [dict get $options -release] [dict get $options -calibrate] \
            [dict get $options -calibrate_until]] \
        {*}[expr {[dict get $options -steps] eq "" ? [presets {*}[dict get $options -codes]]
            : [preset_steps [dict get $options -steps]]}] \
        ".end"] \n]
}
