# ----------------------------------------------------------------------------
# reset.test
# Engine view in reset from time zero, loading codes, one clock an edge
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stimulus.tcl]
set work [file join $root build tests reset]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------ expected levels
proc selects {code} {
    set segment [expr {$code >> 6}]
    set fine [expr {$code & 63}]
    if {$segment & 1} {
        set fine [expr {63 - $fine}]
    }
    return [expr {((($segment + 1) >> 1) << 10) | (($segment >> 1) << 6) | $fine}]
}

proc levels {phase gain offset} {
    set result {chop 0 chop_b 1 enable 0 cal_done 0}
    foreach name {phase gain offset} code [list $phase $gain $offset] {
        for {set bit 0} {$bit < 11} {incr bit} {
            dict set result code_$name$bit [expr {($code >> $bit) & 1}]
        }
        set value [selects $code]
        for {set bit 0} {$bit < 15} {incr bit} {
            dict set result select_${name}_$bit [expr {($value >> $bit) & 1}]
            dict set result select_b_${name}_$bit [expr {1 - (($value >> $bit) & 1)}]
        }
    }
    return $result
}

# ------------------------------------------------------------------ deck
# The clock, reset, calibrate and preset lines of a stage deck whose preset
# sources hold other codes than mid, around the engine alone. The first
# clock edge after the reset pulse loads them.
set env(SIGNOFF_HEADER) unused
set env(SIGNOFF_NETLIST) unused
set codes {1500 600 1000}
set text [stimulus::deck $root -edges {100} -codes $codes]
set lines {}
foreach line [split $text \n] {
    if {[regexp {^(vclock|rclock|vreset |vcalibrate|vpreset)} $line]} {
        lappend lines $line
    }
}

set handle [open [file join $root rtl sslms_logic.spice]]
regexp {\.subckt sslms_logic ([^\n]+(\n\+[^\n]+)*)} [read $handle] -> ports
close $handle
set ports [string map {"\n+" " "} $ports]

set zero [levels 1024 1024 1024]
set loaded [levels {*}$codes]
set deck [open [file join $work reset.sp] w]
puts $deck "* engine reset state and preset load"
puts $deck ".param vdd=1.8"
puts $deck ".include [file join $root rtl sslms_logic.spice]"
puts $deck ".model sslms_vvp d_cosim simulation=\"ivlng\" sim_args=\[\"engine.vvp\"\]"
puts $deck "vdd vdd 0 1.8"
puts $deck "vss vss 0 0"
puts $deck [join $lines \n]
foreach sign {sign_error sign_x1 sign_x2} {
    puts $deck "v$sign $sign 0 0"
}
puts $deck "xlogic $ports sslms_logic"
foreach net [dict keys $zero] {
    puts $deck "rload_$net $net 0 100k"
}
puts $deck ".control"
puts $deck "tran 1n 200n"
foreach net [dict keys $zero] {
    puts $deck "meas tran start_$net find v($net) at=0"
    puts $deck "meas tran loaded_$net find v($net) at=150n"
}
puts $deck ".endc"
puts $deck ".end"
close $deck

exec tclsh [file join $root scripts engine.tcl] [file join $work engine.vvp]
cd $work
set log [exec ngspice -b reset.sp 2>@1]

proc wrong {prefix expected} {
    global log
    set misses {}
    dict for {net level} $expected {
        if {![regexp -line "^${prefix}_$net\\s*=\\s*(\\S+)" $log -> volts]} {
            lappend misses "$net unread"
        } elseif {($volts > 0.9) != $level} {
            lappend misses "$net $volts"
        }
    }
    return $misses
}

test reset_state_at_zero {every output holds the reset state at the operating point} -body {
    wrong start $zero
} -result {}

test preset_loaded {the first edge after the reset pulse loads the preset codes} -body {
    wrong loaded $loaded
} -result {}

# ------------------------------------------------------------------ slow clock edges
# The engine built as calmode builds it (chop window counter from 13) runs
# with calibrate high on clock edges of 20 ns, read at a step of 0.05 ns, as
# slow through half supply as the transistor runs' edges. Each edge must
# clock the engine once, so the chop toggles at the fourth clock (about
# 660 ns). A bridge with an unknown band gives 0, x, 1 at such an edge, two
# rising edges at one instant, and the chop toggles at the second clock.
set clocked [file join $work clock]
file mkdir $clocked
set deck [open [file join $clocked clock.sp] w]
puts $deck "* engine view clocked on slow edges"
puts $deck ".param vdd=1.8"
puts $deck ".include [file join $root rtl sslms_logic.spice]"
puts $deck ".model sslms_vvp d_cosim simulation=\"ivlng\" sim_args=\[\"engine.vvp\"\]"
puts $deck "vdd vdd 0 1.8"
puts $deck "vss vss 0 0"
puts $deck "vreset_pulse clock_pulse 0 pwl(0 0 9.5n 0 10.5n 1.8 19.5n 1.8 20.5n 0)"
puts $deck "vclock clock_source clock_pulse pulse(0 1.8 49.5n 20n 20n 80n 200n)"
puts $deck "rclock clock_source clk 50"
puts $deck "vreset reset_n 0 pwl(0 0 25n 0 25.2n 1.8)"
puts $deck "vcalibrate calibrate 0 dc 1.8"
puts $deck "vpreset preset 0 dc 0"
foreach port $ports {
    if {[string match preset_* $port] || [string match sign_* $port]} {
        puts $deck "v$port $port 0 0"
    }
}
puts $deck "xlogic $ports sslms_logic"
puts $deck "rload_chop chop 0 100k"
puts $deck ".control"
puts $deck "tran 0.05n 800n 0 0.05n"
set instants {300n 500n 640n 700n 780n}
foreach at $instants {
    puts $deck "meas tran chop_$at find v(chop) at=$at"
}
puts $deck ".endc"
puts $deck ".end"
close $deck

exec tclsh [file join $root scripts engine.tcl] [file join $clocked engine.vvp] CHOP_START=13
cd $clocked
set clock_log [exec ngspice -b clock.sp 2>@1]

test chop_at_fourth_clock {the chop toggles at the fourth clock edge and at no other} -body {
    lmap at $instants {
        expr {[regexp -line "^chop_$at\\s*=\\s*(\\S+)" $clock_log -> volts] ? $volts > 0.9 : "unread"}
    }
} -result {0 0 0 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
