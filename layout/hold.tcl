#------------------------------------------------------------------------------
# hold.tcl  hold network layout
#------------------------------------------------------------------------------

namespace eval hold {

    #--------------------------------------------------------------------------
    # Floorplan (um)
    #--------------------------------------------------------------------------

    # The p side lies above y = 0 and the n side is its mirror image below.
    # Capacitor units run along x from 0, then the switches, then the logic.
    variable cap_pitch    29.0
    variable cap_pattern  {p n n p n p p n}
    variable bus_y        15.0
    variable shield_y     16.6
    variable switch_x     238.0
    variable switch_pitch 5.0
    variable near_y       7.1
    variable far_y        10.9
    variable jog_y        8.9
    variable mid_y        13.2
    variable ref_y        14.2
    variable pin_y        18.0
    variable strap_offset 0.9
    variable rail_y       9.4

    # Channel tracks on m3 along the axis, bottom to top
    variable track_nets {ctl ctl_bar buffered buffered_bar outer_on_late
                         nand_stack nor_stack nand_out outer_on outer_off
                         tie_on inner_on inner_off inner_on_late}
    variable track_pitch  0.8

    # Switch columns: role, nfet, pfet, left and right nets, nfet and pfet gates
    variable switches {
        dummy {nfet_01v8_lvt 0.42} {pfet_01v8 0.42} hold hold inner_off inner_on_late
        inner {nfet_01v8_lvt 0.84} {pfet_01v8 0.84} hold mid  inner_on  inner_off
        tie   {nfet_01v8     0.42} {}               mid  ref  tie_on    {}
        outer {nfet_01v8_lvt 0.84} {pfet_01v8 0.84} mid  in   outer_on  outer_off
    }

    # Logic columns from the switches outwards: name, pfet {type w l left
    # right}, nfet {type w l left right}, gate
    variable logic {
        inner_on_late  {pfet_01v8 0.84 0.15 vdd inner_on_late}  {nfet_01v8 0.42 0.15 vss inner_on_late}    inner_off
        inner_off      {pfet_01v8 0.84 0.15 vdd inner_off}      {nfet_01v8 0.42 0.15 vss inner_off}        inner_on
        inner_on       {pfet_01v8 0.84 0.15 vdd inner_on}       {nfet_01v8 0.42 0.15 vss inner_on}         nand_out
        nand_outer     {pfet_01v8 0.84 0.15 vdd nand_out}       {nfet_01v8 0.84 0.15 nand_stack vss}       outer_on
        nand_buffered  {pfet_01v8 0.84 0.15 vdd nand_out}       {nfet_01v8 0.84 0.15 nand_stack nand_out}  buffered
        nor_late       {pfet_01v8 1.68 0.15 nor_stack tie_on}   {nfet_01v8 0.42 0.15 vss tie_on}           outer_on_late
        nor_buffered   {pfet_01v8 1.68 0.15 vdd nor_stack}      {nfet_01v8 0.42 0.15 tie_on vss}           buffered
        delay4         {pfet_01v8 0.84 2 vdd outer_on_late}     {nfet_01v8 0.42 2 vss outer_on_late}       outer_off
        delay3         {pfet_01v8 0.84 2 vdd outer_off}         {nfet_01v8 0.42 2 vss outer_off}           outer_on
        delay2         {pfet_01v8 0.84 2 vdd outer_on}          {nfet_01v8 0.42 2 vss outer_on}            buffered_bar
        delay1         {pfet_01v8 0.84 2 vdd buffered_bar}      {nfet_01v8 0.42 2 vss buffered_bar}        buffered
        buffer         {pfet_01v8 0.84 0.15 vdd buffered}       {nfet_01v8 0.42 0.15 vss buffered}         ctl_bar
        restore        {pfet_01v8 0.84 0.15 vdd ctl_bar}        {nfet_01v8 0.42 0.15 vss ctl_bar}          ctl
    }

    variable reach {}
}

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

