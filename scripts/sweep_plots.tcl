set here [file dirname [file normalize [info script]]]
source [file join $here sweep_lib.tcl]
source [file join $here .. benches lib osc.tcl]

proc note {record command} {
    set text "$command at [dict get $record commit]"
    if {[llength [dict get $record changed]]} {
        append text " with uncommitted changes"
    }
    return $text
}

proc gnuplot_string {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

sweep::main {
    set options [sweep::options $argv {tuning buffer out}]
    set out [dict get $options out]
    set tuning [dict get $options tuning]
    set buffer [dict get $options buffer]

    # TUNING CURVES
    # One file a corner and band: vtune, transistor and model frequency in GHz,
    # with ? where a point failed
    set rows [sweep::read_csv [file join $tuning tuning.csv]]
    set curves [dict create]
    foreach row $rows {
        foreach name {corner band vtune_v f_ghz model_f_ghz} {
            if {![dict exists $row $name]} {
                sweep::fail "[file join $tuning tuning.csv]: no column $name"
            }
        }
        set line [list [sweep::number [dict get $row vtune_v] "vtune in tuning.csv"]]
        foreach name {f_ghz model_f_ghz} {
            set value [dict get $row $name]
            lappend line [expr {$value eq "" ? "?" : [sweep::number $value "$name in tuning.csv"]}]
        }
        dict lappend curves [dict get $row corner] [dict get $row band] $line
    }
    foreach corner {typical slow fast} {
        if {![dict exists $curves $corner]} {
            sweep::fail "[file join $tuning tuning.csv]: no points at the $corner corner"
        }
        set by_band [dict create]
        foreach {band line} [dict get $curves $corner] {
            dict lappend by_band $band $line
        }
        foreach band {0 1 2 3} {
            if {![dict exists $by_band $band]} {
                sweep::fail "[file join $tuning tuning.csv]: no points in band $band at the $corner corner"
            }
            set text "# vtune_v f_ghz model_f_ghz\n"
            foreach line [lsort -real -index 0 [dict get $by_band $band]] {
                append text [join $line " "] \n
            }
            sweep::write [file join $out tuning_${corner}_b$band.dat] $text
        }
    }

    # BUFFER WAVEFORM
    # The last four settled cycles, timed from a rising zero crossing of the
    # tank's differential voltage
    set points [sweep::collect $buffer buffer_wave typical]
    if {[llength $points] != 1} {
        sweep::fail "$buffer: [llength $points] buffer_wave runs, expected 1"
    }
    set point [lindex $points 0]
    foreach figure {f_ghz outp_mvpp outn_mvpp} {
        lassign [sweep::result $point $figure buffer_wave.dat] kind value
        if {$kind ne "ok"} {
            sweep::fail "buffer_wave has no $figure: $value"
        }
        set $figure $value
    }
    set table [osc::read_table [file join [dict get $point folder] buffer_wave.dat]]
    set time [osc::column $table time]
    set window [osc::settled $time [osc::column $table vd]]
    set crossings [dict get $window crossings]
    set t0 [lindex $crossings end-4]
    set t1 [lindex $crossings end]
    set text "# time_ns out_p_v out_n_v\n"
    foreach t $time p [osc::column $table outp] n [osc::column $table outn] {
        if {$t >= $t0 && $t <= $t1} {
            append text [format "%.5f %.5f %.5f\n" [expr {($t - $t0) * 1e9}] $p $n]
        }
    }
    sweep::write [file join $out buffer.dat] $text

    # LABELS
    set tune_record [sweep::read_record [file join $tuning run.txt]]
    set plot_record [sweep::read_record [file join $out run.txt]]
    set text ""
    append text "tuning_note = [gnuplot_string [note $tune_record {make tune-sweep}]]\n"
    append text "buffer_note = [gnuplot_string [note $plot_record {make plots}]]\n"
    append text [format "buffer_title = %s\n" [gnuplot_string [format \
        "Buffer output, typical, band 1, vtune 0.8 V, %.3f GHz, %.0f and %.0f mVpp" $f_ghz $outp_mvpp $outn_mvpp]]]
    sweep::write [file join $out labels.gp] $text
}
