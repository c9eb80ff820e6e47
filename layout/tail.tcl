drc off
load tail
cellname delete (UNNAMED)

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    if {$index > 0} {port make $index}
}

# generator cell with its origin at (x, y)
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    set bbox [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    set extent [box values]
    move to [expr {([lindex $extent 0] + [lindex $bbox 0]) * 0.005 + $x}]um \
        [expr {([lindex $extent 1] + [lindex $bbox 1]) * 0.005 + $y}]um
    select clear
}

# Vias from metal level `from` up to `to`, centred on (x, y), with pads that
# meet the enclosure and area rules.
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        switch $level {
            1 {rect metal1 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]}
            2 {rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]}
            3 {rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
            4 {rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
        }
        if {$level < $to} {
            switch $level {
                1 {rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
                2 {rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}
                3 {rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}
            }
        }
    }
}

# A diffusion contact column joined to an m3 lane: m1, via1, m2 and via2
# over the lane only.
proc tap {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
    rect metal2 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
    rect via2 [expr {$x - 0.14}] [expr {$y0 + 0.045}] [expr {$x + 0.14}] [expr {$y1 - 0.045}]
}

# Gate pad of a finger at x to a horizontal m2 rail, on the top or bottom side.
proc gate_stub {x side rail} {
    lassign $rail r0 r1
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.145}] 4.205 [expr {$x + 0.145}] $r1
    } else {
        rect metal1 [expr {$x - 0.145}] $r0 [expr {$x + 0.145}] -4.205
    }
    rect via1 [expr {$x - 0.13}] [expr {$r0 + 0.03}] [expr {$x + 0.13}] [expr {$r1 - 0.03}]
}

set pitch 0.54
set lane(0) {-3.95 -2.65}
set lane(1) {-2.3 -1.0}
set lane(2) {-0.65 0.65}
set lane(3) {1.0 2.3}
set lane(4) {2.65 3.95}

# MIRROR
# 24 fingers of 8 um in one diffusion, with XMD (iref gate, drain x) on the
# two fingers about the centre and the band fingers of XMT0 and XMT1 placed
# symmetrically about it. XMB is a single finger and the tail fingers are odd
# in number, so both diffusion ends are drains (s at the west, ibuf at the
# east) and the dummies stand beside the strip on their own diffusion.
device mirror sky130::sky130_fd_pr__pfet_01v8 0 0 w 8 l 0.25 nf 24 guard 1 viagl 100 viagr 100
device dummy_west sky130::sky130_fd_pr__pfet_01v8 -7.89 0 w 8 l 0.25 nf 1 guard 1 viagl 100 viagr 100
device dummy_east sky130::sky130_fd_pr__pfet_01v8 7.89 0 w 8 l 0.25 nf 1 guard 1 viagl 100 viagr 100

set gates {gt gt gt g1 gt g0 gt gt g1 gt gt iref iref gt gt g1 gt gt g0 gt g1 gt gt gt}

# vdd on lanes 0 and 4, s on 1 and 3, x and ibuf on 2
for {set i 0} {$i <= 24} {incr i} {
    set x [expr {($i - 12) * $pitch}]
    if {$i % 2 == 1} {
        set lanes {0 4}
    } elseif {$i == 12 || $i == 24} {
        set lanes {2}
    } else {
        set lanes {1 3}
    }
    foreach k $lanes {tap $x {*}$lane($k)}
}
foreach x {-8.73 -8.16 -7.62 -7.05 7.05 7.62 8.16 8.73} {
    foreach k {0 4} {tap $x {*}$lane($k)}
}
foreach k {0 4} {rect metal3 -8.95 [lindex $lane($k) 0] 8.95 [lindex $lane($k) 1]}
foreach k {1 3} {rect metal3 -6.7 [lindex $lane($k) 0] 6.7 [lindex $lane($k) 1]}
rect metal3 -15.65 -0.65 0.4 0.65
rect metal3 6.2 -0.65 51.0 0.65

# dummy gates on their own contacts
foreach x {-7.89 7.89} {
    rect metal1 [expr {$x - 0.385}] 3.9 [expr {$x + 0.385}] 4.435
    rect metal1 [expr {$x - 0.385}] -4.435 [expr {$x + 0.385}] -3.9
}

