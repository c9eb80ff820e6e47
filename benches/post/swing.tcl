source [file join [file dirname [info script]] .. lib osc.tcl]

proc group {table prefix} {
    set names [lsearch -all -inline -glob [dict keys $table] ${prefix}*]
    if {![llength $names]} {
        osc::fail "no ${prefix}* columns"
    }
    return $names
}

proc group_peak {table prefix} {
    tcl::mathfunc::max {*}[lmap name [group $table $prefix] {
        osc::peak_abs [osc::column $table $name]
    }]
}

osc::main {
    set table [osc::load swing.dat]
    set time [osc::column $table time]

    # SETTLED OUTPUT
    osc::attempt swing.dat {
        set window [osc::settled $time [osc::column $table vd]]
        set t_first [dict get $window t_first]
        set t_last [dict get $window t_last]
        set spans [osc::spans $time [osc::column $table vout] [dict get $window crossings]]
        set swing [osc::mean [lmap span $spans {expr {[lindex $span 1] - [lindex $span 0]}}]]
        osc::figure swing_mvpp [expr {$swing * 1e3}]
        osc::figure amp_v [expr {[dict get $window amplitude] / 2}]
    }

    # DEVICE STRESS
    foreach {figure prefix} {vox_peak_v vox_ vds_peak_v vds_ switch_oxide_peak_v vsw_ buffer_oxide_peak_v vbuf_} {
        osc::attempt swing.dat {
            osc::figure $figure [group_peak $table $prefix]
        }
    }

    # SATURATION MARGIN
    osc::attempt swing.dat {
        set names [group $table sat_]
        if {![info exists window]} {
            osc::fail "no pair_sat_margin_v without a settled window"
        }
        osc::figure pair_sat_margin_v [tcl::mathfunc::min {*}[lmap name $names {
            osc::window_min $time [osc::column $table $name] $t_first $t_last
        }]]
    }
}
