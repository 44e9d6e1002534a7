# drivers: four chains G1 to G4 left to right, nmos row over the vss rail, pmos row under the vin
# rail, each gate output on metal3 up through the top edge
# run from the project root, writes build/layout/drivers.gds

load drivers -force
box values 0 0 0 0
source layout/draw.tcl

# tap strip along a rail, diffusion 0.5 tall with a contact strip
proc tap {tap contact x1 x2 y} {
    rect $tap $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# one-finger kit devices, gate contact on top, or at the bottom for the flipped pmos row
set cells [dict create]
proc device_cell {type w l flip} {
    global cells
    set key [list $type $w $l $flip]
    if {![dict exists $cells $key]} {
        set def [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 guard 0 \
            topc [expr {!$flip}] botc $flip]
        lassign [extent $def {ndiff,pdiff,ndiffc,pdiffc,allfets}] x1 y1 x2 y2
        lassign [extent $def pc] - gate_y1 - gate_y2
        dict set cells $key [dict create def $def x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
            gate_y1 [expr {$gate_y1 - 0.03}] gate_y2 [expr {$gate_y2 + 0.03}]]
    }
    return [dict get $cells $key]
}

# columns of each chain, an nmos and a pmos device on one gate net, or - for none
# each device is: name type w l {left right diffusion nets}
# wide devices are split into fingers of 6.72 to 9.24 um, which LVS merges
set chains {
    {
        {PH2 {xg1ph2n nfet_01v8 0.84 0.15 {g1_ph2b VSS}} {xg1ph2p pfet_01v8 1.68 0.18 {g1_ph2b VIN}}}
        {g1_ph2b {xg1laten nfet_01v8 0.42 4 {ph2_late VSS}} {xg1latep pfet_01v8 0.42 0.18 {ph2_late VIN}}}
        {ph2_late {xg1latec nfet_01v8 2 1 {VSS VSS}} {xg1freeap pfet_01v8 0.84 0.18 {g1_free VIN}}}
        {ph2_late {xg1freean nfet_01v8 0.84 0.15 {g1_free g1_fstack}} -}
        {g1_ph2b {xg1freebn nfet_01v8 0.84 0.15 {g1_fstack VSS}} {xg1freebp pfet_01v8 0.84 0.18 {g1_free VIN}}}
        {PH1 {xg1an nfet_01v8 0.42 0.15 {g1_1 VSS}} {xg1ap pfet_01v8 3.36 0.18 {g1_1 VIN}}}
        {g1_1 {xg1bn nfet_01v8 3.78 0.15 {g1_2 VSS}} {xg1bp pfet_01v8 7.56 0.18 {g1_2 VIN}}}
        {g1_1 {xg1pan nfet_01v8 7.56 0.15 {g1_pstack g1_2p}} {xg1pap pfet_01v8 7.56 0.18 {VIN g1_2p}}}
        {g1_free {xg1pbn nfet_01v8 7.56 0.15 {VSS g1_pstack}} {xg1pbp pfet_01v8 1.26 0.18 {VIN g1_2p}}}
        {g1_1 {xg1lift nfet_01v8 4 0.15 {VIN G1}} -}
        {ph2_late {xg1holdc nfet_01v8 0.84 0.15 {VSS g1_hold2}} -}
        {g1_ph2b {xg1holdb nfet_01v8 0.84 0.15 {g1_hold2 g1_hold}} -}
        {PH2 - {xg1holde pfet_01v8 0.84 0.18 {g1_hold2 g1_hold}}}
        {g1_end {xg1holda nfet_01v8 0.84 0.15 {g1_hold G1}} -}
        {g1_2p {xg1endan nfet_01v8 0.84 0.3 {g1_end g1_estack}} {xg1endap pfet_01v8 0.84 0.18 {g1_end VIN}}}
        {G1 {xg1endbn nfet_01v8 0.84 0.15 {g1_estack VSS}} {xg1endbp pfet_01v8 0.84 0.18 {VIN g1_end}}}
        {g1_2 {xg1cn0 nfet_01v8 7.98 0.15 {G1 VSS}} -}
        {g1_2 {xg1cn1 nfet_01v8 7.98 0.15 {VSS G1}} -}
        {g1_2p - {xg1cp0 pfet_01v8 7.98 0.18 {VIN G1}}}
        {g1_2p - {xg1cp1 pfet_01v8 7.98 0.18 {G1 VIN}}}
        {g1_2p - {xg1cp2 pfet_01v8 7.98 0.18 {VIN G1}}}
        {g1_2p - {xg1cp3 pfet_01v8 7.98 0.18 {G1 VIN}}}
    }
    {
        {PH2 {xg2an nfet_01v8 0.42 0.55 {g2_1 VSS}} {xg2ap pfet_01v8 0.84 0.18 {g2_1 VIN}}}
        {PH2 - {xg2early pfet_01v8 0.42 0.18 {VSS G2}}}
        {g2_1 {xg2bn nfet_01v8 0.84 0.15 {g2_2 VSS}} {xg2bp pfet_01v8 1.68 0.18 {g2_2 VIN}}}
        {g2_2 {xg2cn nfet_01v8 1.89 0.15 {g2_3 VSS}} {xg2cp pfet_01v8 3.78 0.18 {g2_3 VIN}}}
        {g2_2 {xg2lift nfet_01v8 2 0.15 {VIN G2}} {xg2drop pfet_01v8 2 0.18 {VSS G2}}}
        {G3 {xg2holda nfet_01v8 0.84 0.15 {VIN g2_hold}} -}
        {g1_1 {xg2holdb nfet_01v8 0.84 0.15 {g2_hold G2}} -}
        {g2_3 {xg2dn nfet_01v8 6.72 0.15 {VSS G2}} {xg2dp0 pfet_01v8 6.72 0.18 {VIN G2}}}
        {g2_3 - {xg2dp1 pfet_01v8 6.72 0.18 {G2 VIN}}}
        {G2 {xg2sensen nfet_01v8 1.68 0.15 {g2_low VSS}} {xg2sensep pfet_01v8 1.68 0.18 {g2_low VIN}}}
    }
    {
        {PH1 {xg3an nfet_01v8 0.42 0.15 {g3_1 VSS}} {xg3ap pfet_01v8 0.84 0.18 {g3_1 VIN}}}
        {g3_1 {xg3bn nfet_01v8 0.42 0.25 {g3_2 VSS}} {xg3bp pfet_01v8 1.68 0.18 {g3_2 VIN}}}
        {g3_2 {xg3cn nfet_01v8 2.1 0.15 {g3_3 VSS}} {xg3cp pfet_01v8 4.2 0.18 {g3_3 VIN}}}
        {g3_3 {xg3dn nfet_01v8 9.24 0.15 {VSS G3}} {xg3dp0 pfet_01v8 9.24 0.18 {VIN G3}}}
        {g3_3 - {xg3dp1 pfet_01v8 9.24 0.18 {G3 VIN}}}
    }
    {
        {PH2 {xg4an nfet_01v8 1.26 0.15 {g4_1 VSS}} {xg4ap pfet_01v8 2.52 0.18 {g4_1 VIN}}}
        {g4_1 {xg4bn nfet_01v8 1.26 0.15 {g4_2 VSS}} {xg4bp pfet_01v8 2.52 0.18 {g4_2 VIN}}}
        {g2_low {xg4lock nfet_01v8 8 0.15 {VSS g4_down}} -}
        {g4_1 {xg4down nfet_01v8 8 0.15 {g4_down G4}} -}
        {g4_2 {xg4up0 nfet_01v8_lvt 8 0.15 {VIN G4}} -}
        {g4_2 {xg4up1 nfet_01v8_lvt 8 0.15 {G4 VIN}} -}
    }
}
set outputs {G1 G2 G3 G4}
set wide {G1 G2 G3 G4 VIN}
set device_gap 0.6
set chain_gap 2.0
set edge_x1 0.0

# x of every device, its gate centred on its column

set placed {}
set left [expr {$edge_x1 + 1.4}]
set lvt_before 0
set chain_index 1
foreach chain $chains {
    set chain_x1 $left
    foreach column $chain {
        lassign $column gate n_device p_device
        set width 0
        set lvt 0
        foreach device [list $n_device $p_device] {
            if {$device ne "-"} {
                set width [expr {max($width, 0.58 + [lindex $device 3])}]
                set lvt [expr {$lvt || [string match *lvt [lindex $device 1]]}]
            }
        }
        if {$lvt && !$lvt_before} {
            set left [expr {$left + 0.4}]
        }
        set lvt_before $lvt
        set centre [expr {$left + $width / 2.0}]
        foreach row {n p} device [list $n_device $p_device] {
            if {$device ne "-"} {
                lassign $device name type w l diffusions
                lappend placed [list $row $name $type $w $l $diffusions $gate [expr {$centre - 0.29 - $l / 2.0}]]
            }
        }
        set left [expr {$left + $width + $device_gap}]
    }
    puts "chain G$chain_index x [format %.2f $chain_x1] to [format %.2f [expr {$left - $device_gap}]]"
    incr chain_index
    set left [expr {$left - $device_gap + $chain_gap}]
}
set edge_x2 [expr {$left - $chain_gap + 1.4}]

# connection points by channel: nmos diffusions below their row (bottom), every gate between the
# rows (middle), pmos diffusions above theirs (top); a diffusion on its row's own rail drops straight
# to that rail on metal1

set points [dict create]
set rail_drops {}
foreach device $placed {
    lassign $device row name type w l diffusions gate x
    set pitch [expr {$l + 0.29}]
    set channel [expr {$row eq "n" ? "bottom" : "top"}]
    set rail [expr {$row eq "n" ? "VSS" : "VIN"}]
    set index 0
    foreach net $diffusions {
        set px [expr {$x + 0.145 + $index * $pitch}]
        if {$net eq $rail} {
            lappend rail_drops [list $row $px]
        } else {
            dict lappend points [list $channel $net] [list $row $px]
        }
        incr index
    }
    dict lappend points [list middle $gate] [list ${row}gate [expr {$x + 0.29 + $l / 2.0}]]
}

# trunks on metal3 at the median of each net's points, for nets on more than one channel, vin
# under the nmos row, vss over the pmos row, and the outputs

set trunk_nets {}
foreach net [lsort -unique [lmap key [dict keys $points] {lindex $key 1}]] {
    set xs {}
    set count 0
    foreach channel {bottom middle top} {
        if {[dict exists $points [list $channel $net]]} {
            incr count
            foreach point [dict get $points [list $channel $net]] {
                lappend xs [lindex $point 1]
            }
        }
    }
    if {$count > 1 || $net in {VIN VSS} || $net in $outputs} {
        lappend trunk_nets [list $net [lindex [lsort -real $xs] [expr {[llength $xs] / 2}]]]
    }
}
set trunk_x [dict create]
set trunk_half [dict create]
set last_x -1e9
set last_half 0
foreach item [lsort -real -index 1 $trunk_nets] {
    lassign $item net x
    set half [expr {$net in $wide ? 0.7 : 0.19}]
    set x [expr {max($x, $last_x + $last_half + $half + 0.4)}]
    dict set trunk_x $net $x
    dict set trunk_half $net $half
    set last_x $x
    set last_half $half
}

# tracks: each net gets one lane in each channel that it uses, and nets whose spans leave room
# share a lane; outputs and vin get lanes 1.2 tall of their own kind

set lane_index [dict create]
set lane_half [dict create]
proc pack {channel order} {
    global points trunk_x wide lane_index lane_half edge_x1 edge_x2
    set lanes {}
    foreach net $order {
        set key [list $channel $net]
        if {![dict exists $points $key]} {
            continue
        }
        set xs [lmap point [dict get $points $key] {lindex $point 1}]
        if {[dict exists $trunk_x $net]} {
            lappend xs [dict get $trunk_x $net]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]
        if {$net eq "PH1"} {set x1 $edge_x1}
        if {$net eq "PH2"} {set x2 $edge_x2}
        set kind [expr {$net in $wide ? ($net eq "VIN" ? "vin" : "output") : "narrow"}]
        set found -1
        set index 0
        foreach lane $lanes {
            lassign $lane lane_kind spans
            if {$lane_kind eq $kind} {
                set free 1
                foreach span $spans {
                    if {$x1 < [lindex $span 1] && $x2 > [lindex $span 0]} {set free 0}
                }
                if {$free} {set found $index; break}
            }
            incr index
        }
        if {$found < 0} {
            lappend lanes [list $kind {}]
            set found [expr {[llength $lanes] - 1}]
        }
        lset lanes $found 1 end+1 [list $x1 $x2]
        dict set lane_index $key $found
        dict set lane_half $key [expr {$kind eq "narrow" ? 0.19 : 0.6}]
    }
    return [lmap lane $lanes {expr {[lindex $lane 0] eq "narrow" ? 0.19 : 0.6}}]
}

# centre of each lane from the channel's bottom, and the channel's top
set track_y [dict create]
proc stack {channel halves bottom} {
    global lane_index track_y
    set y $bottom
    set centres {}
    foreach half $halves {
        lappend centres [expr {$y + $half}]
        set y [expr {$y + 2 * $half + 0.2}]
    }
    dict for {key index} $lane_index {
        if {[lindex $key 0] eq $channel} {
            dict set track_y $key [lindex $centres $index]
        }
    }
    return [expr {$y - 0.2}]
}

set narrow {PH1 PH2 g1_1 g1_2 g1_2p g1_pstack g1_free g1_fstack g1_hold g1_hold2 g1_end g1_estack ph2_late g1_ph2b g2_1 g2_2 g2_3 g2_hold g2_low g3_1 g3_2 g3_3 g4_1 g4_2 g4_down VSS G1 G2 G3}
set bottom_halves [pack bottom [concat $narrow VIN $outputs]]
set middle_halves [pack middle $narrow]
set top_halves [pack top [concat $outputs $narrow]]

# heights: the nmos row's tallest device and the pmos row's, from diffusion bottom to gate contact
set n_reach 0
set n_height 0
set p_reach 0
set p_height 0
foreach device $placed {
    lassign $device row name type w l
    set geometry [device_cell $type $w $l [expr {$row eq "p"}]]
    dict with geometry {}
    if {$row eq "n"} {
        set n_reach [expr {max($n_reach, $gate_y2 - $y1)}]
    } else {
        set p_reach [expr {max($p_reach, $y2 - $gate_y1)}]
        set p_height [expr {max($p_height, $y2 - $y1)}]
    }
}

# rows and channels bottom up, with a p-tap strip over the nmos row and an n-tap strip under the
# pmos row, on local interconnect alone so that the gate drops cross them
set vss_y 1.4
set top [stack bottom $bottom_halves [expr {$vss_y + 1.0 + 0.5}]]
set n_y [expr {$top + 0.5}]
set n_tap_y [expr {$n_y + $n_reach + 0.5}]
set top [stack middle $middle_halves [expr {$n_tap_y + 0.6}]]
set well_y [expr {$top + 0.3}]
set p_tap_y [expr {$well_y + 0.6}]
set p_top [expr {$p_tap_y + 0.6 + $p_reach}]
set top [stack top $top_halves [expr {$p_top + 0.5}]]
set vin_y [expr {$top + 0.5 + 1.0}]
set edge_y2 [expr {$vin_y + 1.0 + 0.6}]

# devices, gate pads and their drops to the middle channel

foreach device $placed {
    lassign $device row name type w l diffusions gate x
    set flip [expr {$row eq "p"}]
    set geometry [device_cell $type $w $l $flip]
    dict with geometry {}
    if {$flip} {
        set origin_y [expr {$p_top - $y2}]
    } else {
        set origin_y [expr {$n_y - $y1}]
    }
    getcell $def child 0 0 parent [grid [expr {$x - $x1}]]um [grid $origin_y]um
    identify $name

    set gate_x [expr {$x + 0.29 + $l / 2.0}]
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set pad_y1 [expr {$origin_y + $gate_y1}]
    set pad_y2 [expr {$origin_y + $gate_y2}]
    rect metal1 [expr {$gate_x - $half}] $pad_y1 [expr {$gate_x + $half}] $pad_y2
    set track [dict get $track_y [list middle $gate]]
    if {$flip} {
        rect metal1 [expr {$gate_x - 0.115}] [expr {$track - 0.13}] [expr {$gate_x + 0.115}] $pad_y2
    } else {
        rect metal1 [expr {$gate_x - 0.115}] $pad_y1 [expr {$gate_x + 0.115}] [expr {$track + 0.13}]
    }
    via1 $gate_x $track

    # diffusion strips: to the rail, or to the net's track with vias along a wide one
    set pitch [expr {$l + 0.29}]
    if {$flip} {
        set strip_y [expr {$p_top - 0.1}]
        set channel top
        set rail VIN
        set rail_y $vin_y
    } else {
        set strip_y [expr {$n_y + 0.1}]
        set channel bottom
        set rail VSS
        set rail_y $vss_y
    }
    set index 0
    foreach net $diffusions {
        set px [expr {$x + 0.145 + $index * $pitch}]
        if {$net eq $rail} {
            rect metal1 [expr {$px - 0.115}] [expr {min($strip_y, $rail_y)}] [expr {$px + 0.115}] [expr {max($strip_y, $rail_y)}]
        } else {
            set key [list $channel $net]
            set track [dict get $track_y $key]
            set half [expr {max([dict get $lane_half $key] - 0.1, 0.13)}]
            rect metal1 [expr {$px - 0.115}] [expr {min($strip_y, $track - $half)}] [expr {$px + 0.115}] [expr {max($strip_y, $track + $half)}]
            box values [grid [expr {$px - 0.13}]]um [grid [expr {$track - $half}]]um \
                [grid [expr {$px + 0.13}]]um [grid [expr {$track + $half}]]um
            sky130::via1_draw
        }
        incr index
    }
}

# tracks over their points and on to their trunk or edge
dict for {key track} $track_y {
    lassign $key channel net
    set xs [lmap point [dict get $points $key] {lindex $point 1}]
    if {[dict exists $trunk_x $net]} {
        lappend xs [dict get $trunk_x $net]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net eq "PH1"} {set x1 $edge_x1}
    if {$net eq "PH2"} {set x2 $edge_x2}
    set half [dict get $lane_half $key]
    rect metal2 $x1 [expr {$track - $half}] $x2 [expr {$track + $half}]
}

# trunks: via2 to each of the net's tracks, vin and vss stacked down onto their rails, outputs
# through the top edge
dict for {net x} $trunk_x {
    set half [dict get $trunk_half $net]
    set ys {}
    foreach channel {bottom middle top} {
        set key [list $channel $net]
        if {[dict exists $track_y $key]} {
            set track [dict get $track_y $key]
            set via_half [expr {[dict get $lane_half $key] - 0.1}]
            lappend ys $track
            set via_x [expr {max($half - 0.1, 0.14)}]
            box values [grid [expr {$x - $via_x}]]um [grid [expr {$track - max($via_half, 0.14)}]]um \
                [grid [expr {$x + $via_x}]]um [grid [expr {$track + max($via_half, 0.14)}]]um
            sky130::via2_draw
        }
    }
    if {$net eq "VIN"} {
        lappend ys $vin_y
        rect metal1 [expr {$x - $half}] [expr {$vin_y - 0.5}] [expr {$x + $half}] [expr {$vin_y + 0.5}]
        box values [grid [expr {$x - $half + 0.1}]]um [grid [expr {$vin_y - 0.4}]]um [grid [expr {$x + $half - 0.1}]]um [grid [expr {$vin_y + 0.4}]]um
        sky130::via1_draw
        sky130::via2_draw
    }
    if {$net eq "VSS"} {
        lappend ys $vss_y
        box values [grid [expr {$x - $half + 0.05}]]um [grid [expr {$vss_y - 0.4}]]um [grid [expr {$x + $half - 0.05}]]um [grid [expr {$vss_y + 0.4}]]um
        sky130::via1_draw
        box values [grid [expr {$x - 0.14}]]um [grid [expr {$vss_y - 0.14}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$vss_y + 0.14}]]um
        sky130::via2_draw
    }
    if {$net in $outputs} {
        lappend ys $edge_y2
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + ($net in $outputs ? 0 : 0.6)}]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# rails, taps and the pmos well

