# sar_bootstrap: bootstrapped top-plate sampling switch, one row of devices between two channels

drc off
snap internal
file mkdir build/layout

# devices, left to right: name, kind, finger width, length, fingers, drain, gate, source, body
# Every device sits in its own guard ring. Gates leave upward to the m2 channel above the
# row, and drains, sources and bodies downward to the m3 channel below it, except for the
# nets that have a bar of their own.
set devices {
    xbottom_reset  nfet 1    0.15 1 bottom  hold  vss     vss
    xhold_up       pfet 0.42 0.5  1 hold    smp   vdd     vdd
    xhold_down     nfet 0.42 0.15 1 hold    smp   vss     vss
    xdischarge     nfet 3    0.15 1 cascode hold  vss     vss
    xcascode_hold  pfet 0.5  0.15 1 cascode smp_b vdd     vdd
    xcascode       nfet 3    0.15 1 gate    vdd   cascode vss
    xdummy         nfet 2.5  0.18 2 vout    vss   vinx    vss
    xmain          nfet 2.5  0.18 2 vout    gate  vin     vss
    xbottom_pass_n nfet 1    0.15 1 vin     smp   bottom  vss
    xbottom_pass_p pfet 2    0.15 1 vin     smp_b bottom  vdd
    xtop_gate      pfet 3    0.15 1 gate    drive top     top
    xcharge        pfet 2    0.15 1 vdd     gate  top     top
    xdrive_pass_n  nfet 0.5  0.15 1 drive   smp   bottom  vss
    xdrive_pass_p  pfet 1    0.15 1 drive   smp_b bottom  vdd
    xdrive_off     pfet 0.5  0.15 1 drive   smp   vdd     vdd
    xreset         pfet 1    0.5  1 mid     smp_b vref    vdd
}

# m1 links between the two channels, in the gap after the named device
set links {
    xcascode {vdd vss}
}

# bars above the row for the top plate and the nodes of the gate's boost and discharge
# None of them goes through a channel, which keeps the top plate away from the input tracks
# and keeps the nodes that time the hold edge small. A drain rises on m2 to its bar, so a
# bar never spans the drain of a higher one.
set bars {vout 0.25 cascode 0.25 hold 0.75 gate 1.25 drive 1.75}

# ports in the schematic's order, and inner nets named for reading the extraction
set ports {vin vinx vout mid vref smp smp_b vdd vss}
set inner {gate top bottom hold drive cascode}

# pitches and clearances (um)
set gap 2.0
set link_pitch 0.6
set top_pitch 0.6
set bottom_pitch 0.7

