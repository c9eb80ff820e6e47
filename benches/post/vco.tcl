source [file join [file dirname [info script]] .. lib osc.tcl]

proc measure_band {table vdd} {
    set time [osc::column $table time]
    set window [osc::settled $time [osc::column $table vd]]
    set t_first [dict get $window t_first]
    set t_last [dict get $window t_last]

    # A sign slip in the deck would give a negative power that passes the
    # limit, so a mean current that is not positive voids the band.
    set ivdd [osc::column $table ivdd]
    set iref [osc::column $table iref]
    set reference [osc::window_mean $time $iref $t_first $t_last]
    if {$reference <= 0} {
        osc::fail "mean iref over the settled window is $reference A; it must be the positive current drawn out of the iref pin"
    }
    set core [osc::window_mean $time [lmap supply $ivdd pin $iref {expr {$supply - $pin}}] $t_first $t_last]
    if {$core <= 0} {
        osc::fail "mean ivdd - iref over the settled window is $core A; ivdd must be the positive current drawn from the supply"
    }
    dict set window power [expr {$core * $vdd}]
    return $window
}

# The buffer's load drop (vdd less the output common mode) stands for its
# stage current, since device probes do not survive extraction.
proc measure_push {name} {
    set table [osc::load $name]
    set time [osc::column $table time]
    set window [osc::settled $time [osc::column $table vd]]
    dict set window drop [osc::window_mean $time [osc::column $table vdrop] \
        [dict get $window t_first] [dict get $window t_last]]
    return $window
}

osc::main {
    set vdd [osc::setting_number SIGNOFF_VDD]
    set bands [dict create]

    # BANDS
    # The amplitude is printed for a dead core too, from the last 4 ns (ten
    # cycles) whatever the waveform. Frequency and power need a settled window.
    set amplitudes [dict create]
    foreach band {0 1 2 3} {
        osc::attempt vco_b$band.dat {
            set table [osc::load vco_b$band.dat]
            set amplitude [expr {[osc::end_amplitude [osc::column $table time] [osc::column $table vd] 4e-9] / 2}]
            dict set amplitudes $band $amplitude
            osc::figure amp_b${band}_v $amplitude
            set window [measure_band $table $vdd]
            dict set bands $band $window
            osc::figure f_b${band}_ghz [expr {[dict get $window frequency] / 1e9}]
            osc::figure power_b${band}_mw [expr {[dict get $window power] * 1e3}]
        } 1
    }
    if {[dict size $amplitudes] == 4} {
        osc::figure amp_min_v [tcl::mathfunc::min {*}[dict values $amplitudes]]
    } else {
        osc::void "no amp_min_v without the amplitude of all four bands"
    }

    # NEAREST BAND AND WORST POWER
    if {[dict size $bands] == 4} {
        osc::attempt vco_push_band.txt {
            set nearest {}
            dict for {band window} $bands {
                set distance [expr {abs([dict get $window frequency] - 2.5e9)}]
                if {$nearest eq "" || $distance < $nearest_distance} {
                    set nearest $band
                    set nearest_distance $distance
                }
            }
            set path [file join [osc::run_folder] vco_push_band.txt]
            if {[catch {open $path r} channel]} {
                osc::fail "cannot read the deck's band pick: $channel"
            }
            set pick [string trim [read $channel]]
            close $channel
            if {![string is integer -strict $pick] || ![dict exists $bands $pick]} {
                osc::fail "the deck's band pick \"$pick\" is not a band number 0 to 3"
            }
            set pick_distance [expr {abs([dict get $bands $pick frequency] - 2.5e9)}]
            if {$pick_distance > $nearest_distance} {
                osc::fail [format "the deck picked band %d at %.6g GHz but band %d at %.6g GHz is nearer 2.5 GHz" \
                    $pick [expr {[dict get $bands $pick frequency] / 1e9}] \
                    $nearest [expr {[dict get $bands $nearest frequency] / 1e9}]]
            }
            osc::figure f_ghz [expr {[dict get $bands $pick frequency] / 1e9}]
        }

        set worst [tcl::mathfunc::max {*}[lmap window [dict values $bands] {dict get $window power}]]
        osc::figure power_mw [expr {$worst * 1e3}]
    } else {
        osc::missing "no f_ghz or power_mw without all four bands"
    }

    # PUSHING
    set vdd_low [osc::setting_number SIGNOFF_VDD_LOW]
    set vdd_high [osc::setting_number SIGNOFF_VDD_HIGH]
    if {!($vdd_high > $vdd_low)} {
        osc::fail "SIGNOFF_VDD_HIGH $vdd_high is not above SIGNOFF_VDD_LOW $vdd_low"
    }
    set pushed [dict create]
    foreach end {low high} {
        osc::attempt vco_push_$end.dat {
            set window [measure_push vco_push_$end.dat]
            dict set pushed $end [dict get $window frequency]
            osc::figure f_push_${end}_ghz [expr {[dict get $window frequency] / 1e9}]
            osc::figure buffer_drop_${end}_v [dict get $window drop]
        } 1
    }
    if {[dict size $pushed] == 2} {
        set slope [expr {([dict get $pushed high] - [dict get $pushed low]) / ($vdd_high - $vdd_low) / 1e6}]
        osc::figure pushing_mhz_per_v [expr {abs($slope)}]
        osc::figure pushing_signed_mhz_per_v $slope
    } else {
        osc::missing "no pushing_mhz_per_v without both supply ends"
    }
}
