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