# GATE RAILS
# At L = 0.25 um the generator contacts odd fingers at the top and even
# fingers at the bottom, so every gate net has a rail on each side, joined by
# m1 beside the strip: iref and gt at the west, gt, g1 and g0 at the east.
set rail(top,gt) {5.35 5.75}
set rail(top,g1) {6.05 6.45}
set rail(top,g0) {6.75 7.15}
set rail(top,iref) {7.45 7.85}
foreach net {gt g1 g0 iref} {
    lassign $rail(top,$net) r0 r1
    set rail(bottom,$net) [list [expr {-$r1}] [expr {-$r0}]]
}
for {set j 0} {$j < 24} {incr j} {
    set side [expr {$j % 2 ? "top" : "bottom"}]
    gate_stub [expr {($j - 11.5) * $pitch}] $side $rail($side,[lindex $gates $j])
}
set join(west,gt) -9.6
set join(west,iref) -10.4
set join(east,gt) 9.6
set join(east,g1) 10.3
set join(east,g0) 11.0
foreach {side net x0 x1} {
    top gt -9.76 9.76  top g1 -4.79 10.46  top g0 -3.71 11.16  top iref -10.56 -0.07
    bottom gt -9.76 9.76  bottom g1 -2.09 10.46  bottom g0 3.31 11.16  bottom iref -10.56 0.47
} {
    rect metal2 $x0 [lindex $rail($side,$net) 0] $x1 [lindex $rail($side,$net) 1]
}
foreach key [array names join] {
    lassign [split $key ,] side net
    set x $join($key)
    lassign $rail(top,$net) t0 t1
    rect metal1 [expr {$x - 0.16}] [expr {-$t1}] [expr {$x + 0.16}] $t1
    foreach r [list $rail(top,$net) $rail(bottom,$net)] {
        lassign $r r0 r1
        rect via1 [expr {$x - 0.13}] [expr {$r0 + 0.03}] [expr {$x + 0.13}] [expr {$r1 - 0.03}]
    }
}

# SUPPLY AND SOURCE STRIPS
foreach x0 {-6.0 3.0} {
    rect metal4 $x0 -3.95 [expr {$x0 + 3.0}] 12.0
    foreach k {0 4} {
        lassign $lane($k) y0 y1
        rect via3 [expr {$x0 + 0.03}] [expr {$y0 + 0.03}] [expr {$x0 + 2.97}] [expr {$y1 - 0.03}]
    }
}
rect metal4 -1.5 -14.0 1.5 2.3
foreach k {1 3} {
    lassign $lane($k) y0 y1
    rect via3 -1.47 [expr {$y0 + 0.03}] 1.47 [expr {$y1 - 0.03}]
}

# REPLICA
# Drains on iref in lanes 1 and 3, source and well on x in lane 2.
device replica sky130::sky130_fd_pr__pfet_01v8 -13.5 0 w 8 l 0.25 nf 5 guard 1 viagl 100 viagr 100
for {set i 0} {$i <= 5} {incr i} {
    set x [expr {-13.5 + ($i - 2.5) * $pitch}]
    if {$i % 2 == 0} {
        foreach k {1 3} {tap $x {*}$lane($k)}
    } else {
        tap $x {*}$lane(2)
    }
}
foreach x {-15.42 -11.58} {tap $x {*}$lane(2)}
rect metal3 -15.1 -2.3 -10.15 -1.0
rect metal3 -21.45 1.0 -10.15 2.3
foreach y {-1.65 1.65} {stack -10.4 $y 1 3}

# cr rails on both sides of the replica, joined west of it
set rail(top,cr) {5.35 5.75}
set rail(bottom,cr) {-5.75 -5.35}
for {set j 0} {$j < 5} {incr j} {
    set side [expr {$j % 2 ? "top" : "bottom"}]
    gate_stub [expr {-13.5 + ($j - 2) * $pitch}] $side $rail($side,cr)
}
rect metal2 -38.3 5.35 -12.76 5.75
rect metal2 -16.46 -5.75 -12.22 -5.35
rect metal1 -16.46 -5.75 -16.14 5.75
foreach y {-5.55 5.55} {rect via1 -16.43 [expr {$y - 0.17}] -16.17 [expr {$y + 0.17}]}

