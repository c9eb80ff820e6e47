source [file join [file dirname [info script]] sweep_lib.tcl]

# The record names the commit and every file that the run reads and that
# differs from it, since a sweep is often run before its own files are
# committed.
sweep::main {
    lassign $argv path sources
    set commands [lrange $argv 2 end]
    if {$path eq "" || ![llength $sources] || ![llength $commands]} {
        sweep::fail "usage: sweep_stamp.tcl RECORD SOURCES COMMAND..."
    }
    lassign [sweep::git_state $sources] commit changed
    set text "commit $commit\n"
    foreach line $changed {
        append text "changed $line\n"
    }
    foreach command $commands {
        append text "command $command\n"
    }
    sweep::write $path $text
}
