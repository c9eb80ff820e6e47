proc sweep {start stop count resonators} {
    set frequencies [cases::uniform_times $start $stop $count]
    set magnitudes [lmap f $frequencies {
        lassign [cases::tank_series $f $resonators] re im
        expr {hypot($re, $im)}
    }]
    list $frequencies $magnitudes
}

case "parallel RLC: f0, R and Q" {
    # 1 nH with 4.05 pF and 500 Ohm: f0 2.5 GHz, Q 31.8
    set inductance 1e-9
    set f0 2.5e9
    set capacitance [expr {1 / (pow(2 * acos(-1) * $f0, 2) * $inductance)}]
    set quality [expr {500.0 * sqrt($capacitance / $inductance)}]
    set frequencies [cases::uniform_times 1.003e9 6e9 733]
    set magnitudes [lmap f $frequencies {
        set w [expr {2 * acos(-1) * $f}]
        expr {1 / hypot(1 / 500.0, $w * $capacitance - 1 / ($w * $inductance))}
    }]
    set found [osc::peaks $frequencies $magnitudes 1.5e9 4.5e9]
    expect_equal [llength $found] 1 "peaks"
    set peak [lindex $found 0]
    expect_near [dict get $peak frequency] $f0 1e-3 "f0"
    expect_near [dict get $peak value] 500.0 5e-3 "R"
    set band [osc::bandwidth $frequencies $magnitudes $peak]
    expect_near [expr {[dict get $peak frequency] / [dict get $band width]}] $quality 1e-2 "Q"
    expect_true {[dict get $band low] < $f0 && [dict get $band high] > $f0} "edges around f0"
}

case "two peaks between 1.5 and 4.5 GHz" {
    lassign [sweep 1e9 6e9 501 {300.0 2.0e9 20.0 300.0 3.5e9 20.0}] frequencies magnitudes
    set found [osc::peaks $frequencies $magnitudes 1.5e9 4.5e9]
    expect_equal [llength $found] 2 "peaks"
    expect_near [dict get [lindex $found 0] frequency] 2.0e9 1e-2 "first"
    expect_near [dict get [lindex $found 1] frequency] 3.5e9 1e-2 "second"
}

case "peak outside the window is not counted" {
    lassign [sweep 1e9 6e9 501 {400.0 2.5e9 25.0 200.0 5.5e9 15.0}] frequencies magnitudes
    expect_equal [llength [osc::peaks $frequencies $magnitudes 1.5e9 4.5e9]] 1 "peaks in window"
    expect_equal [llength [osc::peaks $frequencies $magnitudes 1e9 6e9]] 2 "peaks in data"
}

case "monotonic data has no peak" {
    set frequencies {1.0 2.0 3.0 4.0}
    expect_equal [osc::peaks $frequencies {1.0 2.0 3.0 4.0} 0.0 5.0] {} "rising"
    expect_equal [osc::peaks $frequencies {4.0 3.0 2.0 1.0} 0.0 5.0] {} "falling"
}

case "flat top counts once" {
    set frequencies {1.0 2.0 3.0 4.0 5.0 6.0}
    set found [osc::peaks $frequencies {1.0 3.0 3.0 3.0 2.0 1.0} 0.0 10.0]
    expect_equal [llength $found] 1 "peaks"
    expect_equal [llength [osc::peaks $frequencies {1.0 3.0 3.0 4.0 2.0 1.0} 0.0 10.0]] 1 "shoulder"
}

case "parabolic refinement" {
    set frequencies {1.0 2.0 3.0 4.0 5.0}
    set magnitudes [lmap f $frequencies {expr {10 - pow($f - 3.3, 2)}}]
    set peak [lindex [osc::peaks $frequencies $magnitudes 0.0 10.0] 0]
    expect_within [dict get $peak frequency] 3.3 1e-12 "frequency"
    expect_within [dict get $peak value] 10.0 1e-12 "value"
}

case "bandwidth edge outside the data fails" {
    lassign [sweep 2.46e9 2.6e9 141 {400.0 2.5e9 25.0}] frequencies magnitudes
    set peak [lindex [osc::peaks $frequencies $magnitudes 1.5e9 4.5e9] 0]
    expect_error "*lower -3 dB edge*below the data*" {osc::bandwidth $frequencies $magnitudes $peak}
    lassign [sweep 2.4e9 2.53e9 131 {400.0 2.5e9 25.0}] frequencies magnitudes
    set peak [lindex [osc::peaks $frequencies $magnitudes 1.5e9 4.5e9] 0]
    expect_error "*upper -3 dB edge*above the data*" {osc::bandwidth $frequencies $magnitudes $peak}
}