# FILTER RESISTOR
# Four straight 25 kOhm bodies joined in series on m1: bottoms of 1 and 2,
# tops of 2 and 3, bottoms of 3 and 4. Body 1 takes iref and body 4 gives gt.
device filter sky130::sky130_fd_pr__res_high_po_0p35 -20 -10 l 25.9 nx 4 guard 1 viagl 100 viagr 100
rect metal1 -21.37 -25.0 -20.29 -22.895
rect metal1 -19.71 -25.0 -18.63 -22.895
rect metal1 -20.54 2.895 -19.46 5.0
stack -21.245 4.4 1 3
rect metal3 -21.45 1.0 -21.04 4.65
stack -18.755 4.4 1 3
rect metal3 -18.96 4.15 -18.55 8.6

# GATE NODE
# gt gathers the filter output, the mirror rails and, through m5, the
# capacitor array.
rect metal3 -18.96 8.0 -9.35 8.6
rect via2 -9.74 5.41 -9.46 5.69
rect metal3 -9.8 5.3 -9.4 8.6
rect via3 -9.76 8.14 -9.44 8.46
rect metal4 -10.35 7.55 -8.85 9.05
rect via4 -10.2 7.7 -9.0 8.9
rect metal5 -10.4 7.5 -8.8 141.6

# REPLICA FILTER
# 50 kOhm from ct and 0.5 pF to vss
device replica_res sky130::sky130_fd_pr__res_high_po_0p35 -25 -22 l 52.7 nx 1 guard 1 viagl 100 viagr 100
rect metal1 -25.16 5.35 -24.84 5.75
rect via1 -25.13 5.42 -24.87 5.68
stack -25.0 -49.4 1 2
rect metal2 -25.4 -49.9 -24.6 -48.9
device replica_cap sky130::sky130_fd_pr__cap_mim_m3_1 -36 -4.2 w 16 l 16
rect metal4 -38.5 3.5 -37.5 5.9
rect via3 -38.16 5.39 -37.84 5.71
rect metal3 -38.25 5.3 -37.75 5.8
rect via2 -38.14 5.41 -37.86 5.69

# GROUND
# One m3 line under the devices: rings of the resistors and the switch
# n-devices, and the replica capacitor's bottom plate, which it runs into.
rect metal3 -44.5 -10.6 47.2 -9.8
foreach x {-25.74 -21.985} {stack $x -10.2 1 3}

# SWITCHES AND INVERTERS
# One row of single-finger devices. The west contact (a) and east contact
# (b) rise on m2 to tracks above, the gate falls from its bottom pad to
# tracks below, and the guard ring rises to vdd or vss.
set track(gt) {2.2 2.6}
set track(g0) {3.0 3.4}
set track(g1) {3.8 4.2}
set track(nb0) {4.6 5.0}
set track(nb1) {5.4 5.8}
set track(vdd) {6.2 6.6}
set track(vss) {7.0 7.4}
set track(gate,b0) {-2.6 -2.2}
set track(gate,b1) {-3.4 -3.0}
set track(gate,nb0) {-4.2 -3.8}
set track(gate,nb1) {-5.0 -4.6}

proc rise {x y net} {
    lassign $::track($net) t0 t1
    rect metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$t1 + 0.045}]
    rect via2 [expr {$x - 0.14}] [expr {$t0 + 0.06}] [expr {$x + 0.14}] [expr {$t1 - 0.06}]
}

