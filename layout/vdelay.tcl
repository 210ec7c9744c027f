# ----------------------------------------------------------------------------
# vdelay.tcl
# Drawn core of the LO2 variable-delay cell
# ----------------------------------------------------------------------------
# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vdelay.tcl
# Writes build/layout/vdelay.gds.

set build [file normalize build/layout]
file mkdir $build/cells

# ------------------------------------------------------------------ row
# Every device finger is one generator cell. Cells of one group abut, so their
# guard rings merge, and groups are split by small gaps. Each MOS unit is
# {name S G D}, each resistor {name top bottom}, each MIM
# {name top_plate bottom_plate}.

set kinds {
    p10   {sky130_fd_pr__pfet_01v8_lvt {w 10  l 0.5}}
    p8    {sky130_fd_pr__pfet_01v8_lvt {w 8   l 2}}
    n2    {sky130_fd_pr__nfet_01v8     {w 2   l 0.5}}
    l4    {sky130_fd_pr__nfet_01v8_lvt {w 4   l 0.5}}
    r34   {sky130_fd_pr__nfet_01v8     {w 3.4 l 0.15}}
    r4    {sky130_fd_pr__nfet_01v8     {w 4   l 0.15}}
    n3    {sky130_fd_pr__nfet_01v8     {w 3   l 0.15}}
    c39   {sky130_fd_pr__nfet_01v8     {w 3.9 l 3.9}}
    c23   {sky130_fd_pr__nfet_01v8     {w 2.3 l 2.3}}
    rin   {sky130_fd_pr__res_high_po_0p35 {l 20}}
    rcm   {sky130_fd_pr__res_high_po_0p35 {l 40}}
    rdly  {sky130_fd_pr__res_high_po_0p35 {l 14}}
    rmid  {sky130_fd_pr__res_high_po_0p69 {l 11}}
    rdeg  {sky130_fd_pr__res_high_po_0p69 {l 4.25}}
    rprep {sky130_fd_pr__res_high_po_0p69 {l 8.5}}
    rout  {sky130_fd_pr__res_high_po_1p41 {l 12}}
    mim   {sky130_fd_pr__cap_mim_m3_1  {w 16  l 16}}
}

set dummy_p10 {p10 vdd vdd vdd}
set dummy_p8  {p8  vdd vdd vdd}
set dummy_n2  {n2  vss vss vss}
set dummy_l4  {l4  vss vss vss}
set dummy_n3  {n3  vss vss vss}

set fast_a {l4 vss fast_diode fast_tail}
set slow_b {l4 vss slow_diode slow_tail}
set mid_a  {n3 mid_tail gate_p mid_n}
set mid_b  {n3 mid_tail gate_n mid_p}
set fast_p {n3 fast_tail gate_p out_n}
set fast_n {n3 fast_tail gate_n out_p}
set slow_p {n3 slow_tail dly_p out_n}
set slow_n {n3 slow_tail dly_n out_p}
set tail   {n2 vss ibias mid_tail}

# steering pair and its replica, common centroid
lappend groups [list $dummy_p10 \
    {p10 prep_p ctl_p pgate} {p10 deg_p ctl_p fast_diode} {p10 deg_n ctl_n slow_diode} \
    {p10 deg_n ctl_n slow_diode} {p10 deg_p ctl_p fast_diode} {p10 prep_n ctl_n pgate} $dummy_p10]

# steering tail about its reference
lappend groups [list $dummy_p8 {p8 vdd pgate steer_common} {p8 vdd pgate pref_tail} \
    {p8 vdd pgate steer_common} $dummy_p8]

# degeneration and replica resistors
lappend groups [list {rdeg steer_common deg_p} {rprep pref_tail prep_p} \
    {rprep pref_tail prep_n} {rdeg steer_common deg_n}]

# replicas of the pair devices
lappend groups [list $dummy_n3 {r34 ref_tail mid_cm ibias} {r34 pleg_tail mid_cm pgate} \
    {r4 fast_ref mid_cm fast_diode} {r4 slow_ref mid_cm slow_diode} $dummy_n3]

# mid tail about the reference and the PMOS feed
lappend groups [list $dummy_n2 $tail $tail {n2 vss ibias ref_tail} $tail $tail $tail \
    {n2 vss ibias pleg_tail} $tail $tail $dummy_n2]