# rails: metal1 2 um tall with metal2 over them and a row of vias along their length, which
# halves their resistance to about 2 ohm end to end for the last stages' peak current
foreach {tap contact y} [list psubdiff psubdiffcont $vss_y nsubdiff nsubdiffcont $vin_y] {
    rect metal1 $edge_x1 [expr {$y - 1.0}] $edge_x2 [expr {$y + 1.0}]
    rect metal2 $edge_x1 [expr {$y - 0.9}] $edge_x2 [expr {$y + 0.9}]
    tap $tap $contact [expr {$edge_x1 + 0.5}] [expr {$edge_x2 - 0.5}] $y
    box values [grid [expr {$edge_x1 + 0.3}]]um [grid [expr {$y + 0.3}]]um [grid [expr {$edge_x2 - 0.3}]]um [grid [expr {$y + 0.8}]]um
    sky130::via1_draw
    box values [grid [expr {$edge_x1 + 0.3}]]um [grid [expr {$y - 0.8}]]um [grid [expr {$edge_x2 - 0.3}]]um [grid [expr {$y - 0.3}]]um
    sky130::via1_draw
}
rect nwell $edge_x1 $well_y $edge_x2 [expr {$vin_y + 0.7}]
foreach {kind contact y} [list psubdiff psubdiffcont $n_tap_y nsubdiff nsubdiffcont $p_tap_y] {
    set x1 [expr {$edge_x1 + 0.5}]
    set x2 [expr {$edge_x2 - 0.5}]
    rect $kind $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# ports

pin VSS metal1 [expr {$edge_x1 + 0.3}] $vss_y
pin VIN metal1 [expr {$edge_x1 + 0.3}] $vin_y
pin PH1 metal2 [expr {$edge_x1 + 0.2}] [dict get $track_y {middle PH1}]
pin PH2 metal2 [expr {$edge_x2 - 0.2}] [dict get $track_y {middle PH2}]
foreach net $outputs {
    pin $net metal3 [dict get $trunk_x $net] [expr {$edge_y2 - 0.2}]
    puts "output $net x [dict get $trunk_x $net]"
}
puts "size [expr {$edge_x2 - $edge_x1}] x $edge_y2 vss $vss_y n $n_y well $well_y ptop $p_top vin $vin_y lanes [llength $bottom_halves] [llength $middle_halves] [llength $top_halves]"

select top cell
gds write build/layout/drivers.gds
quit -noprompt
