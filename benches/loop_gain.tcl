# The amplitude loop's gain and margins at this corner, composed from short
# runs: the error's slope with the integrator's voltage from two kick runs on
# the transistors, the error amplifier and integrator and the detector by .ac
# on the loop's block alone, balanced at DC, and the path from the integrator
# to the tail gate by .ac on the transistors at the regulated value. The
# tank's envelope, which settles in nanoseconds, is taken as instant.

source [file join [file dirname [info script]] lib osc.tcl]
source [file join [file dirname [info script]] lib deck.tcl]
source [file join [file dirname [info script]] lib loopgain.tcl]

# Columns of a deck's table as {frequency re im} points
proc response {table re im} {
    lmap f [osc::scale $table] a [osc::column $table $re] b [osc::column $table $im] {list $f $a $b}
}

proc one_printed {name figure} {
    set values [deck::printed $name $figure]
    if {[llength $values] != 1} {
        osc::fail "$name printed $figure [llength $values] times, not once"
    }
    lindex $values 0
}

osc::main {
    deck::setup [pwd] [osc::run_folder] [osc::setting SIGNOFF_HEADER] [osc::setting SIGNOFF_NETLIST]

    # SLOPE
    deck::write loop_gain_kick loop_gain_kick
    if {[catch {deck::run loop_gain_kick} message]} {
        osc::fail $message
    }
    set slope [one_printed loop_gain_kick loop_slope]
    set preset [one_printed loop_gain_kick loop_preset_v]
    set rgate_on [tcl::mathfunc::min {*}[deck::printed loop_gain_kick rgate_on]]
    osc::figure loop_preset_v $preset
    osc::figure loop_slope_v_per_v $slope

    # PARTS BY .AC
    deck::write loop_gain_path loop_gain_path ".param vc_preset=$preset\n"
    deck::write loop_gain_amp loop_gain_amp
    foreach name {loop_gain_path loop_gain_amp} {
        if {[catch {deck::run $name} message]} {
            osc::fail $message
        }
    }
    lappend rgate_on {*}[deck::printed loop_gain_path rgate_on]
    osc::figure rgate_on [tcl::mathfunc::min {*}$rgate_on]
    set path [response [osc::load loop_gain_path.dat] path_re path_im]
    set table [osc::load loop_gain_amp.dat]
    set amp [response $table amp_re amp_im]
    set det [response $table det_re det_im]

    # MARGINS
    if {[catch {loopgain::compose $slope $amp $det $path} result]} {
        osc::fail $result
    }
    osc::figure loop_fc_khz [expr {[dict get $result fc] / 1e3}]
    osc::figure loop_pm_deg [dict get $result pm]
    osc::figure loop_gm_db [dict get $result gm]
    if {[dict get $result gm_bound]} {
        puts "loop gain margin: the phase stays above -180 degrees up to 1 GHz, so the margin is at least the figure"
    }
}
