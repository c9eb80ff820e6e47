# Coordinates are in um. The differential axis is x = 0, with the d_p side
# and bit 0's bias network on the left.

# SETUP
units internal
snap internal
drc off
load tank -silent
cellname delete (UNNAMED)

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc area {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

# Square of 0.4 um from one metal to another, centred on x y
proc stack {x y from to} {
    set layers {m1 via1 m2 via2 m3 via3 m4}
    set cuts {via1 0.13 via2 0.14 via3 0.16}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    foreach layer [lrange $layers $first $last] {
        if {[dict exists $cuts $layer]} {
            set size [dict get $cuts $layer]
        } else {
            set size 0.2
        }
        rect $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    }
}

# Generator cell with its own origin at x y, or with the top of its
# FIXED_BBOX at y when anchor is top. A mirrored cell is flipped about its
# own vertical axis.
proc place {name device x y mirror anchor args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] fx1 fy1 fx2 fy2
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set origin [expr {-$fx1}]
    if {$mirror} {
        sideways
        set origin [expr {$bx1 + $bx2 + $fx1}]
    }
    set target [grid $y]
    if {$anchor eq "top"} {
        set target [expr {$target - $fy2}]
    }
    move to [expr {[grid $x] - $origin + $bx1}] [expr {$target + $fy1 + $by1}]
    select clear
}

# Quarter turn clockwise about the centre of a symmetric cell
proc turn {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    clockwise 90
    move to [expr {($x1 + $x2 - $y2 + $y1) / 2}] [expr {($y1 + $y2 - $x2 + $x1) / 2}]
    select clear
}

# VARACTORS
# Eighty 4 um fingers across the axis in three blocks, twenty on d_p, forty on
# d_n and twenty on d_p, so both sides share one centroid. Channels, sources,
# drains and the well are on vtune. At L = 0.26 um every gate is contacted at
# both ends. Each block's contacts are strapped along both edges and rise on
# via columns to a metal4 plate over the block, which reaches across to the
# block's own bus. d_p and d_n then meet only where blocks meet, and no rail
# of one side runs beside the other side's bus.
set nf_v 80
set pitch_v 0.55
set y_v 6.4
place XV pfet_01v8 0 $y_v 0 centre w 4 l 0.26 nf $nf_v viagl 100 viagr 100
turn XV

proc finger_y {j} {
    return [expr {$::y_v + ($j - ($::nf_v - 1) / 2.0) * $::pitch_v}]
}

# Vias from metal1 to metal4 along a vertical strap
proc via_column {x y1 y2} {
    foreach {layer half end} {via1 0.13 0.1 m2 0.2 0 via2 0.14 0.1 m3 0.2 0 via3 0.16 0.1} {
        rect $layer [expr {$x - $half}] [expr {$y1 + $end}] [expr {$x + $half}] [expr {$y2 - $end}]
    }
}

# Blocks as first finger, last finger and net. Plates stay 2 um apart where
# blocks meet. The end plates stop 1.4 um short of the end fingers, which
# reach them along the edge straps. Plates over the ends of the device couple
# more to vss than those in the middle, and the shorter end plates even out
# d_p and d_n to vss.
set blocks {0 19 d_p 20 59 d_n 60 79 d_p}
set gap_v 2.0
set plate_low [expr {[finger_y 0] + 1.4}]
set plate_high [expr {[finger_y [expr {$nf_v - 1}]] - 1.4}]

foreach {first last net} $blocks {
    if {$first == 0} {
        set y1 $plate_low
    } else {
        set y1 [expr {([finger_y [expr {$first - 1}]] + [finger_y $first] + $gap_v) / 2}]
    }
    if {$last == $nf_v - 1} {
        set y2 $plate_high
    } else {
        set y2 [expr {([finger_y $last] + [finger_y [expr {$last + 1}]] - $gap_v) / 2}]
    }

    # edge straps and via columns
    foreach s {1 -1} {
        rect m1 [expr {$s * 2.205}] [expr {[finger_y $first] - 0.145}] [expr {$s * 2.6}] [expr {[finger_y $last] + 0.145}]
        via_column [expr {$s * 2.4}] $y1 $y2
    }

    # plate out to the bus
    if {$net eq "d_p"} {
        rect m4 -9.05 $y1 2.625 $y2
    } else {
        rect m4 -2.625 $y1 9.05 $y2
    }
}

