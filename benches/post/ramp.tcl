source [file join [file dirname [info script]] .. lib osc.tcl]

osc::main {
    # SETTLED OSCILLATION
    osc::attempt ramp.dat {
        set table [osc::load ramp.dat]
        set window [osc::settled [osc::column $table time] [osc::column $table vd]]
        osc::figure ramp_amp_v [expr {[dict get $window amplitude] / 2}]
        osc::figure ramp_f_ghz [expr {[dict get $window frequency] / 1e9}]
    }
}
