# The routing between blocks must stay in the top when the blocks are drawn,
# since no block's extraction holds it.

proc subckt_body {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -- "\\n\\.subckt\\s+$name\\s+(\[^\\n\]*)\\n(.*?)\\n\\.ends" "\n$text" -> ports body]} {
        error "no subcircuit $name in $path"
    }
    list $ports $body
}

proc capacitance_on {body net} {
    set total 0.0
    foreach line [split $body \n] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([0-9.]+)f\s*$} $line -> a b value]
                && ($a eq $net || $b eq $net)} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

case "top instantiates the routing loads" {
    lassign [subckt_body [file join $::project cells kowhai_vco.spice] kowhai_vco] ports body
    expect_true [regexp -line {^x\S*(\s+\S+){11}\s+wire_route\s*$} $body] "an instance of wire_route in kowhai_vco"
}

case "routing loads on drain, gate and s nets" {
    lassign [subckt_body [file join $::project cells wires.spice] wire_route] ports body
    foreach {nets least} {{pd_p d_p} 20 {pd_n d_n} 20 g_p 5 g_n 5 {ts s} 5} {
        set total 0.0
        foreach net $nets {
            set total [expr {$total + [capacitance_on $body $net]}]
        }
        expect_true [expr {$total >= $least}] "[join $nets +] carries $total fF, at least $least fF"
    }
}

case "capacitance parser reads a known body" {
    expect_within [capacitance_on "C1 a vss 10f\nC2 vss a 2.5f\nC3 b vss 7f" a] 12.5 1e-9 "C on a"
    expect_within [capacitance_on "C1 a vss 10f" b] 0.0 1e-9 "C on b"
}

# The phase-noise bench breaks the loop in its own copy of the core.
case "open-loop copy in the pnoise bench holds every block of the top" {
    lassign [subckt_body [file join $::project cells kowhai_vco.spice] kowhai_vco] ports body
    set top {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^x\S*\s.*\s(\S+)\s*$} $line -> name]} {
            dict incr top $name
        }
    }
    set channel [open [file join $::project benches pnoise_open.sp] r]
    set copy {}
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^x\S*\s+o_\S.*\s(\S+)\s*$} $line -> name]} {
            dict incr copy $name
        }
    }
    close $channel
    expect_true [expr {[dict size $top] >= 6}] "kowhai_vco has its [dict size $top] kinds of instance"
    dict for {name count} $top {
        set found [expr {[dict exists $copy $name] ? [dict get $copy $name] : 0}]
        expect_true [expr {$found >= $count}] "pnoise open loop has $found of $name, the top $count"
    }
}
