set ::base [file join $::cases_folder tune]

proc expect_tune {result ends overlaps} {
    set all {}
    foreach band {0 1 2 3} {
        foreach end {lo hi} frequency [dict get $ends $band] {
            expect_figure $result f_b${band}_${end}_ghz $frequency 1e-3
            lappend all $frequency
        }
    }
    expect_figure $result f_low_ghz [tcl::mathfunc::min {*}$all] 1e-3
    expect_figure $result f_high_ghz [tcl::mathfunc::max {*}$all] 1e-3
    foreach name {overlap_01_mhz overlap_12_mhz overlap_23_mhz} overlap $overlaps {
        expect_within [figure $result $name] $overlap 0.05 $name
    }
    expect_within [figure $result overlap_mhz] [tcl::mathfunc::min {*}$overlaps] 0.05 overlap_mhz
}

case "base folder, least overlap in the middle" {
    set result [run_post tune $::base]
    expect_clean $result
    expect_tune $result {0 {2.80 2.60} 1 {2.66 2.48} 2 {2.52 2.36} 3 {2.41 2.25}} {60 40 50}
}

case "least overlap first, band 0 tuning the other way" {
    set folder [scratch]
    cases::tune_folder $folder {0 {2.60e9 2.80e9} 1 {2.61e9 2.45e9} 2 {2.50e9 2.35e9} 3 {2.41e9 2.24e9}}
    set result [run_post tune $folder]
    expect_clean $result
    expect_tune $result {0 {2.60 2.80} 1 {2.61 2.45} 2 {2.50 2.35} 3 {2.41 2.24}} {10 50 60}
}

case "least overlap last, a gap" {
    set folder [scratch]
    cases::tune_folder $folder {0 {2.80e9 2.60e9} 1 {2.66e9 2.48e9} 2 {2.52e9 2.36e9} 3 {2.34e9 2.22e9}}
    set result [run_post tune $folder]
    expect_clean $result
    expect_tune $result {0 {2.80 2.60} 1 {2.66 2.48} 2 {2.52 2.36} 3 {2.34 2.22}} {60 40 -20}
}

case "missing tuning end" {
    set folder [copy_case tune]
    file delete [file join $folder tune_b1_hi.dat]
    set result [run_post tune $folder]
    expect_voided $result "*tune_b1_hi.dat*no such file*"
    expect_no_figure $result f_b1_hi_ghz f_low_ghz f_high_ghz overlap_01_mhz overlap_12_mhz overlap_mhz
    expect_figure $result f_b1_lo_ghz 2.66 1e-3
}

case "tuning end that does not settle" {
    set folder [copy_case tune]
    set path [file join $folder tune_b3_lo.dat]
    set table [osc::read_table $path]
    set time [dict get $table time]
    set vd [lmap t $time v [dict get $table vd] {expr {$v * exp(-$t / 5e-9)}}]
    cases::write_table $path {time vd} [list $time $vd]
    set result [run_post tune $folder]
    expect_voided $result "*tune_b3_lo.dat*not settled*"
    expect_no_figure $result f_b3_lo_ghz overlap_mhz
}

case "garbled file" {
    set folder [copy_case tune]
    set path [file join $folder tune_b0_lo.dat]
    set channel [open $path a]
    puts $channel " 1.00000000e-07  abc"
    close $channel
    set result [run_post tune $folder]
    expect_voided $result "*tune_b0_lo.dat*"
    expect_no_figure $result f_b0_lo_ghz f_high_ghz
}
