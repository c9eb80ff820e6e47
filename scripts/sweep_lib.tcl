namespace eval sweep {
    variable number_pattern {^[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ERRORS AND NUMBERS

proc sweep::fail {message} {
    return -code error -errorcode SWEEP $message
}

proc sweep::number {text what} {
    variable number_pattern
    set text [string trim $text]
    if {![regexp $number_pattern $text] || abs(double($text)) == Inf} {
        fail "$what: \"$text\" is not a number"
    }
    return $text
}

proc sweep::number_list {text what} {
    set values [lmap item [split $text ,] {number $item $what}]
    if {![llength $values]} {
        fail "$what: no values"
    }
    return $values
}

proc sweep::same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(1.0, abs($a), abs($b))}
}

# FILES

proc sweep::read_text {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sweep::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

proc sweep::bullets {heading items} {
    set text "$heading\n\n"
    foreach item $items {
        append text "- $item\n"
    }
    return $text
}

# The failures as a list under their heading, or the given sentence when there
# are none
proc sweep::failure_list {failures none} {
    if {![llength $failures]} {
        return "$none\n"
    }
    bullets Failures: $failures
}

# Writes the results and fails when any point did
proc sweep::finish {path text failures} {
    write $path $text
    if {[llength $failures]} {
        fail "[llength $failures] failures, listed in $path"
    }
}

# POST LOGS

# A post log holds the post script's figures ("name = number") and, on the
# same stream, its complaints. A figure line whose value is not a number is
# garbled.
proc sweep::read_post {path} {
    set text [read_text $path]
    set figures [dict create]
    set notes {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^([A-Za-z][A-Za-z0-9_]*) = (.*)$} $line -> name value]} {
            set value [number $value "$path line $line_number, $name"]
            if {[dict exists $figures $name]} {
                fail "$path line $line_number: $name printed twice"
            }
            dict set figures $name $value
        } else {
            lappend notes $line
        }
    }
    if {![dict size $figures] && ![llength $notes]} {
        fail "$path: empty"
    }
    dict create figures $figures notes $notes
}

# RUN FOLDERS

# signoff names a run folder CORNER_NAME_VALUE..., with _sample_N for a
# mismatch sample.
proc sweep::parse_folder {name corner} {
    if {$name eq $corner} {
        return [dict create parameters {} sample 0]
    }
    if {[string first ${corner}_ $name] != 0} {
        fail "run folder $name is not of corner $corner"
    }
    set tokens [split [string range $name [string length $corner]+1 end] _]
    if {[llength $tokens] % 2} {
        fail "run folder $name: cannot split [join $tokens _] into names and values"
    }
    set parameters [dict create]
    set sample 0
    foreach {key value} $tokens {
        set value [number $value "run folder $name, $key"]
        if {$key eq "sample"} {
            set sample $value
        } else {
            dict set parameters $key $value
        }
    }
    dict create parameters $parameters sample $sample
}

# Every run folder of a bench at a corner, read into a point: its parameters,
# sample, figures and complaints. A run whose post script never ran keeps the
# simulator's error lines as its complaints.
proc sweep::collect {out bench corner} {
    set root [file join $out spec $bench]
    if {![file isdirectory $root]} {
        fail "$root: no such folder"
    }
    set points {}
    foreach folder [lsort [glob -nocomplain -types d -directory $root $corner ${corner}_*]] {
        set point [parse_folder [file tail $folder] $corner]
        dict set point folder $folder
        set post [file join $folder post.log]
        if {[file exists $post]} {
            set point [dict merge $point [read_post $post]]
        } else {
            set errors [simulator_errors [file join $folder run.log]]
            if {![llength $errors]} {
                fail "$folder: no post.log and no error in run.log"
            }
            dict set point figures {}
            dict set point notes [list "simulation failed: [lindex $errors 0]"]
        }
        lappend points $point
    }
    if {![llength $points]} {
        fail "$root: no run folders of corner $corner"
    }
    return $points
}

proc sweep::simulator_errors {path} {
    if {![file isfile $path]} {
        return {}
    }
    set lines [split [read_text $path] \n]
    lsearch -all -inline -regexp -nocase $lines {error|abort|timestep too small}
}

