set ::frequency 2.5e9
set ::period [expr {1 / $::frequency}]

cases::reseed 101
set ::sine_t [cases::random_times 0.0 [expr {79.5 * $::period}] 1e-12 7e-12]
set ::sine_v [cases::sine $::sine_t $::frequency 0.9]
set ::negated_v [lmap v $::sine_v {expr {-$v}}]

proc steady {cycles amplitude} {
    cases::reseed 102
    set t [cases::random_times 0.0 [expr {($cycles + 1) * $::period + 1e-13}] 2e-12 6e-12]
    list $t [cases::sine $t $::frequency $amplitude]
}

# FREQUENCY AND AMPLITUDE

case "known sinusoid" {
    set window [osc::settled $::sine_t $::sine_v]
    expect_near [dict get $window frequency] 2.5e9 1e-3 "frequency"
    expect_near [dict get $window amplitude] 0.9 1e-2 "differential amplitude"
    expect_true {[dict get $window count] >= 60} "settled cycles"
}

case "rising crossings are interpolated" {
    set crossings [dict get [osc::cycles $::sine_t $::sine_v] crossings]
    expect_equal [llength $crossings] 79 "crossings"
    set k 0
    foreach crossing $crossings {
        incr k
        expect_within $crossing [expr {$k * $::period}] 1e-14 "crossing $k"
    }
}

case "negated sinusoid" {
    set window [osc::settled $::sine_t $::negated_v]
    expect_near [dict get $window frequency] 2.5e9 1e-3 "frequency"
    expect_near [dict get $window amplitude] 0.9 1e-2 "differential amplitude"
    set first [lindex [dict get [osc::cycles $::sine_t $::negated_v] crossings] 0]
    expect_within $first [expr {0.5 * $::period}] 1e-14 "first rising crossing"
}

case "cycle amplitude is half of peak to peak" {
    set amplitudes [dict get [osc::cycles $::sine_t [lmap v $::sine_v {expr {$v + 0.2}}]] amplitudes]
    expect_near [osc::mean $amplitudes] 0.9 1e-2 "offset sinusoid"
}

# SETTLING RULE

case "ring-down is not settled" {
    cases::reseed 103
    set t [cases::random_times 0.0 [expr {80 * $::period}] 1e-12 7e-12]
    expect_error "not settled*" {osc::settled $t [cases::sine $t $::frequency 0.9 [expr {-1 / 4e-9}]]}
    expect_error "not settled*" {osc::settled $t [cases::sine $t $::frequency 0.9 [expr {-1 / 10e-9}]]}
}

case "below 0.6 V is not oscillating" {
    lassign [steady 70 0.58] t v
    expect_error "not oscillating*0.58*0.6*" {osc::settled $t $v}
}

case "flat line is not oscillating" {
    set t {0.0 1e-12 2e-12 3e-12}
    expect_error "not oscillating*no full cycle*" {osc::settled $t {0.1 0.1 0.1 0.1}}
}

case "40 settled cycles are too few" {
    lassign [steady 50 0.9] t v
    expect_error "not settled: 40 settled cycles*need 50*" {osc::settled $t $v}
}

case "49 settled cycles are too few, 50 are enough" {
    lassign [steady 59 0.9] t v
    expect_error "not settled: 49 *" {osc::settled $t $v}
    lassign [steady 60 0.9] t v
    expect_equal [dict get [osc::settled $t $v] count] 50 "count"
}

case "options move the limits" {
    lassign [steady 50 0.9] t v
    expect_equal [dict get [osc::settled $t $v -min_cycles 40] count] 40 "count"
    lassign [steady 70 0.58] t v
    expect_near [dict get [osc::settled $t $v -min_amplitude 0.5] amplitude] 0.58 1e-2 "amplitude"
    expect_error "*unknown option -cycles*" {osc::settled $t $v -cycles 40}
    expect_error "*has no value*" {osc::settled $t $v -min_cycles}
}

case "run starts ten cycles after a step" {
    cases::reseed 104
    set t [cases::random_times 0.0 [expr {89.5 * $::period}] 2e-12 6e-12]
    set jump [expr {16 * $::period}]
    set v [lmap time $t value [cases::sine $t $::frequency 1.0] {
        expr {$value * ($time < $jump ? 0.5 : 0.9)}
    }]
    set window [osc::settled $t $v]
    expect_within [dict get $window t_first] [expr {26 * $::period}] 1e-14 "t_first"
    expect_within [dict get $window t_last] [expr {89 * $::period}] 1e-14 "t_last"
    expect_equal [dict get $window count] 63 "count"
}

case "a step near the end breaks the run" {
    cases::reseed 105
    set t [cases::random_times 0.0 [expr {89.5 * $::period}] 2e-12 6e-12]
    set jump [expr {70 * $::period}]
    set v [lmap time $t value [cases::sine $t $::frequency 1.0] {
        expr {$value * ($time < $jump ? 0.9 : 1.5)}
    }]
    expect_error "not settled: 9 settled cycles*" {osc::settled $t $v}
}

