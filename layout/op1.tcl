#------------------------------------------------------------------------------
# op1.tcl  OP1 main amplifier layout
#------------------------------------------------------------------------------

namespace eval op1 {

    #--------------------------------------------------------------------------
    # Sizes
    #--------------------------------------------------------------------------

    # MOS w is per finger. Pairs give nf per device, which is split over finger
    # groups, and rows splits a long device into parallel rows. A resistor is
    # drawn as that many segments in series, each l / segments long.
    variable size {
        load         {model pfet_01v8        w 4    l 2    nf 28   rows 2}
        tail         {model pfet_01v8        w 4    l 2    nf 8}
        reference    {model pfet_01v8        w 4    l 2    nf 2}
        adjust_tail  {model pfet_01v8        w 4    l 2    nf 2}
        fold_leg     {model pfet_01v8        w 4    l 2    nf 2}
        source_leg   {model pfet_01v8        w 4    l 2    nf 1}
        input        {model pfet_01v8        w 5    l 2    nf 16}
        adjust       {model pfet_01v8_lvt    w 4    l 2    nf 2}
        source       {model pfet_01v8        w 4    l 4    nf 2}
        pcascode     {model pfet_01v8        w 4    l 2    nf 2}
        bias_diode   {model pfet_01v8        w 4    l 4    nf 1}
        sink         {model nfet_01v8        w 4    l 4.5  nf 12}
        cascode      {model nfet_01v8        w 4    l 4    nf 4}
        fold_diode   {model nfet_01v8        w 1.2  l 4.5  nf 1}
        source_diode {model nfet_01v8        w 1    l 8    nf 1}
        bias_sink    {model nfet_01v8        w 1    l 8    nf 1}
        driver       {model nfet_01v8        w 5    l 0.25 nf 4}
        radjust      {model res_high_po_0p35 w 0.35 l 130  segments 8}
        rsource      {model res_high_po_0p35 w 0.35 l 50   segments 4}
        rbias        {model res_high_po_0p35 w 0.35 l 100  segments 10}
        rfold        {model res_high_po_0p35 w 0.35 l 42   segments 6}
        rsink        {model res_high_po_0p35 w 0.35 l 12   segments 4}
        rzero        {model res_high_po_0p69 w 0.69 l 8    segments 1}
        cmiller      {w 15   l 15}
    }

    # Group order of each row, A and B the two halves of a pair, D a dummy.
    # The adjust pair starts with B, which puts the adjn gate track below
    # adjp's, in the order of the hold's buses.
    variable pattern {
        input    {DABBAD DBAABD}
        adjust   {DBAABD}
        sink     {DABBAD DBAABD}
        cascode  {DABBAD}
        source   {DABBAD}
        pcascode {DABBAD}
        resistor ABBA
    }

    #--------------------------------------------------------------------------
    # Pitches and clearances (um)
    #--------------------------------------------------------------------------

    variable track_pitch  0.8
    variable track_width  0.36
    variable level_pitch  0.55
    variable group_gap    0.5
    variable row_gap      0.6
    variable ring_gap     0.6
    variable res_ring_gap 1.0
    variable ring_width   0.41
    variable block_gap    2.0
    variable array_gap    2.0
    variable column_pitch 1.2

    # res_high_po contact head length, the same for every width
    variable head         2.16

    # Nets routed in the left columns, pin sides, and the order of the
    # columns on the right
    variable left_nets {adjust adjust_p adjust_n}
    variable left_pins {adjp adjn}
    variable top_pins  {vdd ibias inp inn}
    variable bottom_pins {out vss}
    variable right_order {vdd ibias inp inn tail fold_out fold_in mirror first
                          fold_gate source_in source_out source_in_r
                          source_out_r bias_p bias_p_r source_bias fold_bias_r
                          sink_in_r sink_out_r out vss}

    variable links {}
    variable pins  {}
}

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

proc op1::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc op1::rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [format %.3fum [grid $value]]
    }
    box {*}$coords
    paint $layer
}

proc op1::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Via with its metal pads, level 1 joining m1 and m2
proc op1::via {level x y} {
    switch $level {
        1 {square m1 $x $y 0.18; square m2 $x $y 0.18; square via1 $x $y 0.13}
        2 {square m2 $x $y 0.19; square m3 $x $y 0.19; square via2 $x $y 0.14}
        3 {square m3 $x $y 0.22; square m4 $x $y 0.22; square via3 $x $y 0.16}
    }
}

