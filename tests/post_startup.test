set ::base [file join $::cases_folder startup]
set ::t90 [expr {2.5e-9 * log(9 * (1.1 / 0.01 - 1)) * 1e9}]
set ::cm_rate [expr {-1 / 1.6e-9 * 1e-6}]
set ::cm_window [expr {1.5 * log((1 / 2e-4 - 1) / (1 / 5e-3 - 1))}]

case "base folder" {
    set result [run_post startup $::base {--kick 1e-9 --run dm --run cm --run one}]
    expect_clean $result
    expect_within [figure $result t90_ns] $::t90 [expr {1 / 2.45}] t90_ns
    expect_figure $result amp_v 0.55 1e-2
    expect_figure $result cm_growth_per_us $::cm_rate 0.05
    expect_within [figure $result cm_window_ns] $::cm_window [expr {1 / 2.45}] cm_window_ns
    expect_figure $result one_cm_ratio [expr {0.002 * exp(1.2)}] 0.02
    expect_equal [figure $result one_settled] 1 one_settled
}

case "common-mode fit over the whole record has the wrong sign" {
    set table [osc::read_table [file join $::base startup_cm.dat]]
    set time [dict get $table time]
    set rate [osc::growth_rate $time [dict get $table vc] 1e-9 [lindex $time end]]
    expect_true {$rate > 0} "whole-record rate $rate"
}

case "differential mode that stays under 5 mV" {
    set folder [copy_case startup]
    set path [file join $folder startup_cm.dat]
    cases::common_mode_record $path 1e-9 8e-9
    set time [dict get [osc::read_table $path] time]
    set result [run_post startup $folder {--kick 1e-9 --run dm --run cm --run one}]
    expect_clean $result
    expect_figure $result cm_growth_per_us $::cm_rate 0.05
    expect_figure $result cm_window_ns [expr {([lindex $time end] - 1e-9) * 1e9}] 1e-6
}

case "kick instant is taken from the argument" {
    set result [run_post startup $::base {--kick 5e-9 --run dm}]
    expect_within [figure $result t90_ns] [expr {$::t90 - 4}] [expr {1 / 2.45}] t90_ns
}

case "kick argument is required" {
    set result [run_post startup $::base]
    expect_voided $result "*kick*required*"
    expect_equal [dict size [dict get $result figures]] 0 "figures"
    expect_voided [run_post startup $::base {--run dm --kick}] "*--kick needs a value*"
    expect_voided [run_post startup $::base {--run dm --kick soon}] "*not a time*"
    expect_voided [run_post startup $::base {--kick 1e-9 --run dm --band 2}] "*unknown argument*--band*"
}

case "runs are named and each is read alone" {
    expect_voided [run_post startup $::base {--kick 1e-9}] "*--run is required*"
    expect_voided [run_post startup $::base {--kick 1e-9 --run dc}] "*not one of dm, cm and one*"
    expect_voided [run_post startup $::base {--kick 1e-9 --run cm --run cm}] "*repeated*"
    set folder [copy_case startup]
    file delete [file join $folder startup_dm.dat] [file join $folder startup_one.dat]
    set result [run_post startup $folder {--kick 1e-9 --run cm}]
    expect_clean $result
    expect_figure $result cm_growth_per_us $::cm_rate 0.05
    expect_no_figure $result t90_ns one_cm_ratio
}

case "missing common-mode file" {
    set folder [copy_case startup]
    file delete [file join $folder startup_cm.dat]
    set result [run_post startup $folder {--kick 1e-9 --run dm --run cm --run one}]
    expect_voided $result "*startup_cm.dat*no such file*"
    expect_no_figure $result cm_growth_per_us cm_window_ns
    expect_figure $result one_cm_ratio [expr {0.002 * exp(1.2)}] 0.02
    expect_within [figure $result t90_ns] $::t90 [expr {1 / 2.45}] t90_ns
}

case "one-sided kick that does not settle" {
    set folder [copy_case startup]
    set path [file join $folder startup_one.dat]
    set table [osc::read_table $path]
    set last [lsearch -bisect -real [dict get $table time] 20e-9]
    cases::write_table $path {time vd vc} [lmap name {time vd vc} {lrange [dict get $table $name] 0 $last}]
    set result [run_post startup $folder {--kick 1e-9 --run dm --run cm --run one}]
    expect_voided $result "*startup_one.dat*not settled*"
    expect_no_figure $result one_settled
}

case "differential start-up that never settles" {
    set folder [copy_case startup]
    rewrite_column [file join $folder startup_dm.dat] vd {expr {0.4 * $value}}
    set result [run_post startup $folder {--kick 1e-9 --run dm --run cm --run one}]
    expect_voided $result "*startup_dm.dat*not oscillating*"
    expect_no_figure $result t90_ns amp_v
    expect_figure $result cm_growth_per_us $::cm_rate 0.05
}

case "one-sided kick into a common-mode oscillation" {
    set folder [copy_case startup]
    rewrite_column [file join $folder startup_one.dat] vc {expr {45.2 * $value}}
    set result [run_post startup $folder {--kick 1e-9 --run dm --run cm --run one}]
    expect_clean $result
    expect_figure $result one_cm_ratio [expr {45.2 * 0.002 * exp(1.2)}] 0.02
}