# sources and drains to the well ring
set ring [expr {$nf_v * $pitch_v / 2 + 0.57}]
rect m1 -0.25 [expr {$y_v - $ring}] 0.25 [expr {$y_v + $ring}]

# TANK BUSES
# d_p and d_n run down the two capacitor columns on metal4, 7.5 um wide,
# over the MIM top plates, and rise 4 um wide beside the varactors to the top
# plate. They stay 0.5 um clear of each bottom plate's metal4 strip on the
# axis side. The d_n bus also rises beside the upper d_p block, where no plate
# needs it, so that d_p and d_n see the same capacitance to vss.
rect m4 -11.665 -49.0 -4.2 -14.8
rect m4 -9.05 -14.8 -5.05 $plate_high
rect m4 4.2 -49.0 11.665 -14.8
rect m4 5.05 -14.8 9.05 $plate_high

# FIXED CAPACITORS
# centred 6.78 um off the axis, so that the inner edge of each bottom plate
# stays on the vss strip below
place XCFP cap_mim_m3_1 -6.78 -19.8 0 centre w 5.3 l 5.3
place XCFN cap_mim_m3_1 6.78 -19.8 1 centre w 5.3 l 5.3

# bottom plates to the vss spine
rect m3 -3.2 -22.2 3.2 -17.4
rect m3 -0.5 -117.6 0.5 -21.6

# BANK CAPACITORS
# bottom plates facing the switches
foreach {name y} {XC1Q -27.9 XC1P -36.5 XC0P -45.3} {
    place $name cap_mim_m3_1 -7.63 $y 0 centre w 7 l 7
}
foreach {name y} {XC1M -27.9 XC1N -36.5 XC0N -45.3} {
    place $name cap_mim_m3_1 7.63 $y 1 centre w 7 l 7
}
rect m3 -12.06 -32.8 -3.2 -31.6
rect m3 3.2 -32.8 12.06 -31.6

# BANK SWITCHES
# The a node (to the left plates) takes the strips above the middle and the c
# node (to the right plates) those below; with an even finger count c takes
# the outer strips, as the schematic's source does. Each strip rises on
# metal2 over itself alone to a bar across the strip ends, which 100 um of
# switch holds at 1.2 fF less between its open nodes than a metal2 strap
# across the strips. The gate is a metal1 ring over the guard ring, which
# joins the contacts at both ends.
proc bank_switch {name y nf a_lane c_lane on_lane} {
    place $name nfet_01v8 0 $y 0 centre w 10 l 0.15 nf $nf
    set edge [expr {$nf * 0.24 + 0.13}]
    set inner [expr {$edge + 0.15}]
    set outer [expr {$inner + 0.3}]
    rect m1 [expr {-$outer}] [expr {$y + 5.16}] $outer [expr {$y + 5.55}]
    rect m1 [expr {-$outer}] [expr {$y - 5.55}] $outer [expr {$y - 5.16}]
    rect m1 [expr {-$outer}] [expr {$y - 5.55}] [expr {-$inner}] [expr {$y + 5.55}]
    rect m1 $inner [expr {$y - 5.55}] $outer [expr {$y + 5.55}]

    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * 0.48}]
        set s [expr {($k + $nf) % 2 ? 1 : -1}]
        rect m1 [expr {$x - 0.13}] [expr {$y + $s * 0.55}] [expr {$x + 0.13}] [expr {$y + $s * 4.55}]
        rect via1 [expr {$x - 0.13}] [expr {$y + $s * 0.6}] [expr {$x + 0.13}] [expr {$y + $s * 4.5}]
        rect m2 [expr {$x - 0.13}] [expr {$y + $s * 0.5}] [expr {$x + 0.13}] [expr {$y + $s * 4.85}]
    }

    # bars, out to the plates and the lanes
    rect m2 -4.7 [expr {$y + 4.05}] $edge [expr {$y + 4.85}]
    rect m2 -4.7 [expr {$y + 0.5}] [expr {-$edge}] [expr {$y + 4.85}]
    rect via2 -4.6 [expr {$y + 0.6}] -3.4 [expr {$y + 3.6}]
    rect m2 [expr {-$edge}] [expr {$y - 4.85}] 4.7 [expr {$y - 4.05}]
    rect m2 $edge [expr {$y - 4.85}] 4.7 [expr {$y - 0.5}]
    rect via2 3.4 [expr {$y - 3.6}] 4.6 [expr {$y - 0.6}]
    rect via2 [expr {$a_lane - 0.14}] [expr {$y + 4.15}] [expr {$a_lane + 0.14}] [expr {$y + 4.75}]
    rect via2 [expr {$c_lane - 0.14}] [expr {$y - 4.75}] [expr {$c_lane + 0.14}] [expr {$y - 4.15}]

    set tab [expr {$on_lane > 0 ? $on_lane + 0.3 : $on_lane - 0.3}]
    rect m1 [expr {$on_lane > 0 ? $inner : -$inner}] [expr {$y - 5.55}] $tab [expr {$y - 5.16}]
    rect via1 [expr {$on_lane - 0.13}] [expr {$y - 5.485}] [expr {$on_lane + 0.13}] [expr {$y - 5.225}]
    rect m2 [expr {$on_lane - 0.2}] [expr {$y - 5.55}] [expr {$on_lane + 0.2}] [expr {$y - 5.16}]
    rect via2 [expr {$on_lane - 0.14}] [expr {$y - 5.495}] [expr {$on_lane + 0.14}] [expr {$y - 5.215}]
}

