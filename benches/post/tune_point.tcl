source [file join [file dirname [info script]] .. lib osc.tcl]

osc::main {
    foreach band {0 1 2 3} {
        osc::attempt tune_point_b$band.dat {
            set table [osc::load tune_point_b$band.dat]
            set window [osc::settled [osc::column $table time] [osc::column $table vd]]
            osc::figure f_b${band}_ghz [expr {[dict get $window frequency] / 1e9}]
        }
    }
}