# A setting that signoff wrote into the run's deck: the temperature of its
# .temp card, or a parameter of a .param card of its own. signoff writes some
# twice, so every copy must agree.
proc sweep::run_setting {folder name} {
    set path [file join $folder run.sp]
    if {$name eq "temp"} {
        set pattern {^\.temp\s+(\S+)\s*$}
    } else {
        set pattern "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$"
    }
    set values [lmap {line value} [regexp -all -inline -line $pattern [read_text $path]] {
        number $value "$path, $name"
    }]
    if {![llength $values]} {
        fail "$path: no setting of $name"
    }
    foreach value $values {
        if {![same $value [lindex $values 0]]} {
            fail "$path: $name is set to [join $values { and }]"
        }
    }
    lindex $values 0
}

proc sweep::find {points parameters {sample 0}} {
    set found {}
    foreach point $points {
        if {![same [dict get $point sample] $sample]} {
            continue
        }
        set match 1
        dict for {key value} $parameters {
            if {![dict exists $point parameters $key] || ![same [dict get $point parameters $key] $value]} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend found $point
        }
    }
    set where [join [lmap {key value} $parameters {string cat $key=$value}] { }]
    if {$sample} {
        append where " sample $sample"
    }
    if {![llength $found]} {
        fail "no run at $where"
    }
    if {[llength $found] > 1} {
        fail "[llength $found] runs at $where"
    }
    lindex $found 0
}

# A figure of a point, or the reason it is missing: the complaints that name
# the label, else every complaint. A missing figure with no complaint at all
# means the log is garbled.
proc sweep::result {point figure {label {}}} {
    if {[dict exists $point figures $figure]} {
        return [list ok [dict get $point figures $figure]]
    }
    set notes [dict get $point notes]
    if {$label ne ""} {
        set named [lsearch -all -inline -glob $notes *$label*]
        if {[llength $named]} {
            set notes $named
        }
    }
    if {![llength $notes]} {
        fail "[dict get $point folder]: no $figure and no reason given"
    }
    list failed [join $notes "; "]
}

# TIMES AND RUN RECORDS

# Lines of /usr/bin/time -f "LABEL %x %e %U %S". time also writes its own
# line before a command that failed, and the status is read from %x.
proc sweep::read_times {path} {
    set times [dict create]
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        if {[string trim $line] eq ""
                || [regexp {^Command (exited with non-zero status|terminated by signal) [0-9]+$} $line]} {
            continue
        }
        if {[llength $line] != 5} {
            fail "$path line $line_number: expected a label, exit status, wall, user and system time: $line"
        }
        lassign $line label status wall user system
        foreach value [list $status $wall $user $system] {
            number $value "$path line $line_number"
        }
        if {[dict exists $times $label]} {
            fail "$path line $line_number: $label timed twice"
        }
        dict set times $label [dict create status $status wall $wall cpu [expr {$user + $system}]]
    }
    if {![dict size $times]} {
        fail "$path: empty"
    }
    return $times
}

proc sweep::read_record {path} {
    set record [dict create commit {} changed {} commands {}]
    foreach line [split [string trimright [read_text $path] \n] \n] {
        if {![regexp {^(commit|changed|command) (.*)$} $line -> key value]} {
            fail "$path: unknown line: $line"
        }
        switch $key {
            commit {dict set record commit $value}
            changed {dict lappend record changed $value}
            command {dict lappend record commands $value}
        }
    }
    if {[dict get $record commit] eq ""} {
        fail "$path: no commit"
    }
    if {![llength [dict get $record commands]]} {
        fail "$path: no command"
    }
    return $record
}

# The commit checked out now, and the files under paths that differ from it
proc sweep::git_state {paths} {
    set commit [exec git rev-parse --short HEAD]
    set changed {}
    foreach line [split [exec git status --porcelain --untracked-files=all -- {*}$paths] \n] {
        if {[string trim $line] ne ""} {
            lappend changed [string trim $line]
        }
    }
    list $commit $changed
}

proc sweep::duration {seconds} {
    set seconds [expr {round($seconds)}]
    if {$seconds < 60} {
        return "$seconds s"
    }
    format "%d min %02d s" [expr {$seconds / 60}] [expr {$seconds % 60}]
}

# The locked rows that signoff sim judged missed or could not judge on the
# runs it made, from its log. Any of them makes it exit with 1.
proc sweep::missed_rows {path} {
    lsearch -all -inline -regexp [split [read_text $path] \n] {^row [A-Za-z0-9_]+, (missed|not measured)}
}

