source [file join [file dirname [file normalize [info script]]] .. benches lib osc.tcl]

namespace eval jitter {
    variable offset 1e6
    variable nyquist 2.5e9
    variable bit_rate 5e9
    variable bandwidths {1e6 2e6 5e6}
    variable judged 1e6
    variable refclk_low 1.5e6
    variable allowance 1e-12
    variable supply_density 30e-9
    variable agreement 0.02
    variable corners {typical slow fast}
    variable bands {0 1 2 3}
    variable vtunes {0.2 0.8 1.4}
    variable terms {leeson floor gt ref ct tail pair buf loop supply}
    variable labels {
        leeson Leeson floor "Leeson floor beyond f_osc / (2 QL)" gt "Tail gate (gt)" ref "Reference input"
        ct "Centre tap (ct)" tail "Tail drain noise" pair "Pair common mode, through k_ct" buf "Buffer gates"
        loop "Amplitude loop" supply "Supply through pushing"
    }
    variable sensitivities {gt k_gt_mhz_per_v ref k_ref_mhz_per_v ct k_ct_mhz_per_v tail k_tail_mhz_per_ma pair k_ct_mhz_per_v}
    variable pnoise_names {
        ql f_osc_ghz pn_leeson_dbc filter_1mhz pn_1mhz_dbc k_gt_mhz_per_v vn_gt_nv pn_gt_dbc
        k_ref_mhz_per_v vn_ref_nv pn_ref_dbc k_ct_mhz_per_v vn_ct_nv pn_ct_dbc
        k_tail_mhz_per_ma in_tail_pa pn_tail_dbc pn_buf_dbc pn_loop_dbc
    }
}

# INPUTS

# Every line of a log must be a figure, so a warning or a half-written run
# fails here instead of leaving a term out.
proc jitter::read_figures {path {names {}}} {
    if {![file isfile $path]} {
        osc::fail "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set figures [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> name value] || ![osc::finite $value]
                || [dict exists $figures $name]} {
            osc::fail "$path: line $number is not a figure: \"$line\""
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            osc::fail "$path: no figure $name"
        }
    }
    return $figures
}

proc jitter::key {corner band vtune} {
    if {![string is double -strict $band] || $band != round($band)} {
        osc::fail "band $band is not a band number"
    }
    format %s/%d/%.1f $corner [expr {int(round($band))}] $vtune
}

proc jitter::where {key} {
    lassign [split $key /] corner band vtune
    return "$corner, band $band, vtune $vtune V"
}

# signoff names a run folder CORNER_band_B_vtune_V, or CORNER_vtune_V where
# the deck loops over the bands itself. B is written 0 or 0.0, depending on
# the bench.
proc jitter::run_folder {folder bench key} {
    set base [file join $folder spec $bench]
    if {![file isdirectory $base]} {
        osc::fail "$base: no such folder"
    }
    set match {}
    foreach path [glob -nocomplain -types d -directory $base *] {
        set name [file tail $path]
        if {[regexp {^([a-z]+)_band_([0-9.]+)_vtune_([0-9.]+)$} $name -> corner band vtune]} {
            set found [key $corner $band $vtune]
        } elseif {[regexp {^([a-z]+)_vtune_([0-9.]+)$} $name -> corner vtune]} {
            set found [format %s/%.1f $corner $vtune]
        } else {
            osc::fail "$path: not a run folder of the form CORNER_band_B_vtune_V"
        }
        if {$found eq $key} {
            set match $path
        }
    }
    if {$match eq ""} {
        osc::fail "$base: no run at $key"
    }
    return $match
}

proc jitter::write_stamp {folder command paths} {
    if {![file isdirectory $folder]} {
        osc::fail "$folder: no such folder"
    }
    set changed [lmap line [split [exec git status --porcelain --untracked-files=all -- {*}$paths] \n] {
        if {[string trim $line] eq ""} continue
        lindex $line end
    }]
    set channel [open [file join $folder jitter.stamp] w]
    puts $channel [list command $command commit [exec git rev-parse --short HEAD] changed $changed]
    close $channel
}

proc jitter::read_stamp {folder} {
    set path [file join $folder jitter.stamp]
    if {![file isfile $path]} {
        osc::fail "$path: no such file"
    }
    set channel [open $path r]
    set stamp [string trim [read $channel]]
    close $channel
    if {[catch {dict keys $stamp} names] || [lsort $names] ne {changed command commit}
            || [dict get $stamp command] eq "" || [dict get $stamp commit] eq ""} {
        osc::fail "$path: not a stamp of command, commit and changed files"
    }
    return $stamp
}

