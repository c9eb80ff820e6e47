# Amplitude loop, drawn from the kit's generators. Coordinates are in um, with
# the block's top edge at y = 0 and its west edge at x = 0. Each row's nets
# run on metal2 tracks over its own diffusion, and nets between rows on
# vertical metal3 spines. The capacitor row's buses are on metal3 and metal4.

# SETUP
units internal
snap internal
drc off
load amp_loop -silent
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

# Generator cell with its own origin at x y. A cell with no FIXED_BBOX (the
# resistors) is symmetric and is centred on x y instead, after a quarter turn
# when turned is set.
proc place {name device x y turned args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    if {[catch {cellname list property [instance list celldef $name] FIXED_BBOX} fixed]} {
        set fixed ""
    }
    if {$turned} {
        clockwise 90
    }
    lassign [box values] bx1 by1 bx2 by2
    if {$fixed eq ""} {
        set ox [expr {($bx1 + $bx2) / 2}]
        set oy [expr {($by1 + $by2) / 2}]
    } else {
        set ox [expr {-[lindex $fixed 0]}]
        set oy [expr {-[lindex $fixed 1]}]
    }
    move to [expr {[grid $x] - $ox + $bx1}] [expr {[grid $y] - $oy + $by1}]
    select clear
}

# VIAS
# Each has the least pads that the rules allow, with 0.03 um more metal1 and
# metal2 above and below via1, which the rules ask for in one direction.
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Metal1 up to metal3, via1 at x1 and via2 at x2 on one metal2 bar. Magic's
# contacts cannot overlap on the plane they share, so they stand side by side.
proc stack {x1 x2 y} {
    via1 $x1 $y
    via2 $x2 $y
    rect m2 [expr {min($x1, $x2)}] [expr {$y - 0.16}] [expr {max($x1, $x2)}] [expr {$y + 0.16}]
}

# horizontal metal2 track and vertical metal3 spine
proc track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

proc spine {x y1 y2} {
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# TRANSISTOR ROWS
# A row is one generator device of nf fingers, gate contacts on top only and
# guard ring metal along the bottom, where the source columns join it. Its
# columns alternate source and drain. The generator's corner contacts clash
# when the ring has metal on a side as well, so rings are joined by hand.
# The offsets below are those of the generator's cells, whose diffusion and
# gate pads sit at fixed distances from the half height h of FIXED_BBOX.
proc row {name device x y w l nf args} {
    global rows
    set top [expr {[string match pfet* $device] ? 0.835 : 0.785}]
    set pad [expr {[string match pfet* $device] ? 0.63 : 0.625}]
    place $name $device $x $y 0 w $w l $l nf $nf guard 1 topc 1 botc 0 viagb 100 {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] fx1 fy1 fx2 fy2
    set h [expr {$fy2 / 200.0}]
    dict set rows $name [dict create x $x y $y l $l nf $nf pitch [expr {$l + 0.29}] \
        half [expr {$fx2 / 200.0}] h $h \
        bottom [expr {$y - $h + 0.475}] top [expr {$y + $h - $top}] \
        pad [expr {$y + $h - $pad + 0.115}]]
}

proc row_get {name key} {
    global rows
    return [dict get $rows $name $key]
}

proc column {name c} {
    return [expr {[row_get $name x] + ($c - [row_get $name nf] / 2.0) * [row_get $name pitch]}]
}

proc finger {name f} {
    return [expr {[row_get $name x] + ($f - ([row_get $name nf] - 1) / 2.0) * [row_get $name pitch]}]
}

# column c on to the track at y
proc tap {name c y} {
    via1 [column $name $c] $y
}

# source column c down to the guard ring's bottom metal
proc to_ring {name c} {
    set x [column $name $c]
    set ring [expr {[row_get $name y] - [row_get $name h]}]
    rect m1 [expr {$x - 0.115}] [expr {$ring + 0.05}] [expr {$x + 0.115}] [expr {[row_get $name bottom] + 0.05}]
}

# drain column c up to the gate strap, for a diode
proc to_gate {name c} {
    set x [column $name $c]
    set y [row_get $name pad]
    rect m1 [expr {$x - 0.115}] [expr {[row_get $name top] - 0.05}] [expr {$x + 0.115}] $y
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
}

# gate pads of fingers f1 to f2 joined on metal1
proc strap {name f1 f2} {
    set half [expr {[row_get $name l] / 2.0 - 0.02}]
    set y [row_get $name pad]
    rect m1 [expr {[finger $name $f1] - $half}] [expr {$y - 0.115}] [expr {[finger $name $f2] + $half}] [expr {$y + 0.115}]
}

# via from the strap to a metal2 run over the pads, at finger f
proc strap_via {name f} {
    via1 [finger $name $f] [row_get $name pad]
}

# A dummy at either end of a row has its gate on the outer column, whose net
# is the row's source.
proc dummy_gate {name side} {
    set nf [row_get $name nf]
    set y [row_get $name pad]
    if {$side eq "left"} {
        set x [column $name 0]
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.4}] [expr {$y + 0.115}]
    } else {
        set x [column $name $nf]
        rect m1 [expr {$x - 0.4}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    }
    rect m1 [expr {$x - 0.115}] [expr {[row_get $name top] - 0.05}] [expr {$x + 0.115}] $y
}

