# ----------------------------------------------------------------------------
# all.tcl
# Runs every test file and counts the results
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    if {[catch {exec tclsh $path 2>@1} output]} {
        set status fail
    } else {
        set status pass
    }
    puts $output

    # a file that ends without its own count has not run its tests
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total good skipped bad]} {
        puts "$name: no test count, counted as one failure"
        incr failed
        continue
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped, counted as failures"
    }
    incr passed $good
    incr failed [expr {$bad + $skipped}]
    if {$status eq "fail" && $bad == 0} {
        puts "$name: exited with an error, counted as one failure"
        incr failed
    }
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
