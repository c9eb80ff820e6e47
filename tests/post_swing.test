set ::base [file join $::cases_folder swing]

case "base folder" {
    set result [run_post swing $::base]
    expect_clean $result
    expect_figure $result swing_mvpp 900.0 1e-2
    expect_figure $result amp_v 0.6 1e-2
    expect_figure $result vox_peak_v 2.05 1e-6
    expect_figure $result vds_peak_v 1.8 1e-6
    expect_figure $result switch_oxide_peak_v 1.1 1e-6
    expect_figure $result buffer_oxide_peak_v 1.45 1e-6
    expect_figure $result pair_sat_margin_v 0.09 1e-3
}

case "missing column group" {
    set folder [scratch]
    cases::swing_folder $folder {vox_ vds_ sat_}
    set result [run_post swing $folder]
    expect_voided $result "*no vsw_* columns*no vbuf_* columns*"
    expect_no_figure $result switch_oxide_peak_v buffer_oxide_peak_v
    expect_figure $result vox_peak_v 2.05 1e-6
    expect_figure $result pair_sat_margin_v 0.09 1e-3
}

case "missing saturation group" {
    set folder [scratch]
    cases::swing_folder $folder {vox_ vds_ vsw_ vbuf_}
    set result [run_post swing $folder]
    expect_voided $result "*no sat_* columns*"
    expect_no_figure $result pair_sat_margin_v
    expect_figure $result swing_mvpp 900.0 1e-2
}

case "missing file" {
    set folder [scratch]
    set result [run_post swing $folder]
    expect_voided $result "*swing.dat*no such file*"
    expect_equal [dict size [dict get $result figures]] 0 "figures"
}

case "not oscillating" {
    set folder [copy_case swing]
    rewrite_column [file join $folder swing.dat] vd {expr {0.2 * $value}}
    set result [run_post swing $folder]
    expect_voided $result "*not oscillating*"
    expect_no_figure $result swing_mvpp amp_v pair_sat_margin_v
    expect_figure $result vds_peak_v 1.8 1e-6
}
