# sar_range_driver: C6 bottom-plate driver with input sampling, in Magic batch mode

drc off
snap internal
file mkdir build/layout
source layout/common/drivers.tcl

# device outlines relative to the origin that the kit's generator gives them (um)
# ring half width and height, source/drain pad centre x and y span, gate pad half width and y span
set kinds(n) {0.875 0.925 0.22 -0.365 0.055 0.145 0.215 0.445}
set kinds(p) {0.875 0.95 0.22 -0.03 0.39 0.145 -0.465 -0.235}
set kinds(n_starve) {4.8 0.925 4.145 -0.365 0.055 3.98 0.215 0.445}
set kinds(p_starve) {2.8 0.95 2.145 -0.03 0.39 1.98 -0.465 -0.235}
set kinds(n_pass) {0.875 1.715 0.22 -1.155 0.845 0.145 1.005 1.235}
set kinds(p_pass) {0.975 1.74 0.32 -0.82 1.18 0.155 -1.255 -1.025}
set generators(n) {sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 botc 0}
set generators(p) {sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 1 topc 0}
set generators(n_starve) {sky130_fd_pr__nfet_01v8 w 0.42 l 8 nf 1 guard 1 botc 0}
set generators(p_starve) {sky130_fd_pr__pfet_01v8 w 0.42 l 4 nf 1 guard 1 topc 0}
set generators(n_pass) {sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1 guard 1 botc 0}
set generators(p_pass) {sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1 guard 1 topc 0}
set generators(load) {sky130_fd_pr__cap_mim_m3_1 w 3.7 l 3.7}

# a kit device, placed by its origin
# Each kind is generated once, then instanced with getcell.
proc device {name kind x y {flip 0}} {
    global generators cells devices
    if {![info exists cells($kind)]} {
        box 0 0 0 0
        magic::gencell sky130::[lindex $generators($kind) 0] seed {*}[lrange $generators($kind) 1 end]
        select cell seed
        set cells($kind) [instance list celldef]
        delete
    }
    set corner [list [expr {round($x * 200)}] [expr {round($y * 200)}]]
    box values {*}$corner {*}$corner
    getcell $cells($kind) child 0 0
    if {$flip} sideways
    identify $name
    set devices($name) [list $kind $x $y]
}

# source/drain pad on side -1 (left) or 1 (right)
proc sd {name side} {
    lassign [outline $name] x y ring_x ring_y sd_x sd_y1 sd_y2
    set cx [expr {$x + $side * $sd_x}]
    return [list [expr {$cx - 0.115}] [expr {$y + $sd_y1}] [expr {$cx + 0.115}] [expr {$y + $sd_y2}]]
}

proc sd_centre {name side} {
    lassign [sd $name $side] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc gate {name} {
    lassign [outline $name] x y ring_x ring_y sd_x sd_y1 sd_y2 gate_x gate_y1 gate_y2
    return [list [expr {$x - $gate_x}] [expr {$y + $gate_y1}] [expr {$x + $gate_x}] [expr {$y + $gate_y2}]]
}

proc gate_centre {name} {
    lassign [gate $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# vias with their metal, centred on x y
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect m4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# met2 drop from a via1 at y1 to a via2 at y2
proc drop {x y1 y2} {
    via1_at $x $y1
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.16}]
    via2_at $x $y2
}

# met3 track
proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
}

set ports {in smp smp_b vin out vref vdd vss}
set top sar_range_driver

cellname rename (UNNAMED) $top
load $top

# floorplan
# One row: n-devices along the bottom rail, p-devices along the top one, the two
# loads stacked at the left end. Every p-device has its own well and ring, so the
# wells at vref and at vdd are kept 1.3 um apart.
set yp 5.8
set col_late 0
set col_starve 6.5
set col_late_b 13.0
set col_pass 16.6
set col_enable 20.2
set col_data 23.7
set lift 0.79
set load_x -5.1
set load_y {1.0 5.6}

# late copies of the sampling clocks
device late_up p $col_late $yp
device late_down n $col_late 0
device late_starve n_starve $col_starve 0
device late_b_starve p_starve $col_starve $yp
device late_b_up p $col_late_b $yp
device late_b_down n $col_late_b 0
device late_load load $load_x [lindex $load_y 0] 1
device late_b_load load $load_x [lindex $load_y 1] 1

# input transmission gate
device pass_n n_pass $col_pass $lift
device pass_p p_pass $col_pass [expr {$yp - $lift}]

# tri-state inverter from vref
device up_enable p $col_enable $yp
device down_enable n $col_enable 0
device up_data p $col_data $yp
device down_data n $col_data 0

# sources on their rings
tie late_up 1
tie late_starve 1
tie late_b_starve -1
tie late_b_down -1
tie up_data 1
tie down_data 1

# rails
set vss_rail {-0.975 -0.705}
set top_rail [list [expr {$yp + 0.73}] [expr {$yp + 1.0}]]
foreach name {late_down late_starve late_b_down pass_n down_enable down_data} {
    ring_rail $name -1 {*}$vss_rail
}
foreach name {late_up late_b_starve late_b_up pass_p up_enable up_data} {
    ring_rail $name 1 {*}$top_rail
}
pin vss m1 [expr {$load_x - 2.78}] [lindex $vss_rail 0] [expr {$col_data + 0.875}] [lindex $vss_rail 1]
pin vdd m1 [expr {$col_late - 0.875}] [lindex $top_rail 0] [expr {$col_pass + 0.975}] [lindex $top_rail 1]
pin vref m1 [expr {$col_enable - 0.875}] [lindex $top_rail 0] [expr {$col_data + 0.875}] [lindex $top_rail 1]