set switches {
    pass_n0 nfet 1 gt g0 b0
    pass_p0 pfet 1 gt g0 nb0
    pullup0 pfet 1 g0 vdd b0
    inverter_p0 pfet 2 nb0 vdd b0
    inverter_n0 nfet 1 nb0 vss b0
    pass_n1 nfet 1 gt g1 b1
    pass_p1 pfet 1 gt g1 nb1
    pullup1 pfet 1 g1 vdd b1
    inverter_p1 pfet 2 nb1 vdd b1
    inverter_n1 nfet 1 nb1 vss b1
}
set x 14.0
foreach {name type width west east gate} $switches {
    device $name sky130::sky130_fd_pr__${type}_01v8 $x 0 w $width l 0.15 nf 1 guard 1 viagr 100
    set half [expr {$width / 2.0}]
    foreach side {-0.22 0.22} net [list $west $east] {
        set xc [expr {$x + $side}]
        rect metal1 [expr {$xc - 0.13}] -$half [expr {$xc + 0.13}] $half
        rect via1 [expr {$xc - 0.13}] [expr {-$half + 0.03}] [expr {$xc + 0.13}] [expr {$half - 0.03}]
        rise $xc -$half $net
    }

    # gate pads: the top one lengthened to the least m1 area, the bottom one
    # for its via
    set pad [expr {$type eq "nfet" ? 0.66 : ($width == 2 ? 1.205 : 0.705)}]
    rect metal1 [expr {$x - 0.145}] $pad [expr {$x + 0.145}] [expr {$pad + 0.29}]
    set y0 [expr {-$pad - 0.32}]
    rect metal1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] -$pad
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {-$pad - 0.03}]
    lassign $track(gate,$gate) t0 t1
    rect metal2 [expr {$x - 0.14}] [expr {$t0 - 0.045}] [expr {$x + 0.14}] -$pad
    rect via2 [expr {$x - 0.14}] [expr {$t0 + 0.06}] [expr {$x + 0.14}] [expr {$t1 - 0.06}]

    set ring [expr {$x + 0.79}]
    stack $ring 0 1 2
    rise $ring -0.185 [expr {$type eq "nfet" ? "vss" : "vdd"}]
    set x [expr {$x + 3.5}]
}
foreach {net x0 x1} {
    gt 9.35 35.5  g0 10.75 21.5  g1 10.05 38.7  nb0 24.0 28.2  nb1 41.5 45.7
    vdd 17.5 49.3  vss 14.5 47.2
} {
    rect metal3 $x0 [lindex $track($net) 0] $x1 [lindex $track($net) 1]
}
foreach {net x0 x1} {b0 13.8 51.0  b1 31.3 51.0  nb0 17.3 26.5  nb1 34.8 44.0} {
    rect metal3 $x0 [lindex $track(gate,$net) 0] $x1 [lindex $track(gate,$net) 1]
}
stack 9.6 2.4 1 3
stack 11.0 3.2 1 3
stack 10.3 4.0 1 3

# inverter outputs down to the pass gates
foreach {net x} {nb0 26.25 nb1 43.75} {
    lassign $track($net) t0 t1
    lassign $track(gate,$net) g0 g1
    rect metal2 [expr {$x - 0.14}] [expr {$g0 - 0.045}] [expr {$x + 0.14}] [expr {$t1 + 0.045}]
    rect via2 [expr {$x - 0.14}] [expr {$t0 + 0.06}] [expr {$x + 0.14}] [expr {$t1 - 0.06}]
    rect via2 [expr {$x - 0.14}] [expr {$g0 + 0.06}] [expr {$x + 0.14}] [expr {$g1 - 0.06}]
}

# vss track down to the ground line, vdd track up to the supply bus
rect metal2 46.76 -10.6 47.04 7.4
rect via2 46.76 7.06 47.04 7.34
rect via2 46.76 -10.34 47.04 -10.06
rect metal4 48.0 6.0 50.0 12.0
rect via3 48.84 6.24 49.16 6.56

# GATE FILTER CAPACITORS
# Sixteen 30 um units, top plates on gt, bottom plates on vdd. Each column of
# the array is joined inside the generator; the columns are joined here,
# bottom plates on an m4 bus below the array and top plates on one above it.
# The generator runs both plates' m4 0.74 um past the outer rows, so each bus
# clears that.
device filter_caps sky130::sky130_fd_pr__cap_mim_m3_1 0 76 w 30 l 30 nx 4 ny 4
rect metal4 -66.0 10.0 66.0 12.0
foreach x0 {-34.18 -1.12 31.94 65.0} {
    rect metal4 $x0 11.0 [expr {$x0 + 0.52}] 13.6
}
rect metal4 -52.5 139.6 51.0 141.6
foreach x {-50.32 -17.26 15.8 48.86} {
    rect metal4 [expr {$x - 2.0}] 138.1 [expr {$x + 2.0}] 140.0
}
rect via4 -10.2 140.0 -9.0 141.2

# PORTS
port_label vdd metal4 40.0 10.0 44.0 12.0 1
port_label iref metal3 -17.9 1.0 -16.9 2.3 2
port_label s metal4 -1.5 -14.0 1.5 -13.0 3
port_label b0 metal3 50.0 -2.6 51.0 -2.2 4
port_label b1 metal3 50.0 -3.4 51.0 -3.0 5
port_label ibuf metal3 50.0 -0.65 51.0 0.65 6
port_label ct metal2 -25.4 -49.9 -24.6 -48.9 7
port_label vss metal3 -44.5 -10.6 -43.5 -9.8 8
port_label gt metal3 -15.0 8.0 -14.0 8.6 0

select top cell
writeall force
quit -noprompt
