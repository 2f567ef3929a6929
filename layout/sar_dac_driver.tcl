# sar_dac_driver: bottom-plate inverter from the reference, in Magic batch mode

drc off
snap internal
file mkdir build/layout
source layout/common/drivers.tcl

# device outlines relative to the origin that the kit's generator gives them (um)
# ring half width and height, source/drain pad centre x and y span, gate pad half width and y span
set kinds(n) {0.875 0.925 0.22 -0.365 0.055 0.145 0.215 0.445}
set kinds(p) {0.875 0.95 0.22 -0.03 0.39 0.145 -0.465 -0.235}
set generators(n) {sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 botc 0}
set generators(p) {sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 1 topc 0}

# a kit device in its own guard ring, placed by its origin
# Each kind is generated once, then instanced with getcell.
proc device {name kind x y} {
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
    identify $name
    set devices($name) [list $kind $x $y]
}

# source/drain pad on side -1 (left) or 1 (right)
proc sd {name side} {
    lassign [outline $name] x y ring_x ring_y sd_x sd_y1 sd_y2
    set cx [expr {$x + $side * $sd_x}]
    return [list [expr {$cx - 0.115}] [expr {$y + $sd_y1}] [expr {$cx + 0.115}] [expr {$y + $sd_y2}]]
}

proc gate {name} {
    lassign [outline $name] x y ring_x ring_y sd_x sd_y1 sd_y2 gate_x gate_y1 gate_y2
    return [list [expr {$x - $gate_x}] [expr {$y + $gate_y1}] [expr {$x + $gate_x}] [expr {$y + $gate_y2}]]
}

# via1 on a met1 pad, sized to the contact
proc via1_on {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set ports {in out vref vss}
set top sar_dac_driver

cellname rename (UNNAMED) $top
load $top

# devices
set yp 2.55
device pull_down n 0 0
device pull_up p 0 $yp
tie pull_down -1
tie pull_up -1

# gates
lassign [gate pull_down] x1 y1
lassign [gate pull_up] - - x2 y2
pin in m1 $x1 $y1 $x2 $y2

# drains
set x [expr {[lindex [sd pull_down 1] 0] + 0.145}]
foreach name {pull_down pull_up} {
    lassign [sd $name 1] - y1 - y2
    via1_on $x [expr {($y1 + $y2) / 2}]
}
pin out m2 [expr {$x - 0.13}] -0.315 [expr {$x + 0.13}] [expr {$yp + 0.34}]

# rails
# They reach both cell edges, so neighbouring drivers abut at a 2.11 um pitch and share them.
ring_rail pull_down -1 -0.975 -0.705
pin vss m1 -1.055 -0.975 1.055 -0.705
ring_rail pull_up 1 [expr {$yp + 0.73}] [expr {$yp + 1.0}]
pin vref m1 -1.055 [expr {$yp + 0.73}] 1.055 [expr {$yp + 1.0}]

select top cell
gds write build/layout/sar_dac_driver.gds
quit -noprompt
