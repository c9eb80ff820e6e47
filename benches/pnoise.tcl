# The phase-noise estimate runs as two decks, so that the closed loop's
# transients do not carry the open-loop copy, which would double their matrix.
# Each deck gets the corner's models and the blocks that signoff supplies.

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "pnoise: environment variable $name is not set"
        exit 1
    }
    return $::env($name)
}

# DECKS
set root [pwd]
set folder [setting SIGNOFF_DIR]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]

foreach name {pnoise_open pnoise_loop} {
    set channel [open [file join $root benches $name.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set text "[lindex $lines 0]\n.include $header\n.include $netlist\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set line ".include [file normalize [file join $root benches $path]]"
        }
        append text $line \n
    }
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel

    # RUN
    # ngspice writes its data files in the run folder. It can report an error
    # and still exit 0, so its log is read too.
    set log [file join $folder $name.log]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >$log 2>@1} message]
    cd $root
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$failed || [regexp -line {^(Error|ERROR)\b.*$} $output error]} {
        puts stderr "pnoise: $name failed: [expr {$failed ? $message : $error}] (see $log)"
        exit 1
    }
}

# FIGURES
if {[catch {exec [info nameofexecutable] [file join $root benches post pnoise.tcl] >@stdout 2>@stderr}]} {
    exit 1
}