proc hold::grid {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc hold::rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hold::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Wire of the given width between two points on one axis
proc hold::wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Via stack between two levels (0 li, 1 m1 ... 5 m5). Every pad is painted
# before any cut, because paint over a cut would replace it.
proc hold::stack {x y from to} {
    set pads {
        {{li 0.085} {m1 0.16}}
        {{m1 0.16} {m2 0.16}}
        {{m2 0.185} {m3 0.25}}
        {{m3 0.25} {m4 0.25}}
        {{m4 0.62} {m5 0.71}}
    }
    set cuts {{mcon 0.085} {via1 0.13} {via2 0.14} {via3 0.16} {via4 0.59}}
    for {set level $from} {$level < $to} {incr level} {
        foreach pad [lindex $pads $level] {square {*}[lindex $pad 0] $x $y [lindex $pad 1]}
    }
    for {set level $from} {$level < $to} {incr level} {
        square {*}[lindex $cuts $level 0] $x $y [lindex $cuts $level 1]
    }
}

proc hold::pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

# Remember where a net meets its channel track
proc hold::reach {net x} {
    variable reach
    dict lappend reach $net $x
}

proc hold::track_y {net} {
    variable track_nets
    variable track_pitch
    set index [lsearch -exact $track_nets $net]
    return [expr {($index - ([llength $track_nets] - 1) / 2.0) * $track_pitch}]
}

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

# Generated device centred on x y
proc hold::device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200) - ($x1 + $x2) / 2}]
    set dy [expr {round($y * 200) - ($y1 + $y2) / 2}]
    move to [expr {$x1 + $dx}]i [expr {$y1 + $dy}]i
    select clear
}

# MOS device with its diffusion centred on x y and one gate contact, on the
# side given (-1 below, 1 above), since a lone unwired contact is below the
# m1 minimum area. The generators draw the gate along y, source at -x and
# drain at +x, inside an li tap ring, and shift the diffusion away from the
# contact.
proc hold::mos {name type x y pad w l} {
    set shift [expr {[string match p* $type] ? 0.18 : 0.155}]
    set contacts [expr {$pad < 0 ? "topc 0 botc 1" : "topc 1 botc 0"}]
    device $name $type $x [expr {$y + $pad * $shift}] w $w l $l nf 1 {*}$contacts
}

# Offsets from the diffusion centre: diffusion contact, gate pad, ring side
# and ring side on the far side from the gate pad
proc hold::diff_x {l} {return [expr {$l / 2.0 + 0.145}]}
proc hold::pad_y {type w} {
    return [expr {$w / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}]
}
proc hold::ring_x {l} {return [expr {$l / 2.0 + 0.79}]}
proc hold::ring_y {w} {return [expr {$w / 2.0 + 0.475}]}

# Diffusion contact of one side (-1 left, 1 right) up to a vertical m2
# strap at xs, which runs to y2
proc hold::diff_strap {x y l side xs y2} {
    set c [expr {$x + $side * [diff_x $l]}]
    set vx [expr {$c + $side * 0.03}]
    rect m1 [expr {min($c - 0.115, $vx - 0.13)}] [expr {$y - 0.16}] \
        [expr {max($c + 0.115, $vx + 0.13)}] [expr {$y + 0.16}]
    rect m2 [expr {$vx - $side * 0.13}] [expr {$y - 0.16}] [expr {$xs + $side * 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$xs - 0.13}] $y [expr {$xs + 0.13}] $y2
    square via1 $vx $y 0.13
}

# Diffusion contact of one side tied to the device's own ring in li
proc hold::diff_tie {x y l side} {
    set c [expr {$x + $side * [diff_x $l]}]
    rect li $c [expr {$y - 0.085}] [expr {$x + $side * ($l / 2.0 + 0.705)}] [expr {$y + 0.085}]
}

#------------------------------------------------------------------------------
# Capacitor row
#------------------------------------------------------------------------------