# fast and slow tails about their diodes
lappend groups [list $dummy_l4 $fast_a $slow_b $slow_b $fast_a $fast_a $slow_b \
    {l4 vss fast_diode fast_ref} {l4 vss slow_diode slow_ref} \
    $slow_b $fast_a $fast_a $slow_b $slow_b $fast_a $dummy_l4]

# limiting pair
lappend groups [list $dummy_n3 $mid_a $mid_b $mid_b $mid_a $mid_a $mid_b $mid_b $mid_a $dummy_n3]

# Delay poles between the limiting and slow pairs, so mid and dly stay
# short. The signal end of each resistor is its lower pad, except rdly,
# whose upper pad takes mid.
lappend groups [list {rcm mid_cm mid_p} {rcm mid_cm mid_n} {rmid vdd mid_p} {rmid vdd mid_n} \
    {c39 vss mid_p vss} {c39 vss mid_n vss} {rdly mid_p dly_p} {rdly mid_n dly_n} \
    {c23 vss dly_p vss} {c23 vss dly_n vss}]

# slow and fast output pairs
lappend groups [list $dummy_n3 $slow_p $slow_n $slow_n $slow_p $slow_p $slow_n $slow_n $slow_p $dummy_n3]
lappend groups [list $dummy_n3 $fast_p $fast_n $fast_n $fast_p $fast_p $fast_n $fast_n $fast_p $dummy_n3]

# output loads, input bias and coupling
lappend groups [list {rout vdd out_p} {rout vdd out_n} {rin mid_cm gate_p} {rin mid_cm gate_n}]
lappend groups [list {mim gate_p in_p}]
lappend groups [list {mim gate_n in_n}]

# ------------------------------------------------------------------ routing plan
# Every net gets one m3 track at the height of its own pads, over the cells
# where they are free, and every pad an m2 drop to it. Nets are placed in
# this order, so the delay nodes get the shortest drops.
set priority {mid_p mid_n dly_p dly_n out_p out_n gate_p gate_n mid_tail slow_tail fast_tail
    in_p in_n mid_cm fast_diode slow_diode steer_common deg_p deg_n prep_p prep_n pgate pref_tail
    ibias ref_tail pleg_tail fast_ref slow_ref ctl_p ctl_n vdd vss}
set ports {vdd vss in_p in_n ctl_p ctl_n out_p out_n ibias}

set gap          1.4
set well_gap     2.4
set mim_gap      4.0
set ring_gap     0.6
set track_width  0.5
set line_width   0.26
set track_step   0.25
set mim_keepout  1.6