# START-UP ENVELOPE

proc kicked {kick final start tau {sign 1}} {
    cases::reseed 106
    set t [concat [cases::uniform_times 0.0 [expr {0.9 * $kick}] 10] \
        [cases::random_times $kick [expr {$kick + 60e-9}] 2e-12 8e-12]]
    set v [lmap value [cases::kicked_sine $t $kick $::frequency $final $start $tau] {expr {$sign * $value}}]
    list $t $v
}

case "t90 of a logistic envelope" {
    lassign [kicked 2e-9 1.2 0.01 2.5e-9] t v
    set expected [expr {2.5e-9 * log(9 * (1.2 / 0.01 - 1))}]
    expect_within [osc::t90 $t $v 2e-9 1.2] $expected $::period "t90"
    lassign [kicked 2e-9 1.2 0.01 2.5e-9 -1] t v
    expect_within [osc::t90 $t $v 2e-9 1.2] $expected $::period "t90 negated"
}

case "t90 uses the settled amplitude" {
    lassign [kicked 2e-9 1.2 0.01 2.5e-9] t v
    set window [osc::settled $t $v]
    set expected [expr {2.5e-9 * log(9 * (1.2 / 0.01 - 1))}]
    expect_within [osc::t90 $t $v 2e-9 [dict get $window amplitude]] $expected $::period "t90"
}

case "t90 floor of 0.6 V" {
    lassign [kicked 2e-9 1.2 0.01 2.5e-9] t v
    set expected [expr {2.5e-9 * log((1.2 / 0.01 - 1) / (1.2 / 0.54 - 1))}]
    expect_within [osc::t90 $t $v 2e-9 0.4] $expected $::period "t90"
    expect_within [osc::t90 $t $v 2e-9 0.4 0.4] [expr {2.5e-9 * log((1.2 / 0.01 - 1) / (1.2 / 0.36 - 1))}] \
        $::period "t90 with a lower floor"
}

case "t90 never reached fails" {
    lassign [kicked 2e-9 1.2 0.01 2.5e-9] t v
    expect_error "*never reaches 1.8 V*" {osc::t90 $t $v 2e-9 2.0}
}

case "envelope reach is interpolated between peaks" {
    set t {0.0 1.0 2.0 3.0 4.0 5.0 6.0 7.0}
    set v {0.1 -0.2 0.3 -0.6 0.5 -1.0 0.4 -0.1}
    expect_within [osc::envelope_reach $t $v 0.0 0.8] 4.6 1e-12 "time"
    expect_within [osc::envelope_reach $t $v 3.5 0.4] 4.0 1e-12 "first peak after the start"
}

# GROWTH RATE

case "decaying sinusoid has the known negative rate" {
    cases::reseed 107
    set t [cases::random_times 0.0 20e-9 2e-12 9e-12]
    set v [cases::sine $t 1.7e9 0.9 [expr {-1 / 4e-9}]]
    expect_near [osc::growth_rate $t $v 0.0 20e-9] -2.5e8 0.05 "rate"
}

case "growing sinusoid has the known positive rate" {
    cases::reseed 108
    set t [cases::random_times 0.0 20e-9 2e-12 9e-12]
    set v [cases::sine $t 1.7e9 0.01 1.5e8]
    expect_near [osc::growth_rate $t $v 0.0 20e-9] 1.5e8 0.05 "rate"
    expect_near [osc::growth_rate $t [lmap x $v {expr {-$x}}] 0.0 20e-9] 1.5e8 0.05 "negated"
}

case "growth rate over a window" {
    cases::reseed 109
    set t [cases::random_times 0.0 20e-9 2e-12 9e-12]
    set v [lmap time $t value [cases::sine $t 1.7e9 0.01] {
        expr {$value * exp(($time < 10e-9 ? 2e8 : -1e8) * $time)}
    }]
    expect_near [osc::growth_rate $t $v 0.0 9e-9] 2e8 0.05 "rate"
}

case "growth rate needs four peaks" {
    cases::reseed 110
    set t [cases::random_times 0.0 20e-9 2e-12 9e-12]
    set v [cases::sine $t 1.7e9 0.01]
    expect_error "*3 half-cycle peaks*need 4*" {osc::growth_rate $t $v 0.0 1.2e-9}
    expect_error "*0 half-cycle peaks*" {osc::growth_rate $t [lmap x $v {expr {abs($x) + 1e-3}}] 0.0 20e-9}
}

case "zero half-cycle peak fails" {
    set t {0 1 2 3 4 5 6 7 8 9 10 11 12}
    set v {-1 0 0 -1 1 -1 1 -1 1 -1 1 -1 1}
    expect_error "*zero half-cycle peak*" {osc::growth_rate $t $v 0 12}
}