# SPECTRA

# ngspice writes a MOS generator as onoise.m.DEVICE.KIND and a resistor's as
# onoise_rDEVICE_KIND, beside each device's own total. The generators must add
# up to the node's total, which catches a column put in the wrong group.
proc jitter::split_generators {table {devices {}}} {
    set mos {^(onoise\.m\..+)\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$}
    set resistor {^(onoise_r.+)_(1overf|thermal)$}
    set generators [dict create]
    set totals [dict create]
    foreach name [lrange [dict keys $table] 1 end] {
        if {[regexp $mos $name -> device kind] || [regexp $resistor $name -> device kind]} {
            dict set generators $name $kind
            dict set totals $device 1
        }
    }
    foreach name [lrange [dict keys $table] 1 end] {
        if {$name ni {onoise_spectrum inoise_spectrum} && ![dict exists $generators $name]
                && ![dict exists $totals $name]} {
            osc::fail "column $name is neither a noise generator nor a device total"
        }
    }

    set frequency [osc::scale $table]
    set flicker [lrepeat [llength $frequency] 0.0]
    set white $flicker
    set used 0
    dict for {name kind} $generators {
        if {$devices ne "" && ![regexp $devices $name]} continue
        incr used
        set part [expr {$kind eq "1overf" ? "flicker" : "white"}]
        set $part [lmap sum [set $part] value [dict get $table $name] {expr {$sum + $value * $value}}]
    }
    if {!$used} {
        osc::fail "no noise generator matches \"$devices\""
    }
    if {$devices eq ""} {
        foreach f $frequency total [osc::column $table onoise_spectrum] a $flicker b $white {
            if {abs($a + $b - $total * $total) > 1e-3 * $total * $total} {
                osc::fail [format "the generators give %.5g V/rtHz at %.4g Hz, the total is %.5g" \
                    [expr {sqrt($a + $b)}] $f $total]
            }
        }
    }
    dict create frequency $frequency flicker $flicker white $white
}

proc jitter::load_spectra {run} {
    set spectra [dict create]
    foreach node {gt ct ref} {
        dict set spectra $node [split_generators [osc::read_table [file join $run flicker_$node.dat] 1]]
    }

    # The tail devices' share of s is referred to a current by s's impedance,
    # as the estimate does at the offset. The pair's share stays a voltage,
    # since s follows the gates' common mode as it follows a step on ct.
    set table [osc::read_table [file join $run flicker_s.dat] 1]
    split_generators $table
    set impedance [lmap out [osc::column $table onoise_spectrum] in [osc::column $table inoise_spectrum] {
        expr {$out / $in}
    }]
    set tail [split_generators $table {^onoise\.m\.xdut\.xtail\.}]
    foreach part {flicker white} {
        dict set tail $part [lmap power [dict get $tail $part] z $impedance {expr {$power / ($z * $z)}}]
    }
    dict set spectra tail $tail
    dict set spectra pair [split_generators $table {^onoise\.m\.xdut\.xpair\.}]

    set table [osc::read_table [file join $run flicker_filter.dat]]
    set transfer [osc::column $table filter]
    if {!([lindex $transfer 0] > 0)} {
        osc::fail "$run: the filter's transfer starts at [lindex $transfer 0]"
    }
    dict set spectra filter [dict create frequency [osc::scale $table] \
        transfer [lmap value $transfer {expr {$value / [lindex $transfer 0]}}]]
    return $spectra
}

proc jitter::at {spectrum part f} {
    osc::value_at [dict get $spectrum frequency] [dict get $spectrum $part] $f
}

# TERMS