bank_switch XS1 -32.2 10 -1.0 1.0 2.53
bank_switch XS0 -45.3 5 -1.83 1.83 -2.53

# BIAS LANES
# Metal3 down the axis, 0.4 um wide and clear of the MIM rules. The d_p
# side nodes run left of the vss spine and the d_n side nodes right of it,
# so that no a lane runs beside a c lane and bypasses an open switch.
rect m3 -2.73 -52.2 -2.33 -50.46
rect m3 -2.03 -62.8 -1.63 -40.45
rect m3 -1.2 -62.8 -0.8 -27.35
rect m3 0.8 -62.8 1.2 -36.25
rect m3 1.63 -62.8 2.03 -49.35
rect m3 2.33 -52.2 2.73 -37.36

# SUPPLY RAILS
rect m1 -12.045 -52.2 12.045 -51.8
rect m1 -8.3 -60.3 8.3 -59.9
stack 0 -60.1 m1 m3
rect m1 -5.915 -117.6 5.915 -117.1
stack 0 -117.35 m1 m3

# BIT INVERTERS AND BIAS DIVIDERS
# Bit 0 is on the left and bit 1 mirrored on the right. The coordinates
# are those of the left half, and s mirrors them.
proc bit_half {bit s} {
    set mirror [expr {$s < 0}]
    set y_pmos -54.3
    set y_nmos -58.47
    set gap1 -56.8
    set gap2 -56.5

    # bit inverters
    foreach {inverter xc} {I -7.3 J -5.0} {
        place X${inverter}${bit}P pfet_01v8 [expr {$s * $xc}] $y_pmos $mirror centre w 2 l 0.15 nf 1 topc 0 viagr 100
        place X${inverter}${bit}N nfet_01v8 [expr {$s * $xc}] $y_nmos $mirror centre w 1 l 0.15 nf 1 botc 0 viagr 100
        foreach {layer x1 y1 x2 y2} [list \
            m1 0.105 [expr {$y_pmos - 0.3}] 0.905 [expr {$y_pmos + 0.3}] \
            m1 0.675 $y_pmos 0.905 -51.8 \
            m1 0.105 [expr {$y_nmos - 0.2}] 0.905 [expr {$y_nmos + 0.2}] \
            m1 0.675 -60.3 0.905 $y_nmos \
            m1 -0.35 [expr {$y_pmos - 0.55}] -0.09 [expr {$y_pmos + 0.55}] \
            via1 -0.35 [expr {$y_pmos - 0.5}] -0.09 [expr {$y_pmos + 0.5}] \
            m1 -0.35 [expr {$y_nmos - 0.35}] -0.09 [expr {$y_nmos + 0.35}] \
            via1 -0.35 [expr {$y_nmos - 0.3}] -0.09 [expr {$y_nmos + 0.3}] \
            m1 -0.145 [expr {$y_nmos + 0.66}] 0.145 [expr {$y_pmos - 1.205}] \
        ] {
            rect $layer [expr {$s * ($xc + $x1)}] $y1 [expr {$s * ($xc + $x2)}] $y2
        }
    }
    rect nwell [expr {$s * -8.355}] -56.395 [expr {$s * -3.945}] -52.205

    # bit input
    rect m1 [expr {$s * -9.0}] $gap1 [expr {$s * -7.155}] $gap2

    # off node
    rect m2 [expr {$s * -7.67}] -62.1 [expr {$s * -7.37}] -53.7
    rect m2 [expr {$s * -7.67}] $gap1 [expr {$s * -5.8}] $gap2
    rect m1 [expr {$s * -6.2}] $gap1 [expr {$s * -4.855}] $gap2
    rect via1 [expr {$s * -6.1}] $gap1 [expr {$s * -5.84}] $gap2
    rect m2 [expr {$s * -7.67}] -62.1 [expr {$s * -3.68}] -61.6
    rect m1 [expr {$s * -3.94}] -62.1 [expr {$s * -3.68}] -61.6
    rect via1 [expr {$s * -3.94}] -62.05 [expr {$s * -3.68}] -61.65

    # on node to its lane
    rect m2 [expr {$s * -5.37}] -58.87 [expr {$s * -5.07}] -51.8
    rect m2 [expr {$s * -5.37}] -52.2 [expr {$s * -2.33}] -51.8
    rect via2 [expr {$s * -2.67}] -52.14 [expr {$s * -2.39}] -51.86

    # divider legs, tops aligned
    place XRA$bit res_high_po_0p35 [expr {$s * -1.415}] -61.0 $mirror top l 43 nx 2
    place XRT$bit res_high_po_0p35 [expr {$s * -3.81}] -61.0 $mirror top l 49.5
    place XRB$bit res_high_po_0p35 [expr {$s * -5.79}] -61.0 $mirror top l 52.7
    place XRU$bit res_high_po_0p35 [expr {$s * -9.845}] -61.0 $mirror top l 47.665 nx 6

    # lanes onto the 43 um legs
    stack [expr {$s * -1.83}] -62.6 m1 m3
    stack [expr {$s * -1.0}] -62.6 m1 m3

    # The 286 um leg from vdd is six straight bodies in series, because a
    # snake extracts short. Both of its ends are at the top.
    rect m1 [expr {$s * -12.045}] -62.0 [expr {$s * -11.795}] -51.8
    foreach {x1 x2 y1 y2} {
        -11.215 -10.135 -63.0 -62.5
        -9.555 -8.475 -63.0 -62.5
        -12.045 -10.965 -112.6 -112.1
        -10.385 -9.305 -112.6 -112.1
        -8.725 -7.645 -112.6 -112.1
    } {
        rect m1 [expr {$s * $x1}] $y1 [expr {$s * $x2}] $y2
    }

    # midpoint riser
    rect m1 [expr {$s * -7.895}] -63.5 [expr {$s * -4.6}] -63.0
    stack [expr {$s * -4.8}] -63.3 m1 m3
}