# Units of both sides alternate in a common-centroid row on one m3 bottom
# plate at vss. Each unit's top plate meets its side's m4 bus with a strap
# of the same length.
proc hold::capacitors {} {
    variable cap_pitch
    variable cap_pattern
    variable bus_y
    variable switch_x

    set index 0
    set count(p) 0
    set count(n) 0
    foreach side $cap_pattern {
        set x [expr {$cap_pitch * ($index + 0.5)}]
        device xhold${side}_cap$count($side) cap_mim_m3_1 $x 0 w 25 l 25
        set sign [expr {$side eq "p" ? 1 : -1}]
        set plate [expr {$x - 0.73}]
        rect m4 [expr {$plate - 3}] [expr {$sign * 12.2}] [expr {$plate + 3}] [expr {$sign * $bus_y}]

        # bottom plate contact widened for a via4 column to the m5 sheet
        rect m4 [expr {$x + 12.93}] -12.64 [expr {$x + 15.2}] 12.64
        for {set y -10.0} {$y <= 10.0} {set y [expr {$y + 5.0}]} {
            stack [expr {$x + 14.1}] $y 4 5
        }
        incr count($side)
        incr index
    }
}

#------------------------------------------------------------------------------
# Switches
#------------------------------------------------------------------------------

# One side of the T-switch; sign 1 draws the p side, -1 its mirror image.
# Gate straps run straight across the channel to the mirrored device.
proc hold::switch_side {sign} {
    variable switches
    variable switch_x
    variable switch_pitch
    variable near_y
    variable far_y
    variable jog_y
    variable mid_y
    variable ref_y
    variable bus_y
    variable pin_y
    variable strap_offset

    set prefix [expr {$sign > 0 ? "xholdp" : "xholdn"}]
    set input [expr {$sign > 0 ? "in" : "ref"}]
    set yn [expr {$sign * $near_y}]
    set yp [expr {$sign * $far_y}]
    set k 0
    set rings {}
    foreach {role nfet pfet left right ngate pgate} $switches {
        set x [expr {$switch_x + $k * $switch_pitch}]

        # devices
        lassign $nfet type w
        mos ${prefix}_${role}_n $type $x $yn [expr {-$sign}] $w 0.15
        if {$sign > 0} {
            set ny [expr {$yn - [pad_y $type $w]}]
            rect m1 [expr {$x - 0.145}] $ny [expr {$x + 0.145}] [expr {-$ny}]
            stack $x [track_y $ngate] 1 3
            reach $ngate $x
        }
        if {$pfet ne ""} {
            lassign $pfet ptype pw
            mos ${prefix}_${role}_p $ptype $x $yp [expr {-$sign}] $pw 0.15
            set py [expr {$yp - $sign * [pad_y $ptype $pw]}]
            set gx [expr {$x + $switch_pitch / 2.0}]
            rect m1 [expr {$x - 0.145}] $py [expr {$x + 0.145}] [expr {$sign * $jog_y}]
            wire m1 $x [expr {$sign * $jog_y}] $gx [expr {$sign * $jog_y}] 0.29
            wire m1 $gx [expr {$sign * $jog_y}] $gx 0 0.29
            if {$sign > 0} {
                stack $gx [track_y $pgate] 1 3
                reach $pgate $gx
            }
        }

        # diffusion straps, away from the channel
        foreach net [list $left $right] side {-1 1} {
            set xs [expr {$x + $side * $strap_offset}]
            switch $net {
                hold {set end [expr {$sign * $bus_y}]}
                mid  {set end [expr {$sign * $mid_y}]}
                ref  {set end [expr {$sign * $ref_y}]}
                in   {set end [expr {$sign * ($input eq "in" ? $pin_y : $ref_y)}]}
            }
            diff_strap $x $yn 0.15 $side $xs $end
            if {$pfet ne ""} {diff_strap $x $yp 0.15 $side $xs $end}
            switch $net {
                hold {stack $xs $end 2 4}
                mid  -
                ref  {stack $xs $end 2 3}
                in   {if {$input eq "ref"} {stack $xs $end 2 3}}
            }
        }
        incr k
    }

    # midpoint and ref tracks, hold bus
    set first $switch_x
    set last [expr {$switch_x + 3 * $switch_pitch}]
    wire m3 [expr {$first + 1 * $switch_pitch + $strap_offset}] [expr {$sign * $mid_y}] \
        [expr {$last - $strap_offset}] [expr {$sign * $mid_y}] 0.4
    wire m3 [expr {$first + 2 * $switch_pitch + $strap_offset}] [expr {$sign * $ref_y}] \
        [expr {$last + 4.0}] [expr {$sign * $ref_y}] 0.4
    rect m4 0 [expr {$sign * ($bus_y - 0.5)}] \
        [expr {$first + $switch_pitch - $strap_offset + 0.25}] [expr {$sign * ($bus_y + 0.5)}]

    # tap rings joined in li along each row, the far row across the empty
    # column
    foreach y [list $yn $yp] {
        for {set k 0} {$k < 3} {incr k} {
            if {$y == $yp && $k == 2} {continue}
            set x1 [expr {$first + $k * $switch_pitch + [ring_x 0.15]}]
            set x2 [expr {$x1 + $switch_pitch - 2 * [ring_x 0.15]}]
            if {$y == $yp && $k == 1} {set x2 [expr {$x2 + $switch_pitch}]}
            wire li $x1 $y $x2 $y 0.17
        }
    }
    rect nwell [expr {$first - 1.1}] [expr {$yp - 1.515}] [expr {$last + 1.1}] [expr {$yp + 1.515}]
}