# REFERENCE ARRAY
# Six copies of the pin's diode in four rows of 50 fingers of 3.2 um at
# L = 4 um, gates on iref, sources and wells on vdd. Letters name the drain
# of each two-finger drain column: T steer (XPT), D cd (XPD), B nd (XPB),
# R cr (XPR), S cs (XPS), O nbias (XPO). The copies are spread along each
# row, rows 1 and 2 mirror each other, and rows 0 and 3 are ordered so that
# every copy's centroid, the odd fingers of XPB and XPO included, lies within
# 0.3 of a column (1.3 um) of the array's centre.
# Rows 1 to 3 start and end on source columns, and their end fingers are
# dummies with every terminal on vdd. XPB and XPO have an odd finger count,
# so row 0 ends on a drain column of each, and its end dummies XDB and XDO
# share those drains, so the schematic has them too.
set array_x 116.0
set array_y {-2.84 -8.04 -13.24 -18.44}
set array_rows {
    TDTBTDTTDTBORTDTDTTBTDT
    TDTBTDTTDTTBRSTDTTDTBTDT
    TDTBTDTTDTSRBTTDTTDTBTDT
    DTTDTTOTTBRDBDTTDTDTBDTT
}
set copy_net {T steer D cd B nd R cr S cs O nbias}
set array_track {steer -1.45 cd -0.85 nd -0.25 cr 0.35 cs 0.95 nbias 0.95}

# spines by finger over the array
set array_spine {nd 2 iref 7 cd 12 cs 17 cr 21 steer 27 nbias 46}

foreach k {0 1 2 3} y $array_y sequence $array_rows {
    set name reference$k
    row $name pfet_01v8_lvt $array_x $y 3.2 4 50

    # drain columns
    if {$k == 0} {
        set columns [list 1 nd 49 nbias]
        set first 3
    } else {
        set columns {}
        set first 2
    }
    set c $first
    foreach letter [split $sequence ""] {
        lappend columns $c [dict get $copy_net $letter]
        incr c 2
    }
    set nets [lsort -unique [dict values $columns]]
    foreach net $nets {
        track [expr {$y + [dict get $array_track $net]}] [expr {[column $name 1] - 0.2}] [expr {[column $name 49] + 0.2}]
    }
    foreach {c net} $columns {
        tap $name $c [expr {$y + [dict get $array_track $net]}]
    }

    # sources and dummies
    for {set c 0} {$c <= 50} {incr c} {
        if {![dict exists $columns $c]} {
            to_ring $name $c
        }
    }
    dummy_gate $name left
    dummy_gate $name right

    # gates
    strap $name 1 48
    set run [row_get $name pad]
    track $run [expr {[column $name 1] - 0.2}] [expr {[column $name 49] + 0.2}]
    foreach f {4 12 20 28 36 44} {
        strap_via $name $f
    }

    # spines
    foreach {net f} $array_spine {
        if {$net eq "iref"} {
            set yv $run
        } elseif {[lsearch $nets $net] >= 0} {
            set yv [expr {$y + [dict get $array_track $net]}]
        } else {
            continue
        }
        via2 [finger $name $f] $yv
    }
}

# ARRAY WELL AND RING
# The rows' guard rings stand 0.5 um apart. Their bottom metal is joined at
# both ends, and one well covers the four rows.
set half [row_get reference0 half]
set ring_top [expr {[lindex $array_y 0] - 2.2}]
set ring_bottom [expr {[lindex $array_y 3] - 2.37}]
foreach s {-1 1} {
    set xs [expr {$array_x + $s * ($half - 0.1)}]
    rect m1 [expr {$xs - 0.115}] $ring_bottom [expr {$xs + 0.115}] $ring_top
}
rect nwell [expr {$array_x - $half - 0.265}] [expr {[lindex $array_y 3] - 2.52}] \
    [expr {$array_x + $half + 0.265}] [expr {[lindex $array_y 0] + 2.52}]

