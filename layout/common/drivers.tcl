# drawing procedures shared by the bottom-plate driver scripts

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200)}}]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

proc outline {name} {
    global kinds devices
    lassign $devices($name) kind x y
    return [list $x $y {*}$kinds($kind)]
}

# source to guard ring on li
proc tie {name side} {
    lassign [outline $name] x y ring_x ring_y sd_x sd_y1 sd_y2
    set centre [expr {$y + ($sd_y1 + $sd_y2) / 2}]
    set a [expr {$x + $side * ($sd_x - 0.085)}]
    set b [expr {$x + $side * $ring_x}]
    rect li [expr {min($a, $b)}] [expr {$centre - 0.17}] [expr {max($a, $b)}] [expr {$centre + 0.17}]
}

# one edge (-1 bottom, 1 top) of the guard ring to a met1 rail through a row of mcons
proc ring_rail {name edge rail_y1 rail_y2} {
    lassign [outline $name] x y ring_x ring_y
    set y1 [expr {$y + $edge * $ring_y - ($edge > 0 ? 0.17 : 0)}]
    for {set m [expr {$x - $ring_x + 0.1}]} {$m + 0.17 <= $x + $ring_x - 0.1} {set m [expr {$m + 0.36}]} {
        rect mcon $m $y1 [expr {$m + 0.17}] [expr {$y1 + 0.17}]
    }
    rect m1 [expr {$x - $ring_x}] $rail_y1 [expr {$x + $ring_x}] $rail_y2
}
