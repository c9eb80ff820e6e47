source [file join [file dirname [file normalize [info script]]] sweep_lib.tcl]

# Every gate-oxide figure of the swing bench; vox_peak_v is the larger of the
# pair's and the varactors'
set oxides {
    pair_oxide_peak_v Pair
    varactor_oxide_peak_v Varactors
    switch_oxide_peak_v "Bank switches"
    buffer_oxide_peak_v Buffer
}
set gate_figures {vox_peak_v switch_oxide_peak_v buffer_oxide_peak_v}

proc fixed {value} {
    if {$value eq ""} {
        return failed
    }
    format %.3f $value
}

proc volts {value} {
    format %.2f $value
}

sweep::main {
    set options [sweep::options $argv {out run corner bands vtune start limit results csv}]
    set out [dict get $options out]
    set run [dict get $options run]
    set corner [dict get $options corner]
    set bands [sweep::number_list [dict get $options bands] "--bands"]
    set vtunes [sweep::number_list [dict get $options vtune] "--vtune"]
    set start [sweep::number [dict get $options start] "--start"]
    set limit [sweep::number [dict get $options limit] "--limit"]
    set record [sweep::read_record [file join $out run.txt]]
    set times [sweep::read_times [file join $out time.txt]]

    set failures {}
    set notes {}
    if {![dict exists $times $run]} {
        sweep::fail "[file join $out time.txt]: no run $run"
    }
    set status [dict get $times $run status]
    set points [sweep::collect [file join $out $run] swing $corner]
    if {[llength $points] != [llength $bands] * [llength $vtunes]} {
        sweep::fail "$run has [llength $points] run folders, expected [expr {[llength $bands] * [llength $vtunes]}]"
    }
    set temps [lsort -unique -real [lmap point $points {sweep::run_setting [dict get $point folder] temp}]]
    set vdds [lsort -unique -real [lmap point $points {sweep::run_setting [dict get $point folder] vdd}]]
    if {[llength $temps] != 1 || [llength $vdds] != 1} {
        sweep::fail "$run ran at more than one temperature or supply"
    }

    # POINTS
    set csv "band,vtune_v,[join [concat $gate_figures [dict keys $oxides] amp_v] ,],largest_v,status,reason\n"
    set tables [dict create]
    set walks [dict create]
    set low_rail {}
    foreach band $bands {
        set rows {}
        set largest {}
        foreach vtune [lsort -real $vtunes] {
            set point [sweep::find $points [list band $band vtune $vtune]]
            set values [dict create]
            set reasons {}
            foreach figure [concat $gate_figures [dict keys $oxides] amp_v] {
                lassign [sweep::result $point $figure swing.dat] kind value
                dict set values $figure [expr {$kind eq "ok" ? $value : ""}]
                if {$kind ne "ok"} {
                    lappend reasons $value
                }
            }
            set gates [lmap figure $gate_figures {dict get $values $figure}]
            if {"" in $gates} {
                set worst {}
                lappend failures "band $band, vtune [volts $vtune] V: [join [lsort -unique $reasons] {; }]"
            } else {
                set worst [tcl::mathfunc::max {*}$gates]
                if {[llength $reasons]} {
                    lappend notes "band $band, vtune [volts $vtune] V: [join [lsort -unique $reasons] {; }]"
                }
            }
            if {[sweep::same $vtune 0]} {
                lappend low_rail [list $band $worst $values]
            }
            if {$vtune >= $start - 1e-9} {
                lappend largest $worst
            }
            set row [list [volts $vtune]]
            foreach figure [dict keys $oxides] {
                lappend row [fixed [dict get $values $figure]]
            }
            lappend row [fixed $worst] [fixed [dict get $values amp_v]]
            lappend rows $row
            set line [list $band $vtune]
            foreach figure [concat $gate_figures [dict keys $oxides] amp_v] {
                lappend line [dict get $values $figure]
            }
            lappend line $worst [expr {[llength $reasons] ? "incomplete" : "ok"}] \
                [sweep::csv_field [join [lsort -unique $reasons] "; "]]
            append csv [join $line ,] \n
        }
        dict set tables $band $rows
        set above [lmap vtune [lsort -real $vtunes] {expr {$vtune >= $start - 1e-9 ? $vtune : [continue]}}]
        dict set walks $band [sweep::vtune_max $above $largest $limit $start]
    }
    sweep::write [dict get $options csv] $csv

    # SUMMARY
    set summary {}
    set safe_all {}
    foreach band $bands {
        set walk [dict get $walks $band]
        set safe [dict get $walk safe]
        switch [dict get $walk kind] {
            crossed {
                set finding "over the limit at [volts [dict get $walk over]] V, crossing it near\
                    [format %.3f [dict get $walk crossing]] V"
            }
            never {
                set finding "at or under the limit up to [volts $safe] V, the top of the sweep"
            }
            start_over {
                set finding "over the limit already at [volts [dict get $walk over]] V"
            }
            failed {
                set finding "no oxide figure at [volts [dict get $walk failed]] V, so nothing is known above it"
            }
        }
        lappend summary [list $band [expr {$safe eq "" ? "none" : "[volts $safe] V"}] $finding]
        if {$safe eq ""} {
            set safe_all none
        } elseif {$safe_all ne "none" && ($safe_all eq "" || $safe < $safe_all)} {
            set safe_all $safe
        }
    }

    # RESULTS
    set text "## Highest safe tuning voltage\n\n"
    append text "Gate-oxide peaks from the swing bench at the $corner corner's process at [lindex $vdds 0] V and\
        [format %g [lindex $temps 0]] C, where the swing is largest, in bands [join $bands { and }], with vtune\
        swept from [volts $start] V up to the rail and at 0 V. The gate-oxide figures are the pair's and the\
        varactors', the bank switches' and the buffer's. The limit is [format %g $limit] V.\n\n"
    append text [sweep::table {Band {Highest safe vtune} Finding} $summary]
    append text \n
    if {$safe_all eq "none"} {
        append text "No tuning voltage from [volts $start] V up holds every gate oxide at or under the limit.\n\n"
    } else {
        append text "The highest vtune that keeps every gate oxide at or under [format %g $limit] V in every band\
            swept is [volts $safe_all] V.\n\n"
    }
    foreach item $low_rail {
        lassign $item band worst values
        append text "At vtune 0 V in band $band the largest gate oxide is [fixed $worst] V (pair\
            [fixed [dict get $values pair_oxide_peak_v]] V, varactors [fixed [dict get $values varactor_oxide_peak_v]] V).\n"
    }
    append text \n
    foreach band $bands {
        append text "### Band $band\n\n"
        append text [sweep::table [concat {{vtune (V)}} [lmap label [dict values $oxides] {string cat "$label (V)"}] \
            {{Largest (V)} {Amplitude a side (V)}}] [dict get $tables $band]]
        append text \n
    }
    if {$status != 0} {
        set missed [sweep::missed_rows [file join $out $run.log]]
        if {[llength $missed]} {
            append text [sweep::bullets "signoff sim judged the locked rows that share these runs, and exited with 1 for these:" \
                $missed] \n
        } elseif {![llength $failures] && ![llength $notes]} {
            lappend failures "signoff sim exited with $status, though every run has its figures and no row missed;\
                see [file join $out $run.log]"
        }
    }
    if {[llength $notes]} {
        append text [sweep::bullets "These runs have their oxide figures but not all the others:" $notes] \n
    }
    append text [sweep::failure_list $failures "Every run has its oxide figures."]
    append text "\n### Tuning voltage run\n\n"
    append text [sweep::run_section $record $times]
    append text "\nThe points are in [dict get $options csv].\n"
    sweep::finish [dict get $options results] $text $failures
}