# CASCODE ROW
# The cascodes of the pin's diode (XCD), the setpoint current (XCS) and the
# replica current (XCR), each in a well of its own on its source, and the
# cascode bias diode XB on vdd. Each row's end fingers are dummies on its
# source. The actuator continues the row east of XB.
set cascode_y -25.6
set vc_x 182.0
row XCD pfet_01v8_lvt 42.3 $cascode_y 3.2 1 52
row XCS pfet_01v8_lvt 83.02 $cascode_y 3.2 1 6
row XCR pfet_01v8_lvt 96.65 $cascode_y 3.2 1 10
row XB pfet_01v8_lvt 108.055 $cascode_y 1 3 1

# cascode drains (iref, sense, setp) on the lower track, sources (cd, cs, cr)
# on the upper one and the ring
foreach name {XCD XCS XCR} {
    set nf [row_get $name nf]
    set lower [expr {$cascode_y - 0.85}]
    set upper [expr {$cascode_y + 0.35}]
    track $lower [expr {[column $name 1] - 0.2}] [expr {[column $name [expr {$nf - 1}]] + 0.2}]
    track $upper [expr {[column $name 1] - 0.2}] [expr {[column $name [expr {$nf - 1}]] + 0.2}]
    for {set c 0} {$c <= $nf} {incr c} {
        if {$c >= 2 && $c <= $nf - 2 && $c % 2 == 0} {
            tap $name $c $lower
        } else {
            to_ring $name $c
            if {$c > 0 && $c < $nf} {
                tap $name $c $upper
            }
        }
    }
    dummy_gate $name left
    dummy_gate $name right
    strap $name 1 [expr {$nf - 2}]
    for {set f 2} {$f < $nf - 2} {incr f 6} {
        strap_via $name $f
    }
}

# vcb over the cascode gates to the bias diode, whose gate joins its drain
set vcb_run [row_get XCD pad]
track $vcb_run [expr {[column XCD 1] - 0.2}] 107.76
rect m1 [expr {[column XB 0] - 0.115}] [expr {[row_get XB top] - 0.05}] [expr {[column XB 0] + 0.4}] [row_get XB pad]
strap XB 0 0
via1 107.6 [row_get XB pad]
rect m2 107.44 [row_get XB pad] 107.76 $vcb_run
to_ring XB 1

# XB's ring up to the array's
set xb_ring [expr {$cascode_y - [row_get XB h]}]
rect m1 [expr {108.055 + [row_get XB half] - 0.215}] $xb_ring [expr {108.055 + [row_get XB half] + 0.015}] \
    [expr {[lindex $array_y 3] - [row_get reference3 h]}]

# ACTUATOR
# XPV, then XSB and XSA with the degeneration pair XRB and XRA between them.
# XSB and XSA each have a well and ring on their own source, with end
# fingers dummies on it. The resistors' top ends join on steer and their
# bottom ends reach the rings beside them.
set vr_x 118.95
set resistor_x 159.3
set resistor_y -26.0
row XPV pfet_01v8_lvt 115.155 $cascode_y 3.2 4 1
row XSB pfet_01v8_lvt 137.2 $cascode_y 4 0.5 42
row XSA pfet_01v8_lvt 181.325 $cascode_y 4 0.5 42
place degeneration res_high_po_2p85 $resistor_x $resistor_y 0 l 4.85 nx 2 guard 0

# pair drains (nl, vss) on the lower track, sources (sb, sa) on the upper
# one and the ring, gates (vr, vc) on the run over the pads
set drain_actuator [expr {$cascode_y - 1.5}]
set source_actuator [expr {$cascode_y + 0.6}]
foreach name {XSB XSA} {
    track $drain_actuator [expr {[column $name 1] - 0.2}] [expr {[column $name 41] + 0.2}]
    track $source_actuator [expr {[column $name 1] - 0.2}] [expr {[column $name 41] + 0.2}]
    for {set c 0} {$c <= 42} {incr c} {
        if {$c >= 2 && $c <= 40 && $c % 2 == 0} {
            tap $name $c $drain_actuator
        } else {
            to_ring $name $c
            if {$c > 0 && $c < 42} {
                tap $name $c $source_actuator
            }
        }
    }
    dummy_gate $name left
    dummy_gate $name right
    strap $name 1 40
    track [row_get $name pad] [expr {[column $name 1] - 0.2}] [expr {[column $name 41] + 0.2}]
    foreach f {4 12 20 28 36} {
        strap_via $name $f
    }
}
set vr_run [row_get XSB pad]
set vc_run [row_get XSA pad]

