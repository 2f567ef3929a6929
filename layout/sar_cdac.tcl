# sar_cdac: both sides of the split CDAC, common-centroid, in Magic batch mode

drc off
snap internal
file mkdir build/layout

# pitch and unit geometry (um), relative to a unit's centre as the kit draws it
# The 1.2 um gap keeps every capm 1.4 um from the next plate (capm.11 asks 1.34).
set px 5.71
set py 4.25
set rows 13
set cols 11
set strip_x -0.73
set strip_half 0.5
set square_half 1.13
set via2_x 0.90
set track_pitch 0.5
set bus_pitch 0.6

# centroid map
# Each capacitor takes point-symmetric pairs about the side's centre (row 6, column 5), so
# its centroid sits on it. Pairs are dealt along a column serpentine by the lowest set bit of
# their index, which interleaves C10 with everything else and spreads the smaller ones.
proc deal {slots labels} {
    global map rows cols
    set index 0
    foreach slot $slots {
        incr index
        set label [lindex $labels [expr {int(log($index & -$index) / log(2) + 0.5)}]]
        lassign $slot row col
        set map($row,$col) $label
        set map([expr {$rows - 1 - $row}],[expr {$cols - 1 - $col}]) $label
    }
}

proc serpentine {spans} {
    set slots {}
    foreach {col from to} $spans {
        set step [expr {$to >= $from ? 1 : -1}]
        for {set row $from} {$row != $to + $step} {incr row $step} {
            lappend slots [list $row $col]
        }
    }
    return $slots
}

for {set row -1} {$row <= $rows} {incr row} {
    for {set col -1} {$col <= $cols} {incr col} {
        set map($row,$col) dummy
    }
}
deal [serpentine {3 0 12 4 12 0 5 0 5}] {c10 c9 c8 c7 c6 bridge}
deal [serpentine {2 0 12 1 12 0 0 0 5}] {c4 c3 c2 c1 c0 term}
set map(6,5) c5
# the term unit's partner stays a dummy
set map(7,10) dummy

# exits: the top-plate trunk at the top, the two LSB groups down to the bridge-node bus
set trunk_col 5
set mid_exits {2 8}
foreach col $mid_exits { set map(-1,$col) exit }
set map($rows,$trunk_col) exit

proc top_of {label} {
    if {[regexp {^c(10|[5-9])$|^bridge$} $label]} { return top }
    if {[regexp {^c[0-4]$|^term$} $label]} { return mid }
    return ""
}

proc bottom_of {label} {
    switch -regexp -- $label {
        {^c[0-9]+$} { return [string range $label 1 end] }
        {^bridge$} { return mid }
        {^term$} { return vdum }
        {^dummy$} { return vss }
    }
    return ""
}

# routing tracks under each column, one per bottom net found in it
set buses {mid 10 9 8 7 6 5 4 3 2 1 0 vdum vss}
for {set col -1} {$col <= $cols} {incr col} {
    set nets {}
    for {set row -1} {$row <= $rows} {incr row} {
        set net [bottom_of $map($row,$col)]
        if {$net ne "" && [lsearch $nets $net] < 0} { lappend nets $net }
    }
    set nets [lsort -command {apply {{a b} {
        global buses
        expr {[lsearch $buses $a] - [lsearch $buses $b]}
    }}} $nets]
    # the bridge node's track runs between two bottom-plate tracks
    if {[lindex $nets 0] eq "mid" && [llength $nets] > 2} {
        set nets [linsert [lrange $nets 1 end] 1 mid]
    }
    set tracks($col) $nets
}

# drawing, mirrored for the n side
# Local x grows from the outer column toward the centre line; the p side sits left of x = 0.
set centre [expr {($cols + 0.5) * $px}]
proc at {x} {
    global side centre
    set x [expr {$x - $centre}]
    return [expr {$side eq "p" ? $x : -$x}]
}

