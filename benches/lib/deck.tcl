namespace eval deck {
    variable root
    variable folder
    variable header
    variable netlist
}

proc deck::setup {root_folder run_folder models cells} {
    variable root $root_folder
    variable folder $run_folder
    variable header $models
    variable netlist $cells
}

# Copies benches/SOURCE.sp into the run folder as TARGET.sp behind the
# corner's models and the blocks that signoff supplies, with its relative
# includes made absolute. A line "* POINTS" takes the text given for it.
proc deck::write {source target {points {}}} {
    variable root
    variable folder
    variable header
    variable netlist
    set channel [open [file join $root benches $source.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set text "[lindex $lines 0]\n.include $header\n.include $netlist\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set line ".include [file normalize [file join $root benches $path]]"
        }
        if {$line eq "* POINTS"} {
            append text $points
            continue
        }
        append text $line \n
    }
    set channel [open [file join $folder $target.sp] w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice writes its data files in the run folder. It can report an error and
# still exit 0, so its log is read too.
proc deck::run {name} {
    variable folder
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >$log 2>@1} message]
    cd $here
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$failed || [regexp -line {^(Error|ERROR)\b.*$} $output error]} {
        error "$name failed: [expr {$failed ? $message : $error}] (see $log)"
    }
}

# Values that a deck printed as "FIGURE = value", in the order printed
proc deck::printed {name figure} {
    variable folder
    set channel [open [file join $folder $name.log] r]
    set text [read $channel]
    close $channel
    set values {}
    foreach {line value} [regexp -all -inline -line "^$figure\\s*=\\s*(\\S+)\\s*$" $text] {
        if {![string is double -strict $value]} {
            error "$name: cannot read \"$line\""
        }
        lappend values $value
    }
    return $values
}