bit_half 0 1
bit_half 1 -1

# bit 0 midpoint on metal1
rect m3 -5.0 -114.6 -4.6 -63.1
stack -4.8 -114.4 m1 m3
rect m1 -5.0 -114.6 1.955 -114.1
rect m1 -1.955 -114.6 -1.705 -107.5
rect m1 1.705 -114.6 1.955 -107.5

# bit 1 midpoint on metal2
rect m3 4.6 -113.75 5.0 -63.1
stack 4.8 -113.55 m2 m3
rect m2 -1.13 -113.8 5.0 -113.3
foreach x {-1.0 1.0 3.81} {
    set y [expr {$x > 3 ? -113.55 : -107.8}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.13}] -113.8 [expr {$x + 0.13}] [expr {$y + 0.25}]
}

# LABELS AND PORTS
select top cell
foreach {name layer x1 y1 x2 y2} {
    d_p metal4 -11.0 -16.0 -5.0 -15.0
    d_n metal4 5.0 -16.0 11.0 -15.0
    vtune metal1 -0.2 4.0 0.2 5.0
    b0 metal1 -9.0 -56.8 -8.6 -56.5
    b1 metal1 8.6 -56.8 9.0 -56.5
    vdd metal1 -0.3 -52.2 0.3 -51.8
    vss metal3 -0.5 -30.0 0.5 -29.0
} {
    incr index
    tag $name $layer $x1 $y1 $x2 $y2
    port make $index
}
foreach {name x} {on0 -2.53 a0 -1.83 a1 -1.0 c1 1.0 c0 1.83 on1 2.53} {
    tag $name metal3 [expr {$x - 0.2}] -51.6 [expr {$x + 0.2}] -51.0
}

save tank
writeall force
quit -noprompt
