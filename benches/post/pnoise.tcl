source [file join [file dirname [info script]] .. lib osc.tcl]

set offset 1e6

# One closed-loop run: its settled window and the bias-node voltages over it
proc step_run {name} {
    set table [osc::load pnoise_tran_$name.dat]
    set time [osc::column $table time]
    set window [osc::settled $time [osc::column $table vd]]
    dict set window table $table
    return $window
}

# Frequency and the stepped quantity's mean in both runs are taken over the
# span that both have settled in, so a slow drift common to both cancels.
proc sensitivity {nominal stepped column low high unit} {
    set start [expr {max([dict get $nominal t_first], [dict get $stepped t_first])}]
    set values {}
    foreach run [list $nominal $stepped] {
        set table [dict get $run table]
        set time [osc::column $table time]
        set crossings [lmap crossing [dict get $run crossings] {
            if {$crossing < $start} continue
            set crossing
        }]
        if {[llength $crossings] < 30} {
            osc::fail "only [llength $crossings] cycles after [format %.4g $start] s for the $column step, need 30"
        }
        set frequency [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
        set value [osc::window_mean $time [osc::column $table $column] \
            [lindex $crossings 0] [lindex $crossings end]]
        lappend values $frequency $value
    }
    lassign $values f_nominal x_nominal f_stepped x_stepped
    set step [expr {$x_stepped - $x_nominal}]
    if {abs($step) < $low || abs($step) > $high} {
        set name [dict get {1e-3 mV 1e-6 uA} $unit]
        osc::fail [format "the %s step moved %s by %.4g %s, outside %g to %g %s" $column $column \
            [expr {$step / $unit}] $name [expr {$low / $unit}] [expr {$high / $unit}] $name]
    }
    expr {($f_stepped - $f_nominal) / $step}
}

# The tail gate's noise density at the offset, without and with only the
# amplitude loop's devices (each device's total, resistors' bodies and heads)
proc loop_share {} {
    global offset
    set table [osc::load pnoise_vn_gt.dat 1]
    set frequency [osc::scale $table]
    set total [osc::value_at $frequency [osc::column $table onoise_spectrum] $offset]
    set names [lsearch -all -inline -regexp [dict keys $table] \
        {^onoise(\.m\.xdut\.xloop\..+\.msky130_fd_pr__[pn]fet_01v8(_lvt)?|_r\.xdut\.xloop\..+\.r(body|head))$}]
    if {![llength $names]} {
        osc::fail "pnoise_vn_gt.dat has no device of the amplitude loop"
    }
    set power 0.0
    foreach name $names {
        set power [expr {$power + pow([osc::value_at $frequency [osc::column $table $name] $offset], 2)}]
    }
    if {!($power < $total * $total)} {
        osc::fail "the loop's share of the tail gate's noise is not less than the whole"
    }
    list [expr {sqrt($total * $total - $power)}] [expr {sqrt($power)}]
}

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
    osc::attempt pnoise_tran_nominal.dat {
        set nominal [step_run nominal]
        set vpk [dict get $nominal amplitude]
        set f_osc [dict get $nominal frequency]
        osc::figure vpk_diff_v $vpk
        osc::figure f_osc_ghz [expr {$f_osc / 1e9}]
    }

    # LEESON
    # The carrier is the closed-loop frequency, while sv and ql stay at the
    # open-loop peak f0.
    set terms {}
    if {[info exists sv] && [info exists vpk] && [info exists ql]} {
        osc::attempt "" {
            set leeson [expr {$sv / ($vpk * $vpk) * pow($f_osc / (2 * $ql * $offset), 2)}]
            osc::figure pn_leeson_dbc [expr {10 * log10($leeson)}]
            lappend terms $leeson
        }
    } else {
        osc::void "no pn_leeson_dbc without ql, sv, vpk_diff_v and f_osc_ghz"
    }

    # TAIL GATE FILTER
    osc::attempt pnoise_filter.dat {
        set table [osc::load pnoise_filter.dat]
        set frequency [osc::scale $table]
        set transfer [osc::column $table filter]
        set dc [osc::value_at $frequency $transfer [lindex $frequency 0]]
        if {!($dc > 0)} {
            osc::fail "filter transfer at [lindex $frequency 0] Hz is $dc"
        }
        set filter [expr {[osc::value_at $frequency $transfer $offset] / $dc}]
        osc::figure filter_1mhz $filter
    }

    # BIAS NODES
    # A node's noise density at the offset frequency modulates the carrier
    # through the node's sensitivity K, so L = (K vn)^2 / (2 fm^2). The step
    # runs give K at DC. The step on iref moves the tail gate too, so that run
    # gives both sensitivities. The reference input reaches the core only
    # through the tail gate filter, so its K is scaled by the filter's transfer
    # at the offset, and its term repeats part of the tail gate's. The buffer's
    # node is the mean of its two gates. The amplitude loop's devices reach the
    # core through the tail gate, so their share of the tail gate's noise is a
    # term of its own, and the tail gate's term holds the rest.
    foreach {node run} {gt ref ref ref ct ct buf buf} {
        osc::attempt pnoise_tran_$run.dat {
            if {![info exists nominal]} {
                osc::fail "no k_${node}_mhz_per_v without the nominal run"
            }
            set sensitivity [sensitivity $nominal [step_run $run] v_$node 1e-3 50e-3 1e-3]
            osc::figure k_${node}_mhz_per_v [expr {$sensitivity / 1e6}]
            if {$node eq "gt"} {
                lassign [loop_share] density loop_density
                osc::figure vn_loop_nv [expr {$loop_density * 1e9}]
                set term [expr {pow($sensitivity * $loop_density, 2) / (2 * $offset * $offset)}]
                if {!($term > 0)} {
                    osc::fail "the loop term is $term, not a positive noise power"
                }
                osc::figure pn_loop_dbc [expr {10 * log10($term)}]
                lappend terms $term
            } else {
                set table [osc::load pnoise_vn_$node.dat]
                set density [osc::value_at [osc::scale $table] [osc::column $table vn] $offset]
            }
            osc::figure vn_${node}_nv [expr {$density * 1e9}]
            if {$node eq "ref"} {
                if {![info exists filter]} {
                    osc::fail "no pn_ref_dbc without filter_1mhz"
                }
                set sensitivity [expr {$sensitivity * $filter}]
            }
            set term [expr {pow($sensitivity * $density, 2) / (2 * $offset * $offset)}]
            if {!($term > 0)} {
                osc::fail "the $node term is $term, not a positive noise power"
            }
            osc::figure pn_${node}_dbc [expr {10 * log10($term)}]
            lappend terms $term
        }
    }

    # TAIL CURRENT
    # The tail fingers' own noise is a current into s. .noise gives each
    # device's share of s's noise, referred to a current by s's impedance
    # (output over input noise with the input on s); a step of current into s
    # gives the sensitivity. The tail's other devices reach s through the
    # tail gate and add a little of the tail gate's term again.
    osc::attempt pnoise_tran_s.dat {
        if {![info exists nominal]} {
            osc::fail "no k_tail_mhz_per_ma without the nominal run"
        }
        set sensitivity [sensitivity $nominal [step_run s] i_s 1e-6 500e-6 1e-6]
        osc::figure k_tail_mhz_per_ma [expr {$sensitivity / 1e9}]
        set table [osc::load pnoise_vn_s.dat 1]
        set frequency [osc::scale $table]
        set impedance [expr {[osc::value_at $frequency [osc::column $table onoise_spectrum] $offset]
            / [osc::value_at $frequency [osc::column $table inoise_spectrum] $offset]}]
        set tail [lsearch -all -inline -regexp [dict keys $table] {^onoise\.m\.xdut\.xtail\.[^.]+\.msky130_fd_pr__[pn]fet_01v8$}]
        if {![llength $tail]} {
            osc::fail "pnoise_vn_s.dat has no device of the tail"
        }
        set power 0.0
        foreach name $tail {
            set power [expr {$power + pow([osc::value_at $frequency [osc::column $table $name] $offset], 2)}]
        }
        set current [expr {sqrt($power) / $impedance}]
        osc::figure in_tail_pa [expr {$current * 1e12}]
        set term [expr {pow($sensitivity * $current, 2) / (2 * $offset * $offset)}]
        if {!($term > 0)} {
            osc::fail "the tail term is $term, not a positive noise power"
        }
        osc::figure pn_tail_dbc [expr {10 * log10($term)}]
        lappend terms $term
    }

    # SUM
    if {[llength $terms] == 7} {
        osc::figure pn_1mhz_dbc [expr {10 * log10([tcl::mathop::+ {*}$terms])}]
    } else {
        osc::void "no pn_1mhz_dbc without the Leeson term, the four bias-node terms, the loop term and the tail term"
    }
}
