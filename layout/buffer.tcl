# Output buffer, drawn from the kit's generators. Coordinates are in um, with
# the differential axis at x = 0 and the device row centred on y = 0. The left
# half carries in_p, gp and out_n, and the right half is its mirror image.

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Every generator draws its device centred on its own origin, so centre the
# instance on (x, y) by the middle of its bounding box.
proc place {name device x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    if {$flip} {
        sideways
    }
    lassign [select bbox] x1 y1 x2 y2
    move e [expr {$x - ($x1 + $x2) / 400.0}]um
    move n [expr {$y - ($y1 + $y2) / 400.0}]um
    select clear
}

proc net_label {name layer x1 y1 x2 y2 {index ""}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# FLOORPLAN
set pitch 0.59
set stage_x 6.5
set rbias_x 3.4
set cap_x 14.43
set cap_y 1.2
set res_base 3.0
set side_edge 19.5
set top_edge 31.3
set bottom_edge -3.6
set vdd_rail {29.0 30.5}
set vss_rail {-2.9 -1.55}

# BIAS DIODE
# Seven fingers give eight strips, sources on the even ones. The bottom row of
# gate contacts is left out so that the sources drop straight to the tap ring.
place XMD nfet_01v8 0 0 0 w 2 l 0.3 nf 7 topc 1 botc 0 viagb 100
for {set k 0} {$k < 8} {incr k} {
    set x [expr {-2.065 + $k * $pitch}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] -1.6 [expr {$x + 0.115}] -1.1
    } else {
        rect via1 [expr {$x - 0.13}] -0.55 [expr {$x + 0.13}] 0.65
    }
}
rect metal2 -1.675 -0.55 2.265 0.65
rect metal1 -1.915 1.005 1.915 1.345
rect via1 -0.2 1.005 0.2 1.345

# IBUF TRUNK
rect metal2 -0.3 -0.55 0.3 $top_edge

# ONE SIDE
# s = -1 draws the left half, s = 1 its mirror.
proc half {s input output gate} {
    global pitch stage_x rbias_x cap_x cap_y res_base side_edge bottom_edge vdd_rail
    set side [expr {$s < 0 ? "P" : "N"}]

    # COMMON-SOURCE STAGE
    # Six fingers give seven strips, sources on the even ones.
    set xs [expr {$s * $stage_x}]
    place XM$side nfet_01v8 $xs 0 0 w 2 l 0.3 nf 6 topc 1 botc 0 viagb 100
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$xs - 1.77 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] -1.6 [expr {$x + 0.115}] -1.1
        } else {
            rect via1 [expr {$x - 0.13}] -0.55 [expr {$x + 0.13}] 0.65
        }
    }
    rect metal2 [expr {$xs - 1.38}] -0.55 [expr {$xs + 1.38}] 0.65

    # LOAD RESISTOR
    set yl [expr {$res_base + 12.02}]
    place XL$side res_high_po_2p85 $xs $yl 0 l 20 guard 0
    rect via1 [expr {$xs - 1.2}] [expr {$res_base + 0.2}] [expr {$xs + 1.2}] [expr {$res_base + 1.85}]
    rect metal2 [expr {$xs - 1.3}] [expr {$res_base + 0.1}] [expr {$xs + 1.3}] [expr {$res_base + 1.95}]
    rect metal1 [expr {$xs - 1.405}] [expr {$yl + 11.9}] [expr {$xs + 1.405}] [lindex $vdd_rail 1]

    # OUTPUT TRUNK
    rect metal2 [expr {$xs - 0.3}] $bottom_edge [expr {$xs + 0.3}] [expr {$res_base + 1.0}]
    net_label $output metal2 [expr {$xs - 0.3}] $bottom_edge [expr {$xs + 0.3}] [expr {$bottom_edge + 0.6}] \
        [expr {$s < 0 ? 4 : 3}]

    # GATE STRAP
    # It runs out past the tap ring on both sides, to the bias resistor towards
    # the axis and to the coupling capacitor outwards.
    set xr [expr {$s * $rbias_x}]
    rect metal1 [expr {$s * 9.0}] 1.005 [expr {$xr - $s * 0.125}] 1.345
    rect metal1 [expr {$xr - 0.125}] 1.005 [expr {$xr + 0.125}] [expr {$res_base + 0.1}]
    net_label $gate metal1 [expr {$xr - 0.125}] 1.5 [expr {$xr + 0.125}] 2.5

    # BIAS RESISTOR
    set yr [expr {$res_base + 12.55}]
    place XR$side res_high_po_0p35 $xr $yr 0 l 21 guard 0
    rect via1 [expr {$xr - 0.13}] [expr {$yr + 10.65}] [expr {$xr + 0.13}] [expr {$yr + 11.65}]
    rect metal2 [expr {$xr + $s * 0.13}] [expr {$yr + 10.65}] 0 [expr {$yr + 11.45}]

    # COUPLING CAPACITOR
    # The bottom plate (gate) faces the axis, so the right-hand one is flipped.
    set xc [expr {$s * $cap_x}]
    place XC$side cap_mim_m3_1 $xc $cap_y [expr {$s > 0}] w 7 l 7

    # GATE TO BOTTOM PLATE
    # Magic's contacts can't overlap on the plane they share, so via1 and via2
    # sit side by side.
    set plate [expr {$xc - $s * 4.43}]
    rect metal3 [expr {$plate + $s * 0.1}] 0.95 [expr {$s * 9.25}] 1.45
    rect via2 [expr {$s * 9.7}] 1.0 [expr {$s * 9.3}] 1.4
    rect metal2 [expr {$s * 9.7}] 1.0 [expr {$s * 8.6}] 1.4
    rect via1 [expr {$s * 9.0}] 1.0 [expr {$s * 8.6}] 1.4

    # INPUT
    set edge [expr {$s * $side_edge}]
    rect metal4 $edge [expr {$cap_y - 1.0}] [expr {$xc - $s * 2.0}] [expr {$cap_y + 1.0}]
    net_label $input metal4 $edge [expr {$cap_y - 1.0}] [expr {$edge - $s * 1.0}] [expr {$cap_y + 1.0}] \
        [expr {$s < 0 ? 1 : 2}]
}

half -1 in_p out_n gp
half 1 in_n out_p gn

# SUPPLY RAILS
lassign $vss_rail vss_bottom vss_top
lassign $vdd_rail vdd_bottom vdd_top
rect metal1 -$side_edge $vss_bottom $side_edge $vss_top
rect metal1 -8.5 $vdd_bottom 8.5 $vdd_top

# PORTS
net_label ibuf metal2 -0.3 [expr {$top_edge - 0.6}] 0.3 $top_edge 5
net_label vdd metal1 -8.5 $vdd_bottom -7.5 $vdd_top 6
net_label vss metal1 -$side_edge $vss_bottom [expr {1.0 - $side_edge}] $vss_top 7

save buffer
writeall force
quit -noprompt
