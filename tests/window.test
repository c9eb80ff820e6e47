set ::ramp_t {0.0 0.1 0.2 0.35 0.5 0.6 0.8 1.0}

case "mean of a ramp with interpolated ends" {
    expect_within [osc::window_mean $::ramp_t $::ramp_t 0.23 0.77] 0.5 1e-12 "mean"
    expect_within [osc::window_mean $::ramp_t $::ramp_t 0.0 1.0] 0.5 1e-12 "whole mean"
}

case "mean is time-weighted" {
    set t {0.0 0.1 1.0}
    set y {10.0 10.0 0.0}
    expect_within [osc::window_mean $t $y 0.0 1.0] 5.5 1e-12 "mean"
}

case "mean of a sinusoid over whole cycles" {
    set t [cases::random_times 0.0 1e-8 1e-12 7e-12]
    set y [lmap value [cases::sine $t 2.5e9 1.0] {expr {0.3 + $value}}]
    expect_within [osc::window_mean $t $y 0.0 4e-9] 0.3 1e-4 "mean"
}

case "max and min include the window ends" {
    expect_within [osc::window_max $::ramp_t $::ramp_t 0.23 0.77] 0.77 1e-12 "max"
    expect_within [osc::window_min $::ramp_t $::ramp_t 0.23 0.77] 0.23 1e-12 "min"
    set y [lmap t $::ramp_t {expr {-(($t - 0.5) ** 2)}}]
    expect_within [osc::window_max $::ramp_t $y 0.0 1.0] 0.0 1e-12 "max inside"
}

case "window outside the data fails" {
    expect_error "*outside the data*" {osc::window_mean $::ramp_t $::ramp_t -0.1 0.5}
    expect_error "*outside the data*" {osc::window_min $::ramp_t $::ramp_t 0.5 1.5}
    expect_error "*empty window*" {osc::window_max $::ramp_t $::ramp_t 0.5 0.5}
}

case "peak of magnitudes" {
    expect_within [osc::peak_abs {0.5 -3.25 2.0}] 3.25 0 "peak"
    expect_error "*no data*" {osc::peak_abs {}}
}

case "interpolated value" {
    expect_within [osc::value_at {1.0 2.0 4.0} {10.0 20.0 0.0} 3.0] 10.0 1e-12 "inside"
    expect_within [osc::value_at {1.0 2.0 4.0} {10.0 20.0 0.0} 4.0] 0.0 1e-12 "last point"
    expect_error "*outside the data*" {osc::value_at {1.0 2.0 4.0} {10.0 20.0 0.0} 4.5}
}

case "mismatched lengths fail" {
    expect_error "*3 points*2*" {osc::window_mean {0 1 2} {0 1} 0 1}
}

case "spans of cycles" {
    set spans [osc::spans {0 1 2 3 4 5 6} {0 5 -1 2 9 -4 1} {0.5 3 6}]
    expect_equal $spans {{-1 5} {-4 9}} "spans"
}

case "end amplitude reads only the end of the record" {
    set t [cases::cycle_times 2.5e9 0.0 1e-8]
    set y [lmap time $t value [cases::sine $t 2.5e9 1.0] {expr {$time < 5e-9 ? $value : 0.01 * $value}}]
    expect_near [osc::end_amplitude $t $y 4e-9] 0.01 1e-6 "end amplitude"
    expect_near [osc::end_amplitude $t $y 9.8e-9] 1.0 1e-6 "whole record"
}

case "end amplitude needs a positive span inside the data" {
    expect_error "*not positive*" {osc::end_amplitude $::ramp_t $::ramp_t 0}
    expect_error "*outside the data*" {osc::end_amplitude $::ramp_t $::ramp_t 2.0}
    expect_within [osc::end_amplitude $::ramp_t $::ramp_t 0.5] 0.25 1e-12 "ramp"
}
