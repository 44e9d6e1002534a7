# hyst_mirror: 30 unit nfets (w=1 l=4) in a common-centroid array of three rows, code switches and gate tie
# run from the project root, writes build/layout/hyst_mirror.gds

load hyst_mirror -force
box values 0 0 0 0
source layout/draw.tcl

# tap ring on a centre line, diffusion 0.5 wide with a contact strip and metal1 over it
proc ring {tap contact x1 y1 x2 y2} {
    foreach {layer half} [list $tap 0.25 locali 0.165 metal1 0.2] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
    }
}

proc place {def name x y} {
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# device cells

set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 4 nf 1 guard 0 botc 0]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0]
set tie [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 3.5 guard 0]

lassign [extent $unit {ndiff,ndiffc,nfet}] unit_x1 diff_y1 unit_x2 diff_y2
lassign [extent $unit pc] - gate_y1 - gate_y2
set gate_y1 [expr {$gate_y1 - 0.03}]
set gate_y2 [expr {$gate_y2 + 0.03}]
set gate_y [expr {($gate_y1 + $gate_y2) / 2.0}]
set unit_contact [expr {$unit_x2 - 0.145}]
lassign [extent $switch {ndiff,ndiffc,nfet}] - - switch_x2 -
set switch_contact [expr {$switch_x2 - 0.145}]
lassign [extent $tie xpc] - tie_y1 - tie_y2

# array map, bottom row first, point symmetric about the array centre
# d diode (IBIAS), b ibp leg, f fixed (ITH), l0 bit0 (leg0), l1 bit1 (leg1), o spare (gate on vbn,
# drain on vss), x dummy
set rows {
    {x o b d b d d b d b d x}
    {x b d b l1 f l0 l1 b d b x}
    {x d b d b d b b d b o x}
}
set drain_net {d IBIAS b IBP f ITH l0 leg0 l1 leg1 o VSS x VSS}
# tracks under each row, nearest first; a - leaves a slot empty
# ith, which jumps as the comparator's hysteresis pair switches, runs last, away from ibp, so
# that it kicks the comparator's bias line little
set channel_nets {
    {VSS IBIAS IBP}
    {VSS IBIAS IBP - leg0 - leg1 - ITH}
    {VSS IBIAS IBP}
}
set columns 12
set column_pitch 5.0
set track_pitch 0.56
set track_gap 0.45

# rows stand on their channels, tracks counted down from the row
set ring_y1 0.4
set row_y {}
set track_y {}
set y [expr {$ring_y1 + 1.1}]
foreach nets $channel_nets {
    set y [expr {$y + ([llength $nets] - 1) * $track_pitch + $track_gap - $diff_y1}]
    set tracks [dict create]
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$y + $diff_y1 - $track_gap - $index * $track_pitch}]
        incr index
    }
    lappend row_y $y
    lappend track_y $tracks
    set y [expr {$y + $gate_y2 + 1.1}]
}
set ring_y2 [expr {[lindex $row_y end] + $gate_y2 + 1.2}]

set ring_x1 0.4
set resistor_x [expr {$ring_x1 + 1.6}]
set vbn_x [expr {$resistor_x + 1.2}]
set ibias_x [expr {$vbn_x + 0.9}]
set array_x [expr {$ibias_x + 0.8 - $unit_x1}]
set ibp_x [expr {$array_x + ($columns - 1) * $column_pitch + $unit_x2 + 0.8}]
set switch0_x [expr {$ibp_x + 1.4}]
set switch1_x [expr {$switch0_x + 1.6}]
set ring_x2 [expr {$switch1_x + 1.4}]
set edge_x2 [expr {$ring_x2 + 0.6}]

# units, drain on the left contact and source on the right, both dropped to their tracks

set drops [dict create]
proc drop {row net x y track} {
    global drops diff_y1
    rect metal1 [expr {$x - 0.115}] [expr {$track - 0.13}] [expr {$x + 0.115}] [expr {$y + $diff_y1 + 0.1}]
    via1 $x $track
    dict lappend drops [list $row $net] $x
}

set row 0
foreach map $rows {
    set y [lindex $row_y $row]
    set tracks [lindex $track_y $row]
    set column 0
    foreach kind $map {
        set x [expr {$array_x + $column * $column_pitch}]
        place $unit x${row}_$column $x $y
        set left [expr {$x - $unit_contact}]
        set right [expr {$x + $unit_contact}]
        set net [dict get $drain_net $kind]
        drop $row $net $left $y [dict get $tracks $net]
        drop $row VSS $right $y [dict get $tracks VSS]

        # dummy, gate strapped to both contacts
        if {$kind eq "x"} {
            rect metal1 [expr {$left - 0.115}] [expr {$y + $diff_y2 - 0.1}] [expr {$right + 0.115}] [expr {$y + $gate_y2}]
        }
        incr column
    }

    # gate rail over the active units, then on metal2 over the dummy to the vbn spine
    set rail_x1 [expr {$array_x + $column_pitch - $unit_contact + 0.2}]
    set rail_x2 [expr {$array_x + ($columns - 2) * $column_pitch + $unit_contact - 0.2}]
    rect metal1 $rail_x1 [expr {$y + $gate_y1}] $rail_x2 [expr {$y + $gate_y2}]
    via1 [expr {$rail_x1 + 0.2}] [expr {$y + $gate_y}]
    via1 $vbn_x [expr {$y + $gate_y}]
    rect metal2 $vbn_x [expr {$y + $gate_y - 0.15}] [expr {$rail_x1 + 0.2}] [expr {$y + $gate_y + 0.15}]
    incr row
}

