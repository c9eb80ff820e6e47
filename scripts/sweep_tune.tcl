set here [file dirname [file normalize [info script]]]
source [file join $here sweep_lib.tcl]
source [file join $here .. benches lib fit.tcl]

proc ghz {value} {
    if {$value eq ""} {
        return failed
    }
    format %.4f $value
}

proc volts {value} {
    format %.2f $value
}

# A peak at the bottom of the sweep has no rising part below it.
proc peak_text {peak bottom} {
    set text "[format %.3f [dict get $peak vtune]], [ghz [dict get $peak frequency]]"
    if {![dict get $peak refined] && [sweep::same [dict get $peak vtune] $bottom]} {
        append text ", none rising"
    }
    return $text
}

proc gain {value} {
    if {$value eq ""} {
        return ""
    }
    format %+.0f $value
}

# MODEL RUN
# The model's point driver in Icarus, as the model bench runs it. Returns the
# edge frequencies in GHz in the order of the points, after checking that the
# model's frequency output agrees with its equations.
proc run_model {folder model corner params_path points} {
    file mkdir $folder
    set points_path [file join $folder $corner.points]
    set text ""
    foreach point $points {
        append text [join $point " "] \n
    }
    sweep::write $points_path $text

    set image [file join $folder $corner.vvp]
    set log [file join $folder $corner.log]
    if {[catch {exec iverilog -g2012 -grelative-include -o $image "-DKOWHAI_VCO_PARAMS=\"$params_path\"" \
            [file join $model kowhai_vco.sv] [file join $model model_points.sv] >$log 2>@1} message]} {
        set errors [lsearch -all -inline -regexp [split [sweep::read_text $log] \n] {error|Error}]
        sweep::fail "iverilog at the $corner corner failed (see $log): [join [lrange $errors 0 1] {; }]"
    }
    set failed [catch {exec vvp -n $image +points=$points_path 2>@1} output]
    sweep::write $log $output\n
    if {$failed} {
        sweep::fail "the model's point driver at the $corner corner failed (see $log): [lindex [split $output \n] end]"
    }
    set params [dict get [sweep::read_params $params_path] params]
    set frequencies {}
    foreach point $points modelled [fit::read_points $output $points] {
        lassign $modelled edge output
        set equation [fit::frequency $params {*}$point]
        if {abs($output - $equation) > 1e-6 * $equation} {
            sweep::fail [format "the model gives %.9e Hz at band %d, vtune %s V where its equations give %.9e Hz" \
                $output {*}[lrange $point 0 1] $equation]
        }
        lappend frequencies [expr {$edge / 1e9}]
    }
    return $frequencies
}

