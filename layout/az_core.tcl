#------------------------------------------------------------------------------
# az_core.tcl  drawn core, OP1 beside its hold network
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here op1.tcl]
source [file join $here hold.tcl]

# Space to the hold, bus via column from OP1's edge, and rail margin (um)
namespace eval core {
    variable gap    6.0
    variable via_x  2.0
    variable margin 3.0
}

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

# Grid and boxes as in the hold
interp alias {} core::um {} hold::grid
interp alias {} core::rect {} hold::rect

# Via stack from level to level (2 m2 ... 5 m5). Pads go down before any
# cut, because paint over a cut replaces it. The m3 pad of via2 is long in x
# to meet the m3 minimum area when nothing else is on m3.
proc core::stack {x y from to} {
    set pads {{} {} {{m2 0.19 0.19} {m3 0.3 0.22}} {{m3 0.22 0.22} {m4 0.22 0.22}}
              {{m4 0.62 0.62} {m5 0.71 0.71}}}
    set cuts {{} {} {via2 0.14} {via3 0.16} {via4 0.59}}
    for {set level $from} {$level < $to} {incr level} {
        foreach pad [lindex $pads $level] {
            lassign $pad layer half_x half_y
            rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
                [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [lindex $cuts $level] layer half
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc core::place {cell name orientation x y} {
    box 0 0 0 0
    getcell $cell {*}$orientation
    identify $name
    select clear
    shift $name $x $y
}

# Subcell moved to put its lower left corner at x y
proc core::shift {name x y} {
    select cell $name
    move to [um $x] [um $y]
    select clear
}

proc core::bounds {name} {
    select cell $name
    set values [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $values
}

proc core::pin {path} {
    box 0 0 0 0
    findlabel $path
    set values [lmap value [box values] {expr {$value / 200.0}}]
    if {$values eq {0.0 0.0 0.0 0.0}} {error "no label $path"}
    return $values
}

proc core::mark {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

# Pin carried on its own layer to the cell edge at y, and labelled there
proc core::lead {path layer y name index} {
    lassign [pin $path] x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y
    mark $name $layer $x1 $y $x2 [expr {$y > $y2 ? $y - 0.5 : $y + 0.5}] $index
}

proc core::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

draw_op1
draw_hold

# The hold alone as well, for OP2's hold network
load hold
gds write hold.gds

load az_core -force
snap internal

# OP1 mirrored, so that its adjust pins face the hold
set margin $core::margin
core::place op1 xop1 h 0 $margin
lassign [core::bounds xop1] - - op1_x2 op1_y2
lassign [core::centre [core::pin xop1/adjp]] - adjp_y
lassign [core::centre [core::pin xop1/adjn]] - adjn_y
set axis [expr {($adjp_y + $adjn_y) / 2.0}]

# hold axis on the adjust pins
set hold_x [expr {$op1_x2 + $core::gap}]
core::place hold xhold {} $hold_x 0
lassign [core::centre [core::pin xhold/holdp]] - holdp_y
lassign [core::centre [core::pin xhold/holdn]] - holdn_y
lassign [core::bounds xhold] - hold_y1
core::shift xhold $hold_x [expr {$hold_y1 + $axis - ($holdp_y + $holdn_y) / 2.0}]

#------------------------------------------------------------------------------
# Hold buses and their shields
#------------------------------------------------------------------------------

set via_x [expr {$op1_x2 + $core::via_x}]
lassign [core::centre [core::pin xhold/holdp]] - bus_y
set reach [expr {$bus_y - $axis}]

# The m4 guards continue the hold's own shield lines, 1.6 um outside each
# bus. The m3 sheet keeps 1.5 um from the hold, clear of its MIM plates.
core::rect m5 $op1_x2 [expr {$axis - $reach - 2.6}] [expr {$hold_x + 2.0}] [expr {$axis + $reach + 2.6}]
core::rect m3 [expr {$op1_x2 + 0.3}] [expr {$axis - $reach - 2.3}] \
    [expr {$hold_x - 1.5}] [expr {$axis + $reach + 2.3}]
core::rect m4 [expr {$via_x - 1.3}] [expr {$axis - $reach - 2.3}] \
    [expr {$via_x - 0.7}] [expr {$axis + $reach + 2.3}]
core::rect m4 [expr {$via_x + 0.7}] [expr {$axis - $reach + 0.9}] \
    [expr {$via_x + 1.3}] [expr {$axis + $reach - 0.9}]
foreach sign {1 -1} {
    set y [expr {$axis + $sign * ($reach + 1.6)}]
    core::rect m4 [expr {$via_x - 1.3}] [expr {$y - 0.7}] [expr {$hold_x + 1.0}] [expr {$y + 0.7}]
    core::stack [expr {$via_x + 2.0}] $y 4 5
    for {set k 2} {$k < $reach - 2} {incr k 3} {
        foreach x [list [expr {$via_x - 1.0}] [expr {$via_x + 1.0}]] {
            core::stack $x [expr {$axis + $sign * $k}] 3 4
        }
    }
}
# m3 cleared around the bus vias
box [core::um [expr {$via_x - 0.75}]] [core::um [expr {$adjn_y - 0.65}]] \
    [core::um [expr {$via_x + 0.75}]] [core::um [expr {$adjp_y + 0.65}]]
erase m3

# Both sides are mirror images about the axis. Each bus carries its net's
# name as a label but no port, so that benches reach the hold nodes by name
# even in an extraction that LVS does not match.
foreach side {p n} {
    lassign [core::pin xop1/adj$side] x1 y1 - y2
    lassign [core::pin xhold/hold$side] - bus_y1 bus_x2 bus_y2
    set y [expr {($y1 + $y2) / 2.0}]
    core::rect m2 $x1 $y1 [expr {$via_x + 0.19}] $y2
    core::stack $via_x $y 2 4
    core::rect m4 [expr {$via_x - 0.2}] $y [expr {$via_x + 0.2}] $bus_y1
    core::rect m4 [expr {$via_x - 0.2}] $bus_y1 $bus_x2 $bus_y2
    label hold$side FreeSans 0.2um 0 0 0 c m4
}

#------------------------------------------------------------------------------
# Supplies
#------------------------------------------------------------------------------

# vss rail below OP1, up the gap to the lower guard
set rail_y [expr {$margin - 1.5}]
lassign [core::centre [core::pin xop1/vss]] vss_x
core::stack $vss_x $rail_y 3 4
core::rect m4 [expr {$vss_x - 0.5}] [expr {$rail_y - 0.5}] [expr {$via_x - 0.5}] [expr {$rail_y + 0.5}]
core::rect m4 [expr {$via_x - 1.5}] [expr {$rail_y - 0.5}] [expr {$via_x - 0.5}] \
    [expr {$axis - $reach - 0.9}]

# vdd rail above both cells
set rail_y [expr {$op1_y2 + 1.5}]
set edge [expr {$rail_y + 1.5}]
lassign [core::centre [core::pin xop1/vdd]] op1_vdd
lassign [core::pin xhold/vdd] x1 y1 x2
set hold_vdd [expr {($x1 + $x2) / 2.0}]
core::rect m2 $x1 $y1 $x2 $rail_y
core::stack $op1_vdd $rail_y 3 4
core::stack $hold_vdd $rail_y 2 4
core::rect m4 [expr {$op1_vdd - 0.5}] [expr {$rail_y - 0.5}] [expr {$hold_vdd + 0.5}] [expr {$rail_y + 0.5}]

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

core::lead xop1/inp   m3 $edge inp   1
core::lead xop1/inn   m3 $edge inn   2
core::lead xop1/out   m3 0     out   3
core::lead xhold/in   m2 $edge adjin 4
core::lead xhold/ref  m2 $edge vref  5
core::mark corr1 m3 {*}[core::pin xhold/ctl] 6
core::lead xop1/ibias m3 $edge ibias 7
core::lead xop1/vdd   m3 $edge vdd   8
core::lead xop1/vss   m3 0     vss   9

gds write az_core.gds
quit -noprompt