# Each term is {white flicker flat}: its 1/f^2 and 1/f^3 parts at the offset
# and a flat part, as powers. The estimate's terms are split by the 1/f share
# of their node's density at the offset, and the spectra must give the
# estimate's densities, since both decks solve the same operating point.
proc jitter::point_terms {figures spectra pushing} {
    variable offset
    variable supply_density
    variable agreement
    set leeson [expr {pow(10, [dict get $figures pn_leeson_dbc] / 10)}]
    set floor [expr {$leeson * pow(2 * [dict get $figures ql] * $offset / ([dict get $figures f_osc_ghz] * 1e9), 2)}]
    set terms [dict create leeson [list $leeson 0.0 0.0] floor [list 0.0 0.0 $floor]]
    foreach {node name scale} {gt vn_gt_nv 1e-9 ref vn_ref_nv 1e-9 ct vn_ct_nv 1e-9 tail in_tail_pa 1e-12} {
        set flicker [at [dict get $spectra $node] flicker $offset]
        set white [at [dict get $spectra $node] white $offset]
        set expected [expr {[dict get $figures $name] * $scale}]
        if {abs(sqrt($flicker + $white) - $expected) > $agreement * $expected} {
            osc::fail [format "the %s spectrum gives %.5g at the offset, the estimate %.5g" \
                $node [expr {sqrt($flicker + $white)}] $expected]
        }
        set level [expr {pow(10, [dict get $figures pn_${node}_dbc] / 10)}]
        set share [expr {$flicker / ($flicker + $white)}]
        dict set terms $node [list [expr {$level * (1 - $share)}] [expr {$level * $share}] 0.0]
    }
    set filter [at [dict get $spectra filter] transfer $offset]
    if {abs($filter - [dict get $figures filter_1mhz]) > $agreement * [dict get $figures filter_1mhz]} {
        osc::fail "the filter's transfer at the offset is $filter, the estimate's [dict get $figures filter_1mhz]"
    }

    set gain [expr {pow([dict get $figures k_ct_mhz_per_v] * 1e6 / $offset, 2) / 2}]
    dict set terms pair [list [expr {$gain * [at [dict get $spectra pair] white $offset]}] \
        [expr {$gain * [at [dict get $spectra pair] flicker $offset]}] 0.0]
    # The buffer's gates and the loop's devices have no spectra of their own,
    # so their terms fall as 1/f^2 from the estimate's figure.
    foreach node {buf loop} {
        dict set terms $node [list [expr {pow(10, [dict get $figures pn_${node}_dbc] / 10)}] 0.0 0.0]
    }
    dict set terms supply [list [expr {pow($pushing * $supply_density / $offset, 2) / 2}] 0.0 0.0]
    return $terms
}

proc jitter::level {term f} {
    variable offset
    lassign $term white flicker flat
    expr {$white * pow($offset / $f, 2) + $flicker * pow($offset / $f, 3) + $flat}
}

# Phase variance, the integral of 2 L(f) from low to high
proc jitter::variance {term low high} {
    variable offset
    if {![osc::finite $low] || ![osc::finite $high] || !($low > 0) || !($high > $low)} {
        osc::fail "$low to $high Hz is not a band"
    }
    if {[llength $term] != 3} {
        osc::fail "a term has three parts, not \"$term\""
    }
    foreach value $term {
        if {![osc::finite $value] || $value < 0} {
            osc::fail "term part $value is not a noise power"
        }
    }
    lassign $term white flicker flat
    expr {2 * ($white * $offset * $offset * (1.0 / $low - 1.0 / $high)
        + $flicker * pow($offset, 3) * (1.0 / ($low * $low) - 1.0 / ($high * $high)) / 2
        + $flat * ($high - $low))}
}

proc jitter::seconds {variance carrier} {
    if {!($carrier > 0) || !($variance >= 0)} {
        osc::fail "no jitter from a variance of $variance at $carrier Hz"
    }
    expr {sqrt($variance) / (2 * acos(-1) * $carrier)}
}

# Sum over terms, of their 1/f parts alone with part 1
proc jitter::total {terms low high {part {}}} {
    set sum 0.0
    dict for {name term} $terms {
        if {$part ne ""} {
            set term [lmap index {0 1 2} {expr {$index == $part ? [lindex $term $index] : 0.0}}]
        }
        set sum [expr {$sum + [variance $term $low $high]}]
    }
    return $sum
}

proc jitter::flicker_level {terms} {
    tcl::mathop::+ {*}[lmap term [dict values $terms] {lindex $term 1}]
}

