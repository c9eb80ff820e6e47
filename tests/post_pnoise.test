set ::base [file join $::cases_folder pnoise]
set ::leeson [expr {6.4e-17 / (1.3 * 1.3) * pow(2.45e9 / (2 * 25.0 * 1e6), 2)}]
set ::pn_leeson [expr {10 * log10($::leeson)}]
set ::pn_tolerance 0.05

# Bias-node terms of the base folder: (K vn)^2 / (2 fm^2), the reference
# input's K scaled by the filter's 0.05 at 1 MHz
proc term {sensitivity density} {
    expr {pow($sensitivity * $density, 2) / 2e12}
}
set ::term_gt [term 600e6 [expr {sqrt(9e-18 - 1.44e-18)}]]
set ::term_loop [term 600e6 1.2e-9]
set ::term_ref [term [expr {500e6 * 0.05}] 23e-9]
set ::term_ct [term 30e6 25e-9]
set ::term_buf [term 25e6 15e-9]
set ::term_tail [expr {pow(100e9 * 12.5e-12, 2) / 2e12}]
set ::pn [expr {10 * log10($::leeson + $::term_gt + $::term_ref + $::term_ct + $::term_buf + $::term_loop + $::term_tail)}]

proc expect_pnoise {result} {
    expect_equal [figure $result peaks_1p5_4p5] 1 peaks_1p5_4p5
    expect_figure $result f0_ghz 2.5 1e-3
    expect_figure $result rdiff_ohm 400.0 5e-3
    expect_figure $result ql 25.0 1e-2
    expect_figure $result f_sec_ghz 4.8 5e-3
    expect_figure $result leff_nh 1.15 5e-3
    expect_figure $result sv 6.4e-17 1e-2
    expect_figure $result vpk_diff_v 1.3 1e-2
    expect_figure $result f_osc_ghz 2.45 1e-4
    expect_within [figure $result pn_leeson_dbc] $::pn_leeson $::pn_tolerance pn_leeson_dbc
    expect_figure $result filter_1mhz 0.05 1e-6
    expect_figure $result k_gt_mhz_per_v -600.0 5e-3
    expect_figure $result k_ref_mhz_per_v -500.0 5e-3
    expect_figure $result k_ct_mhz_per_v -30.0 5e-3
    expect_figure $result vn_gt_nv [expr {sqrt(9.0 - 1.44)}] 1e-6
    expect_figure $result vn_loop_nv 1.2 1e-6
    expect_within [figure $result pn_loop_dbc] [expr {10 * log10($::term_loop)}] $::pn_tolerance pn_loop_dbc
    expect_figure $result vn_ref_nv 23.0 1e-6
    expect_figure $result vn_ct_nv 25.0 1e-6
    expect_within [figure $result pn_gt_dbc] [expr {10 * log10($::term_gt)}] $::pn_tolerance pn_gt_dbc
    expect_within [figure $result pn_ref_dbc] [expr {10 * log10($::term_ref)}] $::pn_tolerance pn_ref_dbc
    expect_within [figure $result pn_ct_dbc] [expr {10 * log10($::term_ct)}] $::pn_tolerance pn_ct_dbc
    expect_figure $result k_buf_mhz_per_v -25.0 5e-3
    expect_figure $result vn_buf_nv 15.0 1e-6
    expect_within [figure $result pn_buf_dbc] [expr {10 * log10($::term_buf)}] $::pn_tolerance pn_buf_dbc
    expect_figure $result k_tail_mhz_per_ma 100.0 5e-3
    expect_figure $result in_tail_pa 12.5 1e-6
    expect_within [figure $result pn_tail_dbc] [expr {10 * log10($::term_tail)}] $::pn_tolerance pn_tail_dbc
    expect_within [figure $result pn_1mhz_dbc] $::pn $::pn_tolerance pn_1mhz_dbc
}

