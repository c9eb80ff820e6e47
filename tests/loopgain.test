# The amplitude loop's gain composed from its parts.

source [file join $::project benches lib loopgain.tcl]

set ::pi [expr {acos(-1)}]

# One-pole and integrator responses on a log grid
proc grid {} {
    set points {}
    for {set k 0} {$k <= 160} {incr k} {
        lappend points [expr {pow(10, $k / 20.0)}]
    }
    return $points
}

proc integrator {unity} {
    lmap f [grid] {list $f 0.0 [expr {-$unity / $f}]}
}

proc pole {corner {gain 1.0}} {
    lmap f [grid] {
        set x [expr {$f / $corner}]
        list $f [expr {$gain / (1 + $x * $x)}] [expr {-$gain * $x / (1 + $x * $x)}]
    }
}

case "integrator and one pole, known crossover, margin and phase" {
    # T = 2 * (1 kHz / jf) / (1 + jf / 10 kHz): crossover where 2 kHz / f times
    # 1 / sqrt(1 + (f/10k)^2) is 1, about 1.96 kHz, with 78.9 degrees of margin
    set result [loopgain::compose -2.0 [integrator 1e3] [pole 1e12] [pole 1e4 3.0]]
    expect_within [dict get $result fc] 1961.6 2.0 "crossover"
    expect_within [dict get $result pm] [expr {90 - atan(1961.6 / 1e4) * 180 / $::pi}] 0.2 "phase margin"
    expect_equal [dict get $result gm_bound] 1 "two poles never reach -180 degrees"
}

case "a third pole gives a gain margin" {
    # poles at 10 kHz and 100 kHz: -180 degrees where the two poles give 90,
    # at sqrt(1e4 * 1e5) = 31.6 kHz
    set path [lmap a [pole 1e4] b [pole 1e5] {
        lassign $a f ar ai
        lassign $b - br bi
        list $f [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
    }]
    set result [loopgain::compose -2.0 [integrator 1e3] [pole 1e12] $path]
    set f 31622.8
    set gain [expr {2e3 / $f / sqrt(1 + pow($f / 1e4, 2)) / sqrt(1 + pow($f / 1e5, 2))}]
    expect_within [dict get $result gm] [expr {-20 * log10($gain)}] 0.2 "gain margin"
    expect_equal [dict get $result gm_bound] 0 "found, not bounded"
}

case "the detector's lag counts, and a larger slope lowers the margin" {
    set a [loopgain::compose -2.0 [integrator 1e3] [pole 1e12] [pole 1e4]]
    set b [loopgain::compose -2.0 [integrator 1e3] [pole 5e3] [pole 1e4]]
    expect_true {[dict get $b pm] < [dict get $a pm] - 10} "phase margin [dict get $a pm] then [dict get $b pm]"
    set c [loopgain::compose -8.0 [integrator 1e3] [pole 1e12] [pole 1e4]]
    expect_true {[dict get $c fc] > 3 * [dict get $a fc]} "crossover [dict get $a fc] then [dict get $c fc]"
}

case "a positive slope, short or unequal parts, or no crossing fail" {
    expect_true {[catch {loopgain::compose 2.0 [integrator 1e3] [pole 1e12] [pole 1e4]} m] && [string match "*not negative*" $m]} "positive slope"
    expect_true {[catch {loopgain::compose -2.0 [lrange [integrator 1e3] 0 1] [pole 1e12] [pole 1e4]}]} "too few points"
    expect_true {[catch {loopgain::compose -2.0 [integrator 1e3] [lrange [pole 1e12] 0 50] [pole 1e4]}]} "unequal lengths"
    expect_true {[catch {loopgain::compose -1e-12 [integrator 1e3] [pole 1e12] [pole 1e4]} m] && [string match "*does not fall through 1*" $m]} "never above 1"
}