# The device terms from the node spectra at each offset, K^2 S(f) / (2 f^2),
# with the reference input's K carried through the filter's transfer at f
proc jitter::spectral {figures spectra terms} {
    variable sensitivities
    set frequency [dict get $spectra gt frequency]
    set sum [lmap f $frequency {level [dict get $terms leeson] $f}]
    dict for {node name} $sensitivities {
        set k [expr {[dict get $figures $name] * ($node eq "tail" ? 1e9 : 1e6)}]
        set spectrum [dict get $spectra $node]
        if {[dict get $spectrum frequency] ne $frequency} {
            osc::fail "the $node spectrum is not on the gt spectrum's frequencies"
        }
        set sum [lmap value $sum f $frequency a [dict get $spectrum flicker] b [dict get $spectrum white] {
            set gain [expr {$node eq "ref" ? $k * [at [dict get $spectra filter] transfer $f] : $k}]
            expr {$value + $gain * $gain * ($a + $b) / (2 * $f * $f)}
        }]
    }
    dict create frequency $frequency level $sum
}

# Integral of y over x from low to high, y a power law between samples
proc jitter::powerlaw_integral {x y low high} {
    osc::check_pair $x $y powerlaw_integral
    if {$low < [lindex $x 0] || $high > [lindex $x end] || !($high > $low)} {
        osc::fail "powerlaw_integral: $low to $high lies outside [lindex $x 0] to [lindex $x end]"
    }
    set sum 0.0
    foreach x1 [lrange $x 0 end-1] x2 [lrange $x 1 end] y1 [lrange $y 0 end-1] y2 [lrange $y 1 end] {
        if {!($y1 > 0) || !($y2 > 0)} {
            osc::fail "powerlaw_integral: $y1 and $y2 are not both positive"
        }
        set a [expr {max($x1, $low)}]
        set b [expr {min($x2, $high)}]
        if {$b <= $a} continue
        set n [expr {log($y2 / $y1) / log($x2 / $x1)}]
        set ya [expr {$y1 * pow($a / $x1, $n)}]
        if {abs($n + 1) < 1e-9} {
            set sum [expr {$sum + $ya * $a * log($b / $a)}]
        } else {
            set sum [expr {$sum + $ya * $a * (pow($b / $a, $n + 1) - 1) / ($n + 1)}]
        }
    }
    return $sum
}

# Phase variance from the spectra with the loop's high-pass as a brick wall at
# low or, with order 2, as |1 - H|^2 = f^4 / (f^4 + low^4), a type-II loop
# damped at 0.707. Beyond the spectra the device noise falls as 1/f^2.
proc jitter::spectral_variance {terms curve low order} {
    variable nyquist
    variable offset
    set frequency [dict get $curve frequency]
    set last [lindex $frequency end]
    set values [lmap f $frequency value [dict get $curve level] {
        set weight [expr {$order == 2 ? pow($f, 4) / (pow($f, 4) + pow($low, 4)) : 1.0}]
        set flat [tcl::mathop::+ {*}[lmap name {supply floor buf loop} {
            expr {[dict exists $terms $name] ? [level [dict get $terms $name] $f] : 0.0}
        }]]
        expr {($value + $flat) * $weight}
    }]
    set beyond [expr {([lindex $values end] - [level [dict get $terms floor] $last]) * pow($last / $offset, 2)}]
    expr {2 * [powerlaw_integral $frequency $values [expr {$order == 2 ? [lindex $frequency 0] : $low}] $last]
        + [variance [list $beyond 0.0 0.0] $last $nyquist] + [variance [dict get $terms floor] $last $nyquist]}
}

# The key with the largest value; a tie keeps the first
proc jitter::worst {values} {
    if {![dict size $values]} {
        osc::fail "worst: no points"
    }
    set worst {}
    dict for {key value} $values {
        if {![osc::finite $value]} {
            osc::fail "worst: $key has no value ($value)"
        }
        if {$worst eq "" || $value > $largest} {
            set worst $key
            set largest $value
        }
    }
    return $worst
}

# RUNS

proc jitter::load_runs {folder} {
    variable corners
    variable bands
    variable vtunes
    variable pnoise_names
    set points [dict create]
    foreach corner $corners {
        foreach vtune $vtunes {
            set pushed [read_figures [file join [run_folder [file join $folder pushing] pushing \
                [format %s/%.1f $corner $vtune]] post.log] [lmap band $bands {set band pushing_b${band}_mhz_per_v}]]
            foreach band $bands {
                set key [key $corner $band $vtune]
                if {[catch {
                    set figures [read_figures [file join [run_folder [file join $folder pnoise_$corner] pnoise $key] \
                        command.log] $pnoise_names]
                    set spectra [load_spectra [run_folder [file join $folder flicker] flicker $key]]
                    set pushing [dict get $pushed pushing_b${band}_mhz_per_v]
                    set terms [point_terms $figures $spectra [expr {abs($pushing) * 1e6}]]
                } message]} {
                    osc::fail "[where $key]: $message"
                }
                dict set points $key [dict create figures $figures spectra $spectra terms $terms \
                    carrier [expr {[dict get $figures f_osc_ghz] * 1e9}]]
            }
        }
    }
    return $points
}

