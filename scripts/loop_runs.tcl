source [file join [file dirname [file normalize [info script]]] sweep_lib.tcl]

# Results of the closed-loop transients (make loop-runs): each run folder's
# loop_figures.txt, which the deck writes at its end
set columns {
    amp_before_v "Amplitude before (V)"
    amp_settled_v "Settled amplitude (V)"
    amp_peak_v "Peak amplitude (V)"
    overshoot_pct "Overshoot (%)"
    vox_peak_v "Peak varactor oxide (V)"
    settle_us "Settling to 2% (us)"
}

proc cell {figures name} {
    if {![dict exists $figures $name]} {
        return "-"
    }
    format %.4g [dict get $figures $name]
}

sweep::main {
    set options [sweep::options $argv {out runs results}]
    set out [dict get $options out]
    set record [sweep::read_record [file join $out run.txt]]
    set times [sweep::read_times [file join $out time.txt]]

    set text "# Closed-loop transients\n\n"
    set failures {}
    foreach {run bench} [split [dict get $options runs] ,] {
        if {![dict exists $times $run]} {
            sweep::fail "[file join $out time.txt]: no run $run"
        }
        set root [file join $out $run spec $bench]
        set folders [lsort [glob -nocomplain -types d -directory $root *]]
        if {![llength $folders]} {
            lappend failures "$run: no run folder under $root"
            continue
        }
        set rows {}
        set names {}
        foreach folder $folders {
            set path [file join $folder loop_figures.txt]
            if {![file exists $path]} {
                set errors [sweep::simulator_errors [file join $folder run.log]]
                lappend failures "$run, [file tail $folder]: no figures[expr {[llength $errors] ? ", [lindex $errors 0]" : ""}]"
                continue
            }
            set figures [dict get [sweep::read_post $path] figures]
            foreach {name label} $columns {
                if {[dict exists $figures $name] && $name ni $names} {
                    lappend names $name
                }
            }
            lappend rows [list [file tail $folder] $figures]
        }
        if {![llength $rows]} {
            continue
        }
        set header [list Run]
        foreach {name label} $columns {
            if {$name in $names} {
                lappend header $label
            }
        }
        set table {}
        foreach row $rows {
            lassign $row label figures
            set line [list $label]
            foreach {name -} $columns {
                if {$name in $names} {
                    lappend line [cell $figures $name]
                }
            }
            lappend table $line
        }
        append text "## $run ($bench)\n\n" [sweep::table $header $table] \n
    }
    append text [sweep::failure_list $failures "Every run printed its figures."] \n
    append text [sweep::run_section $record $times]
    sweep::finish [dict get $options results] $text $failures
}
