source [file join [file dirname [info script]] .. lib osc.tcl]

osc::main {
    set frequencies [dict create]

    # BANDS
    foreach band {0 1 2 3} {
        foreach end {lo hi} {
            osc::attempt tune_b${band}_$end.dat {
                set table [osc::load tune_b${band}_$end.dat]
                set window [osc::settled [osc::column $table time] [osc::column $table vd]]
                set frequency [dict get $window frequency]
                dict set frequencies $band $end $frequency
                osc::figure f_b${band}_${end}_ghz [expr {$frequency / 1e9}]
            }
        }
    }
    set measured 0
    dict for {band ends} $frequencies {
        incr measured [dict size $ends]
    }
    if {$measured != 8} {
        osc::fail "no coverage or overlap without all eight tuning ends"
    }

    # COVERAGE
    set all {}
    dict for {band ends} $frequencies {
        lappend all {*}[dict values $ends]
    }
    osc::figure f_low_ghz [expr {[tcl::mathfunc::min {*}$all] / 1e9}]
    osc::figure f_high_ghz [expr {[tcl::mathfunc::max {*}$all] / 1e9}]

    # OVERLAP
    set overlaps {}
    foreach upper {0 1 2} lower {1 2 3} {
        set top [tcl::mathfunc::max {*}[dict values [dict get $frequencies $lower]]]
        set bottom [tcl::mathfunc::min {*}[dict values [dict get $frequencies $upper]]]
        set overlap [expr {($top - $bottom) / 1e6}]
        lappend overlaps $overlap
        osc::figure overlap_$upper${lower}_mhz $overlap
    }
    osc::figure overlap_mhz [tcl::mathfunc::min {*}$overlaps]
}
