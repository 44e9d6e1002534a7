# power_stage: s1 to s4 left to right over their gate pins, metal3 buses above them, vin, vout and
# vss on metal4 risers to the top edge, ct and cb out to the right edge
# run from the project root, writes build/layout/power_stage.gds

load power_stage -force
box values 0 0 0 0
source layout/draw.tcl

# tap strip on a centre line, diffusion 0.5 wide with contacts, local interconnect and metal1
proc strip {tap contact x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $tap $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect locali $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
        rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect $contact [expr {$x1 + 0.7}] [expr {$y - 0.085}] [expr {$x2 - 0.7}] [expr {$y + 0.085}]
        rect mcon [expr {$x1 + 0.7}] [expr {$y - 0.085}] [expr {$x2 - 0.7}] [expr {$y + 0.085}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $tap [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
        rect locali [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
        rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.7}] [expr {$x + 0.085}] [expr {$y2 - 0.7}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.7}] [expr {$x + 0.085}] [expr {$y2 - 0.7}]
    }
}

proc ring {tap contact x1 y1 x2 y2} {
    strip $tap $contact [expr {$x1 - 0.25}] $y1 [expr {$x2 + 0.25}] $y1
    strip $tap $contact [expr {$x1 - 0.25}] $y2 [expr {$x2 + 0.25}] $y2
    strip $tap $contact $x1 [expr {$y1 - 0.25}] $x1 [expr {$y2 + 0.25}]
    strip $tap $contact $x2 [expr {$y1 - 0.25}] $x2 [expr {$y2 + 0.25}]
}

# switches: name, type, w per finger, l, nf, net of the even strips (metal4 riser), net of the odd
# strips (metal2 riser), gate
set switches {
    {xs1 pfet_01v8 9 0.18 30 VIN CT G1}
    {xs2 nfet_01v8_lvt 8 0.15 18 VOUT CT G2}
    {xs3 nfet_01v8_lvt 7.75 0.15 24 VOUT CB G3}
    {xs4 nfet_01v8_lvt 8 0.15 18 VSS CB G4}
}
set pitch 0.48

# buses bottom up with their widths: cb and ct carry the switch currents to the array, vout joins
# the risers of s2 and s3, and vin and vss only join the ring taps to their risers
set buses {CB 6.0 CT 10.0 VOUT 6.0 VIN 2.0 VSS 2.0}
set bus_gap 1.0

# the gate contacts alternate between the top and bottom ends of the fingers, so each gate has a
# rail at both ends, joined by a bar at the left of the device
set geometry [dict create]
foreach entry $switches {
    lassign $entry name type w l nf
    set def [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 topc 1 botc 1]
    lassign [extent $def {ndiff,pdiff,ndiffc,pdiffc,allfets}] x1 y1 x2 y2
    lassign [extent $def pc] - pc_y1 - pc_y2
    dict set geometry $name [list $def $x1 $y1 $x2 $y2 $pc_y1 $pc_y2]
}

# horizontal plan: outer n-well rings on vin share their vertical bars between regions, the
# inner p-tap rings (vout around s2, vss around s3 and s4) stand 2.5 inside them
set rail_reach 0.75
set box_left 0.9
set box_right 0.3
set inner_gap 1.0
set outer_gap 2.5

set outer_x [list 1.5]
set place [dict create]
set inner [dict create]
foreach entry $switches {
    lassign $entry name
    lassign [dict get $geometry $name] def x1 - x2
    if {$name eq "xs1"} {
        set x [expr {[lindex $outer_x end] + $inner_gap + $box_left}]
    } elseif {$name eq "xs2" || $name eq "xs3"} {
        set x [expr {[lindex $outer_x end] + $outer_gap + $inner_gap + $box_left}]
    } else {
        set x [expr {[dict get $inner xs3 right] + $inner_gap + $box_left}]
    }
    dict set place $name $x
    set right [expr {$x + $x2 - $x1 + $box_right}]
    dict set inner $name left [expr {$x - $box_left - $inner_gap}]
    dict set inner $name right [expr {$right + $inner_gap}]
    if {$name eq "xs1"} {
        lappend outer_x [expr {$right + $inner_gap}]
    } elseif {$name ne "xs3"} {
        lappend outer_x [expr {$right + $inner_gap + $outer_gap}]
    }
}

# vertical plan: diffusion bottoms aligned, rings from the tallest device
set diff_y 6.0
set top 0
foreach name [dict keys $geometry] {
    lassign [dict get $geometry $name] def x1 y1 x2 y2 pc_y1 pc_y2
    set top [expr {max($top, $diff_y + $pc_y2 - $y1)}]
    dict set inner $name bottom [expr {$diff_y + $pc_y1 - $y1 - $rail_reach - $inner_gap}]
}
set inner_top [expr {$top + $rail_reach + $inner_gap}]
set outer_y1 [expr {[dict get $inner xs2 bottom] - $outer_gap}]
set outer_y2 [expr {$inner_top + $outer_gap}]
set cell_x2 [expr {[lindex $outer_x end] + 1.5}]
set bus_y0 [expr {$outer_y2 + 2.0}]

