# ----------------------------------------------------------------------------
# cosim.tcl
# Engine ports, reset state and its ngspice co-simulation view
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval cosim {}

# ------------------------------------------------------------------ ports
# {direction width name} in module order, read from the engine's header
proc cosim::ports {root} {
    set handle [open [file join $root rtl sslms_engine.sv]]
    set text [read $handle]
    close $handle
    # the port list runs from the ") (" that closes the parameters to ");"
    set start [string first "module sslms_engine" $text]
    set open [string first ") (" $text $start]
    set close [string first ");" $text $open]
    if {$start < 0 || $open < 0 || $close < 0} {
        error "no port list of sslms_engine in rtl/sslms_engine.sv"
    }
    set header [string range $text [expr {$open + 3}] [expr {$close - 1}]]
    set ports {}
    foreach line [split $header \n] {
        set line [string trim [regsub {//.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?$} $line \
                -> direction msb name]} {
            error "cannot read the port line '$line'"
        }
        set width [expr {$msb eq "" ? 1 : $msb + 1}]
        if {$width > 32} {
            error "port $name is $width bits wide; d_cosim takes at most 32"
        }
        lappend ports [list $direction $width $name]
    }
    return $ports
}

# ngspice net names of one port, MSB first, the order of d_cosim's node lists
proc cosim::nets {width name} {
    if {$width == 1} {
        return [list $name]
    }
    if {[string match select* $name]} {
        return [bus ${name}_ $width]
    }
    return [bus $name $width]
}

proc cosim::bit_nets {root direction} {
    set result {}
    foreach port [ports $root] {
        lassign $port way width name
        if {$way eq $direction} {
            lappend result {*}[nets $width $name]
        }
    }
    return $result
}

# ------------------------------------------------------------------ reset state
# Every output of the engine held in reset, from Icarus, as {name value}.
# The settings are the engine's parameter overrides (NAME=VALUE).
proc cosim::reset_state {root work {settings {}}} {
    file mkdir $work
    set bench [file join $work reset_state.sv]
    set connections {}
    set displays {}
    foreach port [ports $root] {
        lassign $port direction width name
        if {$name eq "reset_n"} {
            lappend connections ".reset_n(reset_n)"
        } elseif {$direction eq "input"} {
            lappend connections ".$name\('0)"
        } else {
            lappend connections ".$name\($name)"
            lappend displays "        \$display(\"$name=%b\", $name);"
        }
    }
    set handle [open $bench w]
    puts $handle "`timescale 1ns/1ps"
    puts $handle "module reset_state;"
    foreach port [ports $root] {
        lassign $port direction width name
        if {$direction eq "output"} {
            puts $handle "    logic \[[expr {$width - 1}]:0\] $name;"
        }
    }
    puts $handle "    logic reset_n = 1'b1;"
    puts $handle "    sslms_engine [overrides $settings] engine ([join $connections {, }]);"
    puts $handle "    initial begin"
    puts $handle "        #1 reset_n = 1'b0;"
    puts $handle "        #1;"
    puts $handle [join $displays \n]
    puts $handle "    end"
    puts $handle "endmodule"
    close $handle
    set binary [file join $work reset_state.vvp]
    exec iverilog -g2012 -o $binary [file join $root rtl sslms_engine.sv] $bench 2>@ stderr
    set output [exec vvp -n $binary]
    set state {}
    foreach port [ports $root] {
        lassign $port direction width name
        if {$direction ne "output"} {
            continue
        }
        if {![regexp -line "^$name=(\[01\]{$width})$" $output -> bits]} {
            error "the engine gives no known reset value of $name"
        }
        dict set state $name $bits
    }
    return $state
}

proc cosim::overrides {settings} {
    if {$settings eq ""} {
        return ""
    }
    set items {}
    foreach setting $settings {
        lassign [split $setting =] name value
        lappend items ".$name\($value)"
    }
    return "#([join $items {, }])"
}

# ------------------------------------------------------------------ wrapper
# d_cosim outputs are low until their first event, so every bit that is high
# in reset leaves the wrapper inverted and the view inverts it back. The nets
# then hold the reset state from the operating point on.
proc cosim::wrapper {root state {settings {}}} {
    set lines [list "`timescale 1ns/1ps" "module sslms_cosim ("]
    set declarations {}
    foreach port [ports $root] {
        lassign $port direction width name
        set range [expr {$width == 1 ? "" : "\[[expr {$width - 1}]:0\] "}]
        lappend declarations "    $direction logic $range$name"
    }
    lappend lines [join $declarations ",\n"] ");"
    # Until the engine has seen its reset its outputs are unknown, and the
    # wrapper holds the reset state instead.
    lappend lines \
        "    logic reset_seen = 1'b0;" \
        "    always @(posedge clk or negedge reset_n)" \
        "        if (!reset_n) reset_seen <= 1'b1;"
    set connections {}
    foreach port [ports $root] {
        lassign $port direction width name
        if {$direction eq "input"} {
            lappend connections ".$name\($name)"
        } else {
            set range [expr {$width == 1 ? "" : "\[[expr {$width - 1}]:0\] "}]
            lappend lines "    logic $range${name}_engine;"
            lappend lines "    assign $name = reset_seen ? ${name}_engine ^ $width'b[dict get $state $name] : '0;"
            lappend connections ".$name\(${name}_engine)"
        }
    }
    lappend lines "    sslms_engine [overrides $settings] engine ([join $connections {, }]);"
    lappend lines "endmodule"
    return [join $lines \n]
}

# ------------------------------------------------------------------ ngspice view
proc cosim::digital {names} {
    lmap name $names {string cat d_ $name}
}

# The codes view bridges chop, enable, cal_done and the code readback only,
# and leaves the DAC selects digital: a model run has no DACs, and the 90
# select bridges took three quarters of its time.
proc cosim::view {root state {kind logic}} {
    set inputs [bit_nets $root input]
    set outputs [bit_nets $root output]
    set bridged [expr {$kind eq "codes" ? [lsearch -all -inline -not $outputs select*] : $outputs}]
    set edges [lmap net $inputs {expr {$net in {clk reset_n} ? $net : [continue]}}]
    set levels [lmap net $inputs {expr {$net in {clk reset_n} ? [continue] : $net}}]
    if {[llength $edges] != 2} {
        error "the engine has no clk and reset_n inputs"
    }
    set inverted {}
    foreach port [ports $root] {
        lassign $port direction width name
        if {$direction ne "output"} {
            continue
        }
        foreach net [nets $width $name] bit [split [dict get $state $name] ""] {
            if {$bit} {
                lappend inverted $net
            }
        }
    }
    set engine_outputs [lmap net $outputs {
        expr {$net in $inverted ? "e_$net" : "d_$net"}
    }]
    set inverted [lmap net $inverted {expr {$net in $bridged ? $net : [continue]}}]
    if {$kind eq "codes"} {
        set title [list "sslms_codes.spice" "SS-LMS engine in d_cosim, code readback only"]
    } else {
        set title [list "sslms_logic.spice" "SS-LMS engine in d_cosim with its bridges"]
    }
    set subckt [expr {$kind eq "codes" ? "sslms_codes" : "sslms_logic"}]
    set lines [list \
        "* ----------------------------------------------------------------------------" \
        "* [lindex $title 0]" \
        "* [lindex $title 1]" \
        "* ----------------------------------------------------------------------------" \
        "* Generated by scripts/logic_view.tcl from the ports and reset state of" \
        "* rtl/sslms_engine.sv. The deck defines the model sslms_vvp (d_cosim running" \
        "* the compiled wrapper sslms_cosim), because only the deck knows where the" \
        "* build folder is." \
        "" \
        [wrapped ".subckt $subckt vdd vss" [concat $inputs $bridged]] \
        "" \
        "* Level inputs read unknown within 50 mV of half supply, so the engine" \
        "* can refuse a sign that a comparator left undecided." \
        [wrapped "ainputs \[" [concat $levels "\] \[" [digital $levels] "\] bridge_in"]] \
        ".model bridge_in adc_bridge in_low={vdd/2-0.05} in_high={vdd/2+0.05}" \
        "* Edge inputs switch at half supply with no unknown band, as a clock" \
        "* buffer does: a time point inside the band would send 0, x, 1, two" \
        "* rising edges at one instant, and clock the engine twice." \
        [wrapped "aedges \[" [concat $edges "\] \[" [digital $edges] "\] bridge_edge"]] \
        ".model bridge_edge adc_bridge in_low={vdd/2} in_high={vdd/2}" \
        "" \
        "* engine" \
        [wrapped "aengine \[" [concat [digital $inputs] "\] \[" $engine_outputs "\] sslms_vvp"]] \
        "" \
        "* bits high in reset, inverted back" \
        "* d_cosim outputs read low until their first event, and the wrapper sends" \
        "* these bits inverted, so the nets hold the reset state from time zero." \
        {*}[lmap net $inverted {format "ainvert_%s e_%s d_%s inverter" $net $net $net}] \
        ".model inverter d_inverter rise_delay=1p fall_delay=1p" \
        "" \
        "* standard-cell drivers stand-in, 200 ps edges" \
        [wrapped "aoutputs \[" [concat [digital $bridged] "\] \[" $bridged "\] bridge_out"]] \
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p" \
        "" \
        ".ends $subckt"]
    return [join $lines \n]
}