proc jitter::results {point} {
    variable bandwidths
    variable refclk_low
    variable judged
    variable nyquist
    set terms [dict get $point terms]
    set result [dict create curve [spectral [dict get $point figures] [dict get $point spectra] $terms]]
    foreach low [concat $bandwidths $refclk_low] {
        dict for {name term} $terms {
            dict set result $low $name [variance $term $low $nyquist]
        }
        dict set result $low total [total $terms $low $nyquist]
        dict set result $low flicker [total $terms $low $nyquist 1]
    }
    set plain [dict map {name term} $terms {
        lassign $term a b c
        list [expr {$a + $b}] 0.0 $c
    }]
    dict set result white [total $plain $judged $nyquist]
    dict set result brick [spectral_variance $terms [dict get $result curve] $judged 0]
    dict set result loop [spectral_variance $terms [dict get $result curve] $judged 2]
    return $result
}

# FORMATS

proc jitter::dbc {power} {
    expr {$power > 0 ? [format %.1f [expr {10 * log10($power)}]] : "none"}
}

proc jitter::fs {variance carrier} {
    format %.0f [expr {[seconds $variance $carrier] * 1e15}]
}

proc jitter::hertz {value} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz} {
        if {$value >= $scale || $unit eq "Hz"} {
            return [format "%.3g %s" [expr {$value / $scale}] $unit]
        }
    }
}