set bus_y [dict create]
set y $bus_y0
foreach {net width} $buses {
    dict set bus_y $net [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + $bus_gap}]
}
set cell_y2 [expr {$y - $bus_gap}]

# risers widen past their devices: metal4 to 0.5 short of its neighbour, metal2 to within 0.3 of
# the ring taps' metal2, which climb through the gaps to the vin, vout and vss buses
set tap_x [concat $outer_x [list [dict get $inner xs2 left] [dict get $inner xs2 right] \
    [dict get $inner xs3 left] [dict get $inner xs3 right] [dict get $inner xs4 right]]]
set strap_edges {}
foreach entry $switches {
    lassign $entry name
    lassign [dict get $geometry $name] def x1 - x2
    set left [dict get $place $name]
    lappend strap_edges [expr {$left - 0.1}] [expr {$left + $x2 - $x1 + 0.1}]
}
set riser4 [dict create]
set riser2 [dict create]
set index 0
foreach entry $switches {
    lassign $entry name
    lassign [lrange $strap_edges [expr {2 * $index}] [expr {2 * $index + 1}]] strap_x1 strap_x2
    if {$index == 0} {
        set wide_x1 0.3
    } else {
        set wide_x1 [expr {([lindex $strap_edges [expr {2 * $index - 1}]] + $strap_x1) / 2.0 + 0.25}]
    }
    if {$index == [llength $switches] - 1} {
        set wide_x2 [expr {$cell_x2 - 0.3}]
    } else {
        set wide_x2 [expr {($strap_x2 + [lindex $strap_edges [expr {2 * $index + 2}]]) / 2.0 - 0.25}]
    }
    dict set riser4 $name [list $wide_x1 $wide_x2]
    set wide_x1 -1e9
    set wide_x2 1e9
    foreach x $tap_x {
        if {$x < $strap_x1} {set wide_x1 [expr {max($wide_x1, $x + 0.6)}]}
        if {$x > $strap_x2} {set wide_x2 [expr {min($wide_x2, $x - 0.6)}]}
    }
    dict set riser2 $name [list $wide_x1 $wide_x2]
    incr index
}

# devices, straps and risers

foreach entry $switches {
    lassign $entry name type w l nf even_net odd_net gate
    lassign [dict get $geometry $name] def x1 y1 x2 y2 pc_y1 pc_y2
    set left [dict get $place $name]
    set origin_x [expr {$left - $x1}]
    set origin_y [expr {$diff_y - $y1}]
    getcell $def child 0 0 parent [grid $origin_x]um [grid $origin_y]um
    identify $name
    set right [expr {$left + $x2 - $x1}]
    set bottom $diff_y
    set height [expr {$y2 - $y1}]
    set middle [expr {$bottom + $height / 2.0}]
    set quarter [expr {$bottom + $height / 4.0}]
    set diff_top [expr {$bottom + $height}]

    # gate rails at both ends, joined on the left, via to a metal2 pin stub at the bottom edge
    set rail_low [expr {$origin_y + $pc_y1 - 0.03}]
    set rail_high [expr {$origin_y + $pc_y2 + 0.03}]
    set bar_x [expr {$left - 0.6}]
    rect metal1 $bar_x [expr {$rail_low - 0.2}] [expr {$right - 0.3}] [expr {$rail_low + 0.23}]
    rect metal1 $bar_x [expr {$rail_high - 0.23}] [expr {$right - 0.3}] [expr {$rail_high + 0.2}]
    rect metal1 $bar_x [expr {$rail_low - 0.2}] [expr {$bar_x + 0.3}] [expr {$rail_high + 0.2}]
    set stub_x [expr {($left + $right) / 2.0}]
    set stub_y [expr {$rail_low - 0.06}]
    via1 $stub_x $stub_y
    rect metal2 [expr {$stub_x - 0.3}] 0 [expr {$stub_x + 0.3}] [expr {$stub_y + 0.13}]
    pin $gate metal2 $stub_x 0.1

    # even strips on the lower half strap, odd strips on the upper, a via1 column on each
    set bus_net_odd [dict get $bus_y $odd_net]
    set bus_net_even [dict get $bus_y $even_net]
    for {set index 0} {$index <= $nf} {incr index} {
        set strip_x [expr {$left + 0.145 + $index * $pitch}]
        if {$index % 2 == 0} {
            rect via1 [expr {$strip_x - 0.13}] [expr {$bottom + 0.2}] [expr {$strip_x + 0.13}] [expr {$middle - 0.23}]
        } else {
            rect via1 [expr {$strip_x - 0.13}] [expr {$middle + 0.23}] [expr {$strip_x + 0.13}] [expr {$diff_top - 0.2}]
        }
    }
    set strap_x1 [expr {$left - 0.1}]
    set strap_x2 [expr {$right + 0.1}]

    # lower strap: metal2, via2 to a metal3 plate, via3 to the metal4 riser, which runs on to the
    # top edge as the port
    rect metal2 $strap_x1 [expr {$bottom + 0.02}] $strap_x2 [expr {$middle - 0.15}]
    rect metal3 $strap_x1 [expr {$bottom + 0.02}] $strap_x2 [expr {$middle - 0.12}]
    rect via2 [expr {$strap_x1 + 0.1}] [expr {$bottom + 0.15}] [expr {$strap_x2 - 0.1}] [expr {$quarter - 0.15}]
    rect via3 [expr {$strap_x1 + 0.1}] [expr {$quarter + 0.15}] [expr {$strap_x2 - 0.1}] [expr {$middle - 0.3}]
    lassign $bus_net_even even_y1 even_y2
    lassign [dict get $riser4 $name] wide_x1 wide_x2
    rect metal4 $wide_x1 [expr {$bottom + 0.02}] $wide_x2 $cell_y2
    rect via3 [expr {$wide_x1 + 0.1}] [expr {$even_y1 + 0.15}] [expr {$wide_x2 - 0.1}] [expr {$even_y2 - 0.15}]

    # upper strap: metal2 straight up as the riser, via2 into its bus
    lassign $bus_net_odd odd_y1 odd_y2
    lassign [dict get $riser2 $name] wide_x1 wide_x2
    rect metal2 $wide_x1 [expr {$middle + 0.15}] $wide_x2 $odd_y2
    rect via2 [expr {$wide_x1 + 0.1}] [expr {$odd_y1 + 0.15}] [expr {$wide_x2 - 0.1}] [expr {$odd_y2 - 0.15}]
}

