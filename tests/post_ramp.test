set ::base [file join $::cases_folder ramp]

case "base folder" {
    set result [run_post ramp $::base]
    expect_clean $result
    expect_figure $result ramp_amp_v 0.62 1e-2
    expect_figure $result ramp_f_ghz 2.47 1e-3
}

case "ramp that does not settle" {
    set folder [scratch]
    cases::ramp_folder $folder 2.47e9 1.24 0.1
    set result [run_post ramp $folder]
    expect_voided $result "*ramp.dat*not settled*"
    expect_equal [dict size [dict get $result figures]] 0 "figures"
}

case "missing file" {
    set result [run_post ramp [scratch]]
    expect_voided $result "*ramp.dat*no such file*"
    expect_equal [dict size [dict get $result figures]] 0 "figures"
}

case "garbled line" {
    set folder [copy_case ramp]
    set path [file join $folder ramp.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set time [lindex [regexp -all -inline {\S+} [lindex $lines 40]] 0]
    cases::write_text $path [join [lreplace $lines 40 40 " $time  0.1234abcd-01 "] \n]
    set result [run_post ramp $folder]
    expect_voided $result "*ramp.dat*line 41*0.1234abcd-01*not a number*"
    expect_equal [dict size [dict get $result figures]] 0 "figures"
}
