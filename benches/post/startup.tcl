source [file join [file dirname [info script]] .. lib osc.tcl]

set usage "usage: startup.tcl --kick SECONDS --run dm|cm|one ?--run ...?"

# The kick instant and the kicks that the deck ran
proc arguments {arguments} {
    global usage
    set kick ""
    set runs {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --kick - --run {
                if {![llength $arguments]} {
                    osc::fail "$option needs a value"
                }
                set arguments [lassign $arguments value]
                if {$option eq "--kick"} {
                    set kick $value
                } elseif {$value in {dm cm one} && $value ni $runs} {
                    lappend runs $value
                } else {
                    osc::fail "--run \"$value\" is not one of dm, cm and one, or is repeated"
                }
            }
            default {
                osc::fail "unknown argument \"$option\" ($usage)"
            }
        }
    }
    if {$kick eq ""} {
        osc::fail "the kick instant is required ($usage)"
    }
    if {![regexp $osc::number_pattern $kick] || ![osc::finite $kick] || $kick < 0} {
        osc::fail "--kick \"$kick\" is not a time in seconds"
    }
    if {![llength $runs]} {
        osc::fail "at least one --run is required ($usage)"
    }
    list $kick $runs
}

osc::main {
    lassign [arguments $argv] kick runs

    # DIFFERENTIAL KICK
    if {"dm" in $runs} {
        osc::attempt startup_dm.dat {
            set table [osc::load startup_dm.dat]
            set time [osc::column $table time]
            set vd [osc::column $table vd]
            if {$kick >= [lindex $time end]} {
                osc::fail "kick at $kick s is after the end of the record"
            }
            set window [osc::settled $time $vd]
            set amplitude [dict get $window amplitude]
            osc::figure t90_ns [expr {[osc::t90 $time $vd $kick $amplitude] * 1e9}]
            osc::figure amp_v [expr {$amplitude / 2}]
        }
    }

    # COMMON-MODE KICK
    # The differential mode later starts up from numerical noise and its second
    # harmonic shows in vc, so the fit stops where the vd envelope reaches 5 mV.
    if {"cm" in $runs} {
        osc::attempt startup_cm.dat {
            set table [osc::load startup_cm.dat]
            set time [osc::column $table time]
            set vc [osc::column $table vc]
            try {
                set window_end [osc::envelope_reach $time [osc::column $table vd] $kick 5e-3]
            } trap {OSC UNREACHED} {} {
                set window_end [lindex $time end]
            }
            set rate [osc::growth_rate $time $vc $kick $window_end]
            osc::figure cm_growth_per_us [expr {$rate * 1e-6}]
            osc::figure cm_window_ns [expr {($window_end - $kick) * 1e9}]
        }
    }

    # ONE-SIDED KICK
    # A growth rate is no use here: the second harmonic of the starting
    # differential mode swamps the decaying common mode before 0.1 V.
    if {"one" in $runs} {
        osc::attempt startup_one.dat {
            set table [osc::load startup_one.dat]
            set time [osc::column $table time]
            set vd [osc::column $table vd]
            set window [osc::settled $time $vd]
            osc::figure one_settled 1
            set vc [lmap value [osc::column $table vc] {expr {abs($value)}}]
            set peak [osc::window_max $time $vc [dict get $window t_first] [dict get $window t_last]]
            osc::figure one_cm_ratio [expr {$peak / [dict get $window amplitude]}]
        }
    }
}
