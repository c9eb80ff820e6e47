source [file join [file dirname [info script]] .. lib osc.tcl]

osc::main {
    set vdd_low [osc::setting_number SIGNOFF_VDD_LOW]
    set vdd_high [osc::setting_number SIGNOFF_VDD_HIGH]
    if {!($vdd_high > $vdd_low)} {
        osc::fail "SIGNOFF_VDD_HIGH $vdd_high is not above SIGNOFF_VDD_LOW $vdd_low"
    }

    # BANDS
    set slopes {}
    foreach band {0 1 2 3} {
        osc::attempt pushing_b$band {
            foreach end {low high} {
                set table [osc::load pushing_b${band}_$end.dat]
                set window [osc::settled [osc::column $table time] [osc::column $table vd]]
                set frequency($end) [dict get $window frequency]
                osc::figure f_b${band}_${end}_ghz [expr {$frequency($end) / 1e9}]
            }
            set slope [expr {($frequency(high) - $frequency(low)) / ($vdd_high - $vdd_low) / 1e6}]
            osc::figure pushing_b${band}_mhz_per_v $slope
            lappend slopes $slope
        }
    }

    # LARGEST
    if {[llength $slopes] == 4} {
        osc::figure pushing_max_mhz_per_v [tcl::mathfunc::max {*}[lmap slope $slopes {expr {abs($slope)}}]]
    } else {
        osc::void "no pushing_max_mhz_per_v without all four bands"
    }
}