proc jitter::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach cells $rows {
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# BLOCKS
# Each fills the part of doc/jitter.md between its BEGIN and END marks.

proc jitter::block_summary {context} {
    variable allowance
    variable judged
    variable bit_rate
    dict with context {}
    set carrier [dict get $points $top carrier]
    set time [seconds [dict get $results $top $judged total] $carrier]
    set verdict [expr {$time <= $allowance
        ? [format "which meets the allowance of %.0f ps rms with a factor of %.1f to spare" [expr {$allowance * 1e12}] [expr {$allowance / $time}]]
        : [format "which fails the allowance of %.0f ps rms" [expr {$allowance * 1e12}]]}]
    list [format "The worst of the %d points is %s, at %.3f GHz. Outside a PLL bandwidth of %s it adds %.0f fs rms (%.5f UI at 5 Gb/s), %s." \
        [dict size $points] [where $top] [expr {$carrier / 1e9}] [hertz $judged] [expr {$time * 1e15}] [expr {$time * $bit_rate}] $verdict]
}

proc jitter::block_worst {context} {
    variable terms
    variable labels
    variable bandwidths
    variable judged
    variable offset
    dict with context {}
    set point [dict get $points $top]
    set levels [dict get $point terms]
    set rows {}
    foreach name [concat $terms flicker total] {
        switch $name {
            flicker {set cells [list "Of which 1/f parts" "" [dbc [flicker_level $levels]]]}
            total {set cells [list **Total** [dbc [tcl::mathop::+ {*}[lmap term [dict values $levels] {level $term $offset}]]] ""]}
            default {set cells [list [dict get $labels $name] [dbc [level [dict get $levels $name] $offset]] [dbc [lindex [dict get $levels $name] 1]]]}
        }
        foreach low $bandwidths {
            lappend cells [fs [dict get $results $top $low $name] [dict get $point carrier]]
        }
        lappend rows [lappend cells [format %.1f%% [expr {100 * [dict get $results $top $judged $name] / [dict get $results $top $judged total]}]]]
    }
    concat [list "At [where $top], from the pnoise run of its corner and the flicker and pushing runs:" ""] \
        [table [list Term "L at 1 MHz (dBc/Hz)" "Its 1/f part (dBc/Hz)" {*}[lmap low $bandwidths {format "From %s (fs)" [hertz $low]}] \
        "Share from [hertz $judged]"] $rows] \
        [list "" [format "The estimate's own sum at 1 MHz, pn_1mhz_dbc, is %.1f dBc/Hz." [dict get $point figures pn_1mhz_dbc]]]
}

proc jitter::block_corners {context} {
    variable allowance
    variable corners
    variable bandwidths
    variable judged
    variable refclk_low
    variable bit_rate
    dict with context {}
    set rows {}
    foreach corner $corners {
        set key [dict get $worst $corner]
        set carrier [dict get $points $key carrier]
        set cells [list [where $key] [format %.3f [expr {$carrier / 1e9}]] [format %.1f [dict get $points $key figures pn_1mhz_dbc]]]
        foreach low $bandwidths {
            lappend cells [fs [dict get $results $key $low total] $carrier]
        }
        lappend rows [concat $cells [format %.5f [expr {[seconds [dict get $results $key $judged total] $carrier] * $bit_rate}]] \
            [fs [dict get $results $key $refclk_low total] $carrier] \
            [lmap name {white brick loop} {fs [dict get $results $key $name] $carrier}]]
    }
    set excess [tcl::mathfunc::max {*}[lmap key [dict values $worst] {
        expr {sqrt([dict get $results $key loop] / [dict get $results $key $judged total]) - 1}
    }]]
    set largest [tcl::mathfunc::max {*}[lmap key [dict values $worst] {
        seconds [dict get $results $key loop] [dict get $points $key carrier]
    }]]
    concat [table [list "Worst point" "f_osc (GHz)" "Estimate at 1 MHz (dBc/Hz)" {*}[lmap low $bandwidths {format "From %s (fs)" [hertz $low]}] \
        "UI from [hertz $judged]" "From [hertz $refclk_low] (fs)" "All as 1/f^2 (fs)" "Spectra, brick wall (fs)" \
        "Spectra, type-II loop (fs)"] $rows] [list "" [format "Behind the type-II loop the spectra give up to %.0f%% more jitter than the budget, %.0f fs at most, which is %s the allowance." \
        [expr {100 * $excess}] [expr {$largest * 1e15}] [expr {$largest <= $allowance ? "within" : "over"}]]]
}

# The 1/f^3 corner is where the 1/f parts, falling as 1/f^3, meet the device
# terms' 1/f^2 parts.
proc jitter::block_flicker {context} {
    variable corners
    variable bandwidths
    variable judged
    variable offset
    dict with context {}
    set rows {}
    foreach corner $corners {
        set key [dict get $worst $corner]
        set levels [dict get $points $key terms]
        set white [tcl::mathop::+ {*}[lmap name {leeson gt ref ct tail pair buf loop} {lindex [dict get $levels $name] 0}]]
        set cells [list [where $key] [dbc [flicker_level $levels]] [hertz [expr {$offset * [flicker_level $levels] / $white}]]]
        foreach low $bandwidths {
            lappend cells [fs [dict get $results $key $low flicker] [dict get $points $key carrier]]
        }
        set result [dict get $results $key $judged]
        lappend rows [lappend cells [fs [expr {[dict get $result total] - [dict get $result flicker]}] [dict get $points $key carrier]]]
    }
    set result [dict get $results $top $judged]
    set carrier [dict get $points $top carrier]
    concat [table [list "Worst point" "1/f parts at 1 MHz (dBc/Hz)" "1/f^3 corner" \
        {*}[lmap low $bandwidths {format "1/f parts from %s (fs)" [hertz $low]}] "Total without them from [hertz $judged] (fs)"] $rows] \
        [list "" [format "At %s the 1/f parts carry %s fs rms from %s, which raises the total from %s to %s fs." [where $top] \
        [fs [dict get $result flicker] $carrier] [hertz $judged] [fs [expr {[dict get $result total] - [dict get $result flicker]}] $carrier] \
        [fs [dict get $result total] $carrier]]]
}

proc jitter::block_sources {context} {
    variable offset
    dict with context {}
    set rows {}
    foreach node {gt ref ct tail pair} label {"Tail gate" "Reference input" "Centre tap" "Tail drain noise" "Pair at s"} {
        set spectrum [dict get $points $top spectra $node]
        lassign [expr {$node eq "tail" ? {1e12 pA/rtHz} : {1e9 nV/rtHz}}] scale unit
        set cells [list $label]
        foreach f {1e4 1e6} {
            lappend cells [format "%.3g %s" [expr {sqrt([at $spectrum flicker $f] + [at $spectrum white $f]) * $scale}] $unit]
        }
        set flicker [at $spectrum flicker $offset]
        set white [at $spectrum white $offset]
        lappend rows [lappend cells [format %.0f%% [expr {100 * $flicker / ($flicker + $white)}]] \
            [hertz [expr {$offset * $flicker / $white}]]]
    }
    concat [list "At [where $top]:" ""] [table {Source "At 10 kHz" "At 1 MHz" "1/f share at 1 MHz" "1/f corner"} $rows]
}

proc jitter::block_pushing {context} {
    variable corners
    variable vtunes
    variable supply_density
    variable offset
    dict with context {}
    set rows {}
    set magnitudes [dict create]
    foreach corner $corners {
        set cells [list [string totitle $corner]]
        foreach vtune $vtunes {
            lassign [dict get $pushing $corner $vtune] band slope
            lappend cells [format "%+.1f (band %d)" $slope $band]
            dict set magnitudes "$corner, band $band, vtune $vtune V" [expr {abs($slope)}]
        }
        lappend rows $cells
    }
    set most_at [worst $magnitudes]
    set most [expr {[dict get $magnitudes $most_at] * 1e6}]
    set device [tcl::mathop::+ {*}[lmap name {leeson gt ref ct tail pair buf loop} {level [dict get $points $top terms $name] $offset}]]
    concat [table [list Corner {*}[lmap vtune $vtunes {format "vtune %.1f V" $vtune}]] $rows] [list "" \
        [format "The worst is %.1f MHz/V at %s, %s the 40 MHz/V that the specification sets at vtune 0.8 V in the band nearest 2.5 GHz. With %.0f nV/rtHz on the supply it gives %s dBc/Hz at 1 MHz. At that pushing, %.0f nV/rtHz would equal the device noise of the worst point at 1 MHz and add 3 dB to it." \
        [expr {$most / 1e6}] $most_at [expr {$most <= 40e6 ? "under" : "over"}] [expr {$supply_density * 1e9}] [dbc [expr {pow($most * $supply_density / $offset, 2) / 2}]] \
        [expr {sqrt(2 * $device) * $offset / $most * 1e9}]]]
}

proc jitter::block_refclk {context} {
    variable refclk_low
    dict with context {}
    list [format "Over the same band, %s to Nyquist, the worst point's VCO adds %s fs rms." [hertz $refclk_low] \
        [fs [dict get $results $top $refclk_low total] [dict get $points $top carrier]]]
}

proc jitter::block_runs {context} {
    variable corners
    dict with context {}
    set rows {}
    dict for {name stamp} $stamps {
        set changed [dict get $stamp changed]
        set label [expr {[string match pnoise_* $name] ? "Phase-noise estimate" : [dict get {flicker "Noise spectra" pushing Pushing} $name]}]
        lappend rows [list $label \
            "`[dict get $stamp command]`" [expr {[string match pnoise_* $name] ? [string range $name 7 end] : [join $corners {, }]}] \
            [dict get $stamp commit] [expr {[llength $changed] ? [join $changed {, }] : "none"}]]
    }
    concat [table {Inputs Command Corners Commit "Uncommitted inputs"} $rows] \
        [list "" "The tables were written by make jitter at commit [exec git rev-parse --short HEAD]."]
}

# Replaces each marked block of the document, and fails on a mark that no
# block fills or a block that finds no mark.
proc jitter::fill {text blocks} {
    set found {}
    set result ""
    set start 0
    foreach {whole begin name end} [regexp -all -inline -indices {(<!-- BEGIN ([a-z]+) -->\n)(?:.*?\n)??(<!-- END \2 -->)} $text] {
        set name [string range $text {*}$name]
        if {![dict exists $blocks $name] || $name in $found} {
            osc::fail "the document's block $name is not one that the budget writes once"
        }
        lappend found $name
        append result [string range $text $start [lindex $begin 1]] [join [dict get $blocks $name] \n] \n [string range $text {*}$end]
        set start [expr {[lindex $whole 1] + 1}]
    }
    foreach name [dict keys $blocks] {
        if {$name ni $found} {
            osc::fail "the document has no block $name"
        }
    }
    append result [string range $text $start end]
}

# BUDGET

proc jitter::budget {folder doc plot} {
    variable corners
    variable judged
    set stamps [dict create]
    foreach name [concat [lmap corner $corners {set corner pnoise_$corner}] flicker pushing] {
        dict set stamps $name [read_stamp [file join $folder $name]]
    }
    set points [load_runs $folder]

    # WORST POINTS
    set results [dict create]
    set times [dict create]
    dict for {key point} $points {
        dict set results $key [results $point]
        dict set times [lindex [split $key /] 0] $key [seconds [dict get $results $key $judged total] [dict get $point carrier]]
    }
    set worst [dict create]
    set largest [dict create]
    foreach corner $corners {
        dict set worst $corner [set key [jitter::worst [dict get $times $corner]]]
        dict set largest $key [dict get $times $corner $key]
    }
    set top [jitter::worst $largest]

    # DOCUMENT
    set context [dict create points $points results $results worst $worst top $top stamps $stamps \
        pushing [pushing_table $folder]]
    set blocks [dict create]
    foreach name {summary worst corners flicker sources pushing refclk runs} {
        dict set blocks $name [block_$name $context]
    }
    set channel [open $doc r]
    set text [fill [read $channel] $blocks]
    close $channel
    set channel [open $doc w]
    puts -nonewline $channel $text
    close $channel

    # PLOT DATA
    set point [dict get $points $top]
    file mkdir $plot
    set channel [open [file join $plot terms.dat] w]
    puts $channel "# offset [join [dict keys [dict get $point terms]]] flicker total spectra"
    set curve [dict get $results $top curve]
    foreach f [dict get $curve frequency] spectral [dict get $curve level] {
        if {$f < 9.99e3} continue
        set levels [lmap term [dict values [dict get $point terms]] {level $term $f}]
        lappend levels [level [list 0.0 [flicker_level [dict get $point terms]] 0.0] $f] [tcl::mathop::+ {*}$levels] \
            [expr {$spectral + [level [dict get $point terms floor] $f] + [level [dict get $point terms supply] $f]}]
        puts $channel [join [concat [format %.5e $f] [lmap value $levels {format %.3f [expr {10 * log10(max($value, 1e-30))}]}]]]
    }
    close $channel
    set channel [open [file join $plot title.gp] w]
    puts $channel [format {title = "kowhai-tank phase noise, %s, %.3f GHz"} [where $top] [expr {[dict get $point carrier] / 1e9}]]
    close $channel

    foreach corner $corners {
        set key [dict get $worst $corner]
        puts [format "%-8s worst %-26s %4.0f fs rms outside %s" $corner [where $key] \
            [expr {[dict get $times $corner $key] * 1e15}] [hertz $judged]]
    }
}

# PUSHING

# Largest pushing over the bands at each corner and tuning voltage, as
# {band signed_slope}
proc jitter::pushing_table {folder} {
    variable corners
    variable bands
    variable vtunes
    set table [dict create]
    foreach corner $corners {
        foreach vtune $vtunes {
            set names [lmap band $bands {set band pushing_b${band}_mhz_per_v}]
            set figures [read_figures [file join [run_folder [file join $folder pushing] pushing \
                [format %s/%.1f $corner $vtune]] post.log] $names]
            set magnitudes [dict create]
            foreach band $bands {
                dict set magnitudes $band [expr {abs([dict get $figures pushing_b${band}_mhz_per_v])}]
            }
            set band [worst $magnitudes]
            dict set table $corner $vtune [list $band [dict get $figures pushing_b${band}_mhz_per_v]]
        }
    }
    return $table
}

proc jitter::print_pushing {folder} {
    set magnitudes [dict create]
    puts "largest pushing over the four bands"
    dict for {corner row} [pushing_table $folder] {
        dict for {vtune pick} $row {
            lassign $pick band slope
            puts [format "%-8s vtune %.1f V  %+7.2f MHz/V  band %d" $corner $vtune $slope $band]
            dict set magnitudes "$corner, band $band, vtune $vtune V" [expr {abs($slope)}]
        }
    }
    set where [worst $magnitudes]
    puts [format "worst %.2f MHz/V at %s" [dict get $magnitudes $where] $where]
}

# MAIN

proc jitter::main {arguments} {
    set usage "usage: jitter_budget.tcl budget RUNS DOC PLOT | pushing RUNS | stamp FOLDER COMMAND PATH..."
    set arguments [lassign $arguments command]
    if {[catch {
        switch -- $command/[llength $arguments] {
            budget/3 {budget {*}$arguments}
            pushing/1 {print_pushing {*}$arguments}
            default {
                if {$command ne "stamp" || [llength $arguments] < 3} {
                    osc::fail $usage
                }
                write_stamp [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]
            }
        }
    } message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "OSC"} {
            puts stderr "jitter_budget: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    jitter::main $::argv
}
