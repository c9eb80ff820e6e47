# Fits the real-number model to transistor runs at this corner and checks it
# at points it was not fitted on. The fitted parameters are left in the run
# folder as kowhai_vco_params.svh, which make model-params commits.

source [file join [file dirname [info script]] lib osc.tcl]
source [file join [file dirname [info script]] lib fit.tcl]
source [file join [file dirname [info script]] lib deck.tcl]

set fit_vtunes {0.2 0.35 0.8 1.4}
set check_vtunes {0.5 1.1}

# The lock range starts at 0.5 V, above the peak of every band's tuning curve.
# Kvco at its floor comes from a point 50 mV below it.
set lock_floor 0.5
set lock_below 0.45

proc label {band vtune {vdd {}}} {
    set text [string map {. p} "b${band}_v$vtune"]
    if {$vdd ne ""} {
        append text [string map {. p} "_vdd[format %.2f $vdd]"]
    }
    return $text
}

# TRANSISTOR RUNS
# One ngspice process runs a list of points {band vtune vdd} in turn and
# leaves one record each, NAME_N.dat. It returns the settled frequencies.
proc run_points {name points} {
    global root
    set losses [file join $root benches rf_losses.inc]
    set preset [file join $root benches loop_preset.inc]
    set text ""
    set index 0
    set searched {}
    foreach point $points {
        lassign $point band vtune vdd
        append text "alterparam band = $band\n" \
            "alterparam vtune = $vtune\n" \
            "alterparam vsup = $vdd\n"
        # The loop's preset moves by about 20 mV over a band's tuning range,
        # which moves the frequency by under 0.1%, so it is searched once for
        # each band and supply.
        if {[list $band $vdd] ne $searched} {
            append text ".include $preset\n"
            set searched [list $band $vdd]
        }
        append text "reset\n" \
            ".include $losses\n" \
            "tran 4p 40n 0 4p\n" \
            "let vd = v(xdut.d_p) - v(xdut.d_n)\n" \
            "wrdata ${name}_[incr index].dat vd\n" \
            "destroy all\n"
    }
    deck::write model $name $text
    if {[catch {deck::run $name} message]} {
        osc::fail $message
    }
    global rgate_on
    lappend rgate_on {*}[deck::printed $name rgate_on]

    set frequencies {}
    set index 0
    foreach point $points {
        set record ${name}_[incr index].dat
        set table [osc::load $record]
        if {[catch {osc::settled [osc::column $table time] [osc::column $table vd]} window]} {
            osc::fail "$record (band [lindex $point 0], vtune [lindex $point 1] V, vdd [lindex $point 2] V): $window"
        }
        lappend frequencies [dict get $window frequency]
    }
    return $frequencies
}

# MODEL RUN
# The model's point driver in Icarus, with this corner's fitted parameters
proc run_model {points params_path} {
    global root folder
    set points_path [file join $folder model_points.txt]
    set channel [open $points_path w]
    foreach point $points {
        puts $channel [join $point " "]
    }
    close $channel

    set image [file join $folder model_points.vvp]
    set log [file join $folder model_points.log]
    if {[catch {exec iverilog -g2012 -grelative-include -o $image "-DKOWHAI_VCO_PARAMS=\"$params_path\"" \
            [file join $root model kowhai_vco.sv] [file join $root model model_points.sv] >$log 2>@1} message]} {
        osc::fail "iverilog failed: $message (see $log)"
    }
    if {[catch {exec vvp -n $image +points=$points_path 2>@1} output]} {
        osc::fail "the model's point driver failed: $output"
    }
    return [fit::read_points $output $points]
}

set rgate_on {}