# ------------------------------------------------------------------ helpers
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# m1 pad with via1, the pad stretched along y
proc via1_pad {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_pad {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}]  [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_pad {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Rectangles of one layer in a saved cell, in um, merged into touching
# groups, each group as {x1 y1 x2 y2}.
proc shapes {path layer} {
    set handle [open $path]
    set inside 0
    set rects {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    set groups {}
    foreach rect $rects {
        set merged $rect
        set rest {}
        foreach group $groups {
            lassign $merged ax1 ay1 ax2 ay2
            lassign $group bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set merged [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                    [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
            } else {
                lappend rest $group
            }
        }
        set groups [linsert $rest end $merged]
    }
    return $groups
}

proc fixed_bbox {path} {
    set handle [open $path]
    regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [read $handle] -> x1 y1 x2 y2
    close $handle
    return [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}]
}

# ------------------------------------------------------------------ device cells
# One generator cell for each kind, and another with m1 on the left guard
# ring for the first cell of a group, which ties the ring.
array set made {}
proc device {kind tied} {
    global kinds build made
    if {[info exists made($kind,$tied)]} {
        return $made($kind,$tied)
    }
    lassign [dict get $kinds $kind] generator parameters
    if {[string match *fet* $generator]} {
        set parameters [concat $parameters {nf 1 topc 0 botc 1 guard 1
            viasrc 100 viadrn 100 viagate 100}]
    }
    if {$tied && $kind ne "mim"} {
        lappend parameters viagl 100
    }
    set name [magic::gencell_makecell sky130::$generator {*}$parameters]
    load $name
    save $build/cells/$name
    set path $build/cells/$name.mag
    set made($kind,$tied) [list $name [fixed_bbox $path] [shapes $path metal1] \
        [shapes $path metal3] [shapes $path metal4]]
    return $made($kind,$tied)
}

# ------------------------------------------------------------------ placement
foreach group $groups {
    set first 1
    foreach unit $group {
        device [lindex $unit 0] $first
        set first 0
    }
}

# the MIM cell is read back from its saved file when it is placed
addpath $build/cells
load vdelay
snap internal
set pins {}
set ties {}
set keepouts {}
set plates {}
set openings {}
set x 0.0

foreach group $groups {
    set first 1
    set previous {}
    foreach unit $group {
        set kind [lindex $unit 0]
        set nets [lrange $unit 1 end]

        # Rings of unequal cells would overlap with their contact cuts out of
        # step, so only cells of one kind abut.
        if {$previous ne "" && $previous ne $kind} {
            lappend openings [expr {$x + $ring_gap / 2}]
            set x [expr {$x + $ring_gap}]
        }
        set previous $kind
        lassign [device $kind $first] name bbox m1 m3 m4
        lassign $bbox bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {-$by1}]
        box [grid $ox]um [grid $oy]um [grid $ox]um [grid $oy]um
        getcell $name child 0 0

        # pads of the unit in cell coordinates
        set stripes {}
        set others {}
        foreach shape $m1 {
            lassign $shape sx1 sy1 sx2 sy2
            if {$first && $sx1 < $bx1 + 0.1 && $sx1 < 0} {
                lappend ties [list [expr {$ox + ($sx1 + $sx2) / 2}] [expr {$oy}] \
                    [expr {$oy + $by2 - $by1}] [string match p* $kind]]
            } else {
                lappend others $shape
            }
        }

        if {[string match *fet* [lindex [dict get $kinds $kind] 0]]} {
            lassign $nets source gate drain
            set gate_pad {}
            foreach shape $others {
                lassign $shape sx1 sy1 sx2 sy2
                if {$sy2 - $sy1 > 1.0} {
                    lappend stripes $shape
                } else {
                    set gate_pad $shape
                }
            }
            set stripes [lsort -real -index 0 $stripes]
            foreach shape $stripes net [list $source $drain] {
                lassign $shape sx1 sy1 sx2 sy2
                set cx [expr {$ox + ($sx1 + $sx2) / 2}]
                set top [expr {$oy + $sy2}]
                rect metal1 [expr {$cx - 0.13}] [expr {$top - 0.2}] [expr {$cx + 0.13}] [expr {$top + 0.4}]
                via1_pad $cx [expr {$top + 0.2}]
                lappend pins [list $net $cx [expr {$top + 0.2}]]
            }
            lassign $gate_pad sx1 sy1 sx2 sy2
            set cx [expr {$ox + ($sx1 + $sx2) / 2}]
            set bottom [expr {$oy + $sy1}]
            rect metal1 [expr {$cx - 0.13}] [expr {$bottom - 0.4}] [expr {$cx + 0.13}] [expr {$oy + $sy2}]
            via1_pad $cx [expr {$bottom - 0.2}]
            lappend pins [list $gate $cx [expr {$bottom - 0.2}]]
        } elseif {$kind eq "mim"} {
            # Both plates leave below the cell on m4, the bottom plate from the
            # generator's own m4 strip, and drop to m2 far enough from the
            # capacitor to clear its m3 spacing.
            lassign $nets top_plate bottom_plate
            lassign [lindex $m3 0] px1 py1 px2 py2
            set drop [expr {$oy + $py1 - $mim_keepout}]
            lappend keepouts [list [expr {$ox + $px1 - $mim_keepout}] [expr {$oy + $py1 - $mim_keepout + 0.3}] \
                [expr {$ox + $px2 + $mim_keepout}] [expr {$oy + $py2 + $mim_keepout}]]
            foreach shape [lsort -real -index 0 $m4] net [list $top_plate $bottom_plate] {
                lassign $shape sx1 sy1 sx2 sy2
                set cx [expr {$sx2 - $sx1 > 2.0 ? $ox + $sx1 + 1.6 : $ox + ($sx1 + $sx2) / 2}]
                rect metal4 [expr {$cx - 0.2}] [expr {$drop - 0.25}] [expr {$cx + 0.2}] [expr {$oy + $sy1 + 0.4}]
                via3_pad $cx $drop
                via2_pad $cx $drop
                lappend pins [list $net $cx $drop]
                lappend plates [list $net $cx $drop]
            }
        } else {
            lassign $nets upper lower
            foreach shape $others {
                lassign $shape sx1 sy1 sx2 sy2
                set cx [expr {$ox + ($sx1 + $sx2) / 2}]
                if {$sy1 > 0} {
                    rect metal1 [expr {$cx - 0.16}] [expr {$oy + $sy2 - 0.4}] [expr {$cx + 0.16}] [expr {$oy + $sy2}]
                    via1_pad $cx [expr {$oy + $sy2 - 0.2}]
                    lappend pins [list $upper $cx [expr {$oy + $sy2 - 0.2}]]
                } else {
                    rect metal1 [expr {$cx - 0.16}] [expr {$oy + $sy1}] [expr {$cx + 0.16}] [expr {$oy + $sy1 + 0.4}]
                    via1_pad $cx [expr {$oy + $sy1 + 0.2}]
                    lappend pins [list $lower $cx [expr {$oy + $sy1 + 0.2}]]
                }
            }
        }
        set x [expr {$x + $bx2 - $bx1}]
        set first 0
    }
    switch -glob [lindex $group 0 0] {
        mim     {set space $mim_gap}
        p*      {set space $well_gap}
        default {set space $gap}
    }
    lappend openings [expr {$x + $space / 2}]
    set x [expr {$x + $space}]
}

# ring ties go to vss or vdd
foreach tie $ties {
    lassign $tie cx y1 y2 pmos
    via1_pad $cx [expr {($y1 + $y2) / 2}]
    lappend pins [list [expr {$pmos ? "vdd" : "vss"}] $cx [expr {($y1 + $y2) / 2}]]
}

# ------------------------------------------------------------------ tracks
# Shapes already drawn, by layer, as {x1 y1 x2 y2 net}, in 5 um bins of x.
# Shapes on one layer must touch or keep the layer's spacing, within a net
# too.
set bin 5.0
array set spacing {metal2 0.15 metal3 0.31}

# The two sides of each delay node couple differentially, which counts
# twice, so their tracks keep further apart.
foreach {one other} {mid_p mid_n dly_p dly_n out_p out_n} {
    set apart($one,$other) 2.0
    set apart($other,$one) 2.0
}
array set drawn {}

proc remember {layer x1 y1 x2 y2 net} {
    global drawn bin
    for {set index [expr {int(floor($x1 / $bin))}]} {$index <= int(floor($x2 / $bin))} {incr index} {
        lappend drawn($layer,$index) [list $x1 $y1 $x2 $y2 $net]
    }
}

proc clashes {layer x1 y1 x2 y2 net} {
    global drawn bin spacing apart
    for {set index [expr {int(floor($x1 / $bin))}]} {$index <= int(floor($x2 / $bin))} {incr index} {
        if {![info exists drawn($layer,$index)]} {
            continue
        }
        foreach shape $drawn($layer,$index) {
            lassign $shape ax1 ay1 ax2 ay2 owner
            set space $spacing($layer)
            if {$layer eq "metal3" && [info exists apart($owner,$net)]} {
                set space $apart($owner,$net)
            }
            set gap_x [expr {max($ax1 - $x2, $x1 - $ax2)}]
            set gap_y [expr {max($ay1 - $y2, $y1 - $ay2)}]
            if {$gap_x < $space && $gap_y < $space && ($owner ne $net || max($gap_x, $gap_y) > 0)} {
                return 1
            }
        }
    }
    return 0
}

# the shapes that join pads {x y} of one net to a track at height y
proc track_shapes {pads y} {
    global track_width line_width
    set xs [lmap pad $pads {lindex $pad 0}]
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set shapes [list [list metal3 $low [expr {$y - $track_width / 2}] $high [expr {$y + $track_width / 2}]]]
    foreach pad $pads {
        lassign $pad cx cy
        lappend shapes [list metal2 [expr {$cx - $line_width / 2}] [expr {min($cy, $y)}] \
            [expr {$cx + $line_width / 2}] [expr {max($cy, $y)}]]
        foreach end [list $y $cy] {
            lappend shapes [list metal2 [expr {$cx - 0.14}] [expr {$end - 0.2}] [expr {$cx + 0.14}] [expr {$end + 0.2}]]
        }
        lappend shapes [list metal3 [expr {$cx - 0.25}] [expr {$y - 0.25}] [expr {$cx + 0.25}] [expr {$y + 0.25}]]
    }
    return $shapes
}

proc free {net pads y} {
    global keepouts
    set xs [lsort -real [lmap pad $pads {lindex $pad 0}]]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left > 0.001 && $right - $left < 0.43} {
            return 0
        }
    }
    foreach shape [track_shapes $pads $y] {
        lassign $shape layer x1 y1 x2 y2
        if {[clashes $layer $x1 $y1 $x2 $y2 $net]} {
            return 0
        }
        if {$layer eq "metal3"} {
            foreach keepout $keepouts {
                lassign $keepout kx1 ky1 kx2 ky2
                if {$kx1 < $x2 && $x1 < $kx2 && $ky1 < $y2 && $y1 < $ky2} {
                    return 0
                }
            }
        }
    }
    return 1
}