sweep::main {
    set options [sweep::options $argv {out corners vtune lock model results csv}]
    set out [dict get $options out]
    set corners [split [dict get $options corners] ,]
    set vtunes [sweep::number_list [dict get $options vtune] "--vtune"]
    set lock [sweep::number [dict get $options lock] "--lock"]
    set model_folder [file normalize [dict get $options model]]
    set bands {0 1 2 3}
    set record [sweep::read_record [file join $out run.txt]]
    set times [sweep::read_times [file join $out time.txt]]

    # TRANSISTOR POINTS
    set data [dict create]
    set failures {}
    set supplies [dict create]
    foreach corner $corners {
        if {![dict exists $times $corner]} {
            sweep::fail "[file join $out time.txt]: no run of corner $corner"
        }
        set points [sweep::collect [file join $out $corner] tune_point $corner]
        if {[llength $points] != [llength $vtunes]} {
            sweep::fail "corner $corner has [llength $points] run folders, expected [llength $vtunes]"
        }
        set vdds [lsort -unique -real [lmap point $points {sweep::run_setting [dict get $point folder] vdd}]]
        if {[llength $vdds] != 1} {
            sweep::fail "corner $corner ran at more than one supply: [join $vdds {, }] V"
        }
        dict set supplies $corner [lindex $vdds 0]
        foreach band $bands {
            set frequencies {}
            foreach vtune $vtunes {
                set point [sweep::find $points [list vtune $vtune]]
                lassign [sweep::result $point f_b${band}_ghz tune_point_b$band.dat] kind value
                if {$kind eq "ok"} {
                    lappend frequencies $value
                } else {
                    lappend frequencies {}
                    lappend failures "transistors, $corner, band $band, vtune [volts $vtune] V: $value"
                }
            }
            dict set data $corner $band transistor $frequencies
        }
        set status [dict get $times $corner status]
        if {$status != 0 && ![llength [lsearch -all -glob $failures "transistors, $corner,*"]]} {
            lappend failures "transistors, $corner: signoff sim exited with $status, though every point has its\
                frequency; see [file join $out $corner.log]: [join [sweep::missed_rows [file join $out $corner.log]] {; }]"
        }
    }

    # MODEL POINTS
    # A corner whose model does not run is reported and the others go on. The
    # model may have moved on since the transistor runs, so its own commit is
    # noted.
    set model_notes [dict create]
    set model_state [sweep::git_state [list $model_folder [file join $here .. benches lib fit.tcl]]]
    foreach corner $corners {
        set params_path [file join $model_folder params $corner.svh]
        set vdd [dict get $supplies $corner]
        set points {}
        foreach band $bands {
            foreach vtune $vtunes {
                lappend points [list $band $vtune $vdd]
            }
        }
        if {[catch {
            dict set model_notes $corner [sweep::params_origin [dict get [sweep::read_params $params_path] comments]]
            set modelled [run_model [file join $out model] $model_folder $corner $params_path $points]
        } message details]} {
            if {[lindex [dict get $details -errorcode] 0] ni {SWEEP OSC}} {
                return -options $details $message
            }
            lappend failures "model, $corner: $message"
            set modelled [lrepeat [llength $points] {}]
        }
        set count [llength $vtunes]
        foreach band $bands {
            dict set data $corner $band model [lrange $modelled [expr {$band * $count}] [expr {($band + 1) * $count - 1}]]
        }
    }

    # ANALYSIS
    # Per corner and band, from the transistors and then the model: frequency
    # range, peak, Kvco at the bottom of the sweep and at both ends of the lock
    # range, and the model's worst deviation
    set labels [lmap vtune $vtunes {volts $vtune}]
    set top [lindex $vtunes end]
    set ends [list [lindex $vtunes 0] $lock [lindex $vtunes end-1]]
    set transistor_rows {}
    set model_rows {}
    foreach corner $corners {
        foreach band $bands {
            set transistor [dict get $data $corner $band transistor]
            set model [dict get $data $corner $band model]
            set segments [sweep::slopes $vtunes $transistor]
            dict set data $corner $band segments $segments
            set model_segments [sweep::slopes $vtunes $model]
            set row [list $corner $band]
            if {[llength [lsearch -all -exact $transistor {}]] == [llength $transistor]} {
                lappend transistor_rows [concat $row [lrepeat 6 "no point"]]
            } else {
                lassign [sweep::extremes $transistor $labels] high low
                lappend row "[ghz [lindex $low 0]] to [ghz [lindex $high 0]]"
                lappend row [peak_text [sweep::peak $vtunes $transistor] [lindex $vtunes 0]]
                set runs [lmap run [sweep::rising_runs $segments] {
                    string cat "[volts [lindex $run 0]] to [volts [lindex $run 1]] V"
                }]
                lappend row [expr {[llength $runs] ? [join $runs {, }] : "none"}]
                foreach v0 $ends {
                    lappend row [gain [sweep::segment_slope $segments $v0]]
                }
                lappend transistor_rows $row
            }
            set row [list $corner $band]
            if {[llength [lsearch -all -exact $model {}]] == [llength $model]} {
                lappend model_rows [concat $row [lrepeat 4 "not run"]]
            } else {
                lappend row [peak_text [sweep::peak $vtunes $model] [lindex $vtunes 0]]
                foreach v0 [lrange $ends 1 end] {
                    lappend row [gain [sweep::segment_slope $model_segments $v0]]
                }
                lassign [sweep::worst_deviation [lmap label $labels f $transistor m $model {list $label $f $m}]] \
                    deviation where
                lappend row [format "%+.2f%% at %s V" $deviation $where]
                lappend model_rows $row
            }
        }
    }

    # LOCK RANGE
    # The bands' coverage over the lock range, the flattest Kvco in it, and the
    # lowest tuning voltage above which every segment at every corner falls
    set floor [lindex $vtunes 0]
    foreach corner $corners {
        foreach band $bands {
            set below [sweep::rising_below [dict get $data $corner $band segments]]
            if {$below ne "" && $below > $floor} {
                set floor $below
            }
        }
    }
    set lock_rows {}
    foreach corner $corners {
        set ranges {}
        set flattest {}
        set steepest {}
        foreach band $bands {
            set kept {}
            foreach vtune $vtunes frequency [dict get $data $corner $band transistor] {
                if {$vtune >= $lock - 1e-9 && $frequency ne ""} {
                    lappend kept $frequency
                }
            }
            if {![llength $kept]} {
                set ranges {}
                break
            }
            lappend ranges [list [tcl::mathfunc::min {*}$kept] [tcl::mathfunc::max {*}$kept]]
            foreach segment [dict get $data $corner $band segments] {
                lassign $segment v0 v1 slope
                if {$v0 < $lock - 1e-9 || $slope eq ""} {
                    continue
                }
                set where "band $band, [volts $v0] to [volts $v1] V"
                if {$flattest eq "" || abs($slope) < abs([lindex $flattest 0])} {
                    set flattest [list $slope $where]
                }
                if {$steepest eq "" || abs($slope) > abs([lindex $steepest 0])} {
                    set steepest [list $slope $where]
                }
            }
        }
        if {![llength $ranges] || $flattest eq ""} {
            lappend lock_rows [list $corner "no point" "no point" "no point" "no point" "no point"]
            continue
        }
        set coverage [sweep::coverage $ranges]
        lappend lock_rows [list $corner [ghz [dict get $coverage low]] [ghz [dict get $coverage high]] \
            [format %.1f [dict get $coverage overlap]] "[gain [lindex $flattest 0]] ([lindex $flattest 1])" \
            "[gain [lindex $steepest 0]] ([lindex $steepest 1])"]
    }

    # CSV
    # One line a point; the slope is that of the segment up to the next point.
    set csv "corner,vdd_v,band,vtune_v,f_ghz,model_f_ghz,deviation_pct,kvco_mhz_per_v,status,reason\n"
    foreach corner $corners {
        foreach band $bands {
            set slopes [concat [lmap segment [dict get $data $corner $band segments] {lindex $segment 2}] {{}}]
            foreach vtune $vtunes frequency [dict get $data $corner $band transistor] \
                    model [dict get $data $corner $band model] slope $slopes {
                set deviation ""
                if {$frequency ne "" && $model ne ""} {
                    set deviation [format %.4f [expr {($model - $frequency) / $frequency * 100}]]
                }
                set reason [lsearch -inline -glob $failures "transistors, $corner, band $band, vtune [volts $vtune] V:*"]
                set reason [regsub {^[^:]*: } $reason {}]
                set status [expr {$frequency eq "" ? "failed" : "ok"}]
                if {$slope ne ""} {
                    set slope [format %.2f $slope]
                }
                append csv [join [list $corner [dict get $supplies $corner] $band $vtune $frequency $model $deviation \
                    $slope $status [sweep::csv_field $reason]] ,] \n
            }
        }
    }
    sweep::write [dict get $options csv] $csv

    # RESULTS
    set text "## Tuning\n\n"
    append text "Frequency of every band at [llength $vtunes] tuning voltages from [volts [lindex $vtunes 0]] to\
        [volts $top] V, at the [join $corners {, }] [expr {[llength $corners] > 1 ? "corners" : "corner"}],\
        each at its supply ([join [lmap corner $corners {string cat "[dict get $supplies $corner] V"}] {, }]).\
        The tune_point bench kicks the tank with 0.2 pC and runs 40 ns at a 4 ps step after the amplitude loop is preset, and the frequency is that\
        of the settled cycles at the end of the record, as in the tune bench. Pair, tail, tank, buffer and amp_loop are\
        simulated from their extractions with merged fingers, gate_bias from its schematic. Kvco is the slope\
        between neighbouring points, named by the segment. The peak is the vertex of the parabola through the\
        highest point and its neighbours, and Kvco is positive below it.\n\n"
    set header [list Corner Band {Frequency (GHz)} {Peak (V, GHz)} {Rising on the grid}]
    foreach v0 $ends {
        lappend header "Kvco [volts $v0] to [volts [expr {$v0 + [lindex $vtunes 1] - [lindex $vtunes 0]}]] V"
    }
    append text [sweep::table $header $transistor_rows]
    append text "\nKvco is in MHz/V. Every segment at every corner falls from [volts $floor] V up. Over the lock\
        range, [volts $lock] to [volts $top] V, the bands cover:\n\n"
    append text [sweep::table {Corner {Lowest (GHz)} {Highest (GHz)} {Least overlap (MHz)} {Flattest Kvco (MHz/V)} \
        {Steepest Kvco (MHz/V)}} \
        $lock_rows]
    append text "\nThe model is model/kowhai_vco.sv with each corner's parameter file, run through\
        model/model_points.sv in Icarus at the same points, its frequency timed from its edges. The deviation is\
        the model's less the transistors', over the whole sweep.\n\n"
    set header [list Corner Band {Model's peak (V, GHz)}]
    foreach v0 [lrange $ends 1 end] {
        lappend header "Model's Kvco [volts $v0] to [volts [expr {$v0 + [lindex $vtunes 1] - [lindex $vtunes 0]}]] V"
    }
    lappend header {Worst deviation}
    append text [sweep::table $header $model_rows]
    append text \n
    lassign $model_state model_commit model_changed
    append text "The model ran at commit $model_commit"
    if {[llength $model_changed]} {
        append text ", with these of its files changed from it: [join [lmap line $model_changed {string cat `[lindex $line end]`}] {, }]"
    } else {
        append text ", with its files and benches/lib/fit.tcl as committed"
    }
    append text ". Its parameter files say:\n\n"
    foreach corner $corners {
        if {[dict exists $model_notes $corner]} {
            append text "- model/params/$corner.svh: [dict get $model_notes $corner]\n"
        } else {
            append text "- model/params/$corner.svh: not read\n"
        }
    }
    append text \n

    # FAILURES
    append text [sweep::failure_list $failures "Every transistor and model point has its frequency."]
    append text \n

    # RUN
    append text "### Tuning run\n\n"
    append text [sweep::run_section $record $times]
    append text "\nThe points are in [dict get $options csv].\n"
    sweep::finish [dict get $options results] $text $failures
}