#------------------------------------------------------------------------------
# Logic
#------------------------------------------------------------------------------

# Columns of a pfet above the channel and an nfet below it, sharing the gate.
# Supply terminals tie to the tap ring, whose far side carries the m1 rail.
proc hold::logic_columns {x0} {
    variable logic
    variable rail_y

    set x $x0
    set half 0
    set first {}
    foreach {name pfet nfet gate} $logic {
        lassign $pfet ptype pw pl
        lassign $nfet ntype nw nl
        set next [expr {max($pl, $nl) / 2.0 + 0.875}]
        set x [expr {$x + $half + 0.8 + $next}]
        set half $next
        if {$first eq ""} {set first [expr {$x - $half}]}
        set yp [expr {$rail_y - [ring_y $pw]}]
        set yn [expr {[ring_y $nw] - $rail_y}]
        mos x${name}_p $ptype $x $yp -1 $pw $pl
        mos x${name}_n $ntype $x $yn 1 $nw $nl

        # gate
        rect m1 [expr {$x - 0.145}] [expr {$yp - [pad_y $ptype $pw]}] \
            [expr {$x + 0.145}] [expr {$yn + [pad_y $ntype $nw]}]
        stack $x [track_y $gate] 1 3
        reach $gate $x

        # diffusions
        foreach spec [list [list $yp $pl {*}[lrange $pfet 3 4]] [list $yn $nl {*}[lrange $nfet 3 4]]] {
            lassign $spec y l left right
            foreach net [list $left $right] side {-1 1} {
                if {$net in {vdd vss}} {
                    diff_tie $x $y $l $side
                    continue
                }
                set xs [expr {$x + $side * max(0.9, [diff_x $l] + 0.03)}]
                diff_strap $x $y $l $side $xs [track_y $net]
                stack $xs [track_y $net] 2 3
                reach $net $xs
            }
        }

        # rail contacts
        stack $x $rail_y 0 1
        stack $x [expr {-$rail_y}] 0 1
    }
    set last [expr {$x + $half}]
    rect nwell [expr {$first - 0.3}] [expr {$rail_y - 3.61}] [expr {$last + 0.3}] [expr {$rail_y + 0.265}]
    return [list $first $last]
}

#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------

