source [file join [file dirname [info script]] .. lib osc.tcl]

osc::main {
    # TANK
    osc::attempt pnoise_ac.dat {
        set table [osc::load pnoise_ac.dat]
        set frequency [osc::scale $table]
        set zd [osc::magnitude $table zd]
        if {[lindex $frequency 0] > 1.5e9 || [lindex $frequency end] < 4.5e9} {
            osc::fail "zd must cover 1.5 to 4.5 GHz, has [lindex $frequency 0] to [lindex $frequency end] Hz"
        }
        set found [osc::peaks $frequency $zd 1.5e9 4.5e9]
        osc::figure peaks_1p5_4p5 [llength $found]
        if {[llength $found] != 1} {
            osc::fail "[llength $found] peaks of zd between 1.5 and 4.5 GHz, need exactly 1"
        }
        set peak [lindex $found 0]
        set f0 [dict get $peak frequency]
        osc::figure f0_ghz [expr {$f0 / 1e9}]
        osc::figure rdiff_ohm [dict get $peak value]
        set ql [expr {$f0 / [dict get [osc::bandwidth $frequency $zd $peak] width]}]
        osc::figure ql $ql
    }

    # SECONDARY
    osc::attempt pnoise_sec.dat {
        set table [osc::load pnoise_sec.dat]
        set sweep [osc::scale $table]
        set candidates [osc::peaks $sweep [osc::magnitude $table zs] [lindex $sweep 0] [lindex $sweep end]]
        if {![llength $candidates]} {
            osc::fail "zs has no peak inside the data"
        }
        set largest [lindex $candidates 0]
        foreach candidate $candidates {
            if {[dict get $candidate value] > [dict get $largest value]} {
                set largest $candidate
            }
        }
        osc::figure f_sec_ghz [expr {[dict get $largest frequency] / 1e9}]
    }

    # INDUCTANCE
    osc::attempt pnoise_leff.dat {
        if {![info exists f0]} {
            osc::fail "no leff_nh without f0"
        }
        set table [osc::load pnoise_leff.dat]
        set reactance [osc::value_at [osc::scale $table] [osc::column $table li] $f0]
        osc::figure leff_nh [expr {$reactance / (2 * acos(-1) * $f0) * 1e9}]
    }

    # NOISE
    osc::attempt pnoise_noise.dat {
        if {![info exists f0]} {
            osc::fail "no sv without f0"
        }
        set table [osc::load pnoise_noise.dat]
        set density [osc::value_at [osc::scale $table] [osc::column $table onoise] $f0]
        set sv [expr {$density * $density}]
        osc::figure sv $sv
    }

    # OSCILLATION
    osc::attempt pnoise_tran.dat {
        set table [osc::load pnoise_tran.dat]
        set window [osc::settled [osc::column $table time] [osc::column $table vd]]
        set vpk [dict get $window amplitude]
        set f_osc [dict get $window frequency]
        osc::figure vpk_diff_v $vpk
        osc::figure f_osc_ghz [expr {$f_osc / 1e9}]
    }

    # LEESON
    # The carrier is the closed-loop frequency, while sv and ql stay at the
    # open-loop peak f0.
    if {[info exists sv] && [info exists vpk] && [info exists ql] && [info exists f_osc]} {
        osc::attempt "" {
            osc::figure pn_1mhz_dbc [expr {10 * log10($sv / ($vpk * $vpk) * pow($f_osc / (2 * $ql * 1e6), 2))}]
        }
    } else {
        osc::void "no pn_1mhz_dbc without ql, sv, vpk_diff_v and f_osc_ghz"
    }
}
