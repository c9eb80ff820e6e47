set ::base [file join $::cases_folder vco]

case "base folder" {
    set result [run_post vco $::base]
    expect_clean $result
    foreach band {0 1 2 3} frequency {2.71 2.58 2.47 2.36} amplitude {0.65 0.60 0.55 0.50} current {6.1 5.6 5.3 5.0} {
        expect_figure $result f_b${band}_ghz $frequency 1e-3
        expect_figure $result amp_b${band}_v $amplitude 1e-2
        expect_figure $result power_b${band}_mw [expr {$current * 1.8}] 3e-3
    }
    expect_figure $result f_ghz 2.47 1e-3
    expect_figure $result power_mw [expr {6.1 * 1.8}] 3e-3
    expect_figure $result f_push_low_ghz 2.4664 1e-4
    expect_figure $result f_push_high_ghz 2.4736 1e-4
    expect_figure $result pushing_mhz_per_v 20.0 5e-3
    expect_figure $result pushing_signed_mhz_per_v 20.0 5e-3
    expect_figure $result buffer_drop_low_v 0.40 5e-3
    expect_figure $result buffer_drop_high_v 0.42 5e-3
    expect_figure $result amp_min_v 0.50 1e-2
}

case "nearest band above 2.5 GHz, worst power last, falling pushing" {
    set folder [scratch]
    cases::vco_folder $folder {2.64e9 2.53e9 2.42e9 2.31e9} {1.30 1.20 1.10 1.00} \
        {5.0e-3 5.3e-3 5.6e-3 6.1e-3} 1 2.5336e9 2.5264e9
    set result [run_post vco $folder]
    expect_clean $result
    expect_figure $result f_ghz 2.53 1e-3
    expect_figure $result power_mw [expr {6.1 * 1.8}] 3e-3
    expect_figure $result power_b0_mw [expr {5.0 * 1.8}] 3e-3
    expect_figure $result pushing_mhz_per_v 20.0 5e-3
    expect_figure $result pushing_signed_mhz_per_v -20.0 5e-3
}

case "power scales with SIGNOFF_VDD" {
    set result [run_post vco $::base {} {SIGNOFF_VDD 1.62}]
    expect_clean $result
    expect_figure $result power_b3_mw [expr {5.0 * 1.62}] 3e-3
}

case "wrong band pick fails" {
    set folder [copy_case vco]
    cases::write_text [file join $folder vco_push_band.txt] "1\n"
    set result [run_post vco $folder]
    expect_voided $result "*picked band 1*band 2*nearer*"
    expect_no_figure $result f_ghz
    expect_figure $result f_b2_ghz 2.47 1e-3
    expect_figure $result power_mw [expr {6.1 * 1.8}] 3e-3
}

case "garbled band pick fails" {
    set folder [copy_case vco]
    cases::write_text [file join $folder vco_push_band.txt] "band 2\n"
    expect_voided [run_post vco $folder] "*not a band number*"
    file delete [file join $folder vco_push_band.txt]
    set result [run_post vco $folder]
    expect_voided $result "*vco_push_band.txt*"
    expect_no_figure $result f_ghz
}

case "missing band file" {
    set folder [copy_case vco]
    file delete [file join $folder vco_b2.dat]
    set result [run_post vco $folder]
    expect_voided $result "*vco_b2.dat*no such file*"
    expect_no_figure $result f_b2_ghz amp_b2_v power_b2_mw f_ghz power_mw amp_min_v
    expect_figure $result f_b0_ghz 2.71 1e-3
    expect_figure $result f_b3_ghz 2.36 1e-3
    expect_figure $result pushing_mhz_per_v 20.0 5e-3
}

case "missing push file" {
    set folder [copy_case vco]
    file delete [file join $folder vco_push_high.dat]
    set result [run_post vco $folder]
    expect_voided $result "*vco_push_high.dat*no pushing_mhz_per_v without both supply ends*"
    expect_no_figure $result f_push_high_ghz pushing_mhz_per_v pushing_signed_mhz_per_v
    expect_figure $result f_push_low_ghz 2.4664 1e-4
    expect_figure $result f_ghz 2.47 1e-3
}

case "supply current with the wrong sign fails" {
    set folder [copy_case vco]
    rewrite_column [file join $folder vco_b1.dat] ivdd {expr {-$value}}
    set result [run_post vco $folder]
    expect_voided $result "*vco_b1.dat*ivdd*positive*"
    expect_no_figure $result power_b1_mw power_mw
}

case "band that does not oscillate" {
    set folder [copy_case vco]
    rewrite_column [file join $folder vco_b3.dat] vd {expr {0.3 * $value}}
    set result [run_post vco $folder]
    expect_noted $result "*vco_b3.dat*not oscillating*no f_ghz or power_mw*vco_b3.dat not oscillating*"
    expect_no_figure $result f_b3_ghz f_ghz power_mw
    expect_figure $result amp_b3_v 0.15 1e-2
    expect_figure $result amp_min_v 0.15 1e-2
}

case "dead core still prints its amplitude" {
    set folder [copy_case vco]
    foreach band {0 1 2 3} {
        rewrite_column [file join $folder vco_b$band.dat] vd {expr {1e-4 * $value}}
    }
    foreach end {low high} {
        rewrite_column [file join $folder vco_push_$end.dat] vd {expr {1e-4 * $value}}
    }
    set result [run_post vco $folder]
    expect_noted $result "*vco_b0.dat*not oscillating*no pushing_mhz_per_v without both supply ends*"
    expect_no_figure $result f_ghz power_mw pushing_mhz_per_v f_b0_ghz
    expect_figure $result amp_b0_v 6.5e-5 1e-2
    expect_figure $result amp_min_v 5.0e-5 1e-2
}

case "least amplitude in either order" {
    foreach order {{1.30 1.20 1.10 1.00} {1.00 1.10 1.20 1.30}} {
        set folder [scratch]
        cases::vco_folder $folder {2.71e9 2.58e9 2.47e9 2.36e9} $order \
            {6.1e-3 5.6e-3 5.3e-3 5.0e-3} 2 2.4664e9 2.4736e9
        set result [run_post vco $folder]
        expect_clean $result
        expect_figure $result amp_min_v 0.50 1e-2
    }
}

case "amplitude of a record shorter than its window" {
    set folder [copy_case vco]
    set path [file join $folder vco_b1.dat]
    set table [osc::read_table $path]
    set times [lrange [dict get $table time] 0 5]
    cases::write_table $path {time vd ivdd iref} [list $times \
        [lrange [dict get $table vd] 0 5] [lrange [dict get $table ivdd] 0 5] [lrange [dict get $table iref] 0 5]]
    set result [run_post vco $folder]
    expect_voided $result "*vco_b1.dat*end_amplitude*outside the data*"
    expect_no_figure $result amp_b1_v amp_min_v f_b1_ghz
    expect_figure $result amp_b0_v 0.65 1e-2
}

case "settings are required" {
    set result [run_post vco $::base {} {SIGNOFF_VDD unset}]
    expect_voided $result "*SIGNOFF_VDD is not set*"
    expect_equal [dict size [dict get $result figures]] 0 "figures"
    set result [run_post vco $::base {} {SIGNOFF_VDD_HIGH 1.5}]
    expect_voided $result "*SIGNOFF_VDD_HIGH*"
    expect_no_figure $result pushing_mhz_per_v
    expect_voided [run_post vco $::base {} {SIGNOFF_VDD nan}] "*not a number*"
    expect_voided [run_post vco [file join $::cases_folder no_such_run]] "*not a folder*"
}