case "base folder" {
    set result [run_post pnoise $::base]
    expect_clean $result
    expect_pnoise $result
}

case "carrier is the oscillation frequency, not f0" {
    set with_f0 [expr {$::pn_leeson + 20 * log10(2.5 / 2.45)}]
    expect_true {abs($with_f0 - $::pn_leeson) > $::pn_tolerance} "f0 and f_osc give distinguishable pn_leeson_dbc"
    set folder [copy_case pnoise]
    cases::pnoise_folder $folder {400.0 2.5e9 25.0} 0 2.55e9
    set result [run_post pnoise $folder]
    expect_clean $result
    expect_figure $result f0_ghz 2.5 1e-3
    expect_figure $result f_osc_ghz 2.55 1e-4
    expect_within [figure $result pn_leeson_dbc] [expr {$::pn_leeson + 20 * log10(2.55 / 2.45)}] \
        $::pn_tolerance pn_leeson_dbc
}

case "complex impedance columns" {
    set folder [copy_case pnoise]
    cases::pnoise_folder $folder {400.0 2.5e9 25.0} 1
    set channel [open [file join $folder pnoise_ac.dat] r]
    set header [gets $channel]
    close $channel
    expect_equal [regexp -all -inline {\S+} $header] {frequency zd zd} header
    set result [run_post pnoise $folder]
    expect_clean $result
    expect_pnoise $result
}

case "two peaks between 1.5 and 4.5 GHz" {
    set folder [scratch]
    cases::pnoise_folder $folder {300.0 2.0e9 20.0 300.0 3.5e9 20.0}
    set result [run_post pnoise $folder]
    expect_voided $result "*2 peaks*exactly 1*"
    expect_equal [figure $result peaks_1p5_4p5] 2 peaks_1p5_4p5
    expect_no_figure $result f0_ghz rdiff_ohm ql leff_nh sv pn_1mhz_dbc
    expect_figure $result f_sec_ghz 4.8 5e-3
    expect_figure $result vpk_diff_v 1.3 1e-2
}

case "no peak between 1.5 and 4.5 GHz" {
    set folder [scratch]
    cases::pnoise_folder $folder {400.0 5.2e9 25.0}
    set result [run_post pnoise $folder]
    expect_voided $result "*0 peaks*"
    expect_equal [figure $result peaks_1p5_4p5] 0 peaks_1p5_4p5
}

case "peak above 4.5 GHz is not counted" {
    set folder [scratch]
    cases::pnoise_folder $folder {400.0 2.5e9 25.0 200.0 5.5e9 15.0}
    set result [run_post pnoise $folder]
    expect_clean $result
    expect_equal [figure $result peaks_1p5_4p5] 1 peaks_1p5_4p5
}

case "missing noise file" {
    set folder [copy_case pnoise]
    file delete [file join $folder pnoise_noise.dat]
    set result [run_post pnoise $folder]
    expect_voided $result "*pnoise_noise.dat*no such file*"
    expect_no_figure $result sv pn_1mhz_dbc
    expect_figure $result ql 25.0 1e-2
}

case "secondary without a peak" {
    set folder [copy_case pnoise]
    set path [file join $folder pnoise_sec.dat]
    set table [osc::read_table $path]
    cases::write_table $path {frequency zs} [list [dict get $table frequency] \
        [lmap f [dict get $table frequency] {expr {$f / 1e7}}]]
    set result [run_post pnoise $folder]
    expect_voided $result "*zs has no peak*"
    expect_no_figure $result f_sec_ghz
    expect_within [figure $result pn_1mhz_dbc] $::pn $::pn_tolerance pn_1mhz_dbc
}

case "onoise under its ngspice name is not taken" {
    set folder [copy_case pnoise]
    set path [file join $folder pnoise_noise.dat]
    set table [osc::read_table $path]
    cases::write_table $path {frequency onoise_spectrum} [dict values $table]
    set result [run_post pnoise $folder]
    expect_voided $result "*no column onoise *"
    expect_no_figure $result sv pn_1mhz_dbc
}

