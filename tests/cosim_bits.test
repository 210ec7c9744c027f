# ----------------------------------------------------------------------------
# cosim_bits.test
# Every engine output bit reaches its ngspice node
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests cosim_bits]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------ expected values
proc selects {code} {
    set segment [expr {$code >> 6}]
    set fine [expr {$code & 63}]
    if {$segment & 1} {
        set fine [expr {63 - $fine}]
    }
    return [expr {((($segment + 1) >> 1) << 10) | (($segment >> 1) << 6) | $fine}]
}

proc bits {prefix value width} {
    set result {}
    for {set index 0} {$index < $width} {incr index} {
        dict set result $prefix$index [expr {($value >> $index) & 1}]
    }
    return $result
}

proc expected_codes {phase gain offset} {
    set result [dict merge [bits code_phase $phase 11] [bits code_gain $gain 11] \
        [bits code_offset $offset 11]]
    foreach dac {phase gain offset} code [list $phase $gain $offset] {
        set value [selects $code]
        set result [dict merge $result [bits select_${dac}_ $value 15] \
            [bits select_b_${dac}_ [expr {$value ^ 0x7fff}] 15]]
    }
    return $result
}

# ------------------------------------------------------------------ deck
# codes 0, 2047 and 1856 drive every code and select bit both ways
set patterns {{0 2047 1856} {2047 1856 0} {1856 0 2047}}
set checks {}
set time 300
set sources {}
foreach name {phase gain offset} {
    for {set index 0} {$index < 11} {incr index} {
        set levels {}
        set moment 0
        foreach pattern $patterns {
            set code [lindex $pattern [lsearch {phase gain offset} $name]]
            set level [expr {(($code >> $index) & 1) ? 1.8 : 0}]
            lappend levels $level
        }
        set points "0 [lindex $levels 0]"
        set edge 390
        foreach level [lrange $levels 1 end] {
            append points " ${edge}n [lindex $points end] [expr {$edge + 1}]n $level"
            incr edge 200
        }
        lappend sources "vpreset_${name}$index preset_${name}$index 0 pwl($points)"
    }
}
set at 450
foreach pattern $patterns {
    lappend checks $at [dict merge [expected_codes {*}$pattern] \
        {chop 0 chop_b 1 enable 0 cal_done 0}]
    incr at 200
}
# calibration with a 40-clock schedule: enable, one chop toggle, then cal_done
lappend checks 1500 {enable 1 cal_done 0 chop 0 chop_b 1}
lappend checks 4900 {enable 1 cal_done 0 chop 1 chop_b 0}
lappend checks 9900 {enable 0 cal_done 1}

set nodes [lsort -unique [concat {*}[lmap {at expected} $checks {dict keys $expected}]]]

set deck [open [file join $work bits.sp] w]
puts $deck "* engine outputs reach their nodes"
puts $deck ".param vdd=1.8"
puts $deck ".include [file join $root rtl sslms_logic.spice]"
# ngspice lowercases this path, so the engine is opened by a relative name
puts $deck ".model sslms_vvp d_cosim simulation=\"ivlng\" sim_args=\[\"engine.vvp\"\]"
puts $deck "vdd vdd 0 1.8"
puts $deck "vclk clk 0 pulse(0 1.8 99.5n 1n 1n 99n 200n)"
puts $deck "vreset reset_n 0 pwl(0 0 150n 0 151n 1.8)"
puts $deck "vcalibrate calibrate 0 pwl(0 0 1000n 0 1001n 1.8)"
puts $deck "vpreset preset 0 pwl(0 0 250n 0 251n 1.8 960n 1.8 961n 0)"
puts $deck "vsigns sign_error 0 0"
puts $deck "vsign1 sign_x1 0 1.8"
puts $deck "vsign2 sign_x2 0 0"
puts $deck [join $sources \n]
set ports {}
set handle [open [file join $root rtl sslms_logic.spice]]
set text [read $handle]
close $handle
regexp {\.subckt sslms_logic ([^\n]+(\n\+[^\n]+)*)} $text -> portlist
set portlist [string map {"\n+" " "} $portlist]
puts $deck "xlogic $portlist sslms_logic"
puts $deck ".tran 1n 10u"
puts $deck ".control"
puts $deck "run"
foreach {at expected} $checks {
    foreach node [dict keys $expected] {
        puts $deck "meas tran v_${node}_$at find v($node) at=${at}n"
    }
}
puts $deck ".endc"
puts $deck ".end"
close $deck

test engine_builds {} -body {
    exec tclsh [file join $root scripts engine.tcl] [file join $work engine.vvp] CAL_CLOCKS=40
    file exists [file join $work engine.vvp]
} -result 1

test every_bit_reaches_its_node {} -body {
    cd $work
    set log [exec ngspice -b bits.sp 2>@1]
    set wrong {}
    set seen {}
    foreach {at expected} $checks {
        dict for {node level} $expected {
            if {![regexp -line "^v_${node}_$at\\s*=\\s*(\\S+)" $log -> volts]} {
                lappend wrong "$node@$at missing"
                continue
            }
            set got [expr {$volts > 0.9 ? 1 : 0}]
            if {$got != $level} {
                lappend wrong "$node@$at=$got"
            }
            dict lappend seen $node $got
        }
    }
    # a bit that never took both levels was not shown to reach its node
    foreach node $nodes {
        if {[lsort -unique [dict get $seen $node]] ne {0 1}} {
            lappend wrong "$node stuck"
        }
    }
    list [llength $nodes] $wrong
} -result {127 {}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
