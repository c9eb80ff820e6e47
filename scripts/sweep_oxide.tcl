source [file join [file dirname [file normalize [info script]]] sweep_lib.tcl]

set figures {
    vox_peak_v "Pair and varactors"
    pair_oxide_peak_v "Pair"
    varactor_oxide_peak_v "Varactors"
}

proc fixed {value} {
    format %.3f $value
}

sweep::main {
    set options [sweep::options $argv {out runs corner samples limit results csv}]
    set out [dict get $options out]
    set corner [dict get $options corner]
    set runs [split [dict get $options runs] ,]
    set count [sweep::number [dict get $options samples] "--samples"]
    set limit [sweep::number [dict get $options limit] "--limit"]
    set record [sweep::read_record [file join $out run.txt]]
    set times [sweep::read_times [file join $out time.txt]]

    set failures {}
    set notes {}
    set rows {}
    set csv "run,temp_c,sample,[join [dict keys $figures] ,],status,reason\n"
    foreach run $runs {
        if {![dict exists $times $run]} {
            sweep::fail "[file join $out time.txt]: no run $run"
        }
        set status [dict get $times $run status]
        set before [llength $failures]
        set points [sweep::collect [file join $out $run] swing $corner]
        set temps [lsort -unique -real [lmap point $points {sweep::run_setting [dict get $point folder] temp}]]
        if {[llength $temps] != 1} {
            sweep::fail "$run ran at more than one temperature: [join $temps {, }] C"
        }
        set temp [lindex $temps 0]
        set samples {}
        set nominal {}
        foreach point $points {
            if {[dict get $point sample]} {
                lappend samples $point
            } else {
                lappend nominal $point
            }
        }
        if {[llength $nominal] > 1} {
            sweep::fail "$run has [llength $nominal] runs without mismatch"
        }
        if {[llength $samples] != $count} {
            sweep::fail "$run has [llength $samples] mismatch samples, expected $count"
        }

        # SAMPLES
        set values [dict create]
        foreach point [concat $nominal $samples] {
            set sample [dict get $point sample]
            set line [list $run $temp $sample]
            set reasons {}
            foreach figure [dict keys $figures] {
                lassign [sweep::result $point $figure swing.dat] kind value
                if {$kind eq "ok"} {
                    lappend line $value
                    if {$sample} {
                        dict lappend values $figure [list $sample $value]
                    } else {
                        dict set values nominal_$figure $value
                    }
                } else {
                    lappend line {}
                    lappend reasons $value
                    lappend failures "$run, sample $sample, $figure: $value"
                }
            }
            lappend line [expr {[llength $reasons] ? "failed" : "ok"}] [sweep::csv_field [join [lsort -unique $reasons] "; "]]
            append csv [join $line ,] \n
        }

        if {$status != 0} {
            set missed [sweep::missed_rows [file join $out $run.log]]
            foreach line $missed {
                lappend notes "$run: $line"
            }
            if {![llength $missed] && [llength $failures] == $before} {
                lappend failures "$run: signoff sim exited with $status, though every sample has its figures and\
                    no row missed; see [file join $out $run.log]"
            }
        }

        # STATISTICS
        foreach {figure label} $figures {
            set row [list "[format %g $temp] C" $label]
            if {[dict exists $values nominal_$figure]} {
                lappend row [fixed [dict get $values nominal_$figure]]
            } else {
                lappend row "not run"
            }
            if {![dict exists $values $figure] || [llength [dict get $values $figure]] < 2} {
                lappend rows [concat $row [lrepeat 5 "too few samples"]]
                continue
            }
            set pairs [dict get $values $figure]
            set statistics [sweep::statistics [lmap pair $pairs {lindex $pair 1}] $limit]
            set worst [lindex [sweep::extremes [lmap pair $pairs {lindex $pair 1}] [lmap pair $pairs {lindex $pair 0}]] 0]
            lappend row "[fixed [lindex $worst 0]] (sample [lindex $worst 1])" \
                [fixed [dict get $statistics mean]] [format %.1f [expr {1e3 * [dict get $statistics sigma]}]] \
                [fixed [dict get $statistics mean_3sigma]] "[dict get $statistics above] of [dict get $statistics count]"
            lappend rows $row
        }
    }
    sweep::write [dict get $options csv] $csv

    # RESULTS
    set text "## Gate oxide under mismatch\n\n"
    append text "Peak gate-oxide voltage of the core pair and the varactors from the swing bench, at the $corner corner,\
        band 3 and vtune 1.4 V, over $count fixed-seed mismatch samples, at the corner's own 100 C and at 0 C, where\
        the swing is largest. The nominal run has no mismatch. The limit is [format %g $limit] V.\n\n"
    append text [sweep::table [list Temperature Devices {Nominal (V)} {Worst (V)} {Mean (V)} {Sigma (mV)} \
        {Mean + 3 sigma (V)} "Over [format %g $limit] V"] $rows]
    append text \n
    if {[llength $notes]} {
        append text [sweep::bullets "signoff sim judged the locked rows that share these runs, and exited with 1 for these:" \
            $notes] \n
    }
    append text [sweep::failure_list $failures "Every run has its figures."]
    append text "\n### Mismatch run\n\n"
    append text [sweep::run_section $record $times]
    append text "\nThe samples are in [dict get $options csv].\n"
    sweep::finish [dict get $options results] $text $failures
}
