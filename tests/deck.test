source [file join $::project benches lib deck.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A root of its own with a benches folder, and a run folder beside it
proc setup_root {} {
    set root [file join [scratch] root]
    set folder [file join [scratch] run]
    file mkdir [file join $root benches] $folder
    return [list $root $folder]
}

case "deck gets the models and cells first, absolute includes and the points" {
    lassign [setup_root] root folder
    set channel [open [file join $root benches source.sp] w]
    puts -nonewline $channel "title line\n.include ../cells/top.spice\n.include fixture.spice\n.control\n* POINTS\n.endc\n.end\n"
    close $channel
    deck::setup $root $folder /models/header.spice /run/cells.spice
    deck::write source target "tran 1p 1n\n"
    set expected "title line\n.include /models/header.spice\n.include /run/cells.spice\n"
    append expected ".include [file normalize [file join $root cells top.spice]]\n"
    append expected ".include [file normalize [file join $root benches fixture.spice]]\n"
    append expected ".control\ntran 1p 1n\n.endc\n.end\n\n"
    expect_equal [read_text [file join $folder target.sp]] $expected "deck text"
}

case "a missing source deck or a deck that ngspice rejects fails" {
    lassign [setup_root] root folder
    deck::setup $root $folder /models/header.spice /run/cells.spice
    expect_true {[catch {deck::write absent target}]} "missing source"
    set channel [open [file join $folder broken.sp] w]
    puts $channel "broken deck\nR1 a\n.tran 1n 1u\n.end"
    close $channel
    expect_true {[catch {deck::run broken} message] && [string match "broken failed: *" $message]} \
        "ngspice error: [expr {[info exists message] ? $message : {}}]"
    expect_equal [pwd] $::project "working folder kept"
}

case "printed values are read in order, and a garbled one fails" {
    lassign [setup_root] root folder
    deck::setup $root $folder /models/header.spice /run/cells.spice
    set channel [open [file join $folder printed.log] w]
    puts $channel "rgate_on = 4.000000e+00\nother = 1\nrgate_on_open = 9\n  rgate_on = 2\nrgate_on = 3.000000e+00"
    close $channel
    expect_equal [deck::printed printed rgate_on] {4.000000e+00 3.000000e+00} "values"
    expect_equal [deck::printed printed absent] {} "a name never printed"
    set channel [open [file join $folder garbled.log] w]
    puts $channel "rgate_on = 4\nrgate_on = four"
    close $channel
    expect_true {[catch {deck::printed garbled rgate_on} message] && [string match "*cannot read*four*" $message]} \
        "garbled: [expr {[info exists message] ? $message : {}}]"
    expect_true {[catch {deck::printed missing rgate_on}]} "missing log"
}
