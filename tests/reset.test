# ----------------------------------------------------------------------------
# reset.test
# Engine view in reset from time zero, and the stage stimulus loading codes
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

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