# The run's section of a results file: commit, files changed from it,
# commands, and the time of each timed step
proc sweep::run_section {record times} {
    set text "Run at commit [dict get $record commit]"
    set changed [dict get $record changed]
    if {[llength $changed]} {
        append text ", with [llength $changed] of the files it reads changed from it or not yet committed:\
            [join [lmap line $changed {string cat `[lindex $line end]`}] {, }]"
    } else {
        append text ", with none of the files it reads changed from it"
    }
    append text ". The commands were:\n\n"
    foreach command [dict get $record commands] {
        append text "    $command\n"
    }
    append text \n
    set rows {}
    set wall 0.0
    set cpu 0.0
    dict for {label time} $times {
        lappend rows [list $label [duration [dict get $time wall]] [duration [dict get $time cpu]] [dict get $time status]]
        set wall [expr {$wall + [dict get $time wall]}]
        set cpu [expr {$cpu + [dict get $time cpu]}]
    }
    if {[llength $rows] > 1} {
        lappend rows [list all [duration $wall] [duration $cpu] ""]
    }
    append text [table {Step {Wall time} {CPU time} {Exit status}} $rows]
}

# TUNING

# Tuning gain between neighbouring points, in MHz/V from frequencies in GHz.
# A failed point has an empty frequency and leaves the two segments beside it
# empty too.
proc sweep::slopes {vtunes frequencies} {
    if {[llength $vtunes] != [llength $frequencies]} {
        fail "slopes: [llength $vtunes] tuning voltages but [llength $frequencies] frequencies"
    }
    if {[llength $vtunes] < 2} {
        fail "slopes: need at least 2 points, have [llength $vtunes]"
    }
    set segments {}
    foreach v0 [lrange $vtunes 0 end-1] v1 [lrange $vtunes 1 end] \
            f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {!($v1 > $v0)} {
            fail "slopes: tuning voltages do not increase at $v0 and $v1"
        }
        if {$f0 eq "" || $f1 eq ""} {
            lappend segments [list $v0 $v1 {}]
        } else {
            lappend segments [list $v0 $v1 [expr {($f1 - $f0) * 1e3 / ($v1 - $v0)}]]
        }
    }
    return $segments
}

# The runs of neighbouring segments where the frequency rises with vtune, as
# {from to} pairs
proc sweep::rising_runs {segments} {
    set runs {}
    set start {}
    foreach segment $segments {
        lassign $segment v0 v1 slope
        if {$slope ne "" && $slope > 0} {
            if {$start eq ""} {
                set start $v0
            }
            set end $v1
        } elseif {$start ne ""} {
            lappend runs [list $start $end]
            set start {}
        }
    }
    if {$start ne ""} {
        lappend runs [list $start $end]
    }
    return $runs
}

# The tuning voltage below which some segment rises: the top of the highest
# rising segment, or empty where the frequency falls everywhere
proc sweep::rising_below {segments} {
    set runs [rising_runs $segments]
    if {![llength $runs]} {
        return {}
    }
    lindex $runs end 1
}

# The peak of a tuning curve: the vertex of the parabola through the highest
# point and its neighbours (the first or last three where it is at an end),
# kept to the sweep. Without three points around the highest, or with no
# downward curvature, the highest point itself.
proc sweep::peak {vtunes frequencies} {
    if {[llength $vtunes] != [llength $frequencies]} {
        fail "peak: [llength $vtunes] tuning voltages but [llength $frequencies] frequencies"
    }
    set n [llength $vtunes]
    set top {}
    for {set i 0} {$i < $n} {incr i} {
        set frequency [lindex $frequencies $i]
        if {$frequency ne "" && ($top eq "" || $frequency > [lindex $frequencies $top])} {
            set top $i
        }
    }
    if {$top eq ""} {
        fail "peak: no frequencies"
    }
    set result [dict create vtune [lindex $vtunes $top] frequency [lindex $frequencies $top] refined 0]
    if {$n < 3} {
        return $result
    }
    set first [expr {min(max($top - 1, 0), $n - 3)}]
    lassign [lrange $vtunes $first $first+2] v0 v1 v2
    lassign [lrange $frequencies $first $first+2] f0 f1 f2
    if {"" in [list $f0 $f1 $f2]} {
        return $result
    }
    set slope01 [expr {($f1 - $f0) / ($v1 - $v0)}]
    set slope12 [expr {($f2 - $f1) / ($v2 - $v1)}]
    set curvature [expr {($slope12 - $slope01) / ($v2 - $v0)}]
    if {!($curvature < 0)} {
        return $result
    }
    set vertex [expr {($v0 + $v1) / 2.0 - $slope01 / (2 * $curvature)}]
    if {$vertex < [lindex $vtunes 0] || $vertex > [lindex $vtunes end]} {
        return $result
    }
    set frequency [expr {$f0 + $slope01 * ($vertex - $v0) + $curvature * ($vertex - $v0) * ($vertex - $v1)}]
    dict create vtune $vertex frequency $frequency refined 1
}