case "nominal transient that does not oscillate" {
    set folder [copy_case pnoise]
    rewrite_column [file join $folder pnoise_tran_nominal.dat] vd {expr {0.2 * $value}}
    set result [run_post pnoise $folder]
    expect_voided $result "*pnoise_tran_nominal.dat*not oscillating*no pn_leeson_dbc without*no pn_1mhz_dbc without*"
    expect_no_figure $result vpk_diff_v f_osc_ghz pn_leeson_dbc k_gt_mhz_per_v k_ref_mhz_per_v k_ct_mhz_per_v pn_1mhz_dbc
    expect_figure $result sv 6.4e-17 1e-2
    expect_figure $result ql 25.0 1e-2
}

case "step run that does not oscillate" {
    set folder [copy_case pnoise]
    rewrite_column [file join $folder pnoise_tran_ct.dat] vd {expr {0.2 * $value}}
    set result [run_post pnoise $folder]
    expect_voided $result "*pnoise_tran_ct.dat*not oscillating*no pn_1mhz_dbc without*"
    expect_no_figure $result k_ct_mhz_per_v pn_ct_dbc pn_1mhz_dbc
    expect_figure $result k_gt_mhz_per_v -600.0 5e-3
    expect_within [figure $result pn_leeson_dbc] $::pn_leeson $::pn_tolerance pn_leeson_dbc
}

case "twice the tail gate step halves its sensitivity" {
    set folder [copy_case pnoise]
    rewrite_column [file join $folder pnoise_tran_ref.dat] v_gt {expr {$value - 0.01}}
    set result [run_post pnoise $folder]
    expect_clean $result
    expect_figure $result k_gt_mhz_per_v -300.0 5e-3
    expect_within [figure $result pn_gt_dbc] [expr {10 * log10($::term_gt / 4)}] $::pn_tolerance pn_gt_dbc
    expect_figure $result k_ref_mhz_per_v -500.0 5e-3
}

case "a step of the other sign gives the other sign" {
    set folder [copy_case pnoise]
    rewrite_column [file join $folder pnoise_tran_ct.dat] v_ct {expr {$value + 0.02}}
    set result [run_post pnoise $folder]
    expect_clean $result
    expect_figure $result k_ct_mhz_per_v 30.0 5e-3
    expect_within [figure $result pn_ct_dbc] [expr {10 * log10($::term_ct)}] $::pn_tolerance pn_ct_dbc
}

case "a step that does not move its node" {
    set folder [copy_case pnoise]
    rewrite_column [file join $folder pnoise_tran_ct.dat] v_ct {expr {$value + 0.0098}}
    set result [run_post pnoise $folder]
    expect_voided $result "*v_ct step moved v_ct by*outside 1 to 50 mV*no pn_1mhz_dbc without*"
    expect_no_figure $result k_ct_mhz_per_v pn_ct_dbc pn_1mhz_dbc
    expect_figure $result k_gt_mhz_per_v -600.0 5e-3
}

case "reference term follows the filter transfer" {
    set folder [copy_case pnoise]
    rewrite_column [file join $folder pnoise_filter.dat] filter {expr {$value == 0.05 ? 0.1 : $value}}
    set result [run_post pnoise $folder]
    expect_clean $result
    expect_figure $result filter_1mhz 0.1 1e-6
    expect_within [figure $result pn_ref_dbc] [expr {10 * log10(4 * $::term_ref)}] $::pn_tolerance pn_ref_dbc
    expect_within [figure $result pn_gt_dbc] [expr {10 * log10($::term_gt)}] $::pn_tolerance pn_gt_dbc
}