# XPV: source and well on vdd, drain on to XSB's gate run
to_ring XPV 0
tap XPV 1 $source_actuator
strap XPV 0 0
set x [column XPV 1]
rect m2 [expr {$x - 0.16}] [expr {$source_actuator - 0.16}] [expr {$x + 0.16}] $vr_run
track $vr_run [expr {$x - 0.16}] [expr {[column XSB 1] - 0.2}]
via2 $vr_x $vr_run

# XPV's gate from the last array row's iref run
set iref_x 115.2
set iref_run [row_get reference3 pad]
stack 114.3 $iref_x [row_get XPV pad]
spine $iref_x $iref_run [row_get XPV pad]
via2 $iref_x $iref_run

# XPV's ring up to the array's
set x [expr {[row_get XPV x] + [row_get XPV half]}]
rect m1 [expr {$x - 0.215}] [expr {$cascode_y - [row_get XPV h]}] [expr {$x + 0.015}] \
    [expr {[lindex $array_y 3] - [row_get reference3 h]}]

# steer from the last array row's steer track down to the resistors' top ends
set steer_y [expr {[lindex $array_y 3] - 1.45}]
set resistor_top [expr {$resistor_y + 3.425}]
rect m1 [expr {$resistor_x - 1.0}] [expr {$resistor_top - 0.4}] [expr {$resistor_x + 1.0}] [expr {$resistor_top + 0.4}]
via1 $resistor_x $resistor_top
rect m2 [expr {$resistor_x - 0.16}] $resistor_top [expr {$resistor_x + 0.16}] $steer_y

# bottom ends on to the rings: XRB (west) to sb, XRA (east) to sa
set ring [expr {$cascode_y - [row_get XSB h]}]
set sb_link [list [expr {[column XSB 42] - 0.09}] [expr {$ring - 0.745}] [expr {$resistor_x - 2.7}] [expr {$ring + 0.225}]]
set sa_link [list [expr {$resistor_x + 2.7}] [expr {$ring - 0.745}] [expr {[column XSA 0] + 0.115}] [expr {$ring + 0.225}]]
rect m1 {*}$sb_link
rect m1 {*}$sa_link

# NMOS ROWS
# The output mirror XND and XNS share one row of 15 um fingers at L = 6 um,
# drain columns in the order nd im im nd nd im, end fingers dummies on vss.
# Beside it the bias diode XNB and XNC share a row of 1 um fingers, drain
# columns nbias except the two vcb ones, placed symmetrically. The lvt pair
# XNL and XNM repeats the output mirror's row under the OTA loads, with nl in
# place of nd.
# Mirror row of 12 fingers: drain columns diode, out, out, diode, diode, out
# on their tracks, the rest and the end dummies on the ring, and the gates
# strapped to a run over the pads, whose y it returns.
proc mirror_row {name diode out} {
    foreach c {2 4 6 8 10 12} y [list $diode $out $out $diode $diode $out] {
        tap $name $c $y
    }
    foreach c {0 1 3 5 7 9 11 13 14} {
        to_ring $name $c
    }
    dummy_gate $name left
    dummy_gate $name right
    strap $name 1 12
    set run [row_get $name pad]
    track $run [expr {[column $name 1] - 0.2}] [expr {[column $name 13] + 0.2}]
    foreach f {1 4 8 12} {
        strap_via $name $f
    }
    return $run
}

set nmos_ring -32.1
row output_mirror nfet_01v8 52.79 [expr {$nmos_ring - 8.13}] 15 6 14
row bias_mirror nfet_01v8 167.4 [expr {$nmos_ring - 1.13}] 1 4 26
row actuator_mirror nfet_01v8_lvt 158.0 -52.395 15 6 14

set y [row_get output_mirror y]
set nd_track [expr {$y + 4.0}]
set im_track [expr {$y - 4.0}]
track $nd_track [expr {[column output_mirror 1] - 0.2}] [expr {[column output_mirror 13] + 0.2}]
track $im_track 0.5 [expr {[column output_mirror 13] + 0.2}]
set nd_run [mirror_row output_mirror $nd_track $im_track]

set y [row_get bias_mirror y]
set nbias_track [expr {$y - 0.4}]
set vcb_track [expr {$y + 0.11}]
track $nbias_track [expr {[column bias_mirror 1] - 0.2}] [expr {[column bias_mirror 25] + 0.2}]
track $vcb_track 104.4 [expr {[column bias_mirror 19] + 0.2}]
for {set c 0} {$c <= 26} {incr c} {
    if {$c == 8 || $c == 18} {
        tap bias_mirror $c $vcb_track
    } elseif {$c >= 2 && $c <= 24 && $c % 2 == 0} {
        tap bias_mirror $c $nbias_track
    } else {
        to_ring bias_mirror $c
    }
}
dummy_gate bias_mirror left
dummy_gate bias_mirror right
strap bias_mirror 1 24
set nbias_run [row_get bias_mirror pad]
track $nbias_run [expr {[column bias_mirror 1] - 0.2}] [expr {[column bias_mirror 25] + 0.2}]
foreach f {2 8 14 20} {
    strap_via bias_mirror $f
}

