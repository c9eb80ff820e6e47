source [file join $::project benches lib fit.tcl]

proc expect_failure {body pattern what} {
    if {![catch {uplevel 1 $body} message]} {
        error "$what: no error"
    }
    if {![string match $pattern $message]} {
        error "$what: error \"$message\" does not match \"$pattern\""
    }
}

proc curve {a b c d vtune} {
    set u [expr {$vtune - 0.8}]
    expr {$a + $b * $u + $c * $u * $u + $d * $u * $u * $u}
}

# CUBIC

case "cubic through the fit points, in both orders" {
    set points [lmap vtune {0.2 0.35 0.8 1.4} {list $vtune [curve 2.45e9 -180e6 35e6 290e6 $vtune]}]
    foreach order [list $points [lreverse $points]] {
        lassign [fit::cubic $order] fa fb fc fd
        expect_near $fa 2.45e9 1e-12 a
        expect_near $fb -180e6 1e-9 b
        expect_near $fc 35e6 1e-6 c
        expect_near $fd 290e6 1e-6 d
    }
}

case "cubic through uneven points off the centre" {
    set points [lmap vtune {0.3 1.25 0.5 0.9} {list $vtune [curve 2.3e9 -90e6 -60e6 -150e6 $vtune]}]
    lassign [fit::cubic $points] fa fb fc fd
    expect_near $fa 2.3e9 1e-12 a
    expect_near $fb -90e6 1e-9 b
    expect_near $fc -60e6 1e-6 c
    expect_near $fd -150e6 1e-6 d
}

case "a parabola has no cubic term, a line no curvature" {
    lassign [fit::cubic [lmap vtune {0.2 0.35 0.8 1.4} {list $vtune [curve 2.5e9 -100e6 40e6 0 $vtune]}]] fa fb fc fd
    expect_near $fc 40e6 1e-6 c
    expect_within $fd 0 1e-3 d
    lassign [fit::cubic {{0.2 2.6e9} {0.5 2.55e9} {0.8 2.5e9} {1.4 2.4e9}}] fa fb fc fd
    expect_near $fa 2.5e9 1e-12 a
    expect_near $fb [expr {-0.1e9 / 0.6}] 1e-9 b
    expect_within $fc 0 1e-3 c
    expect_within $fd 0 1e-3 d
}

case "cubic with three points, a repeated vtune, or text fails" {
    expect_failure {fit::cubic {{0.2 2.6e9} {0.8 2.5e9} {1.4 2.4e9}}} "*exactly four*" "three points"
    expect_failure {fit::cubic {{0.2 2.6e9} {0.2 2.5e9} {0.8 2.5e9} {1.4 2.4e9}}} "*different vtune*" "repeat"
    expect_failure {fit::cubic {{0.2 2.6e9} {0.35 2.6e9} {0.8 nan} {1.4 2.4e9}}} "*not a finite number*" "nan"
    expect_failure {fit::cubic {{0.2 2.6e9} {0.35 2.6e9} {0.8} {1.4 2.4e9}}} "*not a vtune and a frequency*" "short point"
}

# PUSHING AND CORNER PARAMETERS

case "pushing keeps its sign and its size" {
    expect_near [fit::pushing 2.45e9 2.4536e9 1.62 1.98] 10e6 1e-9 rising
    expect_near [fit::pushing 2.4536e9 2.45e9 1.62 1.98] -10e6 1e-9 falling
    expect_failure {fit::pushing 2.45e9 2.46e9 1.98 1.62} "*not in order*" "ends swapped"
}

case "F0 is referred to 1.8 V from the corner's supply" {
    set tuned [dict create]
    set bands {0 {2.7e9 -200e6 30e6 300e6} 1 {2.6e9 -190e6 20e6 250e6} 2 {2.5e9 -180e6 10e6 -40e6} 3 {2.4e9 -170e6 0 0}}
    # made at 1.62 V with a pushing of 12 MHz/V
    set kp 12e6
    set vdd 1.62
    dict for {band coefficients} $bands {
        lassign $coefficients a b c d
        set shift [expr {$kp * ($vdd - 1.8)}]
        dict set tuned $band [lmap vtune {0.2 0.35 0.8 1.4} {
            list $vtune [expr {[curve $a $b $c $d $vtune] + $shift}]
        }]
    }
    set params [fit::corner $tuned $kp $vdd]
    dict for {band coefficients} $bands {
        lassign $coefficients a b c d
        expect_near [dict get $params F0_B$band] $a 1e-12 F0_B$band
        expect_near [dict get $params K1_B$band] $b 1e-9 K1_B$band
        expect_near [fit::frequency $params $band 1.1 1.98] \
            [expr {[curve $a $b $c $d 1.1] + $kp * 0.18}] 1e-12 "frequency band $band"
    }
    expect_near [dict get $params KP] $kp 1e-12 KP
}

