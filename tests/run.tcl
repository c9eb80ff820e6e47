set tests_folder [file dirname [file normalize [info script]]]
set project [file dirname $tests_folder]
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kowhai_tests_[pid]]
set passed 0
set failed 0
set failures {}

proc report {name ok message} {
    global passed failed failures
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        lappend failures $name
        puts "FAIL $name: $message"
    }
    flush stdout
}

cd $project
file mkdir $scratch_root

# Each test file runs in its own interpreter so that procs and variables of one
# file cannot mask a fault in another.
foreach path [lsort [glob -nocomplain -directory $tests_folder *.test]] {
    set file_name [file tail $path]
    set child [interp create]
    $child alias report report
    $child eval [list set ::project $project]
    $child eval [list set ::tests_folder $tests_folder]
    $child eval [list set ::scratch_root [file join $scratch_root [file rootname $file_name]]]
    $child eval [list set ::test_file [file rootname $file_name]]
    if {[catch {
        $child eval [list source [file join $tests_folder helpers.tcl]]
        $child eval [list source $path]
    } message]} {
        report "$file_name (loading)" 0 $message
    }
    interp delete $child
}

file delete -force $scratch_root

puts "tests: $passed passed, $failed failed"
if {$failed} {
    puts stderr "failed: [join $failures {, }]"
}
exit [expr {$failed ? 1 : 0}]
