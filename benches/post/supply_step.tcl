source [file join [file dirname [info script]] .. lib osc.tcl]

osc::main {
    set table [osc::load supply_step.dat]
    set time [osc::column $table time]

    # THE STEP
    # The supply must have reached its new value, so a deck that did not step
    # it fails here instead of passing.
    set supply [osc::column $table supply]
    set before [osc::window_mean $time $supply 10e-9 19e-9]
    set after [osc::window_mean $time $supply 0.9e-6 [lindex $time end]]
    osc::figure step_v [expr {$after - $before}]
    if {!($after - $before > 0.3)} {
        osc::fail [format "the supply moved by %.3g V, not a step of 0.3 V or more" [expr {$after - $before}]]
    }

    # GATE OXIDE
    # every gate oxide over the whole record, a dead core too
    set names [lsearch -all -inline -glob [dict keys $table] vox_*]
    if {![llength $names]} {
        osc::fail "no vox_* columns"
    }
    osc::figure step_oxide_peak_v [tcl::mathfunc::max {*}[lmap name $names {osc::peak_abs [osc::column $table $name]}]]

    # AMPLITUDE
    # a side, over the last 4 ns before the step and at the end of the record
    set vd [osc::column $table vd]
    osc::figure amp_before_v [expr {[osc::end_amplitude [lrange $time 0 [osc::bracket $time 19.5e-9]] \
        [lrange $vd 0 [osc::bracket $time 19.5e-9]] 4e-9] / 2}]
    osc::figure amp_after_v [expr {[osc::end_amplitude $time $vd 4e-9] / 2}]
}
