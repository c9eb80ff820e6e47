case "generated cases are current" {
    set folder [scratch]
    exec [info nameofexecutable] [file join $::cases_folder make_cases.tcl] $folder
    set expected [lsort [lmap path [glob -directory $folder */*] {file join [file tail [file dirname $path]] [file tail $path]}]]
    set present [lsort [lmap path [glob -directory $::cases_folder */*] {file join [file tail [file dirname $path]] [file tail $path]}]]
    expect_equal $present $expected "files"
    foreach name $expected {
        set channel [open [file join $folder $name] rb]
        set fresh [read $channel]
        close $channel
        set channel [open [file join $::cases_folder $name] rb]
        set committed [read $channel]
        close $channel
        if {$fresh ne $committed} {
            error "$name differs from what make_cases.tcl writes"
        }
    }
}
