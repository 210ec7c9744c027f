# ----------------------------------------------------------------------------
# views.test
# Engine view and top cell against their sources
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc committed {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test logic_view_current {} -body {
    expr {[exec tclsh [file join $root scripts logic_view.tcl]] eq
          [string trimright [committed [file join $root rtl sslms_logic.spice]] \n]}
} -result 1

test codes_view_current {} -body {
    expr {[exec tclsh [file join $root scripts logic_view.tcl] codes] eq
          [string trimright [committed [file join $root rtl sslms_codes.spice]] \n]}
} -result 1

test codes_view_ports {the model's loop wires the codes view in its port order} -body {
    set view [string map {"\n+" " "} [committed [file join $root rtl sslms_codes.spice]]]
    regexp {\.subckt sslms_codes ([^\n]+)} $view -> ports
    set deck [string map {"\n+" " "} [committed [file join $root benches model_loop.sp]]]
    regexp -line {^xlogic (.*) sslms_codes$} $deck -> nets
    set expected [lmap port $ports {expr {[string match preset* $port] ? "low" : $port}}]
    expr {[list {*}$nets] eq $expected}
} -result 1

test engine_instance_ports {the top cell wires the engine in the view's port order} -body {
    set view [string map {"\n+" " "} [committed [file join $root rtl sslms_logic.spice]]]
    regexp {\.subckt sslms_logic ([^\n]+)} $view -> ports
    set top [string map {"\n+" " "} [committed [file join $root circuits kolweave.spice]]]
    regexp -line {^xlogic (.*) sslms_logic$} $top -> nets
    expr {[list {*}$nets] eq [list {*}$ports]}
} -result 1

test top_cell_has_no_devices {the top cell holds instances of project cells only} -body {
    set cells {ifin ifmix bbload vdelay regmix antialias strongarm dac11 bias wireload sslms_logic}
    set text [string map {"\n+" " "} [committed [file join $root circuits kolweave.spice]]]
    set strays {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*|$|\.subckt|\.ends)} $line]} {
            continue
        }
        if {![string match x* $line] || [lindex $line end] ni $cells} {
            lappend strays [lindex $line 0]
        }
    }
    set strays
} -result {}

test unknown_corner_stops_make {} -body {
    catch {exec make -C $root -n typ CORNER=nokit 2>@1} output
    regexp {unknown corner 'nokit'; the known corners are: tt ss ss_hot ff} $output
} -result 1

test clean_tree_typ_builds_core {make typ on a fresh clone draws the delay core first} -body {
    set tree [file join [::tcltest::temporaryDirectory] clean_tree]
    file delete -force $tree
    foreach path [split [string trim [exec git -C $root ls-files]] \n] {
        file mkdir [file dirname [file join $tree $path]]
        file copy [file join $root $path] [file join $tree $path]
    }
    set plan [exec make -C $tree -n typ 2>@1]
    file delete -force $tree
    list [regexp -line {^magic .*layout/vdelay\.tcl} $plan] [regexp -line {^signoff sim .* stage } $plan] \
        [expr {[string first magic $plan] < [string first "signoff sim" $plan]}]
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