case "a band without points fails" {
    expect_failure {fit::corner {0 {{0.2 2.7e9} {0.35 2.7e9} {0.8 2.6e9} {1.4 2.5e9}}} 1e6 1.8} "*no tuning points for band 1*" "band 1"
}

# PARAMETER FILE

case "parameter file holds every parameter once, as SystemVerilog" {
    set params [dict create KP 9.5e6]
    foreach band {0 1 2 3} {
        dict set params F0_B$band [expr {2.6e9 - $band * 0.1e9}]
        dict set params K1_B$band -180e6
        dict set params K2_B$band 25e6
        dict set params K3_B$band 280e6
    }
    set path [file join [scratch] params.svh]
    fit::write_params $path $params {{first comment} {second comment}}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    expect_true {[string first "// first comment\n// second comment\n" $text] == 0} "comments first"
    foreach name [dict keys $params] {
        expect_equal [regexp -all -line "^localparam real $name +=" $text] 1 "$name lines"
        regexp -line "^localparam real $name += (\\S+);" $text -> value
        expect_near $value [dict get $params $name] 1e-9 $name
    }
    expect_failure {fit::write_params $path [dict remove $params K2_B3] {}} "*no parameter K2_B3*" "missing"
    expect_failure {fit::write_params $path [dict remove $params K3_B0] {}} "*no parameter K3_B0*" "missing cubic"
}

# MODEL OUTPUT AND WORST ERROR

case "model output read in the order asked, with a log line between" {
    set text "VCD info\npoint 2 1.1 1.98 2.412000000e+09 2.412000001e+09\nnote\npoint 0 0.5 1.8 2.700000000e+09 2.700000000e+09\n"
    set values [fit::read_points $text {{0 0.5 1.8} {2 1.1 1.98}}]
    expect_equal [lindex $values 0] {2.700000000e+09 2.700000000e+09} first
    expect_equal [lindex $values 1] {2.412000000e+09 2.412000001e+09} second
}

case "model output missing a point, repeating one or garbled fails" {
    set line "point 0 0.5 1.8 2.7e9 2.7e9"
    expect_failure {fit::read_points $line {{0 0.5 1.8} {1 0.5 1.8}}} "*no line for the point 1/0.5000/1.8000*" missing
    expect_failure {fit::read_points "$line\n$line" {{0 0.5 1.8}}} "*repeats*" repeated
    expect_failure {fit::read_points "point 0 0.5 1.8 x 2.7e9" {{0 0.5 1.8}}} "*edge*not a finite number*" garbled
    expect_failure {fit::read_points "point 0 0.5 1.8 2.7e9" {{0 0.5 1.8}}} "*six fields*" short
    expect_failure {fit::read_points "" {{0 0.5 1.8}}} "*no line*" empty
}

case "worst error by magnitude, in both orders" {
    set checks {{a 2.5e9 2.51e9} {b 2.4e9 2.37e9} {c 2.6e9 2.6e9}}
    foreach order [list $checks [lreverse $checks]] {
        lassign [fit::worst_error $order] worst where
        expect_near $worst 1.25 1e-9 worst
        expect_equal $where b where
    }
    lassign [fit::worst_error {{a 2.5e9 2.5e9} {b 2.5e9 2.525e9}}] worst where
    expect_near $worst 1.0 1e-9 "model high"
    expect_equal $where b "model high, where"
}

case "worst error with no checks or a dead transistor point fails" {
    expect_failure {fit::worst_error {}} "*no check points*" none
    expect_failure {fit::worst_error {{a 0 2.5e9}}} "*not positive*" zero
    expect_failure {fit::worst_error {{a 2.5e9 {}}}} "*model frequency at a*" empty
}
