drc off
load pair
cellname delete (UNNAMED)

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# A rectangle and its copy turned through 180 degrees about the origin
proc pair_of {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# Diffusion contact column at x joined up to m2, or to m3 when `top` is 3,
# over the band y0 to y1 only
proc tap {x y0 y1 top} {
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
    rect metal2 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
    if {$top == 3} {
        rect via2 [expr {$x - 0.14}] [expr {$y0 + 0.045}] [expr {$x + 0.14}] [expr {$y1 - 0.045}]
    }
}

# DEVICE
# One diffusion of 82 fingers of 8 um, centred on the origin: a dummy at each
# end and forty two-finger units, each sharing its drain contact. The first
# half is ABBA five times and the second BAAB five times, so M1 (A) and M2 (B)
# share their centroid, and turning the cell through 180 degrees maps one
# onto the other. Everything below keeps that symmetry.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 core w 8 l 0.26 nf 82 guard 1 viagl 100 viagr 100
set bbox [cellname list property [instance list celldef core] FIXED_BBOX]
select cell core
set extent [box values]
move to [expr {([lindex $extent 0] + [lindex $bbox 0]) * 0.005}]um [expr {([lindex $extent 1] + [lindex $bbox 1]) * 0.005}]um
select clear

set pitch 0.55
set units [concat [lrepeat 5 A B B A] [lrepeat 5 B A A B]]
proc column {i} {return [expr {($i - 41) * $::pitch}]}
proc finger {j} {return [expr {($j - 40.5) * $::pitch}]}

# Bands across the strip: d_p above, s in the middle, d_n below. The drain
# bands keep to the outer part of the columns: bands from 1.0 to 3.9 um
# added 3 fF to s a side.
set band(d_p) {2.0 3.6}
set band(s) {-0.5 0.5}
set band(d_n) {-3.6 -2.0}

# COLUMNS
# The generator's m1 runs the length of each diffusion contact. Vias and
# upper metal go on a column only inside its own net's band: m2 along every
# column would face the neighbouring columns for their whole length.
for {set i 0} {$i <= 82} {incr i} {
    if {$i % 2 == 0 && $i > 0 && $i < 82} {
        set net [expr {[lindex $units [expr {$i / 2 - 1}]] eq "A" ? "d_p" : "d_n"}]
        tap [column $i] {*}$band($net) 3
    } else {
        tap [column $i] {*}$band(s) 2
    }
}

# DRAIN STRAPS
lassign $band(d_p) y0 y1
pair_of metal3 -21.75 $y0 20.65 $y1

# SOURCE
# The s strap ends on the guard ring's side metal, which ties the n-well.
lassign $band(s) y0 y1
rect metal2 -23.28 $y0 23.28 $y1
pair_of metal1 -23.25 $y0 -22.99 $y1
pair_of via1 -23.25 [expr {$y0 + 0.03}] -22.99 [expr {$y1 - 0.03}]

# DUMMY GATES
# The end pads join the outer source column beside them.
pair_of metal1 -22.665 4.205 -22.13 4.435
pair_of metal1 -22.665 3.9 -22.435 4.435
pair_of metal1 -22.665 -4.435 -22.13 -4.205
pair_of metal1 -22.665 -4.435 -22.435 -3.9

# GATES
# Every finger is contacted at both ends. At each end the pads of a run of
# one device's fingers rise to an m1 bar, kept clear of the drain columns'
# ends, and one stub takes the run to its rail. The far device's stubs cross
# under the near rail, so there is one crossing a run, not one a finger.
# g_n is the near rail above d_p and g_p the near rail below d_n: each drain
# strap then lies nearer the gate that swings in phase with it.
set near {5.05 5.65}
set far {7.05 9.05}
set pad 4.205
set bar {4.575 4.805}
set rail(top,g_n) $near
set rail(top,g_p) $far
set rail(bottom,g_p) [lmap y [lreverse $near] {expr {-$y}}]
set rail(bottom,g_n) [lmap y [lreverse $far] {expr {-$y}}]

# y0 y1 of a span given for the top side, on the top or bottom side
proc side_span {side y0 y1} {
    if {$side eq "top"} {return [list $y0 $y1]}
    return [list [expr {-$y1}] [expr {-$y0}]]
}

# runs of like units, one a pass
set k0 0
for {set k 1} {$k <= 40} {incr k} {
    if {$k < 40 && [lindex $units $k] eq [lindex $units $k0]} continue
    set gate [expr {[lindex $units $k0] eq "A" ? "g_p" : "g_n"}]
    set first [expr {2 * $k0 + 1}]
    set last [expr {2 * $k}]
    set x0 [expr {[finger $first] - 0.145}]
    set x1 [expr {[finger $last] + 0.145}]
    set xc [expr {($x0 + $x1) / 2}]
    foreach side {top bottom} {
        lassign [side_span $side $pad [lindex $bar 1]] p0 p1
        lassign [side_span $side {*}$bar] b0 b1
        lassign $rail($side,$gate) r0 r1
        for {set j $first} {$j <= $last} {incr j} {
            rect metal1 [expr {[finger $j] - 0.145}] $p0 [expr {[finger $j] + 0.145}] $p1
        }
        rect metal1 $x0 $b0 $x1 $b1
        rect metal1 [expr {$xc - 0.16}] [expr {min($b0, $r0)}] [expr {$xc + 0.16}] [expr {max($b1, $r1)}]
        rect via1 [expr {$xc - 0.13}] [expr {$r0 + 0.03}] [expr {$xc + 0.13}] [expr {$r1 - 0.03}]
    }
    set k0 $k
}

# RAILS
# Each gate's two rails are joined at both ends, on m2 at one end and on m3
# over the other gate's rail at the other: g_p at the west and east as drawn,
# g_n the same turned through 180 degrees. The port is at the middle of the
# far rail, the wide one, so the near rail is fed from both ends.
lassign $rail(top,g_p) t0 t1
lassign $rail(bottom,g_p) b0 b1
pair_of metal2 -26.2 $t0 24.6 $t1
pair_of metal2 -26.2 $b0 24.6 $b1
pair_of metal2 -26.2 $b0 -25.0 $t1
pair_of metal3 23.4 $b0 24.6 $t1
pair_of via2 23.46 [expr {$t0 + 0.045}] 24.54 [expr {$t1 - 0.045}]
pair_of via2 23.46 [expr {$b0 + 0.045}] 24.54 [expr {$b1 - 0.045}]

# PORTS
lassign $band(d_p) y0 y1
port_label d_p metal3 -21.75 $y0 -20.75 $y1 1
port_label d_n metal3 20.75 [expr {-$y1}] 21.75 [expr {-$y0}] 2
lassign $far y0 y1
port_label g_p metal2 -0.5 $y0 0.5 $y1 3
port_label g_n metal2 -0.5 [expr {-$y1}] 0.5 [expr {-$y0}] 4
port_label s metal2 -23.28 -0.5 -22.96 0.5 5

select top cell
writeall force
quit -noprompt
