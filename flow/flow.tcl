# ----------------------------------------------------------------------------
# flow.tcl
# The SS-LMS engine through the kit's stock OpenROAD flow, and its figures
# ----------------------------------------------------------------------------
# Usage: tclsh flow/flow.tcl ?WORK?
# Runs $FLOW_HOME's Makefile (sky130hd) on flow/config.mk, with the flow's
# results, logs and reports in WORK (default $SIGNOFF_DIR, as a command bench
# of signoff), and prints the worst setup and hold slack over the slow and
# fast corners, the detailed router's violations and the engine's power.
# The flow's own 'make lvs' fails as installed, so it is not run; the GDS is
# not judged here.

package require json

set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    puts stderr "usage: tclsh flow/flow.tcl ?WORK? (WORK defaults to \$SIGNOFF_DIR)"
    exit 2
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        puts stderr "flow: $name is not set to a folder"
        exit 2
    }
}

# ------------------------------------------------------------------ flow
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
set log [file join $work flow.log]
set command [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work KOLWEAVE_ROOT=$root NUM_CORES=2]
puts "flow: [join $command { }] (log $log)"
if {[catch {exec {*}$command >& $log}]} {
    puts stderr "flow: the flow failed; see $log"
    exit 1
}

# ------------------------------------------------------------------ figures
# The flow's metrics: the final report times both corners at once and gives
# the worst slack over them; the router reports its violations.
proc metrics {work step} {
    set path [file join $work logs sky130hd sslms_engine base $step.json]
    if {![file readable $path]} {
        puts stderr "flow: no metrics file $path"
        exit 1
    }
    set handle [open $path]
    set data [json::json2dict [read $handle]]
    close $handle
    return $data
}

proc metric {data key} {
    if {![dict exists $data $key]} {
        puts stderr "flow: the metric $key is missing"
        exit 1
    }
    set value [dict get $data $key]
    if {![string is double -strict $value]} {
        puts stderr "flow: the metric $key reads '$value'"
        exit 1
    }
    return $value
}

set report [metrics $work 6_report]
set route [metrics $work 5_2_route]
puts [format "setup_slack_ns = %.4f" [metric $report finish__timing__setup__ws]]
puts [format "hold_slack_ns = %.4f" [metric $report finish__timing__hold__ws]]
puts [format "route_violations = %d" [expr {int([metric $route detailedroute__route__drc_errors])}]]
puts [format "power_mw = %.4f" [expr {1e3 * [metric $report finish__power__total]}]]
puts [format "cell_count = %d" [expr {int([metric $report finish__design__instance__count__stdcell])}]]
puts [format "cell_area_um2 = %.1f" [metric $report finish__design__instance__area__stdcell]]