proc nearer {centre a b} {
    expr {abs($a - $centre) < abs($b - $centre) ? -1 : 1}
}

# Heights outward from the median pad, the first that clears every shape of
# the nets placed before. Returns the height, or nothing.
proc find_track {net pads} {
    global track_step
    set heights [lsort -real [lmap pad $pads {lindex $pad 1}]]
    set middle [grid [lindex $heights [expr {[llength $heights] / 2}]]]
    for {set step 0} {$step < 200} {incr step} {
        foreach y [list [expr {$middle + $step * $track_step}] [expr {$middle - $step * $track_step}]] {
            if {[free $net $pads [grid $y]]} {
                return [grid $y]
            }
        }
    }
    return {}
}

proc draw_track {net pads y} {
    foreach shape [track_shapes $pads $y] {
        lassign $shape layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        remember $layer $x1 $y1 $x2 $y2 $net
    }
    foreach pad $pads {
        via2_pad [lindex $pad 0] $y
    }
}

array set pins_of {}
foreach pin $pins {
    lassign $pin net cx cy
    lappend pins_of($net) [list $cx $cy]
    remember metal2 [expr {$cx - 0.14}] [expr {$cy - 0.2}] [expr {$cx + 0.14}] [expr {$cy + 0.2}] $net
}
foreach plate $plates {
    lassign $plate net cx cy
    remember metal3 [expr {$cx - 0.25}] [expr {$cy - 0.25}] [expr {$cx + 0.25}] [expr {$cy + 0.25}] $net
}
foreach net [array names pins_of] {
    if {$net ni $priority} {
        error "net $net has no place in the routing order"
    }
}

