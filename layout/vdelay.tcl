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
# guard rings merge, and groups are split by gaps that carry the bridges
# between the two routing channels. Each MOS unit is {name S G D}, each
# resistor {name top bottom}, each MIM {name top_plate bottom_plate}.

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
    rdeg  {sky130_fd_pr__res_high_po_0p69 {l 3}}
    rprep {sky130_fd_pr__res_high_po_0p69 {l 6}}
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

# mid tail about the reference and the PMOS feed
lappend groups [list $dummy_n2 $tail $tail {n2 vss ibias ref_tail} $tail $tail $tail \
    {n2 vss ibias pleg_tail} $tail $tail $dummy_n2]

# fast and slow tails about their diodes
lappend groups [list $dummy_l4 $fast_a $slow_b $slow_b $fast_a $fast_a $slow_b \
    {l4 vss fast_diode fast_ref} {l4 vss slow_diode slow_ref} \
    $slow_b $fast_a $fast_a $slow_b $slow_b $fast_a $dummy_l4]

# replicas of the pair devices
lappend groups [list $dummy_n3 {r34 ref_tail mid_cm ibias} {r34 pleg_tail mid_cm pgate} \
    {r4 fast_ref mid_cm fast_diode} {r4 slow_ref mid_cm slow_diode} $dummy_n3]

# limiting pair, then the fast and slow output pairs
lappend groups [list $dummy_n3 $mid_a $mid_b $mid_b $mid_a $mid_a $mid_b $mid_b $mid_a $dummy_n3 \
    $fast_p $fast_n $fast_n $fast_p $fast_p $fast_n $fast_n $fast_p $dummy_n3 \
    $slow_p $slow_n $slow_n $slow_p $slow_p $slow_n $slow_n $slow_p $dummy_n3]

# MOS load capacitors
lappend groups [list {c23 vss dly_p vss} {c39 vss mid_p vss} {c39 vss mid_n vss} {c23 vss dly_n vss}]

# resistors, mirrored about the output loads
lappend groups [list {rdeg steer_common deg_p} {rprep pref_tail prep_p} {rin mid_cm gate_p} \
    {rcm mid_p mid_cm} {rmid mid_p vdd} {rdly mid_p dly_p} {rout out_p vdd} \
    {rout out_n vdd} {rdly mid_n dly_n} {rmid mid_n vdd} {rcm mid_n mid_cm} \
    {rin mid_cm gate_n} {rprep pref_tail prep_n} {rdeg steer_common deg_n}]

lappend groups [list {mim gate_p in_p}]
lappend groups [list {mim gate_n in_n}]

# ------------------------------------------------------------------ routing plan
# Source and drain pads and resistor tops route up, gates and resistor
# bottoms down, MIM plates down. Tracks are listed from the row outward.
set top_tracks {vss vdd ref_tail pleg_tail fast_ref slow_ref mid_tail fast_tail slow_tail
    pref_tail steer_common deg_p deg_n prep_p prep_n pgate fast_diode slow_diode ibias
    mid_p mid_n mid_cm out_p out_n}
set bottom_tracks {vss vdd ctl_p ctl_n ibias pgate fast_diode slow_diode mid_cm gate_p gate_n
    dly_p dly_n mid_p mid_n deg_p deg_n prep_p prep_n in_p in_n}
set ports {vdd vss in_p in_n ctl_p ctl_n out_p out_n ibias}

# group index after which each bridge between the channels sits
set bridges {
    vss 2  vdd 1  deg_p 0  deg_n 0  prep_p 0  prep_n 0  pgate 1  ibias 2
    fast_diode 3  slow_diode 3  mid_cm 4  mid_p 6  mid_n 6
}

set gap          4.0
set ring_gap     0.6
set bridge_pitch 0.8
set track_pitch  1.0
set track_width  0.5
set line_width   0.26
set channel_gap  2.0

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
set x 0.0
set row_top 0.0
set gap_left {}

