# ----------------------------------------------------------------------------
# dac_dnl.test
# Known-answer and input checks of dac_dnl.tcl
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. scripts dac_dnl.tcl]]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dac_dnl_test_[pid]]
file mkdir $work

# ---------------------------------------------------------------- helpers
# Every case is a ramp from 0.1 V in steps of 200 uV, bent by a formula in i.
# write_levels gives the string levels alone, as a mismatch sample writes
# them. write_sweep adds an output column, which a second formula in i and
# the string level s can move away from the string.
proc write_levels {name count formula} {
    set path [file join $::work $name]
    set channel [open $path w]
    for {set i 0} {$i < $count} {incr i} {
        puts $channel [format "%d %.12f" $i [expr $formula]]
    }
    close $channel
    return $path
}

proc write_sweep {name count formula {output {$s}}} {
    set path [file join $::work $name]
    set channel [open $path w]
    for {set i 0} {$i < $count} {incr i} {
        set s [expr $formula]
        puts $channel [format "%d %.12f %.12f" $i $s [expr $output]]
    }
    close $channel
    return $path
}

proc write_text {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Returns the exit status, the standard output and the standard error.
proc run_script {args} {
    set errors [file join $::work stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open $errors r]
    set message [read $channel]
    close $channel
    return [list $status $output $message]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# One line per figure, as near-checks, so that a failure names the figure.
proc check_figures {path expected tolerance} {
    lassign [run_script $path] status output message
    set result [list status $status]
    foreach {name value} $expected {
        lappend result $name [near [figure $output $name] $value $tolerance]
    }
    return $result
}

# ---------------------------------------------------------------- cases
set ramp      {0.1 + 0.0002 * $i}
set repeated  {0.1 + 0.0002 * ($i - ($i > 700))}
set doubled   {0.1 + 0.0002 * ($i + ($i > 1500))}
set bowed_up  {0.1 + 0.0002 * ($i + 10.0 * $i * (2047 - $i) / 2047.0 / 2047.0)}
set bowed_down {0.1 + 0.0002 * ($i - 12.0 * $i * (2047 - $i) / 2047.0 / 2047.0)}

# ---------------------------------------------------------------- good inputs
test dac_dnl-1.1 {ideal ramp gives zero DNL and INL} -body {
    check_figures [write_levels ramp.txt 2048 $ramp] {
        dnl_min_lsb 0 dnl_max_lsb 0 inl_min_lsb 0 inl_max_lsb 0 lsb_uv 200
    } 1e-3
} -result {status 0 dnl_min_lsb 1 dnl_max_lsb 1 inl_min_lsb 1 inl_max_lsb 1 lsb_uv 1}

# The repeated level drops the top by one step, so the other steps are
# 2047/2046 of an LSB.
test dac_dnl-1.2 {repeated level gives DNL -1} -body {
    check_figures [write_levels repeated.txt 2048 $repeated] {
        dnl_min_lsb -1 dnl_max_lsb 0.0005 inl_min_lsb -0.6579 inl_max_lsb 0.3421
    } 2e-3
} -result {status 0 dnl_min_lsb 1 dnl_max_lsb 1 inl_min_lsb 1 inl_max_lsb 1}

test dac_dnl-1.3 {double step gives DNL +1} -body {
    check_figures [write_levels doubled.txt 2048 $doubled] {
        dnl_min_lsb -0.0005 dnl_max_lsb 0.999 inl_min_lsb -0.7329 inl_max_lsb 0.2671
    } 2e-3
} -result {status 0 dnl_min_lsb 1 dnl_max_lsb 1 inl_min_lsb 1 inl_max_lsb 1}

test dac_dnl-1.4 {upward bow gives INL +2.5} -body {
    check_figures [write_levels bowed_up.txt 2048 $bowed_up] {
        inl_min_lsb 0 inl_max_lsb 2.5 dnl_max_lsb 0.0049 dnl_min_lsb -0.0049
    } 1e-3
} -result {status 0 inl_min_lsb 1 inl_max_lsb 1 dnl_max_lsb 1 dnl_min_lsb 1}

test dac_dnl-1.5 {downward bow gives INL -3} -body {
    check_figures [write_levels bowed_down.txt 2048 $bowed_down] {
        inl_min_lsb -3 inl_max_lsb 0
    } 1e-3
} -result {status 0 inl_min_lsb 1 inl_max_lsb 1}

test dac_dnl-1.6 {default file is taken from SIGNOFF_DIR} -setup {
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    file mkdir [file join $work signoff]
    file copy -force [write_levels default.txt 2048 $doubled] \
        [file join $work signoff dac_levels.txt]
    set env(SIGNOFF_DIR) [file join $work signoff]
} -body {
    lassign [run_script] status output message
    list $status [near [figure $output dnl_max_lsb] 0.999 2e-3]
} -cleanup {
    if {$saved eq ""} {unset env(SIGNOFF_DIR)} else {set env(SIGNOFF_DIR) $saved}
} -result {0 1}

# ---------------------------------------------------------------- tree checks
# The output sweep's cases: out equals the string level unless a formula in
# i and s moves it. Each result lists tree_errors exactly.
test dac_dnl-3.1 {output at its string level gives no tree error} -body {
    lassign [run_script [write_sweep clean.txt 2048 $ramp]] status output message
    list $status [figure $output tree_errors] [near [figure $output tree_offset_lsb] 0 1e-4] \
        [string match "*read at out*" $output]
} -result {0 0 1 1}

# Code 701 passes the node of code 700. Its output is one LSB off and level
# with the code before, which counts once, and DNL comes from out.
test dac_dnl-3.2 {one code on its neighbour's node} -body {
    set path [write_sweep neighbour.txt 2048 $ramp {$i == 701 ? $s - 0.0002 : $s}]
    lassign [run_script $path] status output message
    list $status [figure $output tree_errors] \
        [near [figure $output tree_offset_lsb] 1 1e-3] \
        [near [figure $output dnl_min_lsb] -1 1e-3] \
        [near [figure $output dnl_max_lsb] 1 1e-3]
} -result {0 1 1 1 1}

# Two fine switches swapped: the first two codes of every segment trade
# levels, so 64 codes are off and the step between them falls by one LSB.
test dac_dnl-3.3 {swapped pair in every segment} -body {
    set swapped {$i % 64 == 0 ? $s + 0.0002 : ($i % 64 == 1 ? $s - 0.0002 : $s)}
    lassign [run_script [write_sweep swapped.txt 2048 $ramp $swapped]] status output message
    list $status [figure $output tree_errors] [near [figure $output dnl_min_lsb] -2 1e-3]
} -result {0 64 1}

# An offset above and one below the string level both count, and the
# largest offset is read whatever its sign. 0.05 LSB lies inside the
# tolerance of 0.1 LSB.
test dac_dnl-3.4 {offsets of either sign} -body {
    set offsets {$i == 100 ? $s + 0.00004 : ($i == 1900 ? $s - 0.00006 : $s + 0.00001)}
    lassign [run_script [write_sweep offsets.txt 2048 $ramp $offsets]] status output message
    list $status [figure $output tree_errors] [near [figure $output tree_offset_lsb] 0.3 1e-3]
} -result {0 2 1}

test dac_dnl-3.5 {offsets of either sign, the other way round} -body {
    set offsets {$i == 100 ? $s - 0.00004 : ($i == 1900 ? $s + 0.00006 : $s - 0.00001)}
    lassign [run_script [write_sweep offsets_reversed.txt 2048 $ramp $offsets]] status output message
    list $status [figure $output tree_errors] [near [figure $output tree_offset_lsb] 0.3 1e-3]
} -result {0 2 1}

# The string itself dips at code 500, and out follows it. Only the order
# is wrong there.
test dac_dnl-3.6 {falling output on its own string level} -body {
    set dip {0.1 + 0.0002 * $i - ($i == 500 ? 0.0003 : 0.0)}
    lassign [run_script [write_sweep dip.txt 2048 $dip]] status output message
    list $status [figure $output tree_errors] [near [figure $output tree_offset_lsb] 0 1e-4]
} -result {0 1 1}

test dac_dnl-3.7 {string levels alone give DNL and no tree figure} -body {
    lassign [run_script [write_levels strings_only.txt 2048 $doubled]] status output message
    list $status [figure $output tree_errors] [near [figure $output dnl_max_lsb] 0.999 2e-3] \
        [string match "*fine-string nodes*" $output]
} -result {0 missing 1 1}

# ---------------------------------------------------------------- bad inputs
# A rejected file must give exit status 1, the script's own message (not a
# Tcl error trace) and no figure.
proc check_rejected {args} {
    lassign [run_script {*}$args] status output message
    list $status [string match "dac_dnl: *" $message] [regexp {_lsb =|lsb_uv =|tree_} $output]
}

# A ramp file with two or three fields a line, with some lines replaced.
proc ramp_text {width replaced} {
    set lines {}
    for {set i 0} {$i < 2048} {incr i} {
        set level [format %.12f [expr {0.1 + 0.0002 * $i}]]
        lappend lines [join [lrange [list $i $level $level] 0 [expr {$width - 1}]]]
    }
    foreach {index text} $replaced {
        lset lines $index $text
    }
    return [join $lines \n]\n
}

test dac_dnl-2.1 {2047 levels are rejected} -body {
    check_rejected [write_levels short.txt 2047 $ramp]
} -result {1 1 0}

test dac_dnl-2.2 {2049 levels are rejected} -body {
    check_rejected [write_levels long.txt 2049 $ramp]
} -result {1 1 0}

test dac_dnl-2.3 {a line that is not a number is rejected} -body {
    check_rejected [write_text garbled.txt [ramp_text 2 {1000 "1000 0.29x"}]]
} -result {1 1 0}

test dac_dnl-2.4 {a missing file is rejected} -body {
    check_rejected [file join $work no_such_levels.txt]
} -result {1 1 0}

test dac_dnl-2.5 {a falling ramp is rejected} -body {
    check_rejected [write_levels falling.txt 2048 {0.5 - 0.0002 * $i}]
} -result {1 1 0}

test dac_dnl-2.6 {a flat ramp is rejected} -body {
    check_rejected [write_levels flat.txt 2048 {0.3}]
} -result {1 1 0}

test dac_dnl-2.7 {a level without its code is rejected} -body {
    check_rejected [write_text bare.txt [ramp_text 2 {700 0.24}]]
} -result {1 1 0}

test dac_dnl-2.8 {a code out of order is rejected} -body {
    check_rejected [write_text out_of_order.txt [ramp_text 2 {700 "701 0.24" 701 "700 0.2402"}]]
} -result {1 1 0}

test dac_dnl-2.9 {a line with an output among lines without is rejected} -body {
    check_rejected [write_text mixed.txt [ramp_text 2 {1500 "1500 0.4 0.4"}]]
} -result {1 1 0}

test dac_dnl-2.10 {a garbled output is rejected} -body {
    check_rejected [write_text garbled_output.txt [ramp_text 3 {1200 "1200 0.34 nan"}]]
} -result {1 1 0}

test dac_dnl-2.11 {a missing output column is rejected} -body {
    check_rejected [write_text short_line.txt [ramp_text 3 {300 "300 0.16"}]]
} -result {1 1 0}

test dac_dnl-2.12 {four fields are rejected} -body {
    check_rejected [write_text four_fields.txt [ramp_text 3 {0 "0 0.1 0.1 0.1"}]]
} -result {1 1 0}

# ---------------------------------------------------------------- wrap up
file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
