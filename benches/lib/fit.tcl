namespace eval fit {
    variable centre 0.8
    variable vdd_nominal 1.8
    variable bands {0 1 2 3}
}

proc fit::fail {message} {
    return -code error -errorcode [list OSC FIT] $message
}

proc fit::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail "$what is not a finite number: \"$value\""
    }
    return $value
}

# CUBIC
# f = a + b u + c u^2 + d u^3 with u = vtune - 0.8, through four points by
# divided differences, so the points need not be evenly spaced or in order.
proc fit::cubic {points} {
    variable centre
    if {[llength $points] != 4} {
        fail "a cubic needs exactly four points, got [llength $points]"
    }
    set us {}
    set fs {}
    foreach point $points {
        if {[llength $point] != 2} {
            fail "point \"$point\" is not a vtune and a frequency"
        }
        lassign $point vtune frequency
        lappend us [expr {[number $vtune vtune] - $centre}]
        lappend fs [number $frequency frequency]
    }
    if {[llength [lsort -real -unique $us]] != 4} {
        fail "a cubic needs four different vtune values, got [lmap u $us {expr {$u + $centre}}]"
    }

    # Newton coefficients
    set newton $fs
    for {set order 1} {$order < 4} {incr order} {
        for {set i 3} {$i >= $order} {incr i -1} {
            lset newton $i [expr {([lindex $newton $i] - [lindex $newton [expr {$i - 1}]])
                / ([lindex $us $i] - [lindex $us [expr {$i - $order}]])}]
        }
    }

    # powers of u, by Horner's scheme on the Newton form
    set coefficients [list [lindex $newton 3]]
    for {set k 2} {$k >= 0} {incr k -1} {
        set root [lindex $us $k]
        set shifted [list 0.0 {*}$coefficients]
        set scaled [list {*}$coefficients 0.0]
        set coefficients [lmap high $shifted low $scaled {expr {$high - $root * $low}}]
        lset coefficients 0 [expr {[lindex $coefficients 0] + [lindex $newton $k]}]
    }
    return $coefficients
}

proc fit::pushing {f_low f_high vdd_low vdd_high} {
    if {!([number $vdd_high vdd_high] > [number $vdd_low vdd_low])} {
        fail "supply ends $vdd_low and $vdd_high V are not in order"
    }
    expr {([number $f_high f_high] - [number $f_low f_low]) / ($vdd_high - $vdd_low)}
}

# CORNER PARAMETERS
# tuned: band -> list of {vtune frequency}, four points taken at the corner's
# own supply vdd. F0 is referred to 1.8 V through the pushing kp.
proc fit::corner {tuned kp vdd} {
    variable bands
    variable vdd_nominal
    set params [dict create]
    foreach band $bands {
        if {![dict exists $tuned $band]} {
            fail "no tuning points for band $band"
        }
        lassign [cubic [dict get $tuned $band]] a b c d
        dict set params F0_B$band [expr {$a - [number $kp kp] * ([number $vdd vdd] - $vdd_nominal)}]
        dict set params K1_B$band $b
        dict set params K2_B$band $c
        dict set params K3_B$band $d
    }
    dict set params KP $kp
    return $params
}

proc fit::frequency {params band vtune vdd} {
    variable centre
    variable vdd_nominal
    foreach name [list F0_B$band K1_B$band K2_B$band K3_B$band KP] {
        if {![dict exists $params $name]} {
            fail "no parameter $name"
        }
    }
    set u [expr {$vtune - $centre}]
    expr {[dict get $params F0_B$band] + [dict get $params K1_B$band] * $u
        + [dict get $params K2_B$band] * $u * $u + [dict get $params K3_B$band] * $u * $u * $u
        + [dict get $params KP] * ($vdd - $vdd_nominal)}
}

# PARAMETER FILE
# Plain scalar localparams, since Icarus does not take unpacked array
# parameters.
proc fit::write_params {path params comments} {
    variable bands
    set units {F0 Hz K1 Hz/V K2 Hz/V^2 K3 Hz/V^3}
    set text ""
    foreach line $comments {
        append text "// $line\n"
    }
    foreach group {F0 K1 K2 K3} {
        foreach band $bands {
            set name ${group}_B$band
            if {![dict exists $params $name]} {
                fail "no parameter $name"
            }
            append text [format "localparam real %-5s = %.9e;  // %s\n" $name \
                [number [dict get $params $name] $name] [dict get $units $group]]
        }
    }
    if {![dict exists $params KP]} {
        fail "no parameter KP"
    }
    append text [format "localparam real %-5s = %.9e;  // Hz/V\n" KP [number [dict get $params KP] KP]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# MODEL OUTPUT
# Lines "point BAND VTUNE VDD EDGE_HZ FREQ_HZ" from the model's point driver;
# any other line is passed over, but every point asked for must come back once.
proc fit::read_points {text points} {
    set found [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "point"} {
            continue
        }
        if {[llength $fields] != 6} {
            fail "model output line \"$line\" does not have six fields"
        }
        lassign $fields - band vtune vdd edge output
        foreach value [list $band $vtune $vdd $edge $output] what {band vtune vdd edge output} {
            number $value "$what in model output line \"$line\""
        }
        set key [key $band $vtune $vdd]
        if {[dict exists $found $key]} {
            fail "model output repeats the point $key"
        }
        dict set found $key [list $edge $output]
    }
    set result {}
    foreach point $points {
        set key [key {*}$point]
        if {![dict exists $found $key]} {
            fail "model output has no line for the point $key"
        }
        lappend result [dict get $found $key]
    }
    return $result
}

proc fit::key {band vtune vdd} {
    format "%d/%.4f/%.4f" $band $vtune $vdd
}

# ERROR
# checks: list of {label transistor model}; returns the worst relative error in
# percent, by magnitude, and its label.
proc fit::worst_error {checks} {
    if {![llength $checks]} {
        fail "no check points"
    }
    set worst -1.0
    foreach check $checks {
        lassign $check label transistor model
        if {!([number $transistor "transistor frequency at $label"] > 0)} {
            fail "transistor frequency at $label is not positive: $transistor"
        }
        set error [expr {abs([number $model "model frequency at $label"] - $transistor) / $transistor * 100}]
        if {$error > $worst} {
            set worst $error
            set where $label
        }
    }
    list $worst $where
}