# The slope of the segment that starts at v0
proc sweep::segment_slope {segments v0} {
    foreach segment $segments {
        if {[same [lindex $segment 0] $v0]} {
            return [lindex $segment 2]
        }
    }
    fail "no segment starts at $v0 V"
}

# Coverage of the bands from their frequency ranges {low high}, band 0 (the
# highest) first: the lowest and highest frequency and the least overlap of
# neighbouring bands in MHz, negative for a gap
proc sweep::coverage {ranges} {
    if {[llength $ranges] < 2} {
        fail "coverage: need at least 2 bands, have [llength $ranges]"
    }
    set overlaps {}
    foreach upper [lrange $ranges 0 end-1] lower [lrange $ranges 1 end] {
        lappend overlaps [expr {([lindex $lower 1] - [lindex $upper 0]) * 1e3}]
    }
    dict create \
        low [tcl::mathfunc::min {*}[lmap range $ranges {lindex $range 0}]] \
        high [tcl::mathfunc::max {*}[lmap range $ranges {lindex $range 1}]] \
        overlap [tcl::mathfunc::min {*}$overlaps]
}

# Largest and smallest of a list with empty entries, and where each is
proc sweep::extremes {values labels} {
    if {[llength $values] != [llength $labels]} {
        fail "extremes: [llength $values] values but [llength $labels] labels"
    }
    set high {}
    set low {}
    foreach value $values label $labels {
        if {$value eq ""} {
            continue
        }
        if {$high eq "" || $value > [lindex $high 0]} {
            set high [list $value $label]
        }
        if {$low eq "" || $value < [lindex $low 0]} {
            set low [list $value $label]
        }
    }
    if {$high eq ""} {
        fail "extremes: no values"
    }
    list $high $low
}

# Deviation of the model from the transistors in percent, signed, at the
# point where its magnitude is largest. Points are {label transistor model},
# with an empty transistor or model for a failed one.
proc sweep::worst_deviation {points} {
    set worst {}
    foreach point $points {
        lassign $point label reference value
        if {$reference eq "" || $value eq ""} {
            continue
        }
        if {!($reference > 0)} {
            fail "worst_deviation: transistor frequency $reference at $label is not positive"
        }
        set deviation [expr {($value - $reference) / $reference * 100}]
        if {$worst eq "" || abs($deviation) > abs([lindex $worst 0])} {
            set worst [list $deviation $label]
        }
    }
    if {$worst eq ""} {
        fail "worst_deviation: no point with both frequencies"
    }
    return $worst
}

# MODEL PARAMETERS

# The localparams of a model parameter file, and its comment lines. F0_B0 to
# F0_B3 and KP must be there, and any other parameter the model's equations
# take is kept for them to check.
proc sweep::read_params {path} {
    set params [dict create]
    set comments {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^//\s*(.*)$} $line -> comment]} {
            lappend comments $comment
            continue
        }
        if {![regexp {^localparam\s+real\s+([A-Za-z][A-Za-z0-9_]*)\s*=\s*([^;]+);\s*(?://.*)?$} $line -> name value]} {
            fail "$path line $line_number is not a localparam real: $line"
        }
        if {[dict exists $params $name]} {
            fail "$path line $line_number: $name set twice"
        }
        dict set params $name [number $value "$path line $line_number, $name"]
    }
    foreach name {F0_B0 F0_B1 F0_B2 F0_B3 KP} {
        if {![dict exists $params $name]} {
            fail "$path: no $name"
        }
    }
    dict create params $params comments $comments
}

# The comment line of a parameter file that says where its values come from
proc sweep::params_origin {comments} {
    set line [lsearch -inline -regexp $comments {^(Fitted|Placeholder)}]
    if {$line eq ""} {
        set line [lindex $comments 0]
    }
    expr {$line eq "" ? "no comment" : $line}
}

# STATISTICS

proc sweep::statistics {values limit} {
    set n [llength $values]
    if {$n < 2} {
        fail "statistics: need at least 2 values, have $n"
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $n}]
    set squares 0.0
    set above 0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {$value > $limit} {
            incr above
        }
    }
    set sigma [expr {sqrt($squares / ($n - 1))}]
    dict create count $n mean $mean sigma $sigma \
        min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values] \
        above $above mean_3sigma [expr {$mean + 3 * $sigma}]
}