proc rect {layer x1 y1 x2 y2} {
    set a [at $x1]
    set b [at $x2]
    if {$a > $b} { lassign [list $a $b] b a }
    box values {*}[lmap v [list $a $y1 $b $y2] {expr {round($v * 200)}}]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

proc net_name {net} {
    global side
    switch -regexp -- $net {
        {^[0-9]+$} { return [expr {$side eq "p" ? "bp$net" : "bn$net"}] }
        {^(top|mid)$} { return ${net}_$side }
    }
    return $net
}

proc track_x {col net} {
    global tracks px track_pitch
    set k [lsearch $tracks($col) $net]
    return [expr {$col * $px - 2.0 + $k * $track_pitch}]
}

proc bus_y {net} {
    global buses py bus_pitch
    return [expr {-$py - 2.6 - [lsearch $buses $net] * $bus_pitch}]
}

# ports in the schematic's order
set ports {top_p top_n mid_p mid_n bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
    bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vdum vss}

cellname rename (UNNAMED) sar_cdac
load sar_cdac
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 seed w 2.65 l 2.65
set unit [lindex [cellname list children sar_cdac] 0]
select cell seed
delete

foreach side {p n} {
    # units
    for {set row -1} {$row <= $rows} {incr row} {
        for {set col -1} {$col <= $cols} {incr col} {
            set label $map($row,$col)
            if {$label eq "exit"} continue
            set x [at [expr {$col * $px}]]
            set y [expr {$row * $py}]
            set corner [lmap v [list [expr {$x - 2.255}] [expr {$y - 1.525}]] {expr {round($v * 200)}}]
            box values {*}$corner {*}$corner
            getcell $unit
            if {$side eq "n"} sideways
            identify [format %s_%s_%02d_%02d $label $side [expr {$row + 1}] [expr {$col + 1}]]
        }
    }

    # bottom plates: via2 from the met3 tab, a met2 plate under the unit, via1 to its track
    for {set row -1} {$row <= $rows} {incr row} {
        for {set col -1} {$col <= $cols} {incr col} {
            set label $map($row,$col)
            set net [bottom_of $label]
            if {$net eq ""} continue
            set x [expr {$col * $px}]
            set y [expr {$row * $py}]
            set tx [track_x $col $net]
            rect via2 [expr {$x + $via2_x}] [expr {$y - 0.14}] [expr {$x + $via2_x + 0.28}] [expr {$y + 0.14}]
            if {$label in {dummy bridge}} {
                # Dummies and the bridge, whose plate is the bridge node, get a pad, not a plate.
                set left [expr {min($tx, $x + $via2_x) - 0.06}]
                set right [expr {max($tx + 0.26, $x + $via2_x + 0.28) + 0.06}]
                rect m2 $left [expr {$y - 0.96}] $right [expr {$y + 0.2}]
            } else {
                set hx [expr {$px / 2 - 0.15}]
                set hy [expr {$py / 2 - 0.15}]
                rect m2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
                # Next to a dummy the plate reaches further into the gap, short of the corners.
                foreach {drow dcol} {0 -1 0 1 -1 0 1 0} {
                    if {$map([expr {$row + $drow}],[expr {$col + $dcol}]) ni {dummy bridge}} continue
                    if {$dcol != 0} {
                        set edge [expr {$x + $dcol * ($hx + 0.45)}]
                        rect m2 [expr {min($edge, $x + $dcol * $hx)}] [expr {$y - $hy + 0.55}] \
                            [expr {max($edge, $x + $dcol * $hx)}] [expr {$y + $hy - 0.55}]
                    } else {
                        set edge [expr {$y + $drow * ($hy + 0.45)}]
                        rect m2 [expr {$x - $hx + 0.55}] [expr {min($edge, $y + $drow * $hy)}] \
                            [expr {$x + $hx - 0.55}] [expr {max($edge, $y + $drow * $hy)}]
                    }
                }
            }
            rect via1 $tx [expr {$y - 0.9}] [expr {$tx + 0.26}] [expr {$y - 0.64}]
            # dummy top plate strapped to its met4 end contact
            if {$label eq "dummy"} {
                rect m4 [expr {$x + 0.40}] [expr {$y - 0.5}] [expr {$x + 1.755}] [expr {$y + 0.5}]
            }
        }
    }

    # tracks down to the buses, buses out to the port end
    set port_end [expr {-$px - 3.2}]
    foreach net $buses { set reach($net) {} }
    for {set col -1} {$col <= $cols} {incr col} {
        foreach net $tracks($col) {
            set top -1e9
            for {set row -1} {$row <= $rows} {incr row} {
                if {[bottom_of $map($row,$col)] eq $net} { set top [expr {$row * $py - 0.54}] }
            }
            set tx [track_x $col $net]
            set by [bus_y $net]
            rect m1 $tx [expr {$by - 0.1}] [expr {$tx + 0.26}] $top
            rect via1 $tx [expr {$by - 0.03}] [expr {$tx + 0.26}] [expr {$by + 0.23}]
            lappend reach($net) $tx
        }
    }
    foreach net $buses {
        set by [bus_y $net]
        set xs $reach($net)
        set low [expr {min([tcl::mathfunc::min {*}$xs] - 0.1, $port_end)}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.36}]
        if {$net in {vss vdum}} { set high $centre }
        if {$net eq "mid"} {
            set low [expr {[lindex $mid_exits 0] * $px + $strip_x - 0.2}]
            set high [expr {[lindex $mid_exits 1] * $px + $strip_x + 0.2}]
        }
        rect m2 $low [expr {$by - 0.03}] $high [expr {$by + 0.29}]
        if {$net ne "mid" && ($side eq "p" || $net ni {vss vdum})} {
            pin [net_name $net] m2 $low [expr {$by - 0.03}] [expr {$low + 0.5}] [expr {$by + 0.29}]
        }
    }

    # substrate tap under the vss bus, so that extraction ties the substrate to vss
    set by [bus_y vss]
    set x [expr {$port_end + 1.0}]
    rect m1 $x [expr {$by - 0.75}] [expr {$x + 0.4}] [expr {$by + 0.29}]
    rect via1 [expr {$x + 0.07}] [expr {$by - 0.03}] [expr {$x + 0.33}] [expr {$by + 0.23}]
    rect psd [expr {$x - 0.05}] [expr {$by - 0.83}] [expr {$x + 0.45}] [expr {$by - 0.33}]
    rect li [expr {$x + 0.03}] [expr {$by - 0.75}] [expr {$x + 0.37}] [expr {$by - 0.41}]
    rect psc [expr {$x + 0.115}] [expr {$by - 0.665}] [expr {$x + 0.285}] [expr {$by - 0.495}]
    rect mcon [expr {$x + 0.115}] [expr {$by - 0.665}] [expr {$x + 0.285}] [expr {$by - 0.495}]

    # top plates: one met4 strip up each column through its units' contacts
    for {set col 0} {$col < $cols} {incr col} {
        set x [expr {$col * $px + $strip_x}]
        set low ""
        for {set row 0} {$row < $rows} {incr row} {
            set top [top_of $map($row,$col)]
            if {$top eq ""} continue
            if {$low eq ""} { set low $row }
            set high $row
        }
        if {$low eq ""} continue
        set y1 [expr {$low * $py - $square_half}]
        set y2 [expr {$high * $py + $square_half}]
        if {$col in $mid_exits} { set y1 [expr {-$py - 0.8}] }
        if {$col == $trunk_col} { set y2 [expr {$rows * $py + 2.0}] }
        rect m4 [expr {$x - $strip_half}] $y1 [expr {$x + $strip_half}] $y2
    }

    # jumpers across the columns of each group, in a row gap
    foreach {row from to} {11 3 7 0 0 2 0 8 9 8 9 10} {
        set y [expr {($row + 0.5) * $py}]
        rect m4 [expr {$from * $px + $strip_x}] [expr {$y - 0.25}] [expr {$to * $px + $strip_x}] [expr {$y + 0.25}]
    }

    # LSB groups down to the bridge-node bus
    foreach col $mid_exits {
        set x [expr {$col * $px + $strip_x}]
        set y [expr {-$py}]
        rect m3 [expr {$x - 0.5}] [expr {$y - 0.8}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect via3 [expr {$x - 0.16}] [expr {$y + 0.05}] [expr {$x + 0.16}] [expr {$y + 0.37}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.7}] [expr {$x + 0.14}] [expr {$y - 0.42}]
        rect m2 [expr {$x - 0.2}] [bus_y mid] [expr {$x + 0.2}] [expr {$y - 0.36}]
    }
    set by [bus_y mid]
    pin [net_name mid] m2 [expr {[lindex $mid_exits 0] * $px + $strip_x - 0.2}] [expr {$by - 0.03}] \
        [expr {[lindex $mid_exits 0] * $px + $strip_x + 0.3}] [expr {$by + 0.29}]

    # top-plate port at the trunk's end
    set x [expr {$trunk_col * $px + $strip_x}]
    pin [net_name top] m4 [expr {$x - $strip_half}] [expr {$rows * $py + 1.0}] [expr {$x + $strip_half}] [expr {$rows * $py + 2.0}]
}

select top cell
gds write build/layout/sar_cdac.gds
quit -noprompt
