# comparator: pmos bias array and small pmos at the top in a vin well, under them the nmos load and
# the small nmos, and the input pair at the bottom in its own well on the tail
# run from the project root, writes build/layout/comparator.gds

load comparator -force
box values 0 0 0 0
source layout/draw.tcl

# tap strip, diffusion 0.5 wide with a contact strip and metal1 over it
proc strip {tap contact x1 y1 x2 y2 {inset 0.3}} {
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $tap $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect locali $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
        rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect $contact [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
        rect mcon [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $tap [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
        rect locali [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
        rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        rect $contact [expr {$x - 0.085}] [expr {$y1 + $inset}] [expr {$x + 0.085}] [expr {$y2 - $inset}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + $inset}] [expr {$x + 0.085}] [expr {$y2 - $inset}]
    }
}

# tap ring on a centre line, contacts kept out of the corners
proc ring {tap contact x1 y1 x2 y2} {
    strip $tap $contact [expr {$x1 - 0.25}] $y1 [expr {$x2 + 0.25}] $y1 0.7
    strip $tap $contact [expr {$x1 - 0.25}] $y2 [expr {$x2 + 0.25}] $y2 0.7
    strip $tap $contact $x1 [expr {$y1 - 0.25}] $x1 [expr {$y2 + 0.25}] 0.7
    strip $tap $contact $x2 [expr {$y1 - 0.25}] $x2 [expr {$y2 + 0.25}] 0.7
}

# devices: kit cells with one row of gate contacts, at the top, or at the bottom for a flipped row

set cells [dict create]
proc device_cell {type w l nf flip {options {}}} {
    global cells
    set key [list $type $w $l $nf $flip $options]
    if {![dict exists $cells $key]} {
        set def [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 \
            topc [expr {!$flip}] botc $flip {*}$options]
        lassign [extent $def {ndiff,pdiff,ndiffc,pdiffc,allfets}] x1 y1 x2 y2
        lassign [extent $def pc] - gate_y1 - gate_y2
        dict set cells $key [dict create def $def x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
            gate_y1 [expr {$gate_y1 - 0.03}] gate_y2 [expr {$gate_y2 + 0.03}]]
    }
    return [dict get $cells $key]
}

# a row of devices with their diffusion bottoms on y: each entry is
#   name type w l nf {diffusion nets, left to right} {gate nets} gap {generator options}
# and diffusions of "=" mark a dummy, whose gates and diffusions all go to the row's rail
# drains and sources go to the channel on the diffusion side, gates to the one on the contact side
# each connection is kept as a point inside the shape that it leaves
set points [dict create]
set row_top [dict create]
set row_bottom [dict create]

proc row {row_name x y rail devices diffusion_channel gate_channel {flip 0}} {
    global points row_top row_bottom
    set top [expr {[dict exists $row_top $row_name] ? [dict get $row_top $row_name] : -1e9}]
    set bottom [expr {[dict exists $row_bottom $row_name] ? [dict get $row_bottom $row_name] : 1e9}]
    foreach entry $devices {
        lassign $entry name type w l nf diffusions gates gap options
        set geometry [device_cell $type $w $l $nf $flip $options]
        dict with geometry {}
        set origin_x [expr {$x - $x1}]
        set origin_y [expr {$y - $y1}]
        getcell $def child 0 0 parent [grid $origin_x]um [grid $origin_y]um
        identify $name
        set pitch [expr {$l + 0.29}]
        set strip_half [expr {max($l / 2.0 - 0.02, 0.145)}]
        set strip_y1 [expr {$origin_y + $gate_y1}]
        set strip_y2 [expr {$origin_y + $gate_y2}]
        set diff_y2 [expr {$origin_y + $y2}]
        set top [expr {max($top, $strip_y2, $diff_y2)}]
        set bottom [expr {min($bottom, $strip_y1, $y)}]
        if {$flip} {
            set contact_y [expr {$diff_y2 - 0.1}]
            set gate_y [expr {$strip_y2 - 0.02}]
        } else {
            set contact_y [expr {$y + 0.1}]
            set gate_y [expr {$strip_y1 + 0.02}]
        }

        # dummy: gates strapped to every contact
        if {$diffusions eq "="} {
            set diffusions [lrepeat [expr {$nf + 1}] $rail]
            set gates {}
            if {$flip} {
                rect metal1 [expr {$x + 0.03}] $strip_y1 [expr {$x + $nf * $pitch + 0.26}] [expr {$y + 0.1}]
            } else {
                rect metal1 [expr {$x + 0.03}] [expr {$diff_y2 - 0.1}] [expr {$x + $nf * $pitch + 0.26}] $strip_y2
            }
        }

        set index 0
        foreach net $diffusions {
            if {$net ne "-"} {
                dict lappend points [list $diffusion_channel $net] \
                    [list [expr {$x + 0.145 + $index * $pitch}] $contact_y]
            }
            incr index
        }

        # consecutive fingers on one gate net share a rail and one connection
        set index 0
        set run_start 0
        foreach net $gates {
            if {[lindex $gates [expr {$index + 1}]] ne $net} {
                set first_x [expr {$x + 0.29 + $l / 2.0 + $run_start * $pitch}]
                set last_x [expr {$x + 0.29 + $l / 2.0 + $index * $pitch}]
                rect metal1 [expr {$first_x - $strip_half}] $strip_y1 [expr {$last_x + $strip_half}] $strip_y2
                set middle [expr {$run_start + ($index - $run_start) / 2}]
                dict lappend points [list $gate_channel $net] \
                    [list [expr {$x + 0.29 + $l / 2.0 + $middle * $pitch}] $gate_y]
                set run_start [expr {$index + 1}]
            }
            incr index
        }
        set x [expr {$x + $nf * $pitch + 0.29 + $gap}]
    }
    dict set row_top $row_name $top
    dict set row_bottom $row_name $bottom
    return $x
}

# height of a device from its diffusion bottom to its gate contact, for placing rows
proc reach {type w l nf flip} {
    set geometry [device_cell $type $w $l $nf $flip]
    dict with geometry {}
    return [list [expr {$gate_y1 - $y1}] [expr {$gate_y2 - $y1}] [expr {$y2 - $y1}]]
}

# channels of metal2 tracks, listed bottom up, a - leaves a slot empty
set track_pitch 0.56
set track_y [dict create]
proc channel {name bottom nets} {
    global track_y track_pitch
    set y $bottom
    foreach net $nets {
        if {$net ne "-"} {
            dict set track_y [list $name $net] $y
        }
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}

set ring_x1 0.4
set vss_y1 0.4
set left_x [expr {$ring_x1 + 1.0}]

# input pair at the bottom, flipped so that its drains rise into the channel under the nmos row,
# abba in two-finger halves on shared drains, four fingers a side (w=15 each), dummies and tail
# taps at its ends
# metal1 covers only the top fifth of the nd and n1 strips (the generator's odd strips), because
# over the whole strip it added 1.7 fF to each against the tail strips; in the load and the array
# metal1 likewise covers only the ends that the wiring leaves from

set pair_w 15
set pair_l 1
set pair [list \
    [list xdummy_pair0 pfet_01v8_lvt $pair_w $pair_l 1 = {} 0.6] \
    [list xpair pfet_01v8_lvt $pair_w $pair_l 8 {tail nd tail n1 tail n1 tail nd tail} \
        {INP INP INM INM INM INM INP INP} 0.6 {viasrc -20}] \
    [list xdummy_pair1 pfet_01v8_lvt $pair_w $pair_l 1 = {} 0] \
]
set top [channel pair_gates [expr {$vss_y1 + 1.1}] {INP INM}]
lassign [reach pfet_01v8_lvt $pair_w $pair_l 1 1] strip_low - pair_height
set pair_y [expr {$top + 0.45 - $strip_low}]
set pair_x1 [expr {$left_x + 0.4}]
set pair_x2 [row pair [expr {$pair_x1 + 0.8}] $pair_y tail $pair pair_drains pair_gates 1]
set tap_x2 [expr {$pair_x2 + 0.8}]
foreach x [list $pair_x1 $tap_x2] {
    strip nsubdiff nsubdiffcont $x $pair_y $x [expr {$pair_y + $pair_height}]
    dict lappend points {pair_drains tail} [list $x [expr {$pair_y + $pair_height - 0.1}]]
}
rect nwell [expr {$pair_x1 - 0.45}] [expr {[dict get $row_bottom pair] - 0.3}] \
    [expr {$tap_x2 + 0.45}] [expr {$pair_y + $pair_height + 0.4}]

# nmos row: load on the left, small nmos on the right
# n1, nd and n2 keep empty slots beside them, to hold their wiring capacitance down

set top [channel pair_drains [expr {$pair_y + $pair_height + 0.45}] {n1 - nd - tail}]
set top [channel nmos [expr {$top + 2 * $track_pitch}] \
    {PUMPB ITH tail PUMP nd_mid n1_mid VSS - nd - n2 - n1}]
set row_y [expr {$top + 0.45}]

set load_w 3
set load_l 0.5
set loads [list \
    [list xdummy_load0 nfet_01v8 $load_w $load_l 1 = {} 0.5] \
    [list xload nfet_01v8 $load_w $load_l 8 {nd nd_mid VSS n1_mid n1 n1_mid VSS nd_mid nd} \
        {nd nd nd nd nd nd nd nd} 0.5 {viasrc +30 viadrn +30}] \
    [list xdummy_load1 nfet_01v8 $load_w $load_l 1 = {} 0] \
]
set load_x2 [row nmos [expr {$left_x + 0.6}] $row_y VSS $loads nmos nmos_gates]

set small_nmos {
    {xoffnd nfet_01v8 0.42 0.15 1 {nd VSS} PD 0.5}
    {xoffn1 nfet_01v8 0.42 0.15 1 {VSS n1} PD 0.5}
    {xofftail nfet_01v8 0.42 0.15 1 {VSS tail} PD 0.5}
    {xfeed nfet_01v8 0.42 0.5 2 {nd ITH n1} {PUMP PUMPB} 0.5}
    {xclamph nfet_01v8 0.42 2 1 {n1 n2} tail 0.5}
    {xclampl nfet_01v8 0.42 0.15 1 {tail n1} n2 0.5}
    {xstage nfet_01v8 2 0.5 1 {n2 VSS} n1 0.5}
    {xoutn nfet_01v8 1.5 0.15 1 {PUMP VSS} n2 0.5}
    {xoutbn nfet_01v8 0.42 0.15 1 {VSS PUMPB} PUMP 0}
}
set small_x [expr {max($load_x2, $tap_x2) + 1.0}]
set right_x [row nmos $small_x $row_y VSS $small_nmos nmos nmos_gates]
set top [channel nmos_gates [expr {[dict get $row_top nmos] + 0.4}] {n2 - n1 - nd tail PD PUMPB PUMP}]
set vss_y2 [expr {$top + 0.8}]

# pmos array on ibp, one unit (w=2 l=1) a finger, units sharing diffusion with their
# neighbours, three rows of 15 with two-finger dummies at their ends, and the small pmos beside
# the bottom row
# drains: b bias (IBP), t tail, s second-stage load (n2); every drain strip serves the two units
# beside it, except the one at a row's end, which serves one
# the second-stage load sits at the right of the bottom row, over the second stage and next to the
# output pull-up, which keeps n2 short; the bias pair is in the middle of the array, and the rows
# alternate their single-unit end

set unit_w 2
set unit_l 1
set array_rows {
    {b t t s s s s s}
    {t t t b t t t b}
    {b t t t t t t t}
}
set end_at_left {1 0 1}
set drain_net {b IBP t tail s n2}
set small_pmos {
    {xoutp pfet_01v8_hvt 1.5 0.15 1 {PUMP VIN} n2 1.0}
    {xoutbp pfet_01v8 0.84 0.15 1 {VIN PUMPB} PUMP 0.5}
    {xoffbias pfet_01v8 0.42 0.15 1 {IBP VIN} PDB 0.5}
    {xoffn2 pfet_01v8 0.42 0.15 1 {VIN n2} PDB 0}
}

set vin_y1 [expr {$vss_y2 + 1.3}]
set channel_bottom [expr {$vin_y1 + 0.8}]
set row_index 0
foreach drains $array_rows left $end_at_left {
    set diffusions {}
    foreach code $drains {
        if {$left} {
            lappend diffusions [dict get $drain_net $code] VIN
        } else {
            lappend diffusions VIN [dict get $drain_net $code]
        }
    }
    set gates [lrepeat [expr {[llength $diffusions] - 1}] IBP]
    set devices [list \
        [list xdummy_array${row_index}a pfet_01v8 $unit_w $unit_l 2 = {} 0.5] \
        [list xarray$row_index pfet_01v8 $unit_w $unit_l [llength $gates] $diffusions $gates 0.5 \
            {viasrc +25 viadrn +25}] \
        [list xdummy_array${row_index}b pfet_01v8 $unit_w $unit_l 2 = {} 1.0] \
    ]
    set nets {IBP VIN tail}
    if {$row_index == 0} {
        set nets {IBP VIN tail PUMPB - PUMP - n2}
    }
    set top [channel t$row_index $channel_bottom $nets]
    set y [expr {$top + 0.45}]
    set x [row t$row_index [expr {$left_x + 0.6}] $y VIN $devices t$row_index t${row_index}g]
    if {$row_index == 0} {
        set x [row t0 [expr {max($x, $small_x)}] $y VIN $small_pmos t0 t0g]
    }
    set right_x [expr {max($right_x, $x)}]
    set nets {IBP}
    if {$row_index == 0} {
        set nets {n2 - IBP PUMP PDB}
    }
    set top [channel t${row_index}g [expr {[dict get $row_top t$row_index] + 0.4}] $nets]
    set channel_bottom [expr {$top + $track_pitch}]
    incr row_index
}
set vin_y2 [expr {$top + 0.8}]

# tracks: each point gets metal1 to its track and a via, each track runs over its points and on to
# its trunk, its ring or the edge

set ring_x2 [expr {$right_x + 0.8}]
set edge_x1 [expr {$ring_x1 - 0.6}]
set edge_x2 [expr {$ring_x2 + 0.6}]
set ports [dict create INP {pair_gates left} INM {pair_gates left} PD {nmos_gates right} \
    ITH {nmos right} PUMP {nmos_gates right} PUMPB {nmos right} IBP {t0 right} PDB {t0g right}]

# trunks on metal3, one for each net on more than one channel, at the median of its connections
# and at least 0.8 apart

set trunk_x [dict create]
set spots {}
foreach net {tail nd n1 n2 PUMP PUMPB IBP} {
    set xs {}
    set count 0
    dict for {key list} $points {
        if {[lindex $key 1] eq $net} {
            incr count
            foreach point $list {
                lappend xs [lindex $point 0]
            }
        }
    }
    if {$count > 1} {
        set xs [lsort -real $xs]
        lappend spots [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
}
set last -1e9
foreach spot [lsort -real -index 1 $spots] {
    lassign $spot net x
    set x [expr {max($x, $last + 0.8)}]
    dict set trunk_x $net $x
    set last $x
}

set trunk_y [dict create]
dict for {key list} $points {
    lassign $key channel net
    set track [dict get $track_y $key]
    set xs {}
    foreach point $list {
        lassign $point x y
        rect metal1 [expr {$x - 0.115}] [expr {min($y, $track - 0.13)}] \
            [expr {$x + 0.115}] [expr {max($y, $track + 0.13)}]
        via1 $x $track
        lappend xs $x
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net eq "VSS" || $net eq "VIN"} {
        set x1 $ring_x1
        via1 $ring_x1 $track
    }
    if {[dict exists $trunk_x $net]} {
        set x [dict get $trunk_x $net]
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
        via2 $x $track
        dict lappend trunk_y $net $track
    }
    set port ""
    if {[dict exists $ports $net] && [lindex [dict get $ports $net] 0] eq $channel} {
        if {[lindex [dict get $ports $net] 1] eq "left"} {
            set x1 [expr {$edge_x1 + 0.13}]
            set port [expr {$edge_x1 + 0.2}]
        } else {
            set x2 [expr {$edge_x2 - 0.13}]
            set port [expr {$edge_x2 - 0.2}]
        }
    }
    rect metal2 [expr {$x1 - 0.13}] [expr {$track - 0.19}] [expr {$x2 + 0.13}] [expr {$track + 0.19}]
    if {$port ne ""} {
        pin $net metal2 $port $track
    }
}
dict for {net ys} $trunk_y {
    set x [dict get $trunk_x $net]
    rect metal3 [expr {$x - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# wells and rings: vss around the nmos and the pair's well, vin around the pmos

rect nwell [expr {$ring_x1 - 0.45}] [expr {$vin_y1 - 0.45}] [expr {$ring_x2 + 0.45}] [expr {$vin_y2 + 0.45}]
ring nsubdiff nsubdiffcont $ring_x1 $vin_y1 $ring_x2 $vin_y2
ring psubdiff psubdiffcont $ring_x1 $vss_y1 $ring_x2 $vss_y2

pin VSS metal1 [expr {($ring_x1 + $ring_x2) / 2.0}] [expr {$vss_y1 - 0.15}]
pin VIN metal1 [expr {($ring_x1 + $ring_x2) / 2.0}] [expr {$vin_y2 + 0.15}]

select top cell
gds write build/layout/comparator.gds
quit -noprompt