proc draw_hold {} {
    set hold::reach {}
    snap internal
    load hold -force
    box values 0 0 0 0

    set x0      $hold::switch_x
    set pitch   $hold::switch_pitch
    set top     $hold::pin_y
    set rail    $hold::rail_y
    set ref_x   [expr {$x0 + 19.0}]
    set vdd_x   [expr {$x0 + 20.5}]
    set vss_x   [expr {$x0 + 22.0}]
    set right_x [expr {$x0 + 3 * $pitch}]

    # capacitors and switches
    hold::capacitors
    hold::switch_side 1
    hold::switch_side -1

    # logic
    lassign [hold::logic_columns [expr {$x0 + 23.0}]] logic_x1 logic_x2

    # channel tracks
    dict for {net xs} $hold::reach {
        set y [hold::track_y $net]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net eq "ctl"} {set x2 [expr {$logic_x2 + 1.0}]}
        hold::wire m3 $x1 $y $x2 $y 0.4
    }

    # supplies
    hold::wire m1 $vdd_x $rail [expr {$logic_x2 + 0.5}] $rail 0.29
    hold::wire m1 $vss_x [expr {-$rail}] [expr {$logic_x2 + 0.5}] [expr {-$rail}] 0.29
    hold::wire m1 $vss_x [expr {-$rail}] $vss_x $hold::near_y 0.29
    hold::rect m2 [expr {$vdd_x - 0.13}] [expr {-$hold::far_y}] [expr {$vdd_x + 0.13}] $top
    hold::stack $vdd_x $rail 1 2
    foreach sign {1 -1} {
        set near [expr {$sign * $hold::near_y}]
        set far [expr {$sign * $hold::far_y}]
        hold::wire li [expr {$right_x + 0.79}] $near $vss_x $near 0.17
        hold::wire li [expr {$right_x + 0.79}] $far $vdd_x $far 0.17
        hold::stack $vss_x $near 0 1
        hold::stack $vdd_x $far 0 2
        hold::wire m3 [expr {$x0 - 2.5}] [expr {$sign * 6.4}] $vss_x [expr {$sign * 6.4}] 0.6
        hold::stack $vss_x [expr {$sign * 6.4}] 1 3
    }

    # ref between the sides
    hold::rect m2 [expr {$ref_x - 0.13}] [expr {-$hold::ref_y}] [expr {$ref_x + 0.13}] $top
    hold::stack $ref_x $hold::ref_y 2 3
    hold::stack $ref_x [expr {-$hold::ref_y}] 2 3

    # Shields at vss: an m3 band below each bus, an m4 line beside it and an
    # m5 sheet over both, so that no control line or input sees a hold node.
    # The band keeps 1.34 um from the MIM layer.
    set shield_x2 [expr {$x0 + $pitch}]
    foreach sign {1 -1} {
        set y [expr {$sign * $hold::shield_y}]
        hold::rect m3 0 [expr {$sign * 13.9}] [expr {$x0 - 2.0}] [expr {$sign * 17.3}]
        hold::wire m3 [expr {$x0 - 2.5}] [expr {$sign * 6.4}] [expr {$x0 - 2.5}] [expr {$sign * 14.0}] 0.6
        hold::wire m4 0.7 $y $shield_x2 $y 1.4
        for {set x 2.0} {$x < $x0 - 3} {set x [expr {$x + 10.0}]} {
            hold::stack $x $y 3 5
        }
    }
    hold::rect m5 0 -17.6 $shield_x2 17.6

    # pins
    set bus $hold::bus_y
    set in_x [expr {$right_x + $hold::strap_offset}]
    hold::pin in    m2 [expr {$in_x - 0.13}] [expr {$top - 0.4}] [expr {$in_x + 0.13}] $top 1
    hold::pin ref   m2 [expr {$ref_x - 0.13}] [expr {$top - 0.4}] [expr {$ref_x + 0.13}] $top 2
    set ctl_y [hold::track_y ctl]
    hold::pin ctl   m3 [expr {$logic_x2 + 0.5}] [expr {$ctl_y - 0.2}] [expr {$logic_x2 + 1.2}] [expr {$ctl_y + 0.2}] 3
    hold::pin holdp m4 0 [expr {$bus - 0.5}] 1.0 [expr {$bus + 0.5}] 4
    hold::pin holdn m4 0 [expr {-$bus - 0.5}] 1.0 [expr {-$bus + 0.5}] 5
    hold::pin vdd   m2 [expr {$vdd_x - 0.13}] [expr {$top - 0.4}] [expr {$vdd_x + 0.13}] $top 6
    hold::pin vss   m5 0 -1.0 2.0 1.0 7

    save hold
    select top cell
    set bounds [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $bounds
}