set y [row_get actuator_mirror y]
set nl_track [expr {$y + 4.0}]
set im_actuator [expr {$y - 4.0}]
set im_x 101.5
track $nl_track [expr {[column actuator_mirror 1] - 0.2}] [expr {[column actuator_mirror 13] + 0.2}]
track $im_actuator [expr {$im_x - 0.16}] [expr {[column actuator_mirror 13] + 0.2}]
set nl_run [mirror_row actuator_mirror $nl_track $im_actuator]

# im west to the output mirror's track
track $im_track [expr {[column output_mirror 13] + 0.2}] [expr {$im_x + 0.16}]
rect m2 [expr {$im_x - 0.16}] [expr {$im_actuator - 0.16}] [expr {$im_x + 0.16}] [expr {$im_track + 0.16}]

# OTA LOADS
# Two rows of 2 um fingers at L = 4 um in one well on vdd. The upper row is
# XLS (15 fingers) and XOS at its east end, gates on ds, and the lower row
# XLR and XOR, gates on dr. Every drain column of the diode joins the gate
# strap.
set load_x 146.3
row load_ds pfet_01v8_lvt $load_x -37.0 2 4 16
row load_dr pfet_01v8_lvt $load_x -41.0 2 4 16
set ds_y -37.8
set vc_load_y -36.6
set dr_y -40.5
set mr_y -41.8
foreach {name diode_y out_y} [list load_ds $ds_y $vc_load_y load_dr $dr_y $mr_y] {
    for {set c 0} {$c <= 16} {incr c} {
        if {$c == 16} {
            tap $name $c $out_y
        } elseif {$c % 2 == 0} {
            tap $name $c $diode_y
            to_gate $name $c
        } else {
            to_ring $name $c
        }
    }
    strap $name 0 15
}
rect nwell [expr {$load_x - [row_get load_ds half] - 0.265}] -42.92 [expr {$load_x + [row_get load_ds half] + 0.265}] -35.08

# ERROR AMPLIFIER
# XMO and XMR share a row west of the inputs XIS and XIR, and the tail XNT
# stands east of them.
row vc_mirror nfet_01v8 189.0 -41.3 2 4 2 viagt 100
row inputs nfet_01v8 200.0 -39.0 4 4 2 viagt 100
row XNT nfet_01v8 211.0 -39.0 1 6 1 viagt 100
set vc_mirror_y -41.2
set tail_y -39.2

# XMO drain vc (column 0), sources vss, XMR's drain mr joined to the gates
tap vc_mirror 0 $vc_mirror_y
to_ring vc_mirror 1
tap vc_mirror 2 $mr_y
to_gate vc_mirror 2
strap vc_mirror 0 1

# input columns on ds, tail and dr, gates apart
tap inputs 0 $ds_y
tap inputs 1 $tail_y
tap inputs 2 $dr_y
tap XNT 0 $tail_y
to_ring XNT 1
strap XNT 0 0

track $ds_y [expr {[column load_ds 0] - 0.2}] [expr {[column inputs 0] + 0.2}]
track $vc_load_y [expr {[column load_ds 16] - 0.2}] [expr {$vc_x + 0.2}]
track $dr_y [expr {[column load_dr 0] - 0.2}] [expr {[column inputs 2] + 0.2}]
track $mr_y [expr {[column load_dr 16] - 0.2}] [expr {[column vc_mirror 2] + 0.2}]
track $vc_mirror_y [expr {$vc_x - 0.2}] [expr {[column vc_mirror 0] + 0.2}]
track $tail_y [expr {[column inputs 1] - 0.2}] [expr {[column XNT 0] + 0.2}]

# NBIAS TO THE TAIL
set nbias_x 208.235
set tail_pad [row_get XNT pad]
via1 209.0 $tail_pad
rect m2 208.84 $tail_pad 209.16 -37.34
rect m2 $nbias_x -37.66 209.16 -37.34
via2 $nbias_x -37.5

# INPUT GATES
# sense and setp run east in the channel under the cascode row and drop to
# the input gates.
set sense_x 82.375
set setp_x 98.585
set sense_run -29.3
set setp_run -30.7
set input_pad [row_get inputs pad]
foreach net {sense setp} f {0 1} {
    set x [finger inputs $f]
    set run [set ${net}_run]
    track $run [expr {[set ${net}_x] - 0.2}] [expr {$x + 0.2}]
    via2 [set ${net}_x] $run
    via2 $x $run
    spine $x $run -35.6
    via2 $x -35.6
    rect m2 [expr {$x - 0.16}] $input_pad [expr {$x + 0.16}] -35.6
    via1 $x $input_pad
}