case "missing filter transfer" {
    set folder [copy_case pnoise]
    file delete [file join $folder pnoise_filter.dat]
    set result [run_post pnoise $folder]
    expect_voided $result "*pnoise_filter.dat*no such file*no pn_ref_dbc without filter_1mhz*no pn_1mhz_dbc without*"
    expect_no_figure $result filter_1mhz pn_ref_dbc pn_1mhz_dbc
    expect_within [figure $result pn_gt_dbc] [expr {10 * log10($::term_gt)}] $::pn_tolerance pn_gt_dbc
}

case "garbled bias-node noise" {
    set folder [copy_case pnoise]
    set path [file join $folder pnoise_vn_gt.dat]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    cases::write_text $path [string map {3.00000000e-09 3.0000x000e-09} $text]
    set result [run_post pnoise $folder]
    expect_voided $result "*pnoise_vn_gt.dat*is not a number*no pn_1mhz_dbc without*"
    expect_no_figure $result vn_gt_nv pn_gt_dbc pn_1mhz_dbc
    expect_figure $result vn_ct_nv 25.0 1e-6
}

case "tail current sums only the tail's devices, referred by s's impedance" {
    set folder [copy_case pnoise]
    set path [file join $folder pnoise_vn_s.dat]
    set table [osc::read_table $path 1]
    set names [dict keys $table]
    set columns [dict values $table]
    # twice the impedance halves the current, a quarter of the term
    set index [lsearch $names inoise_spectrum]
    lset columns $index [lmap value [lindex $columns $index] {expr {$value / 2}}]
    cases::write_table $path $names $columns
    set result [run_post pnoise $folder]
    expect_clean $result
    expect_figure $result in_tail_pa 6.25 1e-6
    expect_within [figure $result pn_tail_dbc] [expr {10 * log10($::term_tail / 4)}] $::pn_tolerance pn_tail_dbc
}

case "no tail device in the noise shares" {
    set folder [copy_case pnoise]
    set path [file join $folder pnoise_vn_s.dat]
    set table [osc::read_table $path 1]
    set names [lmap name [dict keys $table] {string map {xtail xbias} $name}]
    cases::write_table $path $names [dict values $table]
    set result [run_post pnoise $folder]
    expect_voided $result "*no device of the tail*no pn_1mhz_dbc without*"
    expect_no_figure $result in_tail_pa pn_tail_dbc pn_1mhz_dbc
    expect_figure $result k_tail_mhz_per_ma 100.0 5e-3
}

case "a current step of the wrong size" {
    set folder [copy_case pnoise]
    rewrite_column [file join $folder pnoise_tran_s.dat] i_s {expr {0.0}}
    set result [run_post pnoise $folder]
    expect_voided $result "*i_s step moved i_s by 0 uA, outside 1 to 500 uA*"
    expect_no_figure $result k_tail_mhz_per_ma pn_tail_dbc pn_1mhz_dbc
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

case "tail gate noise without the loop's devices" {
    set folder [copy_case pnoise]
    set path [file join $folder pnoise_vn_gt.dat]
    set text [string map {xdut.xloop. xdut.xbias.} [read_file $path]]
    cases::write_text $path $text
    set result [run_post pnoise $folder]
    expect_voided $result "*no device of the amplitude loop*"
    expect_no_figure $result vn_loop_nv pn_loop_dbc pn_gt_dbc pn_1mhz_dbc
    expect_within [figure $result pn_ct_dbc] [expr {10 * log10($::term_ct)}] $::pn_tolerance pn_ct_dbc
}

case "loop share larger than the whole" {
    set folder [copy_case pnoise]
    set path [file join $folder pnoise_vn_gt.dat]
    set text [string map {9.60000000e-10 3.10000000e-09} [read_file $path]]
    expect_true {$text ne [read_file $path]} "the loop column was rewritten"
    cases::write_text $path $text
    set result [run_post pnoise $folder]
    expect_voided $result "*not less than the whole*"
    expect_no_figure $result pn_loop_dbc pn_1mhz_dbc
}