# A net whose gate pads can't share a track with its upper pads gets a
# second track below, joined to the first by an m2 drop in a gap between
# cells.
array set track_y {}
foreach net $priority {
    set y [find_track $net $pins_of($net)]
    if {$y ne ""} {
        draw_track $net $pins_of($net) $y
        set track_y($net) $y
        continue
    }

    set upper {}
    set lower {}
    foreach pad $pins_of($net) {
        if {[lindex $pad 1] < 1.0} {
            lappend lower $pad
        } else {
            lappend upper $pad
        }
    }
    set xs [lmap pad $pins_of($net) {lindex $pad 0}]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    set joined 0
    foreach bx [lsort -real -command [list nearer $centre] $openings] {
        set bridge [list [list $bx 0.5]]
        set y [find_track $net [concat $upper $bridge]]
        if {$y eq ""} {
            continue
        }
        set y2 [find_track $net [concat $lower $bridge]]
        if {$y2 ne ""} {
            draw_track $net [concat $upper $bridge] $y
            draw_track $net [concat $lower $bridge] $y2
            set track_y($net) $y
            set joined 1
            break
        }
    }
    if {!$joined} {
        error "no track for $net"
    }
}

# ------------------------------------------------------------------ ports
set index 1
foreach net $ports {
    set lx [tcl::mathfunc::min {*}[lmap pin $pins_of($net) {lindex $pin 0}]]
    set y $track_y($net)
    box [grid [expr {$lx - 0.3}]]um [grid [expr {$y - $track_width / 2}]]um \
        [grid [expr {$lx + 0.3}]]um [grid [expr {$y + $track_width / 2}]]um
    label $net c metal3
    port make $index
    incr index
}

# ------------------------------------------------------------------ output
cd $build
save vdelay
gds write vdelay.gds
quit -noprompt
