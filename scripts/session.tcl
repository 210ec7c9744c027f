# ----------------------------------------------------------------------------
# session.tcl
# An ngspice process driven through its command pipe
# ----------------------------------------------------------------------------
# A transient can stop at a given time, take altered sources and resume, so
# one process runs every code window of a mismatch sample on one draw, with
# the engine's co-simulation still running. Every line that ngspice prints
# goes to the session's log too.

namespace eval session {
    variable count 0
}

proc session::open {deck log} {
    variable count
    set name session[incr count]
    upvar #0 $name state
    set state(path) $log
    set state(log) [::open $log w]
    set state(pipe) [::open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $state(pipe) -buffering line
    command $name "echo started"
    return $name
}

# One command; returns what ngspice printed for it. An error line, or a
# process that ends, stops the bench.
proc session::command {name text} {
    upvar #0 $name state
    puts $state(pipe) $text
    puts $state(pipe) "echo @@done"
    flush $state(pipe)
    set output ""
    while {1} {
        if {[gets $state(pipe) line] < 0} {
            puts $state(log) "session: ngspice ended during '$text'"
            close $state(log)
            error "ngspice ended during '$text' (log $state(path))"
        }
        puts $state(log) $line
        if {$line eq "@@done"} {
            break
        }
        append output $line \n
    }
    flush $state(log)
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*$} $output match]} {
        error "ngspice: $match (after '$text')"
    }
    return $output
}

proc session::close {name} {
    upvar #0 $name state
    catch {puts $state(pipe) quit; flush $state(pipe)}
    catch {::close $state(pipe)}
    ::close $state(log)
    unset state
}