proc op1::hwire {layer y x1 x2 {width 0.36}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] \
        [expr {$x2 + $half}] [expr {$y + $half}]
}

proc op1::vwire {layer x y1 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Kit device placed by its lower left corner, returning its bounds
proc op1::device {name model x y args} {
    box [format %.3fum [grid $x]] [format %.3fum [grid $y]] \
        [format %.3fum [grid $x]] [format %.3fum [grid $y]]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    set bounds {}
    foreach value [box values] {lappend bounds [expr {$value / 200.0}]}
    select clear
    return $bounds
}

# Tap ring of kind n or p inside the given outer bounds
proc op1::ring {kind x1 y1 x2 y2} {
    variable ring_width
    set band $ring_width
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $band}]] \
        [list $x1 [expr {$y2 - $band}] $x2 $y2] \
        [list $x1 [expr {$y1 + $band}] [expr {$x1 + $band}] [expr {$y2 - $band}]] \
        [list [expr {$x2 - $band}] [expr {$y1 + $band}] $x2 [expr {$y2 - $band}]]]
    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2
        rect ${kind}sd $sx1 $sy1 $sx2 $sy2
        rect li $sx1 $sy1 $sx2 $sy2
        rect m1 $sx1 $sy1 $sx2 $sy2
        set inset 0.12
        rect ${kind}sc [expr {$sx1 + $inset}] [expr {$sy1 + $inset}] \
            [expr {$sx2 - $inset}] [expr {$sy2 - $inset}]
        rect mcon [expr {$sx1 + $inset}] [expr {$sy1 + $inset}] \
            [expr {$sx2 - $inset}] [expr {$sy2 - $inset}]
    }
}