# DETECTOR AND REPLICA
# The followers XMP (finger 0, gate d_p) and XMN (finger 1, gate d_n) share
# a row in a well on det, and the replica XRE stands beside them in a well
# on setp. d_p and d_n come in from the west edge on metal2.
set det_y -55.5
row followers pfet_01v8 5.0 $det_y 2 0.35 2
row XRE pfet_01v8 9.5 $det_y 2 0.35 1
set follower_pad [row_get followers pad]

foreach net {d_p d_n} f {0 1} y {-52.2 -51.4} {
    set x [finger followers $f]
    via1 $x $follower_pad
    rect m2 [expr {$x - 0.16}] $follower_pad [expr {$x + 0.16}] [expr {$y + 0.16}]
    track $y 0 [expr {$x + 0.16}]
}

# follower drains to vss, sources and well on det
set vss_followers -56.3
track $vss_followers 2.4 [expr {[column followers 2] + 0.2}]
tap followers 0 $vss_followers
tap followers 2 $vss_followers
to_ring followers 1

# replica drain on rd, source and well on setp, gate on vss
set setp_replica -54.9
set rd_replica -56.2
to_ring XRE 1
tap XRE 1 $setp_replica
track $setp_replica [expr {[column XRE 1] - 0.2}] 11.36
tap XRE 0 $rd_replica
track $rd_replica [expr {[column XRE 0] - 0.2}] 28.16
set replica_pad [row_get XRE pad]
strap XRE 0 0
rect m1 9.355 $replica_pad 9.645 -53.185
rect m1 2.84 -53.415 9.645 -53.185
stack 3.1 2.6 -53.3

# vss down to the hold capacitor's bottom plate
set vss_west 2.6
via2 $vss_west $vss_followers
spine $vss_west -53.3 -66.8

# SETPOINT RESISTOR
# Thirteen straight units of 49.2 um side by side, turned to run east. The
# top unit is XRS1 from sense (east end) to r1 (west end); the other twelve
# join r1 to det.
set setpoint_x 57.0
set setpoint_y -56.0
place setpoint res_high_po_0p35 $setpoint_x $setpoint_y 1 l 49.2 nx 13 guard 0

# centre line of unit j of an array of nx units turned to run east, centred
# on y, unit 0 on top
proc array_unit {y nx j} {
    return [expr {$y + (($nx - 1) / 2.0 - $j) * 0.83}]
}

# metal1 bar at x joining the ends of units j1 (top) to j2
proc join_units {x y nx j1 j2} {
    rect m1 [expr {$x - 0.8}] [expr {[array_unit $y $nx $j2] - 0.125}] \
        [expr {$x + 0.8}] [expr {[array_unit $y $nx $j1] + 0.125}]
}

proc unit_y {j} {
    return [array_unit $::setpoint_y 13 $j]
}
set west_end [expr {$setpoint_x - 25.6}]
set east_end [expr {$setpoint_x + 25.6}]
join_units $west_end $setpoint_y 13 0 12
join_units $east_end $setpoint_y 13 1 12

# sense from its spine on to XRS1
stack [expr {$east_end + 0.55}] $sense_x [unit_y 0]

# det from the east bar to the detector's ring and the hold capacitor
set det_run -63.3
via1 [expr {$east_end + 0.3}] [unit_y 12]
rect m2 [expr {$east_end + 0.14}] $det_run [expr {$east_end + 0.46}] [unit_y 12]
track $det_run 5.84 [expr {$east_end + 0.46}]
via1 6.0 [expr {$det_y - [row_get followers h]}]
rect m2 5.84 $det_run 6.16 [expr {$det_y - [row_get followers h]}]

# setp from its spine west to the replica
set setp_west -49.8
track $setp_west 11.04 [expr {$setp_x + 0.2}]
via2 $setp_x $setp_west
rect m2 11.04 $setp_replica 11.36 $setp_west

# REPLICA DRAIN RESISTOR
set replica_res_x 45.7
set replica_res_y -62.2
place XRD res_high_po_0p35 $replica_res_x $replica_res_y 1 l 24.5 guard 0
rect m2 27.84 $rd_replica 28.16 $replica_res_y
track $replica_res_y 27.84 32.56
via1 32.4 $replica_res_y