osc::main {
    set root [pwd]
    set folder [osc::run_folder]
    deck::setup $root $folder [osc::setting SIGNOFF_HEADER] [osc::setting SIGNOFF_NETLIST]
    set corner [osc::setting SIGNOFF_CORNER]
    set vdd [osc::setting_number SIGNOFF_VDD]
    set vdd_low [osc::setting_number SIGNOFF_VDD_LOW]
    set vdd_high [osc::setting_number SIGNOFF_VDD_HIGH]

    # TUNING POINTS AT THE CORNER'S SUPPLY
    set points {}
    foreach band $fit::bands {
        foreach vtune [concat $fit_vtunes $check_vtunes $lock_below] {
            lappend points [list $band $vtune $vdd]
        }
    }
    set measured [dict create]
    foreach point $points frequency [run_points model_tune $points] {
        dict set measured [fit::key {*}$point] $frequency
        lassign $point band vtune
        osc::figure f_[label $band $vtune]_ghz [expr {$frequency / 1e9}]
    }

    # LOCK RANGE
    set lock_high {}
    set lock_kvco {}
    foreach band $fit::bands {
        set floor [dict get $measured [fit::key $band $lock_floor $vdd]]
        set below [dict get $measured [fit::key $band $lock_below $vdd]]
        set kvco [expr {($floor - $below) / ($lock_floor - $lock_below)}]
        osc::figure kvco_b${band}_floor_mhz_per_v [expr {$kvco / 1e6}]
        if {$lock_kvco eq "" || $kvco > $lock_kvco} {
            set lock_kvco $kvco
        }
        if {$lock_high eq "" || $floor > $lock_high} {
            set lock_high $floor
        }
    }
    set lock_overlap {}
    foreach band [lrange $fit::bands 0 end-1] {
        set overlap [expr {[dict get $measured [fit::key [expr {$band + 1}] $lock_floor $vdd]]
            - [dict get $measured [fit::key $band 1.4 $vdd]]}]
        if {$lock_overlap eq "" || $overlap < $lock_overlap} {
            set lock_overlap $overlap
        }
    }
    osc::figure lock_high_ghz [expr {$lock_high / 1e9}]
    osc::figure lock_overlap_mhz [expr {$lock_overlap / 1e6}]
    osc::figure lock_kvco_mhz_per_v [expr {$lock_kvco / 1e6}]

    # SUPPLY POINTS
    # Pushing is fitted in the band nearest 2.5 GHz at vtune 0.8 V, as the
    # pushing row takes it, and checked two bands away at vtune 1.1 V and the
    # supply end farther from the corner's own.
    set nearest {}
    foreach band $fit::bands {
        set distance [expr {abs([dict get $measured [fit::key $band 0.8 $vdd]] - 2.5e9)}]
        if {$nearest eq "" || $distance < $nearest_distance} {
            set nearest $band
            set nearest_distance $distance
        }
    }
    set far_band [expr {($nearest + 2) % 4}]
    set far_vdd [expr {abs($vdd_high - $vdd) > abs($vdd - $vdd_low) ? $vdd_high : $vdd_low}]
    set supply_points {}
    foreach end [list $vdd_low $vdd_high] {
        if {![dict exists $measured [fit::key $nearest 0.8 $end]]} {
            lappend supply_points [list $nearest 0.8 $end]
        }
    }
    set supply_check [list $far_band 1.1 $far_vdd]
    lappend supply_points $supply_check
    foreach point $supply_points frequency [run_points model_supply $supply_points] {
        dict set measured [fit::key {*}$point] $frequency
        osc::figure f_[label {*}$point]_ghz [expr {$frequency / 1e9}]
    }

    # FIT
    set tuned [dict create]
    foreach band $fit::bands {
        dict set tuned $band [lmap vtune $fit_vtunes {
            list $vtune [dict get $measured [fit::key $band $vtune $vdd]]
        }]
    }
    set kp [fit::pushing [dict get $measured [fit::key $nearest 0.8 $vdd_low]] \
        [dict get $measured [fit::key $nearest 0.8 $vdd_high]] $vdd_low $vdd_high]
    set params [fit::corner $tuned $kp $vdd]
    osc::figure push_band $nearest
    osc::figure kp_mhz_per_v [expr {$kp / 1e6}]
    foreach band $fit::bands {
        osc::figure f0_b${band}_ghz [expr {[dict get $params F0_B$band] / 1e9}]
        osc::figure k1_b${band}_mhz_per_v [expr {[dict get $params K1_B$band] / 1e6}]
        osc::figure k2_b${band}_mhz_per_v2 [expr {[dict get $params K2_B$band] / 1e6}]
        osc::figure k3_b${band}_mhz_per_v3 [expr {[dict get $params K3_B$band] / 1e6}]
    }
    set params_path [file join $folder kowhai_vco_params.svh]
    fit::write_params $params_path $params [list \
        "Fitted by the model bench (benches/model.tcl) at the $corner corner: process [osc::setting SIGNOFF_PROCESS], $vdd V, [osc::setting SIGNOFF_TEMP] C." \
        "Transistor runs at vtune [join $fit_vtunes {, }] V in every band at $vdd V, and at $vdd_low and $vdd_high V in band $nearest at vtune 0.8 V."]

    # CHECK
    # Points the fit did not use: vtune 0.5 and 1.1 V in every band, and the
    # supply check. The model's edges are timed in Icarus, and its frequency
    # output must agree with the equations evaluated here.
    set checks {}
    foreach band $fit::bands {
        foreach vtune $check_vtunes {
            lappend checks [list $band $vtune $vdd]
        }
    }
    lappend checks $supply_check
    set results {}
    foreach point $checks modelled [run_model $checks $params_path] {
        lassign $modelled edge output
        set equation [fit::frequency $params {*}$point]
        if {abs($output - $equation) > 1e-6 * $equation} {
            osc::fail [format "the model gives %.9e Hz at %s where its equations give %.9e Hz" \
                $output [label {*}$point] $equation]
        }
        set transistor [dict get $measured [fit::key {*}$point]]
        set name [expr {$point eq $supply_check ? [label {*}$point] : [label {*}[lrange $point 0 1]]}]
        osc::figure err_${name}_pct [expr {($edge - $transistor) / $transistor * 100}]
        lappend results [list $name $transistor $edge]
    }
    lassign [fit::worst_error $results] worst where
    osc::figure error_pct $worst

    # RF LOSSES
    # the least count over every transistor point, each read after its reset
    if {![llength $rgate_on]} {
        osc::fail "no deck printed rgate_on"
    }
    osc::figure rgate_on [tcl::mathfunc::min {*}$rgate_on]
    puts "worst check point: $where"
}