# code switches beside the middle row, drain on ith, source on their leg

set y [lindex $row_y 1]
set tracks [lindex $track_y 1]
foreach name {xswitch0 xswitch1} x [list $switch0_x $switch1_x] leg {leg0 leg1} {
    place $switch $name $x $y
    drop 1 ITH [expr {$x - $switch_contact}] $y [dict get $tracks ITH]
    drop 1 $leg [expr {$x + $switch_contact}] $y [dict get $tracks $leg]
}

# hyst1 straight off its gate, hyst0 lifted clear of it
set hyst1_y [expr {$y + $gate_y}]
via1 $switch1_x $hyst1_y
rect metal2 $switch1_x [expr {$hyst1_y - 0.15}] $edge_x2 [expr {$hyst1_y + 0.15}]
set hyst0_y [expr {$y + $gate_y2 + 0.45}]
rect metal1 [expr {$switch0_x - 0.115}] [expr {$y + $gate_y1}] [expr {$switch0_x + 0.115}] [expr {$hyst0_y + 0.13}]
via1 $switch0_x $hyst0_y
rect metal2 $switch0_x [expr {$hyst0_y - 0.15}] $edge_x2 [expr {$hyst0_y + 0.15}]

# tracks: vss to the left ring, ibias and ibp to their spines, ith out to the right edge

dict for {key xs} $drops {
    lassign $key row net
    set track [dict get [lindex $track_y $row] $net]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    switch $net {
        VSS {set x1 $ring_x1; via1 $ring_x1 $track}
        IBIAS {set x1 $ibias_x; via1 $ibias_x $track}
        IBP {set x2 $ibp_x; via1 $ibp_x $track}
        ITH {set x2 $edge_x2}
    }
    rect metal2 [expr {$x1 - 0.13}] [expr {$track - 0.15}] [expr {$x2 + 0.13}] [expr {$track + 0.15}]
}
set ibp_y [dict get [lindex $track_y 0] IBP]
rect metal2 $ibp_x [expr {$ibp_y - 0.15}] $edge_x2 [expr {$ibp_y + 0.15}]

# spines
set spine_y1 [expr {$ibp_y - 0.3}]
set spine_y2 [expr {[lindex $row_y end] + $gate_y2 + 0.3}]
foreach x [list $vbn_x $ibias_x $ibp_x] {
    rect metal1 [expr {$x - 0.15}] $spine_y1 [expr {$x + 0.15}] $spine_y2
}

# gate tie beside the spines, vbn at its top end, ibias at its bottom end on metal2
set tie_y [expr {([lindex $row_y 0] + [lindex $row_y end]) / 2.0}]
place $tie xtie $resistor_x $tie_y
set tie_top [expr {$tie_y + $tie_y2 - 0.3}]
rect metal1 [expr {$resistor_x - 0.125}] [expr {$tie_top - 0.15}] $vbn_x [expr {$tie_top + 0.15}]
set tie_bottom [expr {$tie_y + $tie_y1 + 0.3}]
via1 $resistor_x $tie_bottom
via1 $ibias_x $tie_bottom
rect metal2 $resistor_x [expr {$tie_bottom - 0.15}] $ibias_x [expr {$tie_bottom + 0.15}]

# ibias and vbn out to the left edge at the device level of the upper rows
set edge_x1 [expr {$ring_x1 - 0.6}]
set ibias_y [expr {[lindex $row_y 2] + ($diff_y1 + $diff_y2) / 2.0}]
via1 $ibias_x $ibias_y
rect metal2 $edge_x1 [expr {$ibias_y - 0.15}] $ibias_x [expr {$ibias_y + 0.15}]
set vbn_y [expr {[lindex $row_y 1] + ($diff_y1 + $diff_y2) / 2.0}]
via1 $vbn_x $vbn_y
rect metal2 $edge_x1 [expr {$vbn_y - 0.15}] $vbn_x [expr {$vbn_y + 0.15}]

ring psubdiff psubdiffcont $ring_x1 $ring_y1 $ring_x2 $ring_y2

# ports

set ith_y [dict get [lindex $track_y 1] ITH]
pin VSS metal1 [expr {($ring_x1 + $ring_x2) / 2.0}] [expr {$ring_y1 - 0.15}]
pin IBIAS metal2 [expr {$edge_x1 + 0.2}] $ibias_y
pin HYST0 metal2 [expr {$edge_x2 - 0.2}] $hyst0_y
pin HYST1 metal2 [expr {$edge_x2 - 0.2}] $hyst1_y
pin ITH metal2 [expr {$edge_x2 - 0.2}] $ith_y
pin IBP metal2 [expr {$edge_x2 - 0.2}] $ibp_y
pin VBN metal2 [expr {$edge_x1 + 0.2}] $vbn_y

select top cell
gds write build/layout/hyst_mirror.gds
quit -noprompt
