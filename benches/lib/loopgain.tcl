namespace eval loopgain {}

# Loop gain of the amplitude loop from its parts, each a list of
# {frequency re im} on one frequency grid: the error amplifier and integrator
# (sense to vc), the detector (drains to sense) and the path from vc to the
# tail gate, the last two normalized to their lowest frequency. slope is the
# error's change with vc at DC, negative for negative feedback.
proc loopgain::compose {slope amp det path} {
    if {!($slope < 0)} {
        error "the error's slope with vc is $slope, not negative"
    }
    foreach name {amp det path} {
        if {[llength [set $name]] < 3} {
            error "$name has [llength [set $name]] points, too few"
        }
    }
    if {[llength $amp] != [llength $det] || [llength $amp] != [llength $path]} {
        error "the parts have [llength $amp], [llength $det] and [llength $path] points"
    }
    lassign [lindex $det 0] -> det_re det_im
    lassign [lindex $path 0] -> path_re path_im
    set det_dc [expr {hypot($det_re, $det_im)}]
    set path_dc [expr {hypot($path_re, $path_im)}]
    if {!($det_dc > 0) || !($path_dc > 0)} {
        error "a part is zero at its lowest frequency"
    }
    set det_phase0 [expr {atan2($det_im, $det_re)}]
    set path_phase0 [expr {atan2($path_im, $path_re)}]

    # MAGNITUDE AND UNWRAPPED PHASE
    set points {}
    set last {}
    set turns 0
    foreach a $amp d $det p $path {
        lassign $a f a_re a_im
        lassign $d fd d_re d_im
        lassign $p fp p_re p_im
        if {abs($fd - $f) > 1e-6 * $f || abs($fp - $f) > 1e-6 * $f} {
            error "the parts' frequencies differ at $f Hz"
        }
        set magnitude [expr {-$slope * hypot($a_re, $a_im) * hypot($d_re, $d_im) / $det_dc
            * hypot($p_re, $p_im) / $path_dc}]
        set phase [expr {atan2($a_im, $a_re) + atan2($d_im, $d_re) - $det_phase0
            + atan2($p_im, $p_re) - $path_phase0}]
        set wrapped [expr {atan2(sin($phase), cos($phase))}]
        if {$last ne ""} {
            set step [expr {$wrapped - $last}]
            if {$step > acos(-1)} {
                incr turns -1
            } elseif {$step < -acos(-1)} {
                incr turns
            }
        }
        set last $wrapped
        lappend points [list $f $magnitude [expr {($wrapped + 2 * acos(-1) * $turns) * 180 / acos(-1)}]]
    }

    # CROSSOVER
    # the first fall through 1, found on log scales
    set crossing {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f0 m0 p0
        lassign [lindex $points $i] f1 m1 p1
        if {$m0 >= 1 && $m1 < 1} {
            set x [expr {log($m0) / (log($m0) - log($m1))}]
            set crossing [list [expr {exp(log($f0) + $x * (log($f1) - log($f0)))}] [expr {$p0 + $x * ($p1 - $p0)}] $i]
            break
        }
    }
    if {$crossing eq ""} {
        error "the loop gain does not fall through 1 between [lindex $points 0 0] and [lindex $points end 0] Hz"
    }
    lassign $crossing fc phase_c index

    # GAIN MARGIN
    # at the first phase of -180 degrees above the crossover; where the phase
    # stays above it, the gain at the top of the sweep bounds the margin
    set margin {}
    for {set i $index} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f0 m0 p0
        lassign [lindex $points $i] f1 m1 p1
        if {$p0 > -180 && $p1 <= -180} {
            set x [expr {($p0 + 180) / ($p0 - $p1)}]
            set margin [expr {-20 * log10(exp(log($m0) + $x * (log($m1) - log($m0))))}]
            set bound 0
            break
        }
    }
    if {$margin eq ""} {
        set margin [expr {-20 * log10([lindex $points end 1])}]
        set bound 1
    }
    dict create fc $fc pm [expr {180 + $phase_c}] gm $margin gm_bound $bound
}