# Tap band across a ring, joined to its sides in li
proc op1::tap_band {kind x1 y x2} {
    variable ring_width
    set y2 [expr {$y + $ring_width}]
    set inset 0.12
    rect ${kind}sd $x1 $y $x2 $y2
    rect li $x1 $y $x2 $y2
    rect ${kind}sc [expr {$x1 + $inset}] [expr {$y + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# Route a net from x y on m2 to its column, recorded for later
proc op1::link {net x y} {
    variable links
    lappend links [list $net $x $y]
}

proc op1::side {net} {
    variable left_nets
    variable left_pins
    if {$net in $left_nets || $net in $left_pins} {return left}
    return right
}

#------------------------------------------------------------------------------
# MOS rows and blocks
#------------------------------------------------------------------------------

# Gate contact centre beyond the diffusion edge, as the generators draw it
proc op1::pad_offset {model} {
    return [expr {[string match p* $model] ? 0.32 : 0.275}]
}

# Groups are dicts {name model w l nf d g s dummy}. Devices are placed left to
# right. The diffusion tracks run across the devices when they fit there, and
# otherwise below them. The row's bounds and its tracks are returned.
proc op1::mos_row {x0 y0 groups} {
    variable group_gap
    variable track_pitch
    variable track_width

    # track nets
    set wmin 1e9
    set wmax 0
    set diff_nets {}
    set gate_nets {}
    foreach group $groups {
        set w [dict get $group w]
        set wmin [expr {min($wmin, $w)}]
        set wmax [expr {max($wmax, $w)}]
        foreach key {d s} {
            set net [dict get $group $key]
            if {$net ni $diff_nets} {lappend diff_nets $net}
        }
        if {![dict get $group dummy]} {
            set net [dict get $group g]
            if {$net ni $gate_nets} {lappend gate_nets $net}
        }
    }
    set count [llength $diff_nets]
    set pitch $track_pitch
    if {$count > 1} {
        set pitch [expr {min($track_pitch, ($wmin - 0.5) / ($count - 1))}]
    }
    set below [expr {$pitch < 0.5}]

    # Rows with tracks below draw gate contacts on top only, so the diffusion
    # stubs can run down past the fingers. Such devices are aligned on their
    # diffusion's lower edge, 0.13 um above the poly end of an nfet.
    if {$below} {
        foreach group $groups {
            if {![string match n* [dict get $group model]]} {
                error "[dict get $group name]: tracks below a row need an nfet"
            }
        }
        set diff_y1 [expr {$y0 + $count * $track_pitch + 0.3}]
        set cy [grid [expr {$diff_y1 + $wmax / 2.0}]]
        set contacts {topc 1 botc 0}
    } else {
        set contacts {}
    }

    # devices
    set placed {}
    set x $x0
    foreach group $groups {
        dict with group {
            if {$below} {
                set bounds [device $name $model $x [expr {$diff_y1 - 0.13}] \
                    w $w l $l nf $nf guard 0 {*}$contacts]
            } else {
                set bounds [device $name $model $x $y0 \
                    w $w l $l nf $nf guard 0]
            }
        }
        lappend placed $bounds
        set x [expr {[lindex $bounds 2] + $group_gap}]
    }
    set x1 $x0
    set x2 [expr {$x - $group_gap}]

    # Centre every device on the row line, or on its diffusion's centre
    # when the tracks are below
    if {!$below} {
        set height 0
        foreach bounds $placed {
            lassign $bounds bx1 by1 bx2 by2
            set height [expr {max($height, $by2 - $by1)}]
        }
        set cy [grid [expr {$y0 + $height / 2.0}]]
        foreach group $groups bounds $placed {
            lassign $bounds bx1 by1 bx2 by2
            set shift [expr {$cy - ($by1 + $by2) / 2.0}]
            if {abs($shift) > 0.001} {
                select cell [dict get $group name]
                move n [format %.3fum [grid $shift]]
                select clear
            }
        }
        set row_y1 [expr {$cy - $height / 2.0}]
    } else {
        set row_y1 $y0
    }

    # track heights
    set diff_tracks {}
    set k 0
    foreach net $diff_nets {
        if {$below} {
            set ty [expr {$diff_y1 - 0.45 - $k * $track_pitch}]
        } else {
            set ty [expr {$cy + ($k - ($count - 1) / 2.0) * $pitch}]
        }
        dict set diff_tracks $net [grid $ty]
        incr k
    }
    set gate_tracks {}
    set gate_base [expr {$cy + $wmax / 2.0 + 0.435 + 0.45 + $track_width / 2.0}]
    set k 0
    foreach net $gate_nets {
        dict set gate_tracks $net [grid [expr {$gate_base + $k * $track_pitch}]]
        incr k
    }

    # strips, gate bars and gate stubs
    foreach group $groups bounds $placed {
        dict with group {
            lassign $bounds bx1 by1 bx2 by2
            set cx [expr {($bx1 + $bx2) / 2.0}]
            set dy [expr {$below ? $diff_y1 + $w / 2.0 : $cy}]
            set finger [expr {$l + 0.29}]
            set pad_y [expr {$dy + $w / 2.0 + [pad_offset $model]}]
            set bar_y1 [expr {$pad_y - 0.115}]
            set bar_y2 [expr {$pad_y + 0.115}]
            set first [expr {$cx - ($nf - 1) / 2.0 * $finger}]
            set last [expr {$cx + ($nf - 1) / 2.0 * $finger}]
            set bar_x1 [expr {$first - $l / 2.0 + 0.02}]
            if {$dummy} {
                set bar_x1 [expr {$cx - $nf / 2.0 * $finger - 0.115}]
            }
            rect m1 $bar_x1 $bar_y1 [expr {$last + $l / 2.0 - 0.02}] $bar_y2
            for {set j 0} {$j <= $nf} {incr j} {
                set sx [expr {$cx + ($j - $nf / 2.0) * $finger}]
                set net [expr {$j % 2 == 0 ? $d : $s}]
                set ty [dict get $diff_tracks $net]
                if {$below} {
                    rect m1 [expr {$sx - 0.115}] $ty [expr {$sx + 0.115}] \
                        [expr {$dy - $w / 2.0 + 0.2}]
                }
                via 1 $sx $ty
            }
            if {$dummy} {
                set sx [expr {$cx - $nf / 2.0 * $finger}]
                rect m1 [expr {$sx - 0.115}] [expr {$dy + $w / 2.0 - 0.1}] \
                    [expr {$sx + 0.115}] $bar_y2
            } else {
                set ty [dict get $gate_tracks $g]
                rect m1 [expr {$cx - 0.18}] $bar_y1 [expr {$cx + 0.18}] \
                    [expr {$ty + 0.18}]
                via 1 $cx $ty
            }
        }
    }

    # tracks across the row
    dict for {net ty} $diff_tracks {
        hwire m2 $ty [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $track_width
    }
    dict for {net ty} $gate_tracks {
        hwire m2 $ty [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $track_width
    }

    set top [expr {$cy + $wmax / 2.0 + 0.5}]
    if {[dict size $gate_tracks] > 0} {
        set top [expr {max($top, [lindex [dict values $gate_tracks] end] + 0.18)}]
    }
    return [list bounds [list $x1 $row_y1 $x2 $top] \
        tracks [concat $diff_tracks $gate_tracks]]
}

# Rows stacked upwards inside one tap ring of kind n or p. Every track leaves
# the ring towards its net's column, with a via on the ring where the track
# carries the ring's own net.
proc op1::mos_block {x0 y0 kind ring_net rows} {
    variable ring_gap
    variable ring_width
    variable row_gap

    set inner [expr {$ring_gap + $ring_width}]
    set x [expr {$x0 + $inner}]
    set y [expr {$y0 + $inner}]
    set results {}
    set taps {}
    set x2 $x

    # A block of more than two rows puts a tap band between its rows, to
    # keep every diffusion within the 15 um of the latch-up rules.
    foreach groups $rows {
        if {[llength $results] > 0 && [llength $rows] > 2} {
            set tap_y [expr {$y - $row_gap + $ring_gap}]
            lappend taps $tap_y
            set y [expr {$tap_y + $ring_width + $ring_gap}]
        }
        set row [mos_row $x $y $groups]
        lappend results $row
        lassign [dict get $row bounds] rx1 ry1 rx2 ry2
        set x2 [expr {max($x2, $rx2)}]
        set y [expr {$ry2 + $row_gap}]
    }
    set y2 [expr {$y - $row_gap + $inner}]
    set x2 [expr {$x2 + $inner}]
    ring $kind $x0 $y0 $x2 $y2
    foreach tap_y $taps {
        tap_band $kind $x0 $tap_y $x2
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] \
            [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }

    set band [expr {$ring_width / 2.0}]
    foreach row $results {
        lassign [dict get $row bounds] rx1 ry1 rx2 ry2
        foreach {net ty} [dict get $row tracks] {
            if {[side $net] eq "left"} {
                set edge [expr {$rx1 - 0.2}]
                set ring_x [expr {$x0 + $band}]
            } else {
                set edge [expr {$rx2 + 0.2}]
                set ring_x [expr {$x2 - $band}]
            }
            link $net $edge $ty
            if {$net eq $ring_net} {
                hwire m2 $ty $edge $ring_x
                via 1 $ring_x $ty
            }
        }
    }
    return [list $x0 $y0 $x2 $y2]
}

# Groups of one pair from its pattern, with nf split evenly over the A groups
proc op1::pair_rows {key a b dummy_net} {
    variable size
    variable pattern
    set spec [dict get $size $key]
    set rows [dict get $pattern $key]
    set groups_a [regexp -all A [join $rows ""]]
    set nf [dict get $spec nf]
    if {$nf % $groups_a != 0} {
        error "$key: nf $nf does not split into $groups_a groups"
    }
    set group_nf [expr {$nf / $groups_a}]
    set result {}
    set index 0
    foreach row $rows {
        set groups {}
        foreach letter [split $row ""] {
            set group [dict create model [dict get $spec model] \
                w [dict get $spec w] l [dict get $spec l]]
            switch $letter {
                A - B {
                   set half [dict get [list A $a B $b] $letter]
                   dict set group name [dict get $half name]_$index
                   dict set group nf $group_nf
                   foreach terminal {d g s} {
                       dict set group $terminal [dict get $half $terminal]
                   }
                   dict set group dummy 0}
                D {dict set group name x${key}_dummy_$index
                   dict set group nf 1
                   foreach terminal {d g s} {dict set group $terminal $dummy_net}
                   dict set group dummy 1}
            }
            lappend groups $group
            incr index
        }
        lappend result $groups
    }
    return $result
}

# A single device as one group
proc op1::single {key name d g s} {
    variable size
    set spec [dict get $size $key]
    return [dict create name $name model [dict get $spec model] \
        w [dict get $spec w] l [dict get $spec l] nf [dict get $spec nf] \
        d $d g $g s $s dummy 0]
}

# A device drawn as one-finger parts side by side. Below a gate length of
# 0.33 um the generator staggers the gate contacts of a multi-finger device
# between top and bottom, and a row's gate bar runs on top only.
proc op1::fingers {key name d g s} {
    variable size
    set groups {}
    for {set k 0} {$k < [dict get $size $key nf]} {incr k} {
        set group [single $key ${name}_$k $d $g $s]
        dict set group nf 1
        lappend groups $group
    }
    return $groups
}

# A long device split over rows as parallel parts, one row each
proc op1::split_rows {key name d g s} {
    variable size
    set spec [dict get $size $key]
    set parts [dict get $spec rows]
    set nf [dict get $spec nf]
    set rows {}
    for {set k 0} {$k < $parts} {incr k} {
        set group [single $key ${name}_$k $d $g $s]
        dict set group nf [expr {$nf / $parts + ($k < $nf % $parts ? 1 : 0)}]
        lappend rows [list $group]
    }
    return $rows
}

#------------------------------------------------------------------------------
# Resistor arrays
#------------------------------------------------------------------------------

# Resistors of one size as one array of equal strips, joined in series on m2
# at alternate ends. A pair is interleaved by the pattern between two dummy
# strips. Chains map A and B to {start finish}, and each chain enters its
# first strip at the top. Returns the array's bounds and its end connections
# {net strip end}.
proc op1::res_array {key name x y chains} {
    variable size
    variable pattern
    set spec [dict get $size $key]
    set segments [dict get $spec segments]
    set w [dict get $spec w]
    set length [expr {[dict get $spec l] / double($segments)}]
    if {abs($length * 200 - round($length * 200)) > 1e-6} {
        error "$key: a strip of [dict get $spec l] / $segments um is off the grid"
    }
    set pair [expr {[dict size $chains] == 2}]
    set count [expr {$pair ? 2 * $segments + 2 : $segments}]
    set bounds [device $name [dict get $spec model] $x $y \
        l $length nx $count guard 0]
    lassign $bounds bx1 by1 bx2 by2
    set pitch [expr {$count > 1 ? ($bx2 - $bx1 - $w) / ($count - 1) : 0}]

    # strips of each chain in order
    set strips [dict create A {} B {}]
    if {$pair} {
        set order [dict get $pattern resistor]
        for {set i 1} {$i < $count - 1} {incr i} {
            set letter [string index $order [expr {($i - 1) % [string length $order]}]]
            dict lappend strips $letter $i
        }
        set dummies [list 0 [expr {$count - 1}]]
    } else {
        for {set i 0} {$i < $count} {incr i} {dict lappend strips A $i}
        set dummies {}
    }

    # end connections
    set points {}
    dict for {letter ends} $chains {
        lassign $ends start finish
        set end top
        set net $start
        set index 0
        foreach strip [dict get $strips $letter] {
            lappend points [list $net $strip $end]
            set end [expr {$end eq "top" ? "bottom" : "top"}]
            set net [expr {$index == $segments - 1 ? $finish : "${name}_$letter$index"}]
            lappend points [list $net $strip $end]
            incr index
        }
    }
    return [list name $name bounds $bounds pitch $pitch w $w length $length \
        points $points dummies $dummies]
}

# m2 joints and exits of the resistor arrays inside one ring. Exits run to
# the ring's side of their net's column. Dummy strips and ends on the ring's
# own net tie to the ring on m1.
proc op1::res_wires {arrays x1 y1 x2 y2 ring_net} {
    variable head
    variable level_pitch
    variable ring_width
    variable track_width
    set band [expr {$ring_width / 2.0}]

    foreach array $arrays {
        lassign [dict get $array bounds] bx1 by1 bx2 by2
        set pitch [dict get $array pitch]
        set w [dict get $array w]
        foreach strip [dict get $array dummies] {
            set sx [expr {$bx1 + $w / 2.0 + $strip * $pitch}]
            vwire m1 $sx [expr {$y1 + $band}] [expr {$by1 + $head / 2.0}] 0.3
            vwire m1 $sx [expr {$by2 - $head / 2.0}] [expr {$y2 - $band}] 0.3
        }
        foreach end {top bottom} {
            set head_y [expr {$end eq "top" ? $by2 - $head / 2.0 : $by1 + $head / 2.0}]
            set ring_y [expr {$end eq "top" ? $y2 - $band : $y1 + $band}]

            # net spans, exits widened to the ring side
            set spans [dict create]
            foreach point [dict get $array points] {
                lassign $point net strip point_end
                if {$point_end ne $end} {continue}
                set sx [expr {$bx1 + $w / 2.0 + $strip * $pitch}]
                if {$net eq $ring_net} {
                    vwire m1 $sx $head_y $ring_y 0.3
                    continue
                }
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] lo hi xs
                } else {
                    set lo $sx
                    set hi $sx
                    set xs {}
                }
                lappend xs $sx
                dict set spans $net [list [expr {min($lo, $sx)}] \
                    [expr {max($hi, $sx)}] $xs]
            }
            set external {}
            dict for {net span} $spans {
                if {[string match x* $net]} {continue}
                lassign $span lo hi xs
                if {[side $net] eq "left"} {set lo [expr {$x1 - 0.2}]} \
                else {set hi [expr {$x2 + 0.2}]}
                dict set spans $net [list $lo $hi $xs]
                lappend external $net
            }

            # levels by first fit, in order of span start
            set ordered [lsort -real -index {1 0} -stride 2 $spans]
            set level_end {}
            set levels [dict create]
            foreach {net span} $ordered {
                lassign $span lo hi xs
                set chosen -1
                for {set k 0} {$k < [llength $level_end]} {incr k} {
                    if {[lindex $level_end $k] < $lo - 0.8} {set chosen $k; break}
                }
                if {$chosen < 0} {
                    set chosen [llength $level_end]
                    lappend level_end $hi
                } else {
                    lset level_end $chosen $hi
                }
                dict set levels $net $chosen
            }
            set count [llength $level_end]
            if {($count - 1) * $level_pitch + 0.36 > $head - 0.06} {
                error "[dict get $array name]: $count levels do not fit a head"
            }
            foreach {net span} $ordered {
                lassign $span lo hi xs
                set ly [grid [expr {$head_y + ([dict get $levels $net] - \
                    ($count - 1) / 2.0) * $level_pitch}]]
                hwire m2 $ly $lo $hi $track_width
                foreach sx $xs {via 1 $sx $ly}
                if {$net in $external} {
                    if {[side $net] eq "left"} {
                        link $net $lo $ly
                    } else {
                        link $net $hi $ly
                    }
                }
            }
        }
    }
}

# Move an array's device before its wires are drawn
proc op1::shift_array {array dy} {
    select cell [dict get $array name]
    move n [format %.3fum [grid $dy]]
    select clear
    lassign [dict get $array bounds] x1 y1 x2 y2
    dict set array bounds [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
    return $array
}

# Arrays side by side on one lower edge inside a tap ring of kind p. The
# first array's exits leave to the left. The others exit to the right at
# their top ends, above every array further right, so they are placed from
# the longest strips to the shortest. Returns the ring's bounds.
proc op1::res_block {x0 y0 ring_net left right} {
    variable size
    variable res_ring_gap
    variable ring_width
    variable array_gap
    variable head

    set inner [expr {$res_ring_gap + $ring_width}]
    set x [expr {$x0 + $inner}]
    set y [expr {$y0 + $inner}]
    set arrays {}
    set lengths {}
    foreach item $right {
        lassign $item key name chains
        set spec [dict get $size $key]
        lappend lengths [list [expr {[dict get $spec l] / \
            double([dict get $spec segments])}] $item]
    }
    set order [list $left]
    foreach item [lsort -real -decreasing -index 0 $lengths] {
        lappend order [lindex $item 1]
    }

    set previous {}
    foreach item $order {
        lassign $item key name chains
        set array [res_array $key $name $x $y $chains]
        lassign [dict get $array bounds] bx1 by1 bx2 by2
        if {abs($by1 - $y) > 0.001} {
            set array [shift_array $array [expr {$y - $by1}]]
        }
        if {$previous ne "" && $item ne $left} {
            set step [expr {[dict get $previous length] - [dict get $array length]}]
            if {$step < $head} {
                error "$name: strips must be $head um shorter than those on its left"
            }
        }
        if {$item ne $left} {set previous $array}
        lappend arrays $array
        set x [expr {$bx2 + $array_gap}]
    }

    set x2 [expr {$x - $array_gap + $inner}]
    set top 0
    foreach array $arrays {
        set top [expr {max($top, [lindex [dict get $array bounds] 3])}]
    }
    set y2 [expr {$top + $inner}]
    ring p $x0 $y0 $x2 $y2
    res_wires $arrays $x0 $y0 $x2 $y2 $ring_net
    return [list $x0 $y0 $x2 $y2]
}

#------------------------------------------------------------------------------
# Compensation
#------------------------------------------------------------------------------

# Zero resistor and Miller capacitor placed from x y upwards, returning their
# bounds
proc op1::compensation {x y} {
    variable size
    variable head
    set rzero [dict get $size rzero]
    set bounds [device xrzero [dict get $rzero model] $x $y \
        l [dict get $rzero l] nx 1 guard 0]
    lassign $bounds rx1 ry1 rx2 ry2
    set rcx [expr {($rx1 + $rx2) / 2.0}]
    set low_y [expr {$ry1 + $head / 2.0}]
    set high_y [expr {$ry2 - $head / 2.0}]
    via 1 $rcx $low_y
    link first $rcx $low_y

    # capacitor, clear above the exit of first
    set cap [dict get $size cmiller]
    set bounds [device xcmiller cap_mim_m3_1 [expr {$rx2 + 4.0}] \
        [expr {$low_y + 1.5}] w [dict get $cap w] l [dict get $cap l]]
    lassign $bounds cx1 cy1 cx2 cy2
    set cap_cy [grid [expr {($cy1 + $cy2) / 2.0}]]

    # The via stack keeps 2 um from the bottom plate, because the KLayout
    # deck asks 1.2 um between the plate and any other m3.
    set stack_x [expr {$cx1 - 2.0}]
    via 1 $rcx $high_y
    hwire m2 $high_y $rcx [expr {$stack_x - 0.7}]
    via 2 [expr {$stack_x - 0.7}] $high_y
    hwire m3 $high_y [expr {$stack_x - 0.7}] $stack_x 0.44
    via 3 $stack_x $high_y
    vwire m4 $stack_x $high_y $cap_cy 0.44
    hwire m4 $cap_cy $stack_x [expr {($cx1 + $cx2) / 2.0}] 0.44

    # bottom plate
    set out_x [expr {$cx2 + 0.8}]
    hwire m3 $cap_cy [expr {$cx2 - 0.3}] $out_x 0.5
    via 2 $out_x $cap_cy
    link out $out_x $cap_cy
    return [list $rx1 $ry1 [expr {$out_x + 0.5}] [expr {max($ry2, $cy2)}]]
}

#------------------------------------------------------------------------------
# Columns and pins
#------------------------------------------------------------------------------

proc op1::pin {name layer x1 y1 x2 y2} {
    variable pins
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
    dict set pins $name [list $layer [grid $x1] [grid $y1] [grid $x2] [grid $y2]]
}

# Every recorded link is carried on m2 to its net's m3 column, or to the left
# edge for a left pin
proc op1::columns {left_x right_x top} {
    variable links
    variable left_nets
    variable left_pins
    variable right_order
    variable top_pins
    variable bottom_pins
    variable column_pitch

    set column [dict create]
    set x $left_x
    foreach net $left_nets {
        dict set column $net $x
        set x [expr {$x + $column_pitch}]
    }
    set x $right_x
    foreach net $right_order {
        set width [expr {$net in {vdd vss} ? 1.0 : 0.5}]
        set x [expr {$x + $width / 2.0}]
        dict set column $net [list $x $width]
        set x [expr {$x + $width / 2.0 + $column_pitch - 0.5}]
    }

    set spans [dict create]
    foreach item $links {
        lassign $item net lx ly
        if {$net in $left_pins} {
            hwire m2 $ly 0.18 $lx
            pin $net m2 0 [expr {$ly - 0.18}] 0.5 [expr {$ly + 0.18}]
            continue
        }
        if {![dict exists $column $net]} {
            error "net $net has no column"
        }
        lassign [dict get $column $net] cx
        hwire m2 $ly $lx $cx
        via 2 $cx $ly
        dict lappend spans $net $ly
    }

    dict for {net ys} $spans {
        lassign [dict get $column $net] cx width
        if {$width eq ""} {set width 0.5}
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        if {$net in $top_pins} {set y2 $top}
        if {$net in $bottom_pins} {set y1 0}
        vwire m3 $cx $y1 $y2 $width
        set half [expr {$width / 2.0}]
        if {$net in $top_pins} {
            pin $net m3 [expr {$cx - $half}] [expr {$top - 0.5}] \
                [expr {$cx + $half}] $top
        } elseif {$net in $bottom_pins} {
            pin $net m3 [expr {$cx - $half}] 0 [expr {$cx + $half}] 0.5
        }
    }
}

#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------

# MOS block at the caller's y. The caller's y then moves above it by the
# caller's gap, and the caller's right edge grows to cover it.
proc op1::block_above {kind net rows} {
    upvar x0 x0 y y gap gap right right
    lassign [mos_block $x0 $y $kind $net $rows] - - x2 y2
    set right [expr {max($right, $x2)}]
    set y [expr {$y2 + $gap}]
    return $y2
}

proc draw_op1 {} {
    set op1::links {}
    set op1::pins {}
    snap internal
    load op1 -force
    box values 0 0 0 0

    set left_x 0.9
    set x0 [expr {$left_x + [llength $op1::left_nets] * $op1::column_pitch + 1.0}]
    set gap $op1::block_gap
    set right $x0

    # compensation
    lassign [op1::compensation $x0 1.0] - - kx2 ky2
    set right [expr {max($right, $kx2)}]
    set y [expr {$ky2 + $gap}]

    # resistors
    lassign [op1::res_block $x0 $y vss \
        {radjust xradjust {A {adjust adjust_p} B {adjust adjust_n}}} \
        [list {rsource xrsource {A {vdd source_in_r} B {vdd source_out_r}}} \
              {rbias xrbias {A {vdd bias_p_r}}} \
              {rfold xrfold {A {fold_bias_r vss}}} \
              {rsink xrsink {A {sink_in_r vss} B {sink_out_r vss}}}]] \
        - - rx2 ry2
    set right [expr {max($right, $rx2)}]
    set y [expr {$ry2 + $gap}]

    # NMOS references, driver, cascodes and sinks
    set rows [list [list \
        {*}[op1::fingers driver xdriver out first vss] \
        [op1::single fold_diode xfold_diode fold_gate fold_gate fold_bias_r] \
        [op1::single source_diode xsource_diode source_bias source_bias vss] \
        [op1::single bias_sink xbias_sink bias_p source_bias vss]]]
    lappend rows {*}[op1::pair_rows cascode \
        {name xcascode_out d first g fold_gate s fold_out} \
        {name xcascode_in d mirror g fold_gate s fold_in} vss]
    lappend rows {*}[op1::pair_rows sink \
        {name xsink_out d fold_out g mirror s sink_out_r} \
        {name xsink_in d fold_in g mirror s sink_in_r} vss]
    op1::block_above p vss $rows

    # adjust pair
    set rows [op1::pair_rows adjust \
        {name xadjp d fold_out g adjp s adjust_p} \
        {name xadjn d fold_in g adjn s adjust_n} adjust]
    op1::block_above n adjust $rows

    # input pair
    set rows [op1::pair_rows input \
        {name xinp d fold_out g inp s tail} \
        {name xinn d fold_in g inn s tail} tail]
    op1::block_above n tail $rows

    # PMOS cascodes, sources, references and load
    set rows [op1::pair_rows pcascode \
        {name xpcascode_out d first g vss s source_out} \
        {name xpcascode_in d mirror g vss s source_in} vdd]
    set sources [op1::pair_rows source \
        {name xsource_out d source_out g bias_p s source_out_r} \
        {name xsource_in d source_in g bias_p s source_in_r} vdd]
    lappend rows [concat [lindex $sources 0] \
        [list [op1::single bias_diode xbias_diode bias_p bias_p bias_p_r]]]
    lappend rows \
        [list [op1::single tail xtail tail ibias vdd] \
              [op1::single reference xreference ibias ibias vdd] \
              [op1::single adjust_tail xadjust_tail adjust ibias vdd] \
              [op1::single fold_leg xfold_leg fold_gate ibias vdd] \
              [op1::single source_leg xsource_leg source_bias ibias vdd]]
    lappend rows {*}[op1::split_rows load xload out ibias vdd]
    set top [expr {[op1::block_above n vdd $rows] + 1.0}]

    # columns and pins
    op1::columns $left_x [expr {$right + 1.5}] $top
    select top cell
    set bounds [lmap value [box values] {op1::grid [expr {$value / 200.0}]}]
    select clear
    return $bounds
}

proc op1_pins {} {
    return $op1::pins
}
