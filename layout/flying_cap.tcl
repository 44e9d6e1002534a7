# flying_cap: 55 units of cap_mim_m3_1 (30 x 30 um) in one array of 11 columns and 5 rows
# run from the project root, writes build/layout/flying_cap.gds

load flying_cap -force
box values 0 0 0 0
source layout/draw.tcl

# extent of some layers of a cell inside a box, for cells larger than extent looks at
proc extent_within {def types x1 y1 x2 y2} {
    pushstack $def
    box values ${x1}um ${y1}um ${x2}um ${y2}um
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

set columns 11
set rows 5

# the generator joins the top plates of a column on metal4 and leaves each bottom plate on its
# own, with a metal4 tab at its right edge, so bridges join the columns and the plates
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 1 \
    bconnect 0 tconnect 1]
lassign [extent $unit metal3] unit_x1 unit_y1 unit_x2 unit_y2

set array [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx $columns ny $rows \
    bconnect 0 tconnect 1]
lassign [extent_within $array * -1000 -1000 1000 1000] x1 y1 x2 y2
lassign [extent_within $array metal3 -1000 -1000 1000 1000] plate_x1 plate_y1 plate_x2 plate_y2
lassign [extent_within $array mimcap -1000 -1000 1000 1000] cap_x1 cap_y1 cap_x2 cap_y2
set pitch_x [expr {($plate_x2 - $plate_x1 - ($unit_x2 - $unit_x1)) / ($columns - 1)}]
set pitch_y [expr {($plate_y2 - $plate_y1 - ($unit_y2 - $unit_y1)) / ($rows - 1)}]
set plate_w [expr {$unit_x2 - $unit_x1}]
set plate_h [expr {$unit_y2 - $unit_y1}]

set strap 4.0
set origin_x [expr {$strap + 1.0 - $x1}]
set origin_y [expr {-$y1}]
getcell $array child 0 0 parent [grid $origin_x]um [grid $origin_y]um
identify xarray
set left [expr {$origin_x + $plate_x1}]
set bottom [expr {$origin_y + $plate_y1}]

# bottom plates: metal3 bridges over every gap between neighbours
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [expr {$left + $column * $pitch_x}]
        set y [expr {$bottom + $row * $pitch_y}]
        if {$column < $columns - 1} {
            rect metal3 [expr {$x + $plate_w - 0.1}] [expr {$y + $plate_h / 2.0 - 5.0}] \
                [expr {$x + $pitch_x + 0.1}] [expr {$y + $plate_h / 2.0 + 5.0}]
        }
        if {$row < $rows - 1} {
            rect metal3 [expr {$x + $plate_w / 2.0 - 5.0}] [expr {$y + $plate_h - 0.1}] \
                [expr {$x + $plate_w / 2.0 + 5.0}] [expr {$y + $pitch_y + 0.1}]
        }
    }
}

# top plates: a metal4 line along each gap between rows, over the generator's stubs that join the
# plates of a column, clear of the bottom plates' tabs
set first_x [expr {$origin_x + $cap_x1 + 2.0}]
set last_x [expr {$origin_x + $cap_x2 - 2.0}]
for {set row 0} {$row < $rows - 1} {incr row} {
    set y [expr {$bottom + $row * $pitch_y + $plate_h + ($pitch_y - $plate_h) / 2.0}]
    rect metal4 $first_x [expr {$y - 0.3}] $last_x [expr {$y + 0.3}]
}

# port straps the height of the left edge, toward the stage, so that the stage's buses meet them
# at any height: cb on metal3 into the bottom plates' margin, ct on metal4 over it and onto the
# first column's top plates
set top [expr {$origin_y + $plate_y2}]
set middle_y [expr {$origin_y + ($cap_y1 + $cap_y2) / 2.0}]
rect metal3 0 $bottom [expr {$left + 0.1}] $top
rect metal4 0 $bottom [expr {$origin_x + $cap_x1 + 10.0}] $top
pin CB metal3 0.2 [expr {$middle_y - 40.0}]
pin CT metal4 0.2 $middle_y

select top cell
gds write build/layout/flying_cap.gds
quit -noprompt
