drc off
load pair
cellname delete (UNNAMED)

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# DEVICE
# One diffusion of 22 fingers of 32 um: a dummy at each end, then ten
# two-finger units of M1 (A) and M2 (B) in the order A BB AA BB AA B. Each
# unit shares its drain contact. The order mirrors A onto B, and its centroids
# sit 0.4 finger pitch apart, the least that five units a device allow.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 core w 32 l 0.25 nf 22 guard 1 viagl 100 viagr 100
set bbox [cellname list property [instance list celldef core] FIXED_BBOX]
select cell core
set extent [box values]
move to [expr {([lindex $extent 0] + [lindex $bbox 0]) * 0.005}]um [expr {([lindex $extent 1] + [lindex $bbox 1]) * 0.005}]um
select clear

set pitch 0.54
set units {A B B A A B B A A B}
proc column {i} {return [expr {($i - 11) * $::pitch}]}
proc finger {j} {return [expr {($j - 10.5) * $::pitch}]}

# Straps run across the fingers, from the bottom s, d_p, s, d_n, repeated.
# An s strap between every two drain straps keeps d_p off d_n.
set straps {}
for {set k 0} {$k < 13} {incr k} {
    set y0 [expr {-15.7 + 2.45 * $k}]
    lappend straps [list [lindex {s d_p s d_n} [expr {$k % 4}]] $y0 [expr {$y0 + 2.0}]]
}

# COLUMNS
# The generator's m1 runs the whole length of each diffusion contact. Via1,
# m2 and via2 go only where a strap of the contact's own net crosses it: m2
# along every column tripled the drain-to-s coupling to 99 fF a side.
for {set i 0} {$i <= 22} {incr i} {
    set x [column $i]
    if {$i % 2 == 0 && $i > 0 && $i < 22} {
        set net [expr {[lindex $units [expr {$i / 2 - 1}]] eq "A" ? "d_p" : "d_n"}]
    } else {
        set net s
    }
    foreach strap $straps {
        lassign $strap name y0 y1
        if {$name eq $net} {
            rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
            rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
            rect metal2 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
            rect via2 [expr {$x - 0.14}] [expr {$y0 + 0.045}] [expr {$x + 0.14}] [expr {$y1 - 0.045}]
        }
    }
}

# WELL TIE
# The guard ring's side metal joins the s straps.
foreach x {-6.51 6.51} {
    rect metal1 [expr {$x - 0.16}] -16.6 [expr {$x + 0.16}] 16.6
    rect via1 [expr {$x - 0.13}] -16.57 [expr {$x + 0.13}] 16.57
    rect metal2 [expr {$x - 0.16}] -16.6 [expr {$x + 0.16}] 16.6
    foreach strap $straps {
        lassign $strap name y0 y1
        if {$name eq "s"} {
            rect via2 [expr {$x - 0.14}] [expr {$y0 + 0.025}] [expr {$x + 0.14}] [expr {$y1 - 0.025}]
        }
    }
}

# STRAPS
# d_p leaves to the west and d_n to the east, so the two drains are the same
# wiring turned through 180 degrees.
foreach strap $straps {
    lassign $strap name y0 y1
    switch $name {
        s   {rect metal3 -6.7 $y0 6.7 $y1}
        d_p {rect metal3 -10.6 $y0 4.08 $y1}
        d_n {rect metal3 -4.08 $y0 10.6 $y1}
    }
}

# DRAIN BUSES
rect metal4 -10.6 -15.7 -8.0 15.7
rect metal4 8.0 -15.7 10.6 15.7
foreach strap $straps {
    lassign $strap name y0 y1
    switch $name {
        d_p {rect via3 -10.57 [expr {$y0 + 0.03}] -8.03 [expr {$y1 - 0.03}]}
        d_n {rect via3 8.03 [expr {$y0 + 0.03}] 10.57 [expr {$y1 - 0.03}]}
    }
}

# SOURCE STRIP
rect metal4 -2.0 -20.5 2.0 15.7
foreach strap $straps {
    lassign $strap name y0 y1
    if {$name eq "s"} {
        rect via3 -1.97 [expr {$y0 + 0.03}] 1.97 [expr {$y1 - 0.03}]
    }
}

# GATES
# At L = 0.25 um the generator contacts odd fingers at the top and even
# fingers at the bottom, so each gate has a rail on both sides: g_p nearer
# the fingers at the top, g_n nearer at the bottom.
set rail(top,near) {17.35 17.85}
set rail(top,far) {18.25 18.75}
set rail(bottom,near) {-17.85 -17.35}
set rail(bottom,far) {-18.75 -18.25}
for {set k 0} {$k < 10} {incr k} {
    set device [lindex $units $k]
    foreach side {top bottom} j [list [expr {2 * $k + 1}] [expr {2 * $k + 2}]] {
        set x [finger $j]
        if {($side eq "top") == ($device eq "A")} {set which near} else {set which far}
        lassign $rail($side,$which) r0 r1
        if {$side eq "top"} {
            rect metal1 [expr {$x - 0.145}] 16.205 [expr {$x + 0.145}] $r1
        } else {
            rect metal1 [expr {$x - 0.145}] $r0 [expr {$x + 0.145}] -16.205
        }
        rect via1 [expr {$x - 0.13}] [expr {$r0 + 0.03}] [expr {$x + 0.13}] [expr {$r1 - 0.03}]
    }
}
rect metal2 -7.6 17.35 3.81 17.85
rect metal2 -4.35 18.25 7.6 18.75
rect metal2 -3.81 -17.85 7.6 -17.35
rect metal2 -7.6 -18.75 4.35 -18.25
rect metal2 -7.6 -18.75 -7.0 17.85
rect metal2 7.0 -17.85 7.6 18.75

# DUMMY GATES
# Each end pad joins the two source columns beside it.
rect metal1 5.27 15.9 6.07 16.435
rect metal1 -6.07 -16.435 -5.27 -15.9

# PORTS
port_label d_p metal4 -10.6 -1.0 -8.0 1.0 1
port_label d_n metal4 8.0 -1.0 10.6 1.0 2
port_label g_p metal2 -7.6 -1.0 -7.0 1.0 3
port_label g_n metal2 7.0 -1.0 7.6 1.0 4
port_label s metal4 -2.0 -20.5 2.0 -19.5 5

select top cell
writeall force
quit -noprompt