# VR DIVIDER
# XRV1 to XRV3, three straight units of 49.2 um under XNL and XNM, turned
# to run east and joined in series: vr at the bottom unit's west end, vss at
# the top unit's east end.
set divider_x 145.9
set divider_y -64.0
place divider res_high_po_0p35 $divider_x $divider_y 1 l 49.2 nx 3 guard 0
proc divider_unit {j} {
    return [array_unit $::divider_y 3 $j]
}
set divider_west [expr {$divider_x - 25.6}]
set divider_east [expr {$divider_x + 25.6}]
join_units $divider_west $divider_y 3 0 1
join_units $divider_east $divider_y 3 1 2
rect m1 [expr {$divider_east - 0.3}] [expr {[divider_unit 0] - 0.125}] [expr {$divider_east + 0.3}] \
    [expr {[row_get actuator_mirror y] - [row_get actuator_mirror h] + 0.1}]

# CAPACITORS
# One row of MIM units, bottom plates on metal3 and top plates on metal4,
# with the hold capacitor XCH, two integrator units, the cascode bias XCB
# and two more integrator units. Units whose bottom plates share a net abut,
# and XCB stands 1.4 um clear of its neighbours' plates, as unrelated metal3
# must. The integrator's top plates reach a metal4 bus under the row, and the
# vss bottom plates a metal3 bus below that. XCV on vr stands east of the vc
# spine, 1.4 um clear of it, its top plate reached from above.
set cap_y -82.0
set caps {XC1 34.26 XC2 66.12 XCB 99.2 XC3 132.3 XC4 164.16}
set cv_x 199.6
place XCH cap_mim_m3_1 9.4 -75.0 0 w 16 l 16
foreach {name x} $caps {
    place $name cap_mim_m3_1 $x $cap_y 0 w 30 l 30
}
place XCV cap_mim_m3_1 $cv_x $cap_y 0 w 30 l 30

rect m3 18.33 -100.5 [expr {$cv_x + 15.93}] -99.7
rect m3 [expr {$cv_x - 10.0}] -99.8 [expr {$cv_x + 10.0}] -97.1
set vc_bus -99.0
rect m4 19.0 -99.5 182.4 -98.5
foreach {name x} $caps {
    if {$name eq "XCB"} {
        continue
    }
    rect m3 [expr {$x - 10.0}] -99.8 [expr {$x + 10.0}] -97.1
    rect m4 [expr {$x - 10.0}] -98.6 [expr {$x + 10.0}] -96.7
}

# hold capacitor's top plate up to det
rect m4 13.6 -67.3 14.4 -63.7
via3 14.0 -64.0
rect m3 13.8 -64.2 14.2 -63.3
via2 14.0 -63.3

# cascode bias top plate up to vcb
set vcb_x 104.755
rect m4 [expr {$vcb_x - 0.4}] -67.3 [expr {$vcb_x + 0.4}] -65.0
via3 $vcb_x -65.4

# SPINES
# metal3 from the nets' tracks over the rows down to where they end
set array_top [lindex $array_y 0]
set array_ring [expr {[lindex $array_y 3] - [row_get reference3 h]}]
spine [finger reference0 2] [expr {$array_top - 0.45}] $nd_track
spine [finger reference0 7] -0.5 [expr {$cascode_y - 0.85}]
spine [finger reference0 12] [expr {$array_top - 1.05}] [expr {$cascode_y + 0.35}]
spine [finger reference0 17] [expr {[lindex $array_y 1] + 0.75}] [expr {$cascode_y + 0.35}]
spine [finger reference0 21] [expr {$array_top + 0.15}] [expr {$cascode_y + 0.35}]
spine [finger reference0 27] [expr {$array_top - 1.65}] $steer_y
spine $nbias_x [expr {$array_top + 0.75}] -37.5

# landings in the cascode row and the NMOS rows
via2 [finger reference0 7] [expr {$cascode_y - 0.85}]
via2 [finger reference0 12] [expr {$cascode_y + 0.35}]
via2 [finger reference0 17] [expr {$cascode_y + 0.35}]
via2 [finger reference0 21] [expr {$cascode_y + 0.35}]
via2 [finger reference0 2] $nd_track
via2 [finger reference0 2] $nd_run
via2 $nbias_x $nbias_track
via2 $nbias_x $nbias_run

# sense and setp from the cascodes' drains
via2 $sense_x [expr {$cascode_y - 0.85}]
spine $sense_x [expr {$cascode_y - 0.85}] [unit_y 0]
via2 $setp_x [expr {$cascode_y - 0.85}]
spine $setp_x [expr {$cascode_y - 0.85}] $setp_west

