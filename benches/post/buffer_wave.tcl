source [file join [file dirname [info script]] .. lib osc.tcl]

osc::main {
    set table [osc::load buffer_wave.dat]
    set time [osc::column $table time]
    set window [osc::settled $time [osc::column $table vd]]
    osc::figure f_ghz [expr {[dict get $window frequency] / 1e9}]
    osc::figure amp_v [expr {[dict get $window amplitude] / 2}]

    # OUTPUTS
    # Each output's own swing, and the differential swing as the swing bench
    # takes it, cycle by cycle over the settled window
    set crossings [dict get $window crossings]
    foreach name {outp outn} {
        set spans [osc::spans $time [osc::column $table $name] $crossings]
        osc::figure ${name}_mvpp [expr {1e3 * [osc::mean [lmap span $spans {expr {[lindex $span 1] - [lindex $span 0]}}]]}]
        osc::figure ${name}_mean_v [osc::window_mean $time [osc::column $table $name] \
            [dict get $window t_first] [dict get $window t_last]]
    }
    set vout [lmap p [osc::column $table outp] n [osc::column $table outn] {expr {$p - $n}}]
    set spans [osc::spans $time $vout $crossings]
    osc::figure swing_mvpp [expr {1e3 * [osc::mean [lmap span $spans {expr {[lindex $span 1] - [lindex $span 0]}}]]}]
}
