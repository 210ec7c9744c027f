# ----------------------------------------------------------------------------
# check.tcl
# Project tests, signoff run on every configuration, datasheet
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0

# ------------------------------------------------------------------ project tests
set handle [open |[list tclsh tests/all.tcl 2>@1]]
set output [read $handle]
set status [catch {close $handle}]
puts $output
if {[regexp -line {^tests: (\d+) passed, (\d+) failed$} $output -> good bad]} {
    incr passed $good
    incr failed $bad
} else {
    puts "check: the tests printed no count"
    incr failed
}

# ------------------------------------------------------------------ sign-off
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    set handle [open |[list signoff run $config 2>@1]]
    set output ""
    while {[gets $handle line] >= 0} {
        puts $line
        append output $line \n
    }
    set status [catch {close $handle}]
    set verdict [lindex [split [string trim $output] \n] end]
    # OPEN means every failure is on the pending list, which CI prints
    if {!$status && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
        incr passed
    } else {
        puts "check: $config ended with '$verdict'"
        incr failed
    }
}

# ------------------------------------------------------------------ datasheet
# The datasheet's tables and plots from the sign-off run above, in this clone
set handle [open |[list tclsh scripts/datasheet.tcl 2>@1]]
set output [read $handle]
set status [catch {close $handle}]
puts $output
if {$status} {
    puts "check: make datasheet failed"
    incr failed
} else {
    incr passed
}

puts "pending:"
if {[file exists signoff/pending]} {
    puts [string trim [read [set handle [open signoff/pending]]]]
    close $handle
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
