source [file join $::project benches lib osc.tcl]
source [file join $::tests_folder cases make_cases.tcl]

set ::cases_folder [file join $::tests_folder cases]
set ::scratch_count 0

# CASES

proc case {name body} {
    if {[catch {apply [list {} $body]} message]} {
        report "$::test_file: $name" 0 $message
    } else {
        report "$::test_file: $name" 1 ""
    }
}

proc scratch {} {
    set folder [file join $::scratch_root [incr ::scratch_count]]
    file mkdir $folder
    return $folder
}

proc copy_case {name} {
    set folder [scratch]
    foreach path [glob -directory [file join $::cases_folder $name] *] {
        file copy $path $folder
    }
    return $folder
}

proc rewrite_column {path name body} {
    set table [osc::read_table $path]
    dict set table $name [lmap value [dict get $table $name] {apply [list value $body] $value}]
    cases::write_table $path [dict keys $table] [dict values $table]
}

# CHECKS

proc expect_near {actual expected relative what} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $relative * abs($expected)} {
        error "$what: got $actual, expected $expected within [expr {$relative * 100}]%"
    }
}

proc expect_within {actual expected absolute what} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $absolute} {
        error "$what: got $actual, expected $expected within $absolute"
    }
}

proc expect_equal {actual expected what} {
    if {$actual ne $expected} {
        error "$what: got \"$actual\", expected \"$expected\""
    }
}

proc expect_true {condition what} {
    if {![uplevel 1 [list expr $condition]]} {
        error "$what: \"$condition\" does not hold"
    }
}

proc expect_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "expected an error matching \"$pattern\", got the value \"$message\""
    }
    if {![string match -nocase $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
    return $message
}

# POST SCRIPTS

proc run_post {bench folder {arguments {}} {settings {}}} {
    set defaults [dict create SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 SIGNOFF_VDD_LOW 1.62 \
        SIGNOFF_VDD_HIGH 1.98 SIGNOFF_TEMP 27 SIGNOFF_CORNER typical]
    set settings [dict merge $defaults $settings]
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    dict for {name value} $settings {
        if {$value ne "unset"} {
            set ::env($name) $value
        }
    }

    set output [file join [scratch] stdout]
    set errors [file rootname $output].stderr
    set status 0
    set failed [catch {
        exec [info nameofexecutable] [file join benches post $bench.tcl] {*}$arguments >$output 2>$errors
    } message options]

    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved

    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run $bench.tcl: $message"
        }
        set status [lindex $code 2]
    }

    set figures [dict create]
    set stray {}
    set channel [open $output r]
    set stdout [read $channel]
    close $channel
    set channel [open $errors r]
    set stderr [read $channel]
    close $channel
    foreach line [split [string trimright $stdout \n] \n] {
        if {[regexp {^([A-Za-z0-9_]+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                lappend stray "repeated: $line"
            }
            dict set figures $name $value
        } elseif {$line ne ""} {
            lappend stray $line
        }
    }
    dict create status $status figures $figures stray $stray stdout $stdout stderr $stderr
}

proc figure {result name} {
    if {![dict exists $result figures $name]} {
        error "no figure $name (status [dict get $result status], stderr: [string trim [dict get $result stderr]])"
    }
    dict get $result figures $name
}

proc expect_figure {result name expected relative} {
    expect_near [figure $result $name] $expected $relative $name
}

proc expect_no_figure {result args} {
    foreach name $args {
        if {[dict exists $result figures $name]} {
            error "figure $name printed although its measurement failed"
        }
    }
}

proc expect_clean {result} {
    if {[dict get $result status] != 0} {
        error "exit status [dict get $result status]: [string trim [dict get $result stderr]]"
    }
    expect_quiet $result
    if {[string trim [dict get $result stderr]] ne ""} {
        error "stderr not empty: [string trim [dict get $result stderr]]"
    }
}

proc expect_quiet {result} {
    if {[llength [dict get $result stray]]} {
        error "stdout has lines that are not figures: [dict get $result stray]"
    }
}

proc expect_voided {result {pattern *}} {
    if {[dict get $result status] == 0} {
        error "exit status 0, expected a failure"
    }
    expect_quiet $result
    if {![string match -nocase $pattern [dict get $result stderr]]} {
        error "stderr \"[string trim [dict get $result stderr]]\" does not match \"$pattern\""
    }
}

# Exit status 0 with a report on stderr: a measurement left out for a reason
# that the post script accepts, such as a dead core.
proc expect_noted {result pattern} {
    if {[dict get $result status] != 0} {
        error "exit status [dict get $result status]: [string trim [dict get $result stderr]]"
    }
    expect_quiet $result
    if {![string match -nocase $pattern [dict get $result stderr]]} {
        error "stderr \"[string trim [dict get $result stderr]]\" does not match \"$pattern\""
    }
}