# HIGHEST TUNING VOLTAGE

# Walks up from start, which must be a point, to the first point over the
# limit. safe is the last point at or under it, over the first point above it
# and crossing the tuning voltage where the line between the two meets the
# limit. A failed point (an empty value) ends the walk, since nothing is known
# past it. Points may come in any order.
proc sweep::vtune_max {vtunes values limit start} {
    if {[llength $vtunes] != [llength $values]} {
        fail "vtune_max: [llength $vtunes] tuning voltages but [llength $values] values"
    }
    set pairs [lsort -real -index 0 [lmap v $vtunes y $values {list $v $y}]]
    set walk {}
    foreach pair $pairs {
        if {[lindex $pair 0] >= $start - 1e-9} {
            lappend walk $pair
        }
    }
    if {![llength $walk] || ![same [lindex $walk 0 0] $start]} {
        fail "vtune_max: no point at the start, $start V"
    }
    set previous {}
    foreach pair $walk {
        lassign $pair vtune value
        if {$value eq ""} {
            return [dict create kind failed safe [lindex $previous 0] over {} crossing {} failed $vtune]
        }
        if {$value > $limit} {
            if {![llength $previous]} {
                return [dict create kind start_over safe {} over $vtune crossing {} failed {}]
            }
            lassign $previous v0 y0
            set crossing [expr {$v0 + ($limit - $y0) * ($vtune - $v0) / ($value - $y0)}]
            return [dict create kind crossed safe $v0 over $vtune crossing $crossing failed {}]
        }
        set previous $pair
    }
    dict create kind never safe [lindex $previous 0] over {} crossing {} failed {}
}

# MARKDOWN

proc sweep::table {header rows} {
    set text "| [join $header { | }] |\n"
    append text "|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            fail "table: a row has [llength $row] cells, the header [llength $header]"
        }
        append text "| [join $row { | }] |\n"
    }
    return $text
}

proc sweep::csv_field {text} {
    if {[regexp {[",\n]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

# A CSV file as a list of dicts keyed by its header, quoted fields allowed
proc sweep::read_csv {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} {
        fail "$path: empty"
    }
    set header [csv_split [lindex $lines 0] "$path line 1"]
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv_split $line "$path line $line_number"]
        if {[llength $fields] != [llength $header]} {
            fail "$path line $line_number has [llength $fields] fields, the header [llength $header]"
        }
        set row [dict create]
        foreach name $header field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        fail "$path: header but no rows"
    }
    return $rows
}

proc sweep::csv_split {line what} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $line $i]
        if {$quoted} {
            if {$character eq "\""} {
                if {[string index $line $i+1] eq "\""} {
                    append field \"
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $character
            }
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } elseif {$character eq "\"" && $field eq ""} {
            set quoted 1
        } else {
            append field $character
        }
    }
    if {$quoted} {
        fail "$what: a quoted field is not closed"
    }
    lappend fields $field
}

# OPTIONS AND MAIN

# Options as --name value pairs, every one required
proc sweep::options {arguments names} {
    if {[llength $arguments] % 2} {
        fail "options: [lindex $arguments end] has no value"
    }
    set options [dict create]
    foreach {key value} $arguments {
        set key [string trimleft $key -]
        if {$key ni $names} {
            fail "unknown option --$key (options are --[join $names {, --}])"
        }
        dict set options $key $value
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            fail "option --$name is missing"
        }
    }
    return $options
}

proc sweep::main {body} {
    if {[catch {uplevel #0 $body} message options]} {
        if {[lindex [dict get $options -errorcode] 0] in {SWEEP OSC}} {
            puts stderr "[file tail $::argv0]: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
    exit 0
}
