# ----------------------------------------------------------------------------
# lms.tcl
# Builds and runs the SS-LMS testbench in Icarus
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build lms]
file mkdir $build

exec iverilog -g2012 -o [file join $build lms_tb] \
    [file join $root rtl sslms_engine.sv] [file join $root benches lms_tb.sv] 2>@ stderr

set output [exec vvp -n [file join $build lms_tb]]
puts $output

# a bench that stops early prints no figures, which must not read as a pass
foreach figure {failures unknown_outputs} {
    if {![regexp -line "^$figure = \\d+$" $output]} {
        puts stderr "lms: no $figure in the testbench output"
        exit 1
    }
}