# inputs on the shared gates
foreach {net upper lower} {smp_b late_up late_down smp late_b_up late_b_down in up_data down_data} {
    lassign [gate $lower] x1 y1
    lassign [gate $upper] - - x2 y2
    pin $net m1 $x1 $y1 $x2 $y2
}

# stack nodes
foreach {left right} {late_down late_starve late_b_starve late_b_up down_enable down_data up_enable up_data} {
    lassign [sd $left 1] x1 y1
    lassign [sd $right -1] - - x2 y2
    rect m1 $x1 $y1 $x2 $y2
}

# starving gates, across the other row to their rails
lassign [gate_centre late_starve] - y
set x [expr {$col_starve + 1.5}]
via1_at $x $y
rect m2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {[lindex $top_rail 1]}]
via1_at $x [expr {$yp + 0.865}]
lassign [gate_centre late_b_starve] - y
set x [expr {$col_starve - 1.5}]
via1_at $x $y
rect m2 [expr {$x - 0.15}] [lindex $vss_rail 0] [expr {$x + 0.15}] [expr {$y + 0.16}]
via1_at $x -0.84

# tracks between the rows
set smp_late_y 2.4
set smp_b_late_y 3.3
set out_y 4.5
set enable_up_x [expr {$col_enable + 0.65}]
set enable_down_x [expr {$col_enable - 0.85}]
set pass_n_x [expr {$col_pass - 1.0}]
set pass_p_x [expr {$col_pass + 1.0}]
track $smp_late_y [expr {$col_late - 0.96}] [expr {$enable_up_x + 0.21}]
track $smp_b_late_y [expr {$col_late - 0.96}] [expr {$col_enable - 0.64}]

# late clock outputs, down the drains
foreach {net upper lower side y} [list smp_late late_up late_down -1 $smp_late_y smp_b_late late_b_up late_b_down 1 $smp_b_late_y] {
    set x [expr {[lindex [sd_centre $lower $side] 0] + $side * 0.03}]
    via1_at $x [lindex [sd_centre $lower $side] 1]
    via1_at $x [lindex [sd_centre $upper $side] 1]
    rect m2 [expr {$x - 0.13}] [expr {[lindex [sd_centre $lower $side] 1] - 0.16}] \
        [expr {$x + 0.13}] [expr {[lindex [sd_centre $upper $side] 1] + 0.16}]
    via2_at $x $y
}

# gates of the transmission gate and of the enables, jogged clear of the drains
foreach {name x y} [list pass_n $pass_n_x $smp_late_y pass_p $pass_p_x $smp_b_late_y \
        up_enable $enable_up_x $smp_late_y down_enable $enable_down_x $smp_b_late_y] {
    lassign [gate $name] x1 y1 x2 y2
    rect m1 [expr {min($x1, $x - 0.13)}] $y1 [expr {max($x2, $x + 0.13)}] $y2
    drop $x [expr {($y1 + $y2) / 2}] $y
}

# input and output of the gate
foreach {net side} {vin -1 out 1} {
    set x [expr {$col_pass + $side * 0.285}]
    foreach name {pass_n pass_p} {
        lassign [sd_centre $name $side] - y
        via1_at $x $y
    }
    lassign [sd pass_n $side] - y1
    lassign [sd pass_p $side] - - - y2
    if {$net eq "vin"} {
        pin vin m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    } else {
        rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        via2_at $x $out_y
    }
}
set x [expr {$col_enable - 0.25}]
via1_at $x [lindex [sd_centre down_enable -1] 1]
via1_at $x [lindex [sd_centre up_enable -1] 1]
rect m2 [expr {$x - 0.15}] [expr {[lindex [sd_centre down_enable -1] 1] - 0.16}] \
    [expr {$x + 0.15}] [expr {[lindex [sd_centre up_enable -1] 1] + 0.16}]
via2_at $x $out_y
pin out m3 [expr {$col_pass + 0.075}] [expr {$out_y - 0.22}] [expr {$x + 0.21}] [expr {$out_y + 0.22}]

# loads: top plates to the late clocks on met4, bottom plates to vss
# Both bottom plates are one met3 sheet, because separate plates would have to sit
# 1.2 um apart (capm.2b). The met3 tracks keep 1.34 um from the capm (capm.11).
set escape_x [expr {$col_late - 0.73}]
set x1 [expr {$load_x + 2.0}]
lassign $load_y lower upper
rect m4 $x1 [expr {$smp_late_y - 0.2}] [expr {$escape_x + 0.23}] [expr {$smp_late_y + 0.2}]
via3_at $escape_x $smp_late_y
rect m4 $x1 [expr {$upper - 1.6}] [expr {$escape_x + 0.23}] [expr {$upper - 1.2}]
rect m4 [expr {$escape_x - 0.23}] [expr {$smp_b_late_y - 0.2}] [expr {$escape_x + 0.23}] [expr {$upper - 1.2}]
via3_at $escape_x $smp_b_late_y
rect m3 [expr {$load_x - 2.78}] [expr {$lower + 2.0}] [expr {$load_x + 2.78}] [expr {$upper - 2.0}]
via2_at [expr {$load_x - 1.75}] -0.2
rect m2 [expr {$load_x - 1.9}] -0.84 [expr {$load_x - 1.6}] -0.2
via1_at [expr {$load_x - 1.75}] -0.84

select top cell
gds write build/layout/sar_range_driver.gds
quit -noprompt
