# comparator: pmos bias array and small pmos at the top in a vin well, the input pair in its own
# well on the tail, the nmos load and small nmos at the bottom
# run from the project root, writes build/layout/comparator.gds

load comparator -force
box values 0 0 0 0

proc grid {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um \
        [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um \
        [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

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

# extent of some layers of a device cell, in um from its origin
proc extent {def types} {
    pushstack $def
    box values -100um -100um 100um 100um
    select clear
    select area $types
    set result {}
    foreach value [select bbox] {
        lappend result [expr {$value * 0.005}]
    }
    select clear
    popstack
    return $result
}

# devices: kit cells with the top gate contact only, one cell for each parameter set

set cells [dict create]
proc device_cell {type w l nf} {
    global cells
    set key [list $type $w $l $nf]
    if {![dict exists $cells $key]} {
        set def [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 botc 0]
        lassign [extent $def {ndiff,pdiff,ndiffc,pdiffc,allfets}] x1 y1 x2 y2
        lassign [extent $def pc] - gate_y1 - gate_y2
        dict set cells $key [dict create def $def x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
            gate_y1 [expr {$gate_y1 - 0.03}] gate_y2 [expr {$gate_y2 + 0.03}]]
    }
    return [dict get $cells $key]
}

# a row of devices: each entry is
#   name type w l nf {diffusion nets, left to right} {gate nets} gap
# and a net of "=" marks a dummy, whose gates and diffusions all go to the row's rail
# drains and sources drop to the channel below, gates rise to the channel above
set drops [dict create]
set row_tops [dict create]

proc row {row_name x y rail devices below above} {
    global drops row_tops
    set top -1e9
    if {[dict exists $row_tops $row_name]} {
        set top [dict get $row_tops $row_name]
    }
    foreach entry $devices {
        lassign $entry name type w l nf diffusions gates gap
        set geometry [device_cell $type $w $l $nf]
        dict with geometry {}
        set origin_x [expr {$x - $x1}]
        set origin_y [expr {$y - $y1}]
        getcell $def child 0 0 parent [grid $origin_x]um [grid $origin_y]um
        identify $name
        set pitch [expr {$l + 0.29}]
        set strip_half [expr {max($l / 2.0 - 0.02, 0.145)}]
        set strip_y1 [expr {$origin_y + $gate_y1}]
        set strip_y2 [expr {$origin_y + $gate_y2}]
        set top [expr {max($top, $strip_y2)}]

        # dummy: gates strapped to every contact
        if {$diffusions eq "="} {
            set diffusions [lrepeat [expr {$nf + 1}] $rail]
            set gates {}
            rect metal1 [expr {$x + 0.03}] [expr {$origin_y + $y2 - 0.1}] \
                [expr {$x + $nf * $pitch + 0.26}] $strip_y2
        }

        set index 0
        foreach net $diffusions {
            set contact_x [expr {$x + 0.145 + $index * $pitch}]
            if {$net ne "-"} {
                dict lappend drops [list $below $net] [list $contact_x $y]
            }
            incr index
        }

        # consecutive fingers on one gate net share a rail and one rise
        set index 0
        set run_start 0
        foreach net $gates {
            set next [lindex $gates [expr {$index + 1}]]
            if {$next ne $net} {
                set first_x [expr {$x + 0.29 + $l / 2.0 + $run_start * $pitch}]
                set last_x [expr {$x + 0.29 + $l / 2.0 + $index * $pitch}]
                rect metal1 [expr {$first_x - $strip_half}] $strip_y1 [expr {$last_x + $strip_half}] $strip_y2
                set rise_x [expr {($first_x + $last_x) / 2.0}]
                if {$index > $run_start && ($index - $run_start) % 2 == 1} {
                    set rise_x [expr {$rise_x - $pitch / 2.0}]
                }
                dict lappend drops [list $above $net] [list $rise_x $strip_y1]
                set run_start [expr {$index + 1}]
            }
            incr index
        }
        set x [expr {$x + $nf * $pitch + 0.29 + $gap}]
    }
    dict set row_tops $row_name $top
    return $x
}

# tracks: every drop or rise on a net in a channel lands on that net's track
set track_pitch 0.56
set track_y [dict create]
proc channel {name bottom nets} {
    global track_y track_pitch
    set y $bottom
    foreach net $nets {
        dict set track_y [list $name $net] $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}

# band b: nmos load with its dummies, then the small nmos

set load_w 3
set load_l 0.5
set loads [list \
    [list xdummy_load0 nfet_01v8 $load_w $load_l 1 = {} 0.5] \
    [list xload nfet_01v8 $load_w $load_l 8 {nd nd_mid VSS n1_mid n1 n1_mid VSS nd_mid nd} \
        {nd nd nd nd nd nd nd nd} 0.5] \
    [list xdummy_load1 nfet_01v8 $load_w $load_l 1 = {} 1.5] \
]
set small_nmos {
    {xoffnd nfet_01v8 0.42 0.15 1 {nd VSS} PD 0.5}
    {xoffn1 nfet_01v8 0.42 0.15 1 {VSS n1} PD 0.5}
    {xofftail nfet_01v8 0.42 0.15 1 {VSS tail} PD 0.5}
    {xfeed nfet_01v8 0.42 0.5 2 {nd ITH n1} {PUMP PUMPB} 0.5}
    {xclamph nfet_01v8 0.42 2 1 {n1 n2} tail 0.5}
    {xclampl nfet_01v8 0.42 0.15 1 {tail n1} n2 0.5}
    {xstage nfet_01v8 2 0.5 1 {n2 VSS} n1 0.5}
    {xoutn nfet_01v8 1.5 0.15 1 {PUMP VSS} n2 0.5}
    {xoutbn nfet_01v8 0.42 0.15 1 {VSS PUMPB} PUMP 0.5}
}

set ring_x1 0.4
set vss_y1 0.4
set left_x [expr {$ring_x1 + 1.0}]
set top [channel b [expr {$vss_y1 + 1.0}] {PUMPB PUMP ITH n1_mid nd_mid tail n2 n1 nd VSS}]
set row_y [expr {$top + 0.45}]
set x [row b $left_x $row_y VSS $loads b bg]
set small_nmos_x $x
set right_x [row b $x $row_y VSS $small_nmos b bg]
set top [channel bg [expr {[dict get $row_tops b] + 0.4}] {nd n1 n2 tail PUMPB PUMP PD}]

# band m: input pair, abba in two-finger halves on shared drains, dummies and tail taps at its ends

set pair_w 10
set pair_l 1
set pair [list \
    [list xdummy_pair0 pfet_01v8_lvt $pair_w $pair_l 1 = {} 0.6] \
    [list xpair pfet_01v8_lvt $pair_w $pair_l 8 {tail nd tail n1 tail n1 tail nd tail} \
        {INP INP INM INM INM INM INP INP} 0.6] \
    [list xdummy_pair1 pfet_01v8_lvt $pair_w $pair_l 1 = {} 0] \
]
set pair_cell [device_cell pfet_01v8_lvt $pair_w $pair_l 1]
set pair_height [expr {[dict get $pair_cell y2] - [dict get $pair_cell y1]}]

set top [channel m [expr {$top + 1.6}] {n1 nd tail}]
set pair_y [expr {$top + 0.45 + 0.6}]
set pair_x1 [expr {$left_x + 1.2}]
set pair_x2 [row m [expr {$pair_x1 + 0.8}] $pair_y tail $pair m mg]
set pair_top [dict get $row_tops m]
foreach x [list $pair_x1 [expr {$pair_x2 + 0.8}]] {
    strip nsubdiff nsubdiffcont $x $pair_y $x [expr {$pair_y + $pair_height}]
    dict lappend drops {m tail} [list $x $pair_y]
}
set pair_well [list [expr {$pair_x1 - 0.45}] [expr {$pair_y - 0.4}] \
    [expr {$pair_x2 + 1.25}] [expr {$pair_top + 0.3}]]
rect nwell {*}$pair_well
set top [channel mg [expr {$pair_top + 0.4}] {INM INP}]

# band t: pmos array on ibp, one row of shared-drain pairs a channel, dummies at the ends,
# and the small pmos beside its bottom row
# drains: b bias (IBP), t tail, s second-stage load (n2)

set array_rows {
    {t t s t b t t s}
    {t s t b t s t}
    {s t t b t t s t}
}
set drain_net {b IBP t tail s n2}
set small_pmos {
    {xoutp pfet_01v8_hvt 1.5 0.15 1 {PUMP VIN} n2 1.0}
    {xoutbp pfet_01v8 0.84 0.15 1 {VIN PUMPB} PUMP 0.5}
    {xoffbias pfet_01v8 0.42 0.15 1 {IBP VIN} PDB 0.5}
    {xoffn2 pfet_01v8 0.42 0.15 1 {VIN n2} PDB 0.5}
}

set vss_y2 [expr {$top + 0.8}]
set vin_y1 [expr {$vss_y2 + 1.3}]
set row_index 0
set array_x [expr {$left_x + 0.6}]
set channel_bottom [expr {$vin_y1 + 0.8}]
foreach drains $array_rows {
    set diffusions VIN
    set gates {}
    foreach code $drains {
        lappend diffusions [dict get $drain_net $code] VIN
        lappend gates IBP IBP
    }
    set nf [llength $gates]
    set devices [list \
        [list xdummy_array${row_index}a pfet_01v8 1 0.5 2 = {} 0.5] \
        [list xarray$row_index pfet_01v8 1 0.5 $nf $diffusions $gates 0.5] \
        [list xdummy_array${row_index}b pfet_01v8 1 0.5 2 = {} 1.0] \
    ]
    set top [channel t$row_index $channel_bottom {IBP n2 tail VIN PUMP PUMPB}]
    set y [expr {$top + 0.45}]
    set x [row t$row_index $array_x $y VIN $devices t$row_index t${row_index}g]
    if {$row_index == 0} {
        set small_pmos_x $x
        set x [row t0 $x $y VIN $small_pmos t0 t0g]
    }
    set right_x [expr {max($right_x, $x)}]
    set top [channel t${row_index}g [expr {[dict get $row_tops t$row_index] + 0.4}] {IBP n2 PUMP PDB}]
    set channel_bottom [expr {$top + $track_pitch}]
    incr row_index
}
set vin_y2 [expr {$top + 0.8}]

# trunks on metal3 between the pair and the small devices, ports at the right edge

set trunk_x [dict create]
set x [expr {$pair_x2 + 3.0}]
foreach net {tail nd n1 n2 PUMP PUMPB IBP} {
    dict set trunk_x $net $x
    set x [expr {$x + 0.8}]
}
set ring_x2 [expr {max($right_x, $x) + 0.6}]
set edge_x1 [expr {$ring_x1 - 0.6}]
set edge_x2 [expr {$ring_x2 + 0.6}]
set ports [dict create INP {mg left} INM {mg left} PD {bg right} ITH {b right} \
    PUMP {bg right} PUMPB {b right} IBP {t0 right} PDB {t0g right}]

set trunk_y [dict create]
dict for {key points} $drops {
    lassign $key channel net
    set track [dict get $track_y $key]
    set xs {}
    foreach point $points {
        lassign $point x y
        if {$track < $y} {
            rect metal1 [expr {$x - 0.115}] [expr {$track - 0.13}] [expr {$x + 0.115}] [expr {$y + 0.1}]
        } else {
            rect metal1 [expr {$x - 0.115}] [expr {$y + 0.02}] [expr {$x + 0.115}] [expr {$track + 0.13}]
        }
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
    rect metal2 [expr {$x1 - 0.13}] [expr {$track - 0.15}] [expr {$x2 + 0.13}] [expr {$track + 0.15}]
    if {$port ne ""} {
        pin $net metal2 $port $track
    }
}
dict for {net ys} $trunk_y {
    set x [dict get $trunk_x $net]
    rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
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
