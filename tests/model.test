# ----------------------------------------------------------------------------
# model.test
# Behavioural stage: IRR readout, antialias pole, regressor chop
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests model]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------ known answers
# IRR of the two-path sum from the model's default parameters, written out
# here on their own so that a slip in the model's algebra shows.
proc two_path_irr {phase gain} {
    set radians [expr {acos(-1) / 180.0}]
    set p [expr {$phase - 1024.0}]
    set g [expr {$gain - 1024.0}]
    set delay_i [expr {0.069 * $p - 2.86e-8 * $p ** 3}]
    set delay_q [expr {-$delay_i}]
    set trim_db [expr {0.0023 * $g - 2.86e-7 * $g ** 2 - 1.44e-10 * $g ** 3}]
    set magnitude_q [expr {4.0599 * 10 ** (($trim_db + 0.5) / 20.0)}]
    set angle_q [expr {(5.52 + $delay_q) * $radians}]
    set i_re [expr {4.0 * cos($delay_i * $radians)}]
    set i_im [expr {4.0 * sin($delay_i * $radians)}]
    set q_re [expr {$magnitude_q * cos($angle_q)}]
    set q_im [expr {$magnitude_q * sin($angle_q)}]
    set desired [expr {($i_re + $q_re) ** 2 + ($i_im + $q_im) ** 2}]
    set image [expr {($i_re - $q_re) ** 2 + ($i_im - $q_im) ** 2}]
    return [expr {10 * log10($desired / $image)}]
}

# ------------------------------------------------------------------ deck
# Mid codes, then phase 1100 and gain 900 from 310 ns. A 40 mV step at y at
# 50 ns shows the antialias pole at e. i_im alone drives MX1 at mid codes,
# so r1 reads -2 x 10 mV plus the offsets (1 mV, -3.5 mV) with chop low and
# +2 x 10 mV plus the same offsets with chop high from 160 ns.
set deck [open [file join $work model.sp] w]
puts $deck "* behavioural stage known answers"
puts $deck "vi_re i_re 0 pwl(0 0 50n 0 50.001n 10m)"
puts $deck "vi_im i_im 0 dc 10m"
puts $deck "vq_re q_re 0 dc 0"
puts $deck "vq_im q_im 0 dc 0"
puts $deck "vphase phase 0 pwl(0 1024 310n 1024 311n 1100)"
puts $deck "vgain gain 0 pwl(0 1024 310n 1024 311n 900)"
puts $deck "voffset offset 0 dc 1024"
puts $deck "vchop chop 0 pwl(0 0 160n 0 160.2n 1.8)"
puts $deck "nstage i_re i_im q_re q_im phase gain offset chop y e r1 r2 irr stage"
puts $deck ".model stage kolweave"
puts $deck ".control"
puts $deck "pre_osdi kolweave.osdi"
puts $deck "tran 0.01n 400n 0 0.02n"
puts $deck "meas tran irr_mid find v(irr) at=150n"
puts $deck "meas tran irr_moved find v(irr) at=350n"
puts $deck "meas tran e_before find v(e) at=49n"
puts $deck "meas tran e_after find v(e) at=150n"
puts $deck "meas tran e_rise when v(e)=28.78484m rise=1"
puts $deck "meas tran r1_low find v(r1) at=150n"
puts $deck "meas tran r1_high find v(r1) at=300n"
puts $deck ".endc"
puts $deck ".end"
close $deck

set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1"
close $handle

cd $work
set log ""
test model_compiles {openvaf builds the model} -body {
    exec openvaf [file join $root model kolweave.va] -o [file join $work kolweave.osdi] 2>@1
    file exists [file join $work kolweave.osdi]
} -result 1

test deck_runs {ngspice runs the deck} -body {
    set ::log [exec ngspice -b model.sp 2>@1]
    regexp -line {^\s*error\M} $::log
} -result 0

proc reading {name} {
    global log
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
        return unread
    }
    return $value
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return $value
    }
    expr {abs($value - $expected) <= $tolerance}
}

test irr_at_mid_codes {IRR output against the two-path sum at mid codes} -body {
    near [reading irr_mid] [two_path_irr 1024 1024] 0.001
} -result 1

test irr_at_moved_codes {IRR output against the two-path sum at phase 1100, gain 900} -body {
    near [reading irr_moved] [two_path_irr 1100 900] 0.001
} -result 1

test error_settles {e steps from CMP_E's offset to 40 mV above it} -body {
    list [near [reading e_before] 3.5e-3 1e-6] [near [reading e_after] 43.5e-3 1e-5]
} -result {1 1}

test antialias_pole {the 63 % point of the step gives a 15 MHz pole within 1 %} -body {
    set tau [expr {[reading e_rise] - 50.0005e-9}]
    near [expr {1 / (2 * acos(-1) * $tau)}] 15e6 0.15e6
} -result 1

test regressor_chop {r1 changes sign with chop and keeps its offsets} -body {
    list [near [reading r1_low] -22.5e-3 1e-5] [near [reading r1_high] 17.5e-3 1e-5]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
