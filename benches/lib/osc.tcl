namespace eval osc {
    variable dead {}
    variable number_pattern {^[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ERRORS

proc osc::fail {message {reason {}}} {
    return -code error -errorcode [list OSC {*}$reason] $message
}

proc osc::finite {x} {
    expr {[string is double -strict $x] && $x == $x && abs($x) < Inf}
}

proc osc::check_pair {x y what} {
    if {[llength $x] != [llength $y]} {
        fail "$what: scale has [llength $x] points but values have [llength $y]"
    }
    if {[llength $x] < 2} {
        fail "$what: need at least 2 points, have [llength $x]"
    }
}

# TABLES

# ngspice writes a complex vector as two adjacent columns under one name, so an
# adjacent pair in a frequency table is stored as NAME:re and NAME:im. With
# repeated_scale, the scale may come once more (wrdata of all vectors writes
# it again) and is dropped if it holds the same values.
proc osc::read_table {path {repeated_scale 0}} {
    variable number_pattern

    if {![file exists $path]} {
        fail "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: not a readable file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set line_number 0
    set header {}
    foreach line $lines {
        incr line_number
        set header [regexp -all -inline {\S+} $line]
        if {[llength $header]} {
            break
        }
    }
    if {![llength $header]} {
        fail "$path: empty file"
    }
    foreach name $header {
        if {[regexp $number_pattern $name]} {
            fail "$path: line $line_number is not a header of vector names (set wr_vecnames before wrdata)"
        }
    }

    set scale [lindex $header 0]
    set names [list $scale]
    set seen [dict create $scale 1]
    set is_frequency [string equal -nocase $scale frequency]
    set again {}
    for {set i 1} {$i < [llength $header]} {incr i} {
        set name [lindex $header $i]
        if {$repeated_scale && $name eq $scale && $again eq ""} {
            set again $scale:again
            lappend names $again
            continue
        }
        if {[dict exists $seen $name]} {
            fail "$path: duplicate column $name (set wr_singlescale before wrdata)"
        }
        dict set seen $name 1
        if {$is_frequency && $name eq [lindex $header $i+1]} {
            lappend names $name:re $name:im
            incr i
        } else {
            lappend names $name
        }
    }

    set width [llength $names]
    set header_line $line_number
    set rows 0
    foreach line [lrange $lines $header_line end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $width} {
            fail "$path: line $line_number has [llength $fields] fields, header has $width"
        }
        set i 0
        foreach field $fields {
            if {![regexp $number_pattern $field] || abs(double($field)) == Inf} {
                fail "$path: line $line_number: \"$field\" is not a number"
            }
            lappend column($i) $field
            incr i
        }
        incr rows
    }
    if {!$rows} {
        fail "$path: header but no data rows"
    }

    set previous [lindex $column(0) 0]
    set row 1
    foreach x [lrange $column(0) 1 end] {
        incr row
        if {$x <= $previous} {
            fail "$path: $scale is not strictly increasing at data row $row ($previous then $x)"
        }
        set previous $x
    }

    set table [dict create]
    set i 0
    foreach name $names {
        dict set table $name $column($i)
        incr i
    }
    if {$again ne ""} {
        foreach x [dict get $table $scale] y [dict get $table $again] {
            if {$x != $y} {
                fail "$path: the second $scale column differs from the first ($x and $y)"
            }
        }
        dict unset table $again
    }
    return $table
}

proc osc::column {table name} {
    if {[dict exists $table $name]} {
        return [dict get $table $name]
    }
    if {[dict exists $table $name:re]} {
        fail "column $name is complex; write mag($name), real($name) or imag($name) instead"
    }
    fail "no column $name (columns are [dict keys $table])"
}

proc osc::scale {table} {
    return [lindex [dict values $table] 0]
}

proc osc::magnitude {table name} {
    if {[dict exists $table $name:re] && ![dict exists $table $name]} {
        return [lmap re [dict get $table $name:re] im [dict get $table $name:im] {
            expr {hypot($re, $im)}
        }]
    }
    return [column $table $name]
}

# INTERPOLATION AND WINDOWS

proc osc::bracket {x x0} {
    set low 0
    set high [expr {[llength $x] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $x $middle] <= $x0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc osc::value_at {x y x0} {
    check_pair $x $y value_at
    set first [lindex $x 0]
    set last [lindex $x end]
    if {$x0 < $first || $x0 > $last} {
        fail "value_at: $x0 is outside the data ($first to $last)"
    }
    set i [bracket $x $x0]
    set xa [lindex $x $i]
    set xb [lindex $x $i+1]
    set ya [lindex $y $i]
    set yb [lindex $y $i+1]
    expr {$ya + ($yb - $ya) * ($x0 - $xa) / double($xb - $xa)}
}

proc osc::check_window {t t0 t1 what} {
    if {!($t0 < $t1)} {
        fail "$what: empty window $t0 to $t1"
    }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        fail "$what: window $t0 to $t1 is outside the data ([lindex $t 0] to [lindex $t end])"
    }
}

proc osc::window_mean {t y t0 t1} {
    check_pair $t $y window_mean
    check_window $t $t0 $t1 window_mean
    set previous_t $t0
    set previous_y [value_at $t $y $t0]
    set area 0.0
    set i [expr {[bracket $t $t0] + 1}]
    set n [llength $t]
    while {$i < $n && [lindex $t $i] < $t1} {
        set ti [lindex $t $i]
        set yi [lindex $y $i]
        set area [expr {$area + 0.5 * ($yi + $previous_y) * ($ti - $previous_t)}]
        set previous_t $ti
        set previous_y $yi
        incr i
    }
    set y1 [value_at $t $y $t1]
    set area [expr {$area + 0.5 * ($y1 + $previous_y) * ($t1 - $previous_t)}]
    expr {$area / ($t1 - $t0)}
}

proc osc::window_values {t y t0 t1} {
    set values [list [value_at $t $y $t0] [value_at $t $y $t1]]
    set i [expr {[bracket $t $t0] + 1}]
    set n [llength $t]
    while {$i < $n && [lindex $t $i] < $t1} {
        lappend values [lindex $y $i]
        incr i
    }
    return $values
}

proc osc::window_max {t y t0 t1} {
    check_pair $t $y window_max
    check_window $t $t0 $t1 window_max
    tcl::mathfunc::max {*}[window_values $t $y $t0 $t1]
}

proc osc::window_min {t y t0 t1} {
    check_pair $t $y window_min
    check_window $t $t0 $t1 window_min
    tcl::mathfunc::min {*}[window_values $t $y $t0 $t1]
}

proc osc::peak_abs {y} {
    if {![llength $y]} {
        fail "peak_abs: no data"
    }
    set peak 0.0
    foreach value $y {
        if {abs($value) > $peak} {
            set peak [expr {abs($value)}]
        }
    }
    return $peak
}

proc osc::mean {values} {
    if {![llength $values]} {
        fail "mean: no values"
    }
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

# CYCLES

proc osc::cycles {t v} {
    check_pair $t $v cycles
    set crossings {}
    set amplitudes {}
    set previous_t [lindex $t 0]
    set previous_v [lindex $v 0]
    set high $previous_v
    set low $previous_v
    foreach ti [lrange $t 1 end] vi [lrange $v 1 end] {
        if {$previous_v < 0 && $vi >= 0} {
            set crossing [expr {$previous_t - $previous_v * ($ti - $previous_t) / ($vi - $previous_v)}]
            if {[llength $crossings]} {
                lappend amplitudes [expr {0.5 * ($high - $low)}]
            }
            lappend crossings $crossing
            set high $vi
            set low $vi
        } elseif {$vi > $high} {
            set high $vi
        } elseif {$vi < $low} {
            set low $vi
        }
        set previous_t $ti
        set previous_v $vi
    }
    dict create crossings $crossings amplitudes $amplitudes
}

proc osc::spans {t y edges} {
    check_pair $t $y spans
    set spans {}
    set n [llength $t]
    set i [bracket $t [lindex $edges 0]]
    if {[lindex $t $i] < [lindex $edges 0]} {
        incr i
    }
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set high -Inf
        set low Inf
        while {$i < $n && [lindex $t $i] <= $stop} {
            set yi [lindex $y $i]
            if {$yi > $high} {
                set high $yi
            }
            if {$yi < $low} {
                set low $yi
            }
            incr i
        }
        if {$high == -Inf} {
            fail "spans: no sample between $start and $stop"
        }
        lappend spans [list $low $high]
    }
    return $spans
}

proc osc::settled {t v args} {
    set options [dict create -min_amplitude 0.6 -tolerance 0.03 -min_cycles 50 -history 10]
    if {[llength $args] % 2} {
        fail "settled: option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            fail "settled: unknown option $option (options are [dict keys $options])"
        }
        dict set options $option $value
    }
    set min_amplitude [dict get $options -min_amplitude]
    set tolerance [dict get $options -tolerance]
    set min_cycles [dict get $options -min_cycles]
    set history [dict get $options -history]

    set cycle_data [cycles $t $v]
    set crossings [dict get $cycle_data crossings]
    set amplitudes [dict get $cycle_data amplitudes]
    set n [llength $amplitudes]
    if {!$n} {
        fail "not oscillating: no full cycle ([llength $crossings] rising zero crossings)" DEAD
    }
    set largest [tcl::mathfunc::max {*}$amplitudes]
    if {$largest < $min_amplitude} {
        fail [format "not oscillating: largest cycle amplitude %.4g V is below %.4g V" $largest $min_amplitude] DEAD
    }

    set good {}
    set reference {}
    set sum 0.0
    for {set k 0} {$k < $n} {incr k} {
        set amplitude [lindex $amplitudes $k]
        if {$k < $history} {
            lappend good 0
            lappend reference {}
        } else {
            set average [expr {$sum / $history}]
            lappend reference $average
            lappend good [expr {$amplitude >= $min_amplitude
                && abs($amplitude - $average) <= $tolerance * $average}]
            set sum [expr {$sum - [lindex $amplitudes $k-$history]}]
        }
        set sum [expr {$sum + $amplitude}]
    }

    set first $n
    while {$first > 0 && [lindex $good $first-1]} {
        incr first -1
    }
    set count [expr {$n - $first}]
    if {$count < $min_cycles} {
        set last_amplitude [lindex $amplitudes end]
        set last_reference [lindex $reference end]
        if {$last_reference eq ""} {
            set detail "only $n cycles in the record"
        } else {
            set detail [format "last cycle %.4g V against %.4g V for the %d before it" \
                $last_amplitude $last_reference $history]
        }
        fail "not settled: $count settled cycles at the end of the record, need $min_cycles; $detail"
    }

    set run [lrange $crossings $first end]
    set t_first [lindex $run 0]
    set t_last [lindex $run end]
    dict create \
        t_first $t_first \
        t_last $t_last \
        count $count \
        frequency [expr {$count / ($t_last - $t_first)}] \
        amplitude [mean [lrange $amplitudes $first end]] \
        crossings $run
}

# Half the peak-to-peak span over the last span seconds of the record, whether
# or not the signal oscillates, so that a dead circuit reads near zero.
proc osc::end_amplitude {t v span} {
    check_pair $t $v end_amplitude
    set t1 [lindex $t end]
    set t0 [expr {$t1 - $span}]
    if {!($span > 0)} {
        fail "end_amplitude: span $span is not positive"
    }
    check_window $t $t0 $t1 end_amplitude
    set values [window_values $t $v $t0 $t1]
    expr {0.5 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}
}

# ENVELOPE

proc osc::half_peaks {t v} {
    check_pair $t $v half_peaks
    set peaks {}
    set started 0
    set previous_negative [expr {[lindex $v 0] < 0}]
    set peak 0.0
    set peak_time 0.0
    foreach ti [lrange $t 1 end] vi [lrange $v 1 end] {
        set negative [expr {$vi < 0}]
        if {$negative != $previous_negative} {
            if {$started} {
                lappend peaks [list $peak_time $peak]
            }
            set started 1
            set peak -1.0
            set previous_negative $negative
        }
        if {abs($vi) > $peak} {
            set peak [expr {abs($vi)}]
            set peak_time $ti
        }
    }
    return $peaks
}

# The crossing instant is interpolated linearly between the last half-cycle
# peak below the level and the first one at or above it.
proc osc::envelope_reach {t v t_from level} {
    set previous {}
    set largest 0.0
    foreach pair [half_peaks $t $v] {
        lassign $pair time peak
        if {$time < $t_from} {
            continue
        }
        if {$peak >= $level} {
            if {![llength $previous]} {
                return $time
            }
            lassign $previous previous_time previous_peak
            return [expr {$previous_time + ($level - $previous_peak)
                * ($time - $previous_time) / ($peak - $previous_peak)}]
        }
        set largest [expr {max($largest, $peak)}]
        set previous $pair
    }
    fail [format "envelope never reaches %.4g V after %.4g s (largest half-cycle peak %.4g V)" \
        $level $t_from $largest] UNREACHED
}

proc osc::t90 {t v t_kick final_diff {floor_diff 0.6}} {
    set level [expr {0.9 * max($final_diff, $floor_diff)}]
    expr {[envelope_reach $t $v $t_kick $level] - $t_kick}
}

proc osc::growth_rate {t v t_start t_stop} {
    set times {}
    set logs {}
    foreach pair [half_peaks $t $v] {
        lassign $pair time peak
        if {$time < $t_start || $time > $t_stop} {
            continue
        }
        if {$peak <= 0} {
            fail "growth_rate: zero half-cycle peak at $time s"
        }
        lappend times $time
        lappend logs [expr {log($peak)}]
    }
    set n [llength $times]
    if {$n < 4} {
        fail "growth_rate: $n half-cycle peaks between $t_start and $t_stop s, need 4"
    }
    set time_mean [mean $times]
    set log_mean [mean $logs]
    set sxy 0.0
    set sxx 0.0
    foreach time $times value $logs {
        set dx [expr {$time - $time_mean}]
        set sxy [expr {$sxy + $dx * ($value - $log_mean)}]
        set sxx [expr {$sxx + $dx * $dx}]
    }
    expr {$sxy / $sxx}
}

# SPECTRA

# A peak is a sample above its left neighbour whose next different value to the
# right is lower, so a flat top counts once. Its frequency and value come from
# the parabola through it and its two neighbours.
proc osc::peaks {f m f_lo f_hi} {
    check_pair $f $m peaks
    set n [llength $f]
    set found {}
    for {set i 1} {$i < $n - 1} {incr i} {
        set fi [lindex $f $i]
        if {$fi < $f_lo || $fi > $f_hi} {
            continue
        }
        set mi [lindex $m $i]
        if {!($mi > [lindex $m $i-1])} {
            continue
        }
        set j [expr {$i + 1}]
        while {$j < $n && [lindex $m $j] == $mi} {
            incr j
        }
        if {$j == $n || [lindex $m $j] > $mi} {
            continue
        }
        lappend found [refine $f $m $i]
    }
    return $found
}

proc osc::refine {f m i} {
    lassign [lrange $f $i-1 $i+1] x0 x1 x2
    lassign [lrange $m $i-1 $i+1] y0 y1 y2
    set peak [dict create frequency $x1 value $y1 index $i]
    set a [expr {($x1 - $x0) * ($y1 - $y2)}]
    set b [expr {($x1 - $x2) * ($y1 - $y0)}]
    if {$a == $b} {
        return $peak
    }
    set x [expr {$x1 - 0.5 * (($x1 - $x0) * $a - ($x1 - $x2) * $b) / ($a - $b)}]
    if {$x < $x0 || $x > $x2} {
        return $peak
    }
    set y [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
    dict create frequency $x value $y index $i
}

proc osc::bandwidth {f m peak} {
    check_pair $f $m bandwidth
    set level [expr {[dict get $peak value] / sqrt(2.0)}]
    set centre [dict get $peak index]
    set n [llength $f]

    set j $centre
    while {$j >= 0 && [lindex $m $j] >= $level} {
        incr j -1
    }
    if {$j < 0} {
        fail [format "bandwidth: lower -3 dB edge of the peak at %.6g Hz is below the data" [dict get $peak frequency]]
    }
    set low [interpolate_level $f $m $j [expr {$j + 1}] $level]

    set j $centre
    while {$j < $n && [lindex $m $j] >= $level} {
        incr j
    }
    if {$j == $n} {
        fail [format "bandwidth: upper -3 dB edge of the peak at %.6g Hz is above the data" [dict get $peak frequency]]
    }
    set high [interpolate_level $f $m [expr {$j - 1}] $j $level]

    dict create low $low high $high width [expr {$high - $low}]
}

proc osc::interpolate_level {f m a b level} {
    set fa [lindex $f $a]
    set ma [lindex $m $a]
    expr {$fa + ($level - $ma) * ([lindex $f $b] - $fa) / ([lindex $m $b] - $ma)}
}

# POST SCRIPTS

proc osc::bench {} {
    file rootname [file tail $::argv0]
}

proc osc::figure {name value} {
    if {![finite $value]} {
        fail "figure $name is not a finite number ($value)"
    }
    puts stdout [format "%s = %.10g" $name $value]
}

proc osc::complain {message} {
    puts stderr "[bench]: $message"
}

proc osc::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc osc::setting_number {name} {
    variable number_pattern
    set value [string trim [setting $name]]
    if {![regexp $number_pattern $value] || ![finite $value]} {
        fail "environment variable $name is not a number: \"$value\""
    }
    return $value
}

proc osc::run_folder {} {
    set folder [setting SIGNOFF_DIR]
    if {![file isdirectory $folder]} {
        fail "SIGNOFF_DIR $folder is not a folder"
    }
    return $folder
}

proc osc::load {name {repeated_scale 0}} {
    read_table [file join [run_folder] $name] $repeated_scale
}

proc osc::void {message} {
    variable failures
    complain $message
    incr failures
}

proc osc::report_error {message options} {
    if {[lindex [dict get $options -errorcode] 0] eq "OSC"} {
        void $message
    } else {
        void [dict get $options -errorinfo]
    }
}

# Runs one measurement: the figures it prints stay printed, and a failure is
# reported and counted so that later independent measurements still run. With
# dead_ok, a record that does not oscillate is reported and listed in dead but
# not counted, so that the figures printed for a dead circuit stand.
proc osc::attempt {label body {dead_ok 0}} {
    variable dead
    if {[catch {uplevel 1 $body} message options]} {
        if {$label ne "" && [string first $label $message] < 0} {
            set message "$label: $message"
        }
        if {$dead_ok && [dict get $options -errorcode] eq {OSC DEAD}} {
            complain "$message; its oscillation figures are left out"
            lappend dead $label
        } else {
            report_error $message $options
        }
        return 0
    }
    return 1
}

# A figure that depends on others: a void, or only a report where a record it
# needs did not oscillate.
proc osc::missing {message} {
    variable dead
    if {[llength $dead]} {
        complain "$message ([join $dead {, }] not oscillating)"
    } else {
        void $message
    }
}

proc osc::main {body} {
    variable failures 0
    if {[catch {uplevel #0 $body} message options]} {
        report_error $message $options
    }
    flush stdout
    exit [expr {$failures ? 1 : 0}]
}