# buses across the whole cell
dict for {net span} $bus_y {
    lassign $span y1 y2
    rect metal3 0 $y1 $cell_x2 $y2
}

# wells and rings

set x_a [lindex $outer_x 0]
set x_b [lindex $outer_x 1]
set x_c [lindex $outer_x 2]
set x_d [lindex $outer_x 3]

# s1 region: n-well over the whole region
rect nwell [expr {$x_a - 1.0}] [expr {$outer_y1 - 1.0}] [expr {$x_b + 1.0}] [expr {$outer_y2 + 1.0}]

# s2 region: deep n-well to 0.3 outside the ring's centre line, n-well band over its edge
rect dnwell [expr {$x_b - 0.3}] [expr {$outer_y1 - 0.3}] [expr {$x_c + 0.3}] [expr {$outer_y2 + 0.3}]

# n-well bands of every outer ring
foreach x $outer_x {
    rect nwell [expr {$x - 1.0}] [expr {$outer_y1 - 1.0}] [expr {$x + 1.0}] [expr {$outer_y2 + 1.0}]
}
rect nwell [expr {$x_a - 1.0}] [expr {$outer_y1 - 1.0}] [expr {$x_d + 1.0}] [expr {$outer_y1 + 1.0}]
rect nwell [expr {$x_a - 1.0}] [expr {$outer_y2 - 1.0}] [expr {$x_d + 1.0}] [expr {$outer_y2 + 1.0}]

foreach pair [list [list $x_a $x_b] [list $x_b $x_c] [list $x_c $x_d]] {
    lassign $pair left right
    ring nsubdiff nsubdiffcont $left $outer_y1 $right $outer_y2
}
foreach name {xs2 xs3 xs4} {
    set left [dict get $inner $name left]
    set right [dict get $inner $name right]
    set bottom [dict get $inner $name bottom]
    ring psubdiff psubdiffcont $left $bottom $right $inner_top
}

# ring taps: a metal2 riser from the top bar of each ring to its bus, beside the device risers
proc tap {x y net} {
    global bus_y
    lassign [dict get $bus_y $net] y1 y2
    via1 $x $y
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] $y2
    rect via2 [expr {$x - 0.3}] [expr {$y1 + 0.15}] [expr {$x + 0.3}] [expr {$y2 - 0.15}]
}
foreach x $outer_x {
    tap $x $outer_y2 VIN
}
tap [dict get $inner xs2 left] $inner_top VOUT
tap [dict get $inner xs2 right] $inner_top VOUT
tap [dict get $inner xs3 left] $inner_top VSS
tap [dict get $inner xs3 right] $inner_top VSS
tap [dict get $inner xs4 right] $inner_top VSS

# ports: vin, vout and vss on the top edge over s1, s2 and s4, ct and cb at the right edge toward the array
foreach name {xs1 xs2 xs4} net {VIN VOUT VSS} {
    lassign [dict get $geometry $name] def x1 - x2
    pin $net metal4 [expr {[dict get $place $name] + ($x2 - $x1) / 2.0}] [expr {$cell_y2 - 0.2}]
}
foreach net {CT CB} {
    lassign [dict get $bus_y $net] y1 y2
    pin $net metal3 [expr {$cell_x2 - 0.2}] [expr {($y1 + $y2) / 2.0}]
}

select top cell
gds write build/layout/power_stage.gds
quit -noprompt