proc um {v} { return [expr {round($v * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# generator geometry
# The kit's MOS generator centres the device in its guard ring, whose centre line is the
# cell boundary. Drain and source strips sit 0.57 um inside the ring, gate contacts
# above and below the diffusion.
proc half_width {l nf} {
    if {$nf == 1} { return [expr {$l / 2.0 + 0.715}] }
    return [expr {$l + 0.87}]
}

proc half_height {kind w} {
    return [expr {$w / 2.0 + ($kind eq "pfet" ? 0.83 : 0.785)}]
}

cellname rename (UNNAMED) sar_bootstrap
load sar_bootstrap

# placement and terminals
# Each terminal is {net kind x y}, where y is where its stub starts: a strip leaves down to
# its track (down) or up to its net's bar (up), and a gate contact goes up on m1 (gate).
proc strip {net x cy w {contact 0}} {
    global bars terminals
    if {[dict exists $bars $net]} {
        set y [expr {$cy + $w / 2.0 - 0.16}]
        lappend terminals [list $net up $x $y]
    } else {
        set y [expr {$cy - $w / 2.0 + 0.16}]
        lappend terminals [list $net down $x $y]
    }
    if {$contact} { square mcon $x $y 0.17 }
}

set terminals {}
set x 0.0
set row_top 0.0
foreach {name kind w l nf drain gate source body} $devices {
    set hx [half_width $l $nf]
    set hy [half_height $kind $w]
    box values [um $x] 0 [um $x] 0
    # The fingered pair's strips stay on li, contacted at one end, which keeps m1 off the top
    # plate beside the input strips.
    set metal [expr {$nf == 1 ? 100 : 0}]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf guard 1 viagl 100 \
        viasrc $metal viadrn $metal
    set cx [expr {$x + $hx}]
    set cy $hy
    set row_top [expr {max($row_top, 2 * $hy)}]
    set offset [expr {$hx - 0.57}]

    # The unused bottom gate contact is grown to the m1 minimum area.
    set pad_x [expr {$nf == 1 ? $cx : $cx - $offset / 2.0}]
    rect m1 [expr {$pad_x - 0.145}] [expr {$cy - $w / 2.0 - 0.56}] [expr {$pad_x + 0.145}] [expr {$cy - $w / 2.0 - 0.3}]

    if {$nf == 1} {
        strip $source [expr {$cx - $offset}] $cy $w
        strip $drain [expr {$cx + $offset}] $cy $w
        lappend terminals [list $gate gate $cx [expr {$cy + $w / 2.0 + 0.25}]]
    } else {
        # Short fingers get alternate gate contacts, so a poly bar joins the first
        # finger's top end to the second finger's contact.
        rect poly [expr {$cx - $offset / 2.0 - $l / 2.0}] [expr {$cy + $w / 2.0 + 0.12}] \
            [expr {$cx + $offset / 2.0 + 0.165}] [expr {$cy + $w / 2.0 + 0.44}]
        strip $source [expr {$cx - $offset}] $cy $w 1
        strip $drain $cx $cy $w 1
        strip $source [expr {$cx + $offset}] $cy $w 1
        lappend terminals [list $gate gate [expr {$cx + $offset / 2.0}] [expr {$cy + $w / 2.0 + 0.25}]]
    }
    lappend terminals [list $body down $x 0.5]

    set x [expr {$x + 2 * $hx}]
    set nlinks 0
    if {[dict exists $links $name]} {
        set nlinks [llength [dict get $links $name]]
        set index 0
        foreach net [dict get $links $name] {
            lappend terminals [list $net link [expr {$x + 0.6 + $index * $link_pitch}] 0]
            incr index
        }
    }
    if {$name eq "xdummy"} {
        # the pair sits close, so the top-plate bar between the drains stays short
        set x [expr {$x + 0.8}]
    } else {
        set x [expr {$x + max($gap, 1.0 + $nlinks * $link_pitch)}]
    }
}
set x [expr {$x + 1.0}]

# boost capacitor, capm (top) on the gate side
set cap_x $x
box values [um $cap_x] 0 [um $cap_x] 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xboost w 12 l 12
# top: its m4 out past the plate's edge, down to m3 and m2
# The m3 landing keeps 1.34 um from the capm and 1.2 um from the plate.
rect m4 [expr {$cap_x - 2.3}] 1.0 [expr {$cap_x + 1.0}] 1.8
rect m3 [expr {$cap_x - 2.3}] 0.2 [expr {$cap_x - 1.5}] 1.8
square via3 [expr {$cap_x - 1.9}] 1.4 0.32
lappend terminals [list top plate [expr {$cap_x - 1.9}] 0.5]
# bottom: via2 under the plate's margin beyond the capm
lappend terminals [list bottom plate [expr {$cap_x + 12.9}] 1.0]

# track assignment
# Left edge first: a net takes the nearest track that is free along its whole span.
# Links count toward a channel's spans only for nets that use that channel.
proc channel_of {kind net} {
    global bars
    switch $kind {
        down - plate { return bottom }
        gate { return [expr {[dict exists $bars $net] ? "bar" : "top"}] }
        up { return bar }
        link { return both }
    }
}

proc assign {channel} {
    global terminals
    set spans {}
    set used {}
    foreach t $terminals {
        lassign $t net kind x
        set where [channel_of $kind $net]
        if {$where ne $channel && $where ne "both"} continue
        if {$where eq $channel} { dict set used $net 1 }
        # A bar ends 0.25 um past a gate via but flush with a drain's stub, which lets the
        # stub of a higher bar pass 0.16 um from its end.
        set pad [expr {$channel ne "bar" ? 0.3 : ($kind eq "up" ? 0.14 : 0.25)}]
        set low [expr {$x - $pad}]
        set high [expr {$x + $pad}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] was_low was_high
            set low [expr {min($low, $was_low)}]
            set high [expr {max($high, $was_high)}]
        }
        dict set spans $net [list $low $high]
    }
    set order [lsort -real -index 1 [lmap net [dict keys $used] {list $net [lindex [dict get $spans $net] 0]}]]
    set ends {}
    set result {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $low - 0.4} { incr track }
        if {$track == [llength $ends]} { lappend ends $high } else { lset ends $track $high }
        dict set result $net [list $track $low $high]
    }
    return $result
}

set top_tracks [assign top]
# smp and smp_b switch in opposite directions, which would double their coupling, so the
# short supply tracks sit between them.
set index 0
foreach net {smp vss vdd smp_b} {
    dict set top_tracks $net [lreplace [dict get $top_tracks $net] 0 0 $index]
    incr index
}
set bottom_tracks [assign bottom]
set bar_tracks [assign bar]
set top_base [expr {$row_top + [tcl::mathfunc::max {*}[dict values $bars]] + 0.9}]
set bottom_base -1.3

proc track_y {channel net} {
    global top_tracks bottom_tracks bar_tracks bars row_top top_base bottom_base top_pitch bottom_pitch
    switch $channel {
        top { return [expr {$top_base + [lindex [dict get $top_tracks $net] 0] * $top_pitch}] }
        bottom { return [expr {$bottom_base - [lindex [dict get $bottom_tracks $net] 0] * $bottom_pitch}] }
        bar { return [expr {$row_top + [dict get $bars $net]}] }
    }
}

# tracks and bars
dict for {net track} $top_tracks {
    lassign $track index low high
    set y [track_y top $net]
    rect m2 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
}
dict for {net track} $bottom_tracks {
    lassign $track index low high
    set y [track_y bottom $net]
    rect m3 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
}
dict for {net track} $bar_tracks {
    lassign $track index low high
    set y [track_y bar $net]
    rect m2 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
}

# stubs
foreach t $terminals {
    lassign $t net kind x y
    switch $kind {
        gate {
            # gate contact up on m1, via1 onto its track or bar
            set ty [track_y [channel_of gate $net] $net]
            rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$ty + 0.2}]
            square via1 $x $ty 0.26
        }
        up {
            # via1 at the strip's top end, m2 up to the bar
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
            square via1 $x $y 0.26
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [track_y bar $net]
        }
        down - plate {
            # via1 at the strip's bottom end (via2 on the capacitor's m3), m2 down, via2 onto the track
            set ty [track_y bottom $net]
            if {$kind eq "down"} {
                rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
                square via1 $x $y 0.26
            } else {
                square via2 $x $y 0.28
            }
            rect m2 [expr {$x - 0.14}] [expr {$ty - 0.24}] [expr {$x + 0.14}] [expr {$y + 0.2}]
            square via2 $x $ty 0.28
        }
        link {
            # m1 from the bottom track to the top track
            set ty [track_y top $net]
            set by [track_y bottom $net]
            rect m1 [expr {$x - 0.145}] [expr {$by - 0.2}] [expr {$x + 0.145}] [expr {$ty + 0.2}]
            square via1 $x $ty 0.26
            square via1 $x $by 0.26
            rect m2 [expr {$x - 0.16}] [expr {$by - 0.2}] [expr {$x + 0.16}] [expr {$by + 0.2}]
            square via2 $x $by 0.28
        }
    }
}

# labels: ports in order, then the inner nets
proc net_label {net} {
    global top_tracks bottom_tracks bar_tracks
    foreach {channel tracks layer} [list bar $bar_tracks m2 bottom $bottom_tracks m3 top $top_tracks m2] {
        if {[dict exists $tracks $net]} break
    }
    set x [lindex [dict get $tracks $net] 1]
    set y [track_y $channel $net]
    box values [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}

set number 0
foreach net $ports {
    net_label $net
    port make [incr number]
}
foreach net $inner { net_label $net }

select top cell
set size [lmap v [box values] {expr {$v / 200.0}}]
puts [format "sar_bootstrap %.2f x %.2f um" [expr {[lindex $size 2] - [lindex $size 0]}] [expr {[lindex $size 3] - [lindex $size 1]}]]
gds write build/layout/sar_bootstrap.gds
quit -noprompt