foreach group $groups {
    set first 1
    set previous {}
    foreach unit $group {
        set kind [lindex $unit 0]
        set nets [lrange $unit 1 end]

        # Rings of unequal cells would overlap with their contact cuts out of
        # step, so only cells of one kind abut.
        if {$previous ne "" && $previous ne $kind} {
            set x [expr {$x + $ring_gap}]
        }
        set previous $kind
        lassign [device $kind $first] name bbox m1 m3 m4
        lassign $bbox bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {-$by1}]
        box [grid $ox]um [grid $oy]um [grid $ox]um [grid $oy]um
        getcell $name child 0 0
        set row_top [expr {max($row_top, $by2 - $by1)}]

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
                lappend pins [list $net top $cx [expr {$top + 0.2}]]
            }
            lassign $gate_pad sx1 sy1 sx2 sy2
            set cx [expr {$ox + ($sx1 + $sx2) / 2}]
            set bottom [expr {$oy + $sy1}]
            rect metal1 [expr {$cx - 0.13}] [expr {$bottom - 0.4}] [expr {$cx + 0.13}] [expr {$oy + $sy2}]
            via1_pad $cx [expr {$bottom - 0.2}]
            lappend pins [list $gate bottom $cx [expr {$bottom - 0.2}]]
        } elseif {$kind eq "mim"} {
            # Both plates leave below the cell on m4, the bottom plate from the
            # generator's own m4 strip, and drop to m2 far enough from the
            # capacitor to clear its m3 spacing.
            lassign $nets top_plate bottom_plate
            lassign [lindex $m3 0] px1 py1 px2 py2
            set drop [expr {$oy + $py1 - 1.6}]
            foreach shape [lsort -real -index 0 $m4] net [list $top_plate $bottom_plate] {
                lassign $shape sx1 sy1 sx2 sy2
                set cx [expr {$sx2 - $sx1 > 2.0 ? $ox + $sx1 + 1.6 : $ox + ($sx1 + $sx2) / 2}]
                rect metal4 [expr {$cx - 0.2}] [expr {$drop - 0.25}] [expr {$cx + 0.2}] [expr {$oy + $sy1 + 0.4}]
                via3_pad $cx $drop
                via2_pad $cx $drop
                lappend pins [list $net bottom $cx $drop]
            }
        } else {
            lassign $nets upper lower
            foreach shape $others {
                lassign $shape sx1 sy1 sx2 sy2
                set cx [expr {$ox + ($sx1 + $sx2) / 2}]
                if {$sy1 > 0} {
                    rect metal1 [expr {$cx - 0.16}] [expr {$oy + $sy2 - 0.4}] [expr {$cx + 0.16}] [expr {$oy + $sy2}]
                    via1_pad $cx [expr {$oy + $sy2 - 0.2}]
                    lappend pins [list $upper top $cx [expr {$oy + $sy2 - 0.2}]]
                } else {
                    rect metal1 [expr {$cx - 0.16}] [expr {$oy + $sy1}] [expr {$cx + 0.16}] [expr {$oy + $sy1 + 0.4}]
                    via1_pad $cx [expr {$oy + $sy1 + 0.2}]
                    lappend pins [list $lower bottom $cx [expr {$oy + $sy1 + 0.2}]]
                }
            }
        }
        set x [expr {$x + $bx2 - $bx1}]
        set first 0
    }
    lappend gap_left $x
    set x [expr {$x + $gap}]
}
set row_right [expr {$x - $gap}]

# ------------------------------------------------------------------ channels
proc track_y {side index} {
    global row_top channel_gap track_pitch
    if {$side eq "top"} {
        return [expr {$row_top + $channel_gap + $index * $track_pitch}]
    }
    return [expr {-$channel_gap - 1.5 - $index * $track_pitch}]
}

# ring ties go up to vss or vdd
foreach tie $ties {
    lassign $tie cx y1 y2 pmos
    via1_pad $cx [expr {($y1 + $y2) / 2}]
    lappend pins [list [expr {$pmos ? "vdd" : "vss"}] top $cx [expr {($y1 + $y2) / 2}]]
}

# bridges in the gap after their group
set used {}
foreach {net group} $bridges {
    set slot [expr {[llength [lsearch -all $used $group]]}]
    lappend used $group
    set cx [expr {[lindex $gap_left $group] + 0.8 + $slot * $bridge_pitch}]
    lappend pins [list $net top $cx [track_y bottom [lsearch $bottom_tracks $net]]]
    lappend pins [list $net bottom $cx [track_y top [lsearch $top_tracks $net]]]
}

array set span {}
foreach pin $pins {
    lassign $pin net side cx cy
    set tracks [expr {$side eq "top" ? $top_tracks : $bottom_tracks}]
    set index [lsearch $tracks $net]
    if {$index < 0} {
        error "net $net has no $side track"
    }
    set ty [track_y $side $index]
    rect metal2 [expr {$cx - $line_width / 2}] [expr {min($cy, $ty)}] \
        [expr {$cx + $line_width / 2}] [expr {max($cy, $ty)}]
    via2_pad $cx $ty
    if {[info exists span($side,$net)]} {
        lassign $span($side,$net) low high
        set span($side,$net) [list [expr {min($low, $cx)}] [expr {max($high, $cx)}]]
    } else {
        set span($side,$net) [list $cx $cx]
    }
}

foreach key [array names span] {
    lassign [split $key ,] side net
    lassign $span($key) low high
    set ty [track_y $side [lsearch [expr {$side eq "top" ? $top_tracks : $bottom_tracks}] $net]]
    rect metal3 [expr {$low - 0.3}] [expr {$ty - $track_width / 2}] \
        [expr {$high + 0.3}] [expr {$ty + $track_width / 2}]
}

# ------------------------------------------------------------------ ports
set index 1
foreach net $ports {
    foreach side {top bottom} {
        if {[info exists span($side,$net)]} {
            set tracks [expr {$side eq "top" ? $top_tracks : $bottom_tracks}]
            set ty [track_y $side [lsearch $tracks $net]]
            set lx [lindex $span($side,$net) 0]
            box [grid [expr {$lx - 0.3}]]um [grid [expr {$ty - $track_width / 2}]]um \
                [grid [expr {$lx + 0.3}]]um [grid [expr {$ty + $track_width / 2}]]um
            label $net c metal3
            port make $index
            incr index
            break
        }
    }
}

# ------------------------------------------------------------------ output
cd $build
save vdelay
gds write vdelay.gds
quit -noprompt
