drc off
load tail
cellname delete (UNNAMED)

# Every x coordinate below is shifted by dx: the sections west of the mirror
# strip are drawn with dx = -1.185 and those east of it with dx = 1.185, which
# is where they stood before the strip grew by three fingers.
set dx 0

proc rect {layer x0 y0 x1 y1} {
    set x0 [expr {$x0 + $::dx}]
    set x1 [expr {$x1 + $::dx}]
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc port_label {name layer x0 y0 x1 y1 index} {
    set x0 [expr {$x0 + $::dx}]
    set x1 [expr {$x1 + $::dx}]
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
    move to [expr {([lindex $extent 0] + [lindex $bbox 0]) * 0.005 + $x + $::dx}]um \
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

# Gate pad edge at (x, pad) to a horizontal m2 rail above or below it
proc gate_stub {x pad rail} {
    lassign $rail r0 r1
    rect metal1 [expr {$x - 0.145}] [expr {min($pad, $r0)}] [expr {$x + 0.145}] [expr {max($pad, $r1)}]
    rect via1 [expr {$x - 0.13}] [expr {$r0 + 0.03}] [expr {$x + 0.13}] [expr {$r1 - 0.03}]
}

set pitch 0.79
set lane(0) {-3.95 -2.65}
set lane(1) {-2.3 -1.0}
set lane(2) {-0.65 0.65}
set lane(3) {1.0 2.3}
set lane(4) {2.65 3.95}

# MIRROR
# 27 fingers of 16 um in one diffusion: XMD (iref gate, drain x) on fingers 13
# and 14, about diffusion column 14, and the 25 tail fingers on s about them,
# 13 to the west and 12 to the east, so the west end is a drain on s and the
# east end a source on vdd. XMB's drain has no partner finger on ibuf, so it
# stands on its own diffusion east of the strip, and dummies stand beside the
# strip and XMB on their own diffusions.
device mirror sky130::sky130_fd_pr__pfet_01v8 0 0 w 16 l 0.5 nf 27 guard 1 viagl 100 viagr 100 topc 1 botc 0
device dummy_west sky130::sky130_fd_pr__pfet_01v8 -12.2 0 w 16 l 0.5 nf 1 guard 1 viagl 100 viagr 100 topc 1 botc 0
device dummy_mid sky130::sky130_fd_pr__pfet_01v8 12.2 0 w 16 l 0.5 nf 1 guard 1 viagl 100 viagr 100 topc 1 botc 0
device buffer_leg sky130::sky130_fd_pr__pfet_01v8 14.13 0 w 16 l 0.5 nf 1 guard 1 viagl 100 viagr 100 topc 1 botc 0
device dummy_east sky130::sky130_fd_pr__pfet_01v8 16.06 0 w 16 l 0.5 nf 1 guard 1 viagl 100 viagr 100 topc 1 botc 0

# The two g0 fingers stand beside XMD, one each side, and the three g1 fingers
# at 9.5 pitches each side and 2.5 to the west. Against XMD's centre the
# centroid of the 20 gt fingers is 0.55 of a pitch (0.43 um) to the west, and
# that of all 25 fingers 0.54 of a pitch.
set gates {gt gt gt gt g1 gt gt gt gt gt gt g1 g0 iref iref g0 gt gt gt gt gt gt gt g1 gt gt gt}

# vdd on lanes 0 and 4, s on 1 and 3, x on 2
for {set i 0} {$i <= 27} {incr i} {
    set x [expr {($i - 13.5) * $pitch}]
    if {$i % 2 == 1} {
        set lanes {0 4}
    } elseif {$i == 14} {
        set lanes {2}
    } else {
        set lanes {1 3}
    }
    foreach k $lanes {tap $x {*}$lane($k)}
}

# ring sides and the single fingers' columns on vdd, XMB's drain on ibuf
foreach x {-13.165 -12.595 -11.805 -11.235 11.235 11.805 12.595 13.165 13.735 15.095 15.665 16.455 17.025} {
    foreach k {0 4} {tap $x {*}$lane($k)}
}
tap 14.525 {*}$lane(2)
foreach k {0 4} {rect metal3 -13.385 [lindex $lane($k) 0] 17.245 [lindex $lane($k) 1]}
foreach k {1 3} {rect metal3 -10.885 [lindex $lane($k) 0] 10.095 [lindex $lane($k) 1]}
rect metal3 -19.835 -0.65 0.795 0.65
rect metal3 14.245 -0.65 59.385 0.65

# dummy gates on their own sources
foreach x {-12.2 12.2 16.06} {
    rect metal1 [expr {$x - 0.51}] 7.6 [expr {$x + 0.51}] 8.255
}

# GATE RAILS
# At L = 0.5 um the generator need not alternate gate contacts, so each
# finger is contacted at the top alone (botc 0) and every gate net has one
# rail above the strip. gt and iref leave to the west, gt, g1 and g0 to the
# switch row in the east.
set rail(gt) {9.05 9.45}
set rail(g1) {9.75 10.15}
set rail(g0) {10.45 10.85}
set rail(iref) {11.15 11.55}
for {set j 0} {$j < 27} {incr j} {
    gate_stub [expr {($j - 13) * $pitch}] 8.025 $rail([lindex $gates $j])
}
gate_stub 14.13 8.025 $rail(gt)
foreach {net x0 x1} {gt -23.185 18.145  g1 -7.31 18.845  g0 -0.99 19.545  iref -14.735 0.99} {
    rect metal2 $x0 [lindex $rail($net) 0] $x1 [lindex $rail($net) 1]
}

# east ends down to the switch row's tracks
set dx 1.185
foreach {net x y} {gt 16.8 2.4  g1 17.5 4.0  g0 18.2 3.2} {
    lassign $rail($net) r0 r1
    stack $x $y 1 3
    rect metal1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $r1
    rect via1 [expr {$x - 0.13}] [expr {$r0 + 0.03}] [expr {$x + 0.13}] [expr {$r1 - 0.03}]
}

# SUPPLY AND SOURCE STRIPS
set dx 0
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
set dx -1.185
# Drains on iref in lanes 1 and 3, source and well on x in lane 2.
device replica sky130::sky130_fd_pr__pfet_01v8 -16.5 0 w 8 l 0.25 nf 5 guard 1 viagl 100 viagr 100
for {set i 0} {$i <= 5} {incr i} {
    set x [expr {-16.5 + ($i - 2.5) * 0.54}]
    if {$i % 2 == 0} {
        foreach k {1 3} {tap $x {*}$lane($k)}
    } else {
        tap $x {*}$lane(2)
    }
}
foreach x {-18.42 -14.58} {tap $x {*}$lane(2)}
rect metal3 -18.1 -2.3 -13.05 -1.0
rect metal3 -24.45 1.0 -13.05 2.3

# iref lanes joined east of the replica, and up to the iref rail
foreach y {-1.65 1.65} {stack -13.3 $y 1 3}
rect metal1 -13.46 -1.65 -13.14 1.65
rect metal3 -13.55 1.0 -13.05 11.6
rect via2 -13.44 11.21 -13.16 11.49

# cr rails on both sides of the replica, joined west of it; at L = 0.25 um the
# generator contacts odd fingers at the top and even fingers at the bottom
for {set j 0} {$j < 5} {incr j} {
    set x [expr {-16.5 + ($j - 2) * 0.54}]
    if {$j % 2} {
        gate_stub $x 4.205 {5.35 5.75}
    } else {
        gate_stub $x -4.205 {-5.75 -5.35}
    }
}
rect metal2 -41.3 5.35 -15.76 5.75
rect metal2 -19.46 -5.75 -15.22 -5.35
rect metal1 -19.46 -5.75 -19.14 5.75
foreach y {-5.55 5.55} {rect via1 -19.43 [expr {$y - 0.17}] -19.17 [expr {$y + 0.17}]}

# FILTER RESISTOR
# Four straight 50 kOhm bodies joined in series on m1: bottoms of 1 and 2,
# tops of 2 and 3, bottoms of 3 and 4. Body 1 takes iref and body 4 gives gt.
device filter sky130::sky130_fd_pr__res_high_po_0p35 -23 -22.95 l 51.8 nx 4 guard 1 viagl 100 viagr 100
rect metal1 -24.37 -50.9 -23.29 -48.795
rect metal1 -22.71 -50.9 -21.63 -48.795
rect metal1 -23.54 2.895 -22.46 5.0
stack -24.245 4.4 1 3
rect metal3 -24.45 1.0 -24.04 4.65
stack -21.755 4.4 1 3
rect metal3 -21.96 4.15 -21.55 9.5

# GATE NODE
# gt rises from body 4 to its rail and, through m5, to the capacitor array.
rect via2 -21.895 9.11 -21.615 9.39
rect via3 -21.915 7.59 -21.595 7.91
rect metal4 -22.505 7.0 -21.005 8.5
rect via4 -22.355 7.15 -21.155 8.35
rect metal5 -22.555 6.95 -20.955 141.6

# REPLICA FILTER
# 50 kOhm from ct and 0.5 pF to vss
device replica_res sky130::sky130_fd_pr__res_high_po_0p35 -28 -22 l 52.7 nx 1 guard 1 viagl 100 viagr 100
rect metal1 -28.16 5.35 -27.84 5.75
rect via1 -28.13 5.42 -27.87 5.68
stack -28.0 -49.4 1 2
rect metal2 -28.4 -49.9 -27.6 -48.9
device replica_cap sky130::sky130_fd_pr__cap_mim_m3_1 -39 -4.2 w 16 l 16
rect metal4 -41.5 3.5 -40.5 5.9
rect via3 -41.16 5.39 -40.84 5.71
rect metal3 -41.25 5.3 -40.75 5.8
rect via2 -41.14 5.41 -40.86 5.69

# GROUND
# One m3 line under the devices: rings of the resistors and the switch
# n-devices, and the replica capacitor's bottom plate, which it runs into.
set dx 0
rect metal3 -48.685 -10.6 55.585 -9.8
set dx -1.185
foreach x {-28.74 -24.985} {stack $x -10.2 1 3}
set dx 1.185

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
    pass_n0 nfet 1 0.5 gt g0 b0
    pass_p0 pfet 1 0.5 gt g0 nb0
    pullup0 pfet 1 0.5 g0 vdd b0
    inverter_p0 pfet 2 0.15 nb0 vdd b0
    inverter_n0 nfet 1 0.15 nb0 vss b0
    pass_n1 nfet 1 0.5 gt g1 b1
    pass_p1 pfet 1 0.5 gt g1 nb1
    pullup1 pfet 1 0.5 g1 vdd b1
    inverter_p1 pfet 2 0.15 nb1 vdd b1
    inverter_n1 nfet 1 0.15 nb1 vss b1
}
set x 21.2
foreach {name type width length west east gate} $switches {
    device $name sky130::sky130_fd_pr__${type}_01v8 $x 0 w $width l $length nf 1 guard 1 viagr 100
    set half [expr {$width / 2.0}]
    set contact [expr {$length / 2.0 + 0.145}]
    foreach side [list -$contact $contact] net [list $west $east] {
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

    set ring [expr {$x + $contact + 0.57}]
    stack $ring 0 1 2
    rise $ring -0.185 [expr {$type eq "nfet" ? "vss" : "vdd"}]
    set x [expr {$x + 3.5}]
}
# The long pass devices widen the wells, so the three p-devices of each bit
# share one well, all on vdd.
foreach x0 {24.7 42.2} {rect nwell $x0 -1.595 [expr {$x0 + 7.0}] 1.595}

foreach {net x0 x1} {
    gt 16.55 42.7  g0 17.95 28.7  g1 17.25 45.9  nb0 31.2 35.4  nb1 48.7 52.9
    vdd 24.7 56.5  vss 21.7 54.4
} {
    rect metal3 $x0 [lindex $track($net) 0] $x1 [lindex $track($net) 1]
}
foreach {net x0 x1} {b0 21.0 58.2  b1 38.5 58.2  nb0 24.5 33.7  nb1 42.0 51.2} {
    rect metal3 $x0 [lindex $track(gate,$net) 0] $x1 [lindex $track(gate,$net) 1]
}

# inverter outputs down to the pass gates
foreach {net x} {nb0 33.45 nb1 50.95} {
    lassign $track($net) t0 t1
    lassign $track(gate,$net) g0 g1
    rect metal2 [expr {$x - 0.14}] [expr {$g0 - 0.045}] [expr {$x + 0.14}] [expr {$t1 + 0.045}]
    rect via2 [expr {$x - 0.14}] [expr {$t0 + 0.06}] [expr {$x + 0.14}] [expr {$t1 - 0.06}]
    rect via2 [expr {$x - 0.14}] [expr {$g0 + 0.06}] [expr {$x + 0.14}] [expr {$g1 - 0.06}]
}

# vss track down to the ground line, vdd track up to the supply bus
rect metal2 53.96 -10.6 54.24 7.4
rect via2 53.96 7.06 54.24 7.34
rect via2 53.96 -10.34 54.24 -10.06
rect metal4 55.2 6.0 57.2 12.0
rect via3 56.04 6.24 56.36 6.56

set dx 0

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
set dx -1.185
rect via4 -22.355 140.0 -21.155 141.2

# PORTS
set dx 0
port_label vdd metal4 40.0 10.0 44.0 12.0 1
port_label s metal4 -1.5 -14.0 1.5 -13.0 3
set dx -1.185
port_label iref metal3 -20.9 1.0 -19.9 2.3 2
port_label ct metal2 -28.4 -49.9 -27.6 -48.9 7
port_label vss metal3 -47.5 -10.6 -46.5 -9.8 8
port_label gt metal2 -20.0 9.05 -19.0 9.45 0
set dx 1.185
port_label b0 metal3 57.2 -2.6 58.2 -2.2 4
port_label b1 metal3 57.2 -3.4 58.2 -3.0 5
port_label ibuf metal3 57.2 -0.65 58.2 0.65 6

select top cell
writeall force
quit -noprompt