# vcb from the cascode gates to XNC and the bias capacitor
via2 $vcb_x $vcb_run
via2 $vcb_x $vcb_track
spine $vcb_x $vcb_run -65.4

# nl from XSB's drains to the lvt mirror's drains and gates
set nl_x [column XSB 29]
via2 $nl_x $drain_actuator
via2 $nl_x $nl_run
via2 $nl_x $nl_track
spine $nl_x $drain_actuator $nl_track

# vr from XSB's gate run to the divider and XCV's top plate
set vr_low [divider_unit 2]
spine $vr_x $vr_run $vr_low
stack [expr {$divider_west - 0.55}] $vr_x $vr_low
track $vr_low $vr_x [expr {$cv_x + 0.185}]
via2 $cv_x $vr_low
via3 $cv_x -65.4
rect m3 [expr {$cv_x - 0.2}] -65.4 [expr {$cv_x + 0.2}] $vr_low
rect m4 [expr {$cv_x - 0.4}] -67.3 [expr {$cv_x + 0.4}] -65.0

# vc from XSA's gate to the loads, XMO and the integrator bus
via2 $vc_x $vc_run
via2 $vc_x $vc_load_y
via2 $vc_x $vc_mirror_y
spine $vc_x $vc_run $vc_bus
via3 $vc_x $vc_bus

# vdd from the top edge through the array's ring and the load rings to
# the bias capacitor's bottom plate
set vdd_x 111.6
spine $vdd_x -0.5 -66.8
stack 112.05 $vdd_x $array_ring
stack 112.05 $vdd_x [expr {[row_get load_ds y] - [row_get load_ds h]}]
stack 112.05 $vdd_x [expr {[row_get load_dr y] - [row_get load_dr h]}]

# vss from XSA's drains and the NMOS rings to the capacitor plates
set vss_x 139.455
set bias_ring [expr {[row_get bias_mirror y] - [row_get bias_mirror h]}]
stack 139.9 $vss_x $bias_ring
stack 139.9 $vss_x [expr {[row_get actuator_mirror y] - [row_get actuator_mirror h]}]
spine $vss_x $bias_ring -66.8
set vss_actuator_x [column XSA 7]
via2 $vss_actuator_x $drain_actuator
stack [expr {$vss_actuator_x + 0.445}] $vss_actuator_x $bias_ring
spine $vss_actuator_x $drain_actuator $bias_ring
set vss_mirror_x 60.0
stack 60.45 $vss_mirror_x [expr {[row_get output_mirror y] - [row_get output_mirror h]}]
spine $vss_mirror_x [expr {[row_get output_mirror y] - [row_get output_mirror h]}] -66.8
stack 59.4 $vss_mirror_x $replica_res_y

# error amplifier rings, which have top metal, on to the bias mirror's ring
foreach name {vc_mirror inputs XNT} {
    set x [expr {[row_get $name x] + [row_get $name half] - 0.3}]
    set y [expr {[row_get $name y] + [row_get $name h]}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.1}] [expr {$x + 0.115}] [expr {[row_get bias_mirror y] - [row_get bias_mirror h]}]
}

# PORTS
select top cell
foreach {name layer x1 y1 x2 y2} [list \
    vdd m3 [expr {$vdd_x - 0.2}] -1.0 [expr {$vdd_x + 0.2}] -0.5 \
    vss m3 100.0 -100.5 101.0 -99.7 \
    iref m3 [expr {[finger reference0 7] - 0.2}] -1.0 [expr {[finger reference0 7] + 0.2}] -0.5 \
    im m2 0.5 [expr {$im_track - 0.16}] 1.5 [expr {$im_track + 0.16}] \
    d_p m2 0 -52.36 1.0 -52.04 \
    d_n m2 0 -51.56 1.0 -51.24 \
] {
    incr index
    tag $name $layer $x1 $y1 $x2 $y2
    port make $index
}

# PROBED NETS
foreach {name layer x y} [list \
    vc m3 $vc_x -45.0 \
    sense m3 $sense_x -45.0 \
    setp m3 $setp_x -45.0 \
    det m2 40.0 $det_run \
    vcb m3 $vcb_x -45.0 \
    steer m3 [finger reference0 27] -10.64 \
    nd m3 [finger reference0 2] -30.0 \
    vr m3 $vr_x -45.0 \
    nl m3 $nl_x -45.0 \
] {
    if {$layer eq "m3"} {
        tag $name $layer [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
    } else {
        tag $name $layer [expr {$x - 0.5}] [expr {$y - 0.16}] [expr {$x + 0.5}] [expr {$y + 0.16}]
    }
}
tag sb m1 {*}$sb_link
tag sa m1 {*}$sa_link

save amp_loop
writeall force
quit -noprompt
