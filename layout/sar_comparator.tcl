# sar_comparator: StrongARM core mirrored about x = 0, SR latch and buffers below it

drc off
snap internal
file mkdir build/layout

cellname rename (UNNAMED) sar_comparator
load sar_comparator

proc u {v} { return [expr {round($v * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Magic asks 0.03 um more metal on one axis of each via1: metal1 grows along the stubs,
# metal2 along the tracks.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc vline {layer x y1 y2 {width 0.23}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# one cell from the kit's generator, placed by getcell from then on
proc generate {model params} {
    set before [cellname list children sar_comparator]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model seed {*}$params
    foreach child [cellname list children sar_comparator] {
        if {[lsearch $before $child] < 0} { set made $child }
    }
    select cell seed
    delete
    return $made
}

# device cells, one per size
# Gate contacts sit on one side only, toward the channel that holds the gate nets.
set kinds {
    pair  pfet_01v8_lvt {w 3 l 0.35 nf 1 topc 1 botc 0}
    latch pfet_01v8_lvt {w 10 l 0.35 nf 2 topc 0 botc 1}
    tail  pfet_01v8     {w 0.5 l 1 nf 1 topc 1 botc 1}
    pclk  pfet_01v8     {w 1 l 0.15 nf 1 topc 0 botc 1}
    pout  pfet_01v8     {w 0.84 l 0.15 nf 1 topc 0 botc 1}
    nrst  nfet_01v8     {w 0.5 l 0.15 nf 1 topc 1 botc 0}
    nlat  nfet_01v8     {w 1 l 0.15 nf 1 topc 1 botc 0}
    nbuf  nfet_01v8     {w 0.42 l 0.15 nf 1 topc 1 botc 0}
    nout  nfet_01v8     {w 0.84 l 0.15 nf 1 topc 1 botc 0}
}
foreach {kind model params} $kinds {
    set cell($kind) [generate $model [concat $params {guard 0}]]
    set size($kind) $params
    set polarity($kind) [string index $model 0]
}

# row centres and the capacitors' centre line (um)
set row_y {pair 32.75 latch 23.2 core_n 13.8 out_p 9.2 out_n 4.25}
set cap_y 23.2

# channel tracks: each net's metal2 track in the channel above or below a row
# Nets drawn from the row above take the upper tracks and nets from the row below the lower
# ones, so metal1 stubs from the two rows never meet. Around the integrating and latch nodes the
# order is symmetric, with vdd shields, so that both sides of the core see the same load and the
# same coupling from clkb.
array set track {
    top,inp 35.2 top,inn 35.7 top,vdd 36.2
    upper,tail 31.1 upper_shield,vdd 30.6 upper,intp 30.1 upper,intn 29.6 upper_middle_shield,vdd 29.1
    middle_shield,vdd 17.3 middle,latn 16.8 middle,latp 16.3 lower_shield,vdd 15.8 middle,clkb 15.3
    lower,vdd 10.2 lower,resetb 10.7 lower,outn 10.7 lower,setb 10.7 lower,outp 10.7
    lower,clkb 11.2 lower,intp 11.7 lower,intn 11.7 lower,latp 12.2 lower,latn 12.2 lower,vss 12.7
    gates,resetb 5.5 gates,setb 5.5 gates,latp 6.0 gates,latn 6.0 gates,clkc 6.5
    gates,outn 7.0 gates,outp 7.5
    bottom,vss 1.2 bottom,nmid 1.7 bottom,qmid 1.7 bottom,outn 2.2 bottom,outp 2.2
    bottom,resetb 2.7 bottom,setb 2.7 bottom,clkb 3.2
}

# which channel a row's gates and diffusions reach
array set gate_channel {pair top latch middle core_n middle out_p gates out_n gates}
array set diff_channel {pair upper latch upper core_n lower out_p lower out_n bottom}

proc tap {channel net x} {
    global track reach
    set y $track($channel,$net)
    via1 $x $y
    lappend reach($channel,$net) $x
    return $y
}

# a track's reach without a via, to give its mirror image the same length
proc extend {channel net x} {
    global reach
    lappend reach($channel,$net) $x
}

# devices: name kind row x gate {diffusion nets, left to right}
# The input pair's fingers are ABBA between two dummies. Each finger has its drain toward the
# next finger of the other input, so intp and intn have the same neighbours. Every other device
# has its mirror image on the other side, with the other side's nets, or sits on the axis.
set devices {
    dummy_l  pair  pair   -4.6 vdd  {vdd vdd}
    inp_a    pair  pair   -3.0 inp  {tail intp}
    inn_a    pair  pair   -1.4 inn  {intn tail}
    inn_b    pair  pair    1.4 inn  {tail intn}
    inp_b    pair  pair    3.0 inp  {intp tail}
    dummy_r  pair  pair    4.6 vdd  {vdd vdd}
    latp     latch latch  -5.4 latn {intp latp intp}
    latn     latch latch   5.4 latp {intn latn intn}
    rip      nrst  core_n -4.8 clkb {intp vss}
    lanp     nlat  core_n -3.4 latn {vss latp}
    rlp      nrst  core_n -1.2 clkb {latp vss}
    rln      nrst  core_n  1.2 clkb {vss latn}
    lann     nlat  core_n  3.4 latp {latn vss}
    rin      nrst  core_n  4.8 clkb {vss intn}
    npb      pout  out_p  -5.5 outp {vdd outn}
    npa      pout  out_p  -3.7 resetb {outn vdd}
    brp      pout  out_p  -1.7 latp {resetb vdd}
    clkp     pclk  out_p  -0.22 clkc {vdd clkb}
    bsp      pout  out_p   1.7 latn {vdd setb}
    qpa      pout  out_p   3.7 setb {vdd outp}
    qpb      pout  out_p   5.5 outn {outp vdd}
    nnb      nout  out_n  -5.5 outp {vss nmid}
    nna      nout  out_n  -3.7 resetb {nmid outn}
    brn      nbuf  out_n  -1.7 latp {resetb vss}
    clkn     nrst  out_n  -0.22 clkc {vss clkb}
    bsn      nbuf  out_n   1.7 latn {vss setb}
    qna      nout  out_n   3.7 setb {outp qmid}
    qnb      nout  out_n   5.5 outn {qmid vss}
}

array set row_centre $row_y
foreach {name kind row x gate nets} $devices {
    set y $row_centre($row)
    array unset p
    array set p $size($kind)
    set half [expr {$p(w) / 2.0}]
    set pitch [expr {$p(l) + 0.29}]
    # The generator centres a device together with its gate contacts, so with contacts on one
    # side the diffusion sits off the cell's origin.
    if {$polarity($kind) eq "p"} {
        lassign {0.205 0.435 0.18} near far shift
    } else {
        lassign {0.16 0.39 0.155} near far shift
    }
    set side [expr {$p(topc) ? 1 : -1}]
    getcell $cell($kind) child 0 0 parent [u $x] [u [expr {$y + $side * $shift}]]
    identify $name

    # gate contacts, strapped where there are two fingers
    set pad_y [expr {$y + $side * ($half + ($near + $far) / 2)}]
    if {$p(nf) == 2} {
        set reach_x [expr {$pitch / 2 + max($p(l) / 2 - 0.02, 0.145)}]
        rect m1 [expr {$x - $reach_x}] [expr {$y + $side * ($half + $near)}] \
            [expr {$x + $reach_x}] [expr {$y + $side * ($half + $far)}]
    }

    # diffusion strips, left to right
    set strips {}
    set count [llength $nets]
    for {set k 0} {$k < $count} {incr k} {
        lappend strips [expr {$x + ($k - ($count - 1) / 2.0) * $pitch}]
    }

    if {$gate eq "vdd" && [lindex $nets 0] eq "vdd"} {
        # dummy: gate and both diffusions strapped together above the device
        set edge [expr {$pitch / 2 + 0.115}]
        rect m1 [expr {$x - $edge}] [expr {$y + $half - 0.1}] [expr {$x + $edge}] [expr {$y + $half + $far}]
        set y2 [tap $gate_channel($row) vdd $x]
        vline m1 $x $pad_y $y2
        continue
    }

    # gate stub to its track
    if {$row in {out_p out_n}} {
        # pfet and nfet of a column share the gate net and one stub through the channel
        if {$row eq "out_p"} {
            set gate_stub($x,top) $pad_y
        } else {
            set gate_stub($x,bottom) $pad_y
        }
        set gate_net($x) $gate
    } else {
        set y2 [tap $gate_channel($row) $gate $x]
        vline m1 $x $pad_y $y2
    }

    # diffusion stubs to their tracks, away from the gate contacts
    set channel $diff_channel($row)
    foreach sx $strips net $nets {
        if {$kind eq "latch" && $net in {latp latn}} continue
        set y1 [expr {$y - $side * $half}]
        set y2 [tap $channel $net $sx]
        vline m1 $sx $y1 $y2
    }
}

# shared gate columns of the output rows
foreach key [array names gate_net] {
    set x $key
    vline m1 $x $gate_stub($x,bottom) $gate_stub($x,top)
    if {$gate_net($x) eq "clkc"} continue
    if {[info exists track(gates,$gate_net($x))]} { tap gates $gate_net($x) $x }
}

# risers: vertical metal1 between channels
# name x {channel ...} y_from y_to
set risers {
    intp   -6.8  {lower upper}          11.7  30.1
    intn    6.8  {lower upper}          11.7  30.1
    latp   -2.35 {middle lower gates}   6.0   19.6
    latn    2.35 {middle lower gates}   6.0   19.6
    clkb    0.0  {lower middle}         11.2  15.3
    clkb   -0.85 {lower bottom}         3.2   11.2
    clkb    0.85 {lower bottom}         3.2   11.2
    resetb -3.05 {lower gates bottom}   2.7   10.7
    setb    3.05 {lower gates bottom}   2.7   10.7
    outn   -4.6  {lower gates bottom}   2.2   10.7
    outp    4.6  {lower gates bottom}   2.2   10.7
}
foreach {net x channels y1 y2} $risers {
    vline m1 $x $y1 $y2
    foreach channel $channels { tap $channel $net $x }
}

extend upper intn -2.68

# latch drains across the bottom of the latch pfets to their risers, in metal2
set y 19.6
foreach {x riser} {-5.4 -2.35 5.4 2.35} {
    via1 $x $y
    via1 $riser $y
    rect m2 [expr {min($x, $riser) - 0.16}] [expr {$y - 0.13}] [expr {max($x, $riser) + 0.16}] [expr {$y + 0.13}]
}

# tail source on the axis
# The device is turned a quarter so that its drain and source lie on the axis, with a gate
# contact on each side.
set y [dict get $row_y latch]
getcell $cell(tail) 90 child 0 0 parent 0 [u $y]
identify tail
vline m1 0 [expr {$y + 0.6}] [tap upper tail 0]
vline m1 0 [expr {$y - 0.6}] [tap middle_shield vdd 0]
foreach x {-0.57 0.57} {
    vline m1 $x $y [tap middle clkb $x]
}

# clkc from the bottom edge up the axis in metal3
# The clock inverter sits 0.22 um left of the axis, so that its clkb diffusion is on it.
set y $track(gates,clkc)
via1 -0.22 $y
via2 0 $y
rect m3 -0.2 0 0.2 [expr {$y + 0.25}]

# supply risers on both edges
set vdd_x 7.4
set vss_x 8.2
foreach sign {-1 1} {
    vline m1 [expr {$sign * $vdd_x}] 6.3 37.05 0.3
    vline m1 [expr {$sign * $vss_x}] 0.25 [expr {$cap_y + 1.7}] 0.3
    foreach channel {top upper_shield upper_middle_shield middle_shield lower_shield lower} {
        tap $channel vdd [expr {$sign * $vdd_x}]
    }
    foreach channel {lower bottom} { tap $channel vss [expr {$sign * $vss_x}] }
}

# metal2 tracks across their taps
foreach key [array names reach] {
    set xs $reach($key)
    set y $track($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.13}]
}

# integrating capacitors over the latch pfets, bottom plates outward to vss
set mim [generate cap_mim_m3_1 {w 3 l 3}]
getcell $mim child 0 0 parent [u -3.3] [u $cap_y]
identify cip
getcell $mim h child 0 0 parent [u 3.3] [u $cap_y]
identify cin
# The top plate leaves over the capacitor's far edge, because metal3 must keep 1.34 um from the
# MIM and 1.2 um from its bottom plate.
set stack_y [expr {$cap_y + 3.75}]
foreach sign {-1 1} {
    set riser [expr {$sign * 6.8}]
    rect m4 [expr {$sign * 5.6}] [expr {$cap_y + 1.0}] [expr {$sign * 5.0}] [expr {$stack_y + 0.3}]
    rect m4 [expr {$riser + $sign * 0.3}] [expr {$stack_y - 0.3}] [expr {$sign * 5.0}] [expr {$stack_y + 0.3}]
    rect m3 [expr {$riser - 0.3}] [expr {$stack_y - 0.3}] [expr {$riser + 0.3}] [expr {$stack_y + 0.3}]
    rect via3 [expr {$riser - 0.16}] [expr {$stack_y - 0.16}] [expr {$riser + 0.16}] [expr {$stack_y + 0.16}]
    via2 $riser $stack_y
    via1 $riser $stack_y

    # bottom plate to the vss riser
    set edge [expr {$sign * $vss_x}]
    rect m3 [expr {$edge + $sign * 0.3}] [expr {$cap_y + 1.1}] [expr {$sign * 5.0}] [expr {$cap_y + 1.7}]
    via2 $edge [expr {$cap_y + 1.4}]
    via1 $edge [expr {$cap_y + 1.4}]
}

# well and substrate taps, rings of contacted diffusion tied to the supply risers
proc ring {diff contact x_half y1 y2} {
    foreach {xa ya xb yb} [list -$x_half $y1 $x_half $y1  -$x_half $y2 $x_half $y2] {
        rect $diff [expr {$xa - 0.225}] [expr {$ya - 0.225}] [expr {$xb + 0.225}] [expr {$yb + 0.225}]
        rect li [expr {$xa - 0.165}] [expr {$ya - 0.165}] [expr {$xb + 0.165}] [expr {$yb + 0.165}]
        rect $contact [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
    }
    foreach xa [list -$x_half $x_half] {
        rect $diff [expr {$xa - 0.225}] [expr {$y1 - 0.225}] [expr {$xa + 0.225}] [expr {$y2 + 0.225}]
        rect li [expr {$xa - 0.165}] [expr {$y1 - 0.165}] [expr {$xa + 0.165}] [expr {$y2 + 0.165}]
        rect $contact [expr {$xa - 0.085}] [expr {$y1 - 0.085}] [expr {$xa + 0.085}] [expr {$y2 + 0.085}]
        rect mcon [expr {$xa - 0.085}] [expr {$y1 + 0.3}] [expr {$xa + 0.085}] [expr {$y2 - 0.3}]
    }
}
rect nwell -7.85 16.6 7.85 37.25
rect nwell -7.85 6.1 7.85 10.75
ring nsd nsc $vdd_x 17.3 36.8
ring nsd nsc $vdd_x 6.55 10.3
ring psd psc $vss_x 11.35 15.8
ring psd psc $vss_x 0.5 5.5

# labels: ports in the schematic's order, then the inner nets that testbenches probe
set ports {inp inn clkc outp outn vdd vss}
proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    set index [lsearch $ports $name]
    if {$index >= 0} { port make [expr {$index + 1}] }
}
pin inp m2 -3.13 [expr {$track(top,inp) - 0.13}] -2.87 [expr {$track(top,inp) + 0.13}]
pin inn m2 -1.53 [expr {$track(top,inn) - 0.13}] -1.27 [expr {$track(top,inn) + 0.13}]
pin clkc m3 -0.2 0 0.2 0.4
pin outp m2 4.27 [expr {$track(bottom,outp) - 0.13}] 4.53 [expr {$track(bottom,outp) + 0.13}]
pin outn m2 -4.53 [expr {$track(bottom,outn) - 0.13}] -4.27 [expr {$track(bottom,outn) + 0.13}]
pin vdd m1 -7.55 21.0 -7.25 21.4
pin vss m1 -8.35 0.25 -8.05 0.65
pin intp m1 -6.915 21.0 -6.685 21.4
pin intn m1 6.685 21.0 6.915 21.4
pin latp m1 -2.465 17.8 -2.235 18.2
pin latn m1 2.235 17.8 2.465 18.2
pin clkb m1 -0.115 13.6 0.115 14.0

select top cell
gds write build/layout/sar_comparator.gds
quit -noprompt
