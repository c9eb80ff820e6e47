namespace eval cases {
    variable seed 1
    variable pi [expr {acos(-1)}]
}

# RANDOM NUMBERS

# A fixed generator rather than rand(), so that a rebuild writes the same bytes.
proc cases::reseed {value} {
    variable seed $value
}

proc cases::random {low high} {
    variable seed
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    expr {$low + ($high - $low) * $seed / 2147483648.0}
}

# WRITING

proc cases::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc cases::write_table {path names columns} {
    set text " [join [lmap name $names {format %-15s $name}] { }]\n"
    foreach row [transpose $columns] {
        append text [join [lmap value $row {format "% .8e" $value}] { }] " \n"
    }
    write_text $path $text
}

proc cases::transpose {columns} {
    set rows {}
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [lmap column $columns {lindex $column $i}]
    }
    return $rows
}

# TIME GRIDS

# Samples sit on every zero crossing and peak of a sinusoid of the given
# frequency starting at start, plus one at a random phase in the first quarter,
# so that coarse files still give exact crossings and peaks.
proc cases::cycle_times {frequency start stop} {
    set times {}
    set period [expr {1.0 / $frequency}]
    for {set k 0} {$start + $k * $period < $stop} {incr k} {
        foreach phase [list 0.0 [random 0.04 0.21] 0.25 0.5 0.75] {
            set t [expr {$start + ($k + $phase) * $period}]
            if {$t < $stop} {
                lappend times $t
            }
        }
    }
    return $times
}

proc cases::random_times {start stop low high} {
    set times [list $start]
    set t $start
    while {$t < $stop} {
        set t [expr {$t + [random $low $high]}]
        lappend times $t
    }
    return $times
}

proc cases::uniform_times {start stop count} {
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$start + ($stop - $start) * $i / ($count - 1.0)}]
    }
    return $times
}

# SIGNALS

proc cases::sine {times frequency amplitude {rate 0.0}} {
    variable pi
    lmap t $times {expr {$amplitude * exp($rate * $t) * sin(2 * $pi * $frequency * $t)}}
}

proc cases::ramped_sine {times frequency amplitude depth tau} {
    variable pi
    lmap t $times {
        expr {$amplitude * (1 - $depth * exp(-$t / $tau)) * sin(2 * $pi * $frequency * $t)}
    }
}

proc cases::logistic {t final start tau} {
    expr {$final / (1 + ($final / $start - 1) * exp(-$t / $tau))}
}

# Zero before the kick, then a sinusoid whose envelope grows logistically from
# start to final.
proc cases::kicked_sine {times kick frequency final start tau} {
    variable pi
    lmap t $times {
        if {$t < $kick} {
            expr {0.0}
        } else {
            set s [expr {$t - $kick}]
            expr {[logistic $s $final $start $tau] * sin(2 * $pi * $frequency * $s)}
        }
    }
}

proc cases::kicked_times {kick frequency stop} {
    concat [uniform_times 0.0 [expr {$kick * 0.95}] 20] [cycle_times $frequency $kick $stop]
}

proc cases::tank {frequency resistance f0 quality} {
    expr {$resistance / sqrt(1 + pow($quality * ($frequency / $f0 - $f0 / $frequency), 2))}
}

# Complex impedance of parallel resonators in series, as {re im}.
proc cases::tank_series {frequency resonators} {
    set re 0.0
    set im 0.0
    foreach {resistance f0 quality} $resonators {
        set x [expr {$quality * ($frequency / $f0 - $f0 / $frequency)}]
        set re [expr {$re + $resistance / (1 + $x * $x)}]
        set im [expr {$im - $resistance * $x / (1 + $x * $x)}]
    }
    list $re $im
}

# RUN FOLDERS

proc cases::vco_folder {folder frequencies amplitudes currents pick push_low push_high} {
    reseed 11
    set iref 100e-6
    foreach band {0 1 2 3} frequency $frequencies amplitude $amplitudes current $currents {
        set times [cycle_times $frequency 0.0 [expr {66 / $frequency}]]
        set vd [ramped_sine $times $frequency $amplitude 0.6 0.8e-9]
        set ivdd [lmap t $times {expr {$current * (1 + 0.4 * exp(-$t / 0.8e-9)) + $iref}}]
        set reference [lmap t $times {expr {$iref}}]
        write_table [file join $folder vco_b$band.dat] {time vd ivdd iref} [list $times $vd $ivdd $reference]
    }
    set amplitude [lindex $amplitudes $pick]
    # buffer load drop 0.40 V at the low supply and 0.42 V at the high one,
    # with a start-up transient outside the settled window
    foreach end {low high} frequency [list $push_low $push_high] drop {0.40 0.42} {
        set times [cycle_times $frequency 0.0 [expr {66 / $frequency}]]
        set vd [ramped_sine $times $frequency $amplitude 0.6 0.8e-9]
        set vdrop [lmap t $times {expr {$drop * (1 + 0.5 * exp(-$t / 0.5e-9))}}]
        write_table [file join $folder vco_push_$end.dat] {time vd vdrop} [list $times $vd $vdrop]
    }
    write_text [file join $folder vco_push_band.txt] "$pick\n"
}

proc cases::tune_folder {folder ends} {
    reseed 12
    foreach band {0 1 2 3} {
        foreach end {lo hi} frequency [dict get $ends $band] {
            set times [cycle_times $frequency 0.0 [expr {64 / $frequency}]]
            set vd [ramped_sine $times $frequency 1.0 0.3 0.5e-9]
            write_table [file join $folder tune_b${band}_$end.dat] {time vd} [list $times $vd]
        }
    }
}

proc cases::startup_folder {folder kick} {
    variable pi
    reseed 13

    set times [kicked_times $kick 2.45e9 [expr {$kick + 52e-9}]]
    write_table [file join $folder startup_dm.dat] {time vd} \
        [list $times [kicked_sine $times $kick 2.45e9 1.1 0.01 2.5e-9]]

    common_mode_record [file join $folder startup_cm.dat] $kick 1.5e-9

    # The common mode grows at 2e8 1/s for 6 ns and is held flat after that,
    # 6.64 mV against a settled differential amplitude of 1.0 V.
    set times [kicked_times $kick 2.5e9 [expr {$kick + 50e-9}]]
    set vd [kicked_sine $times $kick 2.5e9 1.0 0.01 2.2e-9]
    set vc [lmap t $times {
        if {$t < $kick} {
            expr {0.0}
        } else {
            set s [expr {$t - $kick}]
            expr {0.002 * exp(2e8 * min($s, 6e-9)) * cos(4 * $pi * 2.5e9 * $s)}
        }
    }]
    write_table [file join $folder startup_one.dat] {time vd vc} [list $times $vd $vc]
}

# The common mode rings down at 1.3 GHz with a 1.6 ns time constant. The
# differential mode grows logistically from 0.2 mV to 1 V with time constant
# tau, and vc picks up its second harmonic at 0.02 times the squared envelope,
# which outgrows the ring once vd is past about 50 mV.
proc cases::common_mode_record {path kick tau} {
    variable pi
    set times [concat [uniform_times 0.0 [expr {$kick * 0.95}] 20] \
        [random_times $kick [expr {$kick + 15e-9}] 0.01e-9 0.03e-9]]
    set vd [kicked_sine $times $kick 2.45e9 1.0 2e-4 $tau]
    set vc [lmap t $times {
        if {$t < $kick} {
            expr {0.0}
        } else {
            set s [expr {$t - $kick}]
            set envelope [logistic $s 1.0 2e-4 $tau]
            expr {0.01 * exp(-$s / 1.6e-9) * cos(2 * $pi * 1.3e9 * $s)
                + 0.02 * $envelope * $envelope * cos(4 * $pi * 2.45e9 * $s)}
        }
    }]
    write_table $path {time vd vc} [list $times $vd $vc]
}

# Like the deck, the record keeps only the 100 ns after the 1 us supply ramp,
# where the envelope still closes the last 20% of its rise with a 3 ns time
# constant. A modulation depth above zero beats the envelope at 40 MHz, so the
# amplitude never settles.
proc cases::ramp_folder {folder frequency final {modulation 0.0}} {
    variable pi
    reseed 16
    set start 1e-6
    set times [cycle_times $frequency $start 1.1e-6]
    set vd [lmap t $times {
        set s [expr {$t - $start}]
        expr {$final * (1 - 0.2 * exp(-$s / 3e-9)) * (1 + $modulation * sin(2 * $pi * 40e6 * $s))
            * sin(2 * $pi * $frequency * $s)}
    }]
    write_table [file join $folder ramp.dat] {time vd} [list $times $vd]
}

proc cases::swing_folder {folder groups} {
    variable pi
    reseed 14
    set frequency 2.5e9
    set times [cycle_times $frequency 0.0 [expr {66 / $frequency}]]
    set vd [ramped_sine $times $frequency 1.2 0.5 0.8e-9]
    set names {time vd vout}
    set columns [list $times $vd [lmap v $vd {expr {0.375 * $v}}]]

    if {"vox_" in $groups} {
        lappend names vox_m1 vox_var
        lappend columns [lmap v $vd {expr {0.9 + 0.6 * $v}}]
        # One start-up sample far beyond the settled swing, negative, so that
        # the peak must come from the whole file and from |value|.
        set spike [lmap t $times v $vd {expr {$t == [lindex $times 7] ? -2.05 : 0.5 * $v}}]
        lappend columns $spike
    }
    if {"vds_" in $groups} {
        lappend names vds_m1
        lappend columns [lmap v $vd {expr {0.9 + 0.75 * $v}}]
    }
    if {"vsw_" in $groups} {
        lappend names vsw_b0 vsw_b1
        lappend columns [lmap t $times {expr {0.5 * sin(2 * $pi * $frequency * $t)}}]
        lappend columns [lmap t $times {expr {-1.1 * cos(2 * $pi * $frequency * $t)}}]
    }
    if {"vbuf_" in $groups} {
        # 1.3 V peak on the first column, 1.45 V negative on the second
        lappend names vbuf_gd vbuf_gs
        lappend columns [lmap t $times {expr {0.6 + 0.7 * sin(2 * $pi * $frequency * $t)}}]
        lappend columns [lmap t $times {expr {-0.6 - 0.85 * cos(2 * $pi * $frequency * $t)}}]
    }
    if {"sat_" in $groups} {
        lappend names sat_m1 sat_m2
        lappend columns [lmap t $times v $vd {expr {0.15 + 0.04 * $v - 0.4 * exp(-$t / 0.5e-9)}}]
        lappend columns [lmap t $times {expr {0.12 + 0.03 * cos(4 * $pi * $frequency * $t)}}]
    }
    write_table [file join $folder swing.dat] $names $columns
}

proc cases::pnoise_folder {folder {resonators {400.0 2.5e9 25.0}} {complex 0} {oscillation 2.45e9}} {
    variable pi
    reseed 15

    set sweep [uniform_times 1e9 6e9 501]
    set re {}
    set im {}
    set magnitude {}
    foreach f $sweep {
        lassign [tank_series $f $resonators] a b
        lappend re $a
        lappend im $b
        lappend magnitude [expr {hypot($a, $b)}]
    }
    if {$complex} {
        write_table [file join $folder pnoise_ac.dat] {frequency zd zd} [list $sweep $re $im]
    } else {
        write_table [file join $folder pnoise_ac.dat] {frequency zd} [list $sweep $magnitude]
    }

    set sweep [uniform_times 1e9 6e9 201]
    write_table [file join $folder pnoise_sec.dat] {frequency zs} \
        [list $sweep [lmap f $sweep {tank $f 900.0 4.8e9 8.0}]]
    write_table [file join $folder pnoise_leff.dat] {frequency lr li} [list $sweep \
        [lmap f $sweep {expr {2.0 + 0.3 * $f / 1e9}}] \
        [lmap f $sweep {expr {2 * $pi * $f * 1.15e-9}}]]
    write_table [file join $folder pnoise_noise.dat] {frequency onoise} \
        [list $sweep [lmap f $sweep {expr {8e-9 * [tank $f 400.0 2.5e9 25.0] / 400.0}}]]

    write_table [file join $folder pnoise_filter.dat] {frequency filter} \
        [list {1.0 10.0 100.0 1e3 1e4 1e5 1e6} {1.0 1.0 1.0 0.9999 0.996 0.45 0.05}]
    foreach {node density} {ct 25e-9 ref 23e-9 buf 15e-9} {
        write_table [file join $folder pnoise_vn_$node.dat] {frequency vn} \
            [list {0.99e6 1e6 1.01e6} [list [expr {1.01 * $density}] $density [expr {0.99 * $density}]]]
    }

    # The reference step moves gt by -10 mV and iref by -12 mV for +6 MHz, the
    # centre-tap step moves ct by -10 mV for +0.3 MHz, 50 uA into s gives
    # +5 MHz, and the buffer step moves its gates by -10 mV for +0.25 MHz.
    foreach {run shift gt ct ref buf current} [list nominal 0.0 0.70 0.29 0.70 0.52 0.0 \
            ref 6e6 0.69 0.29 0.688 0.52 0.0 ct 0.3e6 0.70 0.28 0.70 0.52 0.0 \
            s 5e6 0.70 0.29 0.70 0.52 50e-6 buf 0.25e6 0.70 0.29 0.70 0.51 0.0] {
        set frequency [expr {$oscillation + $shift}]
        set times [cycle_times $frequency 0.0 [expr {66 / $frequency}]]
        set ripple [lmap t $times {expr {1e-3 * sin(4 * $pi * $frequency * $t)}}]
        write_table [file join $folder pnoise_tran_$run.dat] {time vd v_gt v_ct v_ref v_s v_buf i_s} [list $times \
            [ramped_sine $times $frequency 1.3 0.5 0.8e-9] \
            [lmap r $ripple {expr {$gt + $r}}] [lmap r $ripple {expr {$ct + $r}}] [lmap r $ripple {expr {$ref + $r}}] \
            [lmap r $ripple {expr {1.14 + 10 * $r}}] [lmap r $ripple {expr {$buf + $r}}] [lmap r $ripple {expr {$current}}]]
    }

    # Noise at the tail gate with every device's share: 3 nV/rtHz in all, of
    # which the amplitude loop's devices give 1.2 nV/rtHz (0.96 from its
    # integrator's mirror, 0.72 from its setpoint resistor's body). The
    # devices' generator columns and other blocks' devices are not the loop's.
    set sweep {0.99e6 1e6 1.01e6}
    write_table [file join $folder pnoise_vn_gt.dat] \
        {frequency inoise_spectrum onoise_spectrum frequency onoise.m.xdut.xloop.xmo.msky130_fd_pr__nfet_01v8
            onoise.m.xdut.xloop.xmo.msky130_fd_pr__nfet_01v8.id onoise_r.xdut.xloop.xrs.rbody
            onoise_r.xdut.xloop.xrs.rbody_thermal onoise.m.xdut.xtail.xmd.msky130_fd_pr__pfet_01v8
            onoise_r.xdut.xtail.xrf4.rbody} \
        [list $sweep {1e-9 1e-9 1e-9} {3e-9 3e-9 3e-9} $sweep {0.96e-9 0.96e-9 0.96e-9} {0.9e-9 0.9e-9 0.9e-9} \
            {0.72e-9 0.72e-9 0.72e-9} {0.7e-9 0.7e-9 0.7e-9} {1e-9 1e-9 1e-9} {2.5e-9 2.5e-9 2.5e-9}]

    # Noise at s with every device's share: 80 Ohm on s, 0.8 and 0.6 nV/rtHz
    # from two tail devices (12.5 pA/rtHz), 10 nV/rtHz from elsewhere. ngspice
    # writes the scale twice.
    set sweep {0.99e6 1e6 1.01e6}
    write_table [file join $folder pnoise_vn_s.dat] \
        {frequency inoise_spectrum onoise_spectrum frequency onoise.m.xdut.xtail.xmt.msky130_fd_pr__pfet_01v8
            onoise.m.xdut.xtail.xmt.msky130_fd_pr__pfet_01v8.id onoise.m.xdut.xtail.xmd.msky130_fd_pr__pfet_01v8
            onoise.m.xdut.xpair.xm1.msky130_fd_pr__pfet_01v8 onoise_r.xdut.xtail.xrf1.rbody} \
        [list $sweep {1.25e-10 1.25e-10 1.25e-10} {10e-9 10e-9 10e-9} $sweep {0.8e-9 0.8e-9 0.8e-9} \
            {0.7e-9 0.7e-9 0.7e-9} {0.6e-9 0.6e-9 0.6e-9} {9e-9 9e-9 9e-9} {5e-9 5e-9 5e-9}]
}

# FORMAT CASES

proc cases::format_folder {folder} {
    set good " time            vd             \n 0.00000000e+00  0.00000000e+00 \n 1.00000000e-12 -2.50000000e-01 \n 2.00000000e-12  5.00000000e-01 \n"
    write_text [file join $folder good.dat] $good
    write_text [file join $folder empty.dat] ""
    write_text [file join $folder blank.dat] "\n   \n\n"
    write_text [file join $folder header_only.dat] " time            vd             \n"
    write_text [file join $folder no_header.dat] " 0.00000000e+00  0.00000000e+00 \n 1.00000000e-12  1.00000000e-01 \n"
    write_text [file join $folder garbled.dat] [string map {"-2.50000000e-01" "-2.5000abc0e-01"} $good]
    write_text [file join $folder word.dat] [string map {"-2.50000000e-01" "timestep"} $good]
    write_text [file join $folder nan.dat] [string map {"-2.50000000e-01" "nan"} $good]
    write_text [file join $folder inf.dat] [string map {"-2.50000000e-01" "-inf"} $good]
    write_text [file join $folder hex.dat] [string map {"-2.50000000e-01" "0x1f"} $good]
    write_text [file join $folder overflow.dat] [string map {"-2.50000000e-01" "1.0e999"} $good]
    write_text [file join $folder ragged.dat] [string map {" -2.50000000e-01" ""} $good]
    write_text [file join $folder long_row.dat] [string map {"-2.50000000e-01" "-2.50000000e-01  1.0"} $good]
    write_text [file join $folder backwards.dat] [string map {"2.00000000e-12" "0.50000000e-12"} $good]
    write_text [file join $folder repeated.dat] [string map {"2.00000000e-12" "1.00000000e-12"} $good]
    write_text [file join $folder unsorted_frequency.dat] " frequency       zd             \n 1.00000000e+09  1.00000000e+00 \n 3.00000000e+09  2.00000000e+00 \n 2.00000000e+09  3.00000000e+00 \n"
    write_text [file join $folder two_scales.dat] " time            vd              time            vc             \n 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n 1.00000000e-12  1.00000000e-01  1.00000000e-12  2.00000000e-01 \n"
    write_text [file join $folder complex.dat] " frequency       zd              zd              zm              li             \n 1.00000000e+09  3.00000000e+00 -4.00000000e+00  5.00000000e+00 -4.00000000e+00 \n 2.00000000e+09  6.00000000e+00  8.00000000e+00  1.00000000e+01  8.00000000e+00 \n"
}

# MAIN

proc cases::build {root} {
    vco_folder [file join $root vco] {2.71e9 2.58e9 2.47e9 2.36e9} {1.30 1.20 1.10 1.00} \
        {6.1e-3 5.6e-3 5.3e-3 5.0e-3} 2 2.4664e9 2.4736e9
    tune_folder [file join $root tune] {
        0 {2.80e9 2.60e9} 1 {2.66e9 2.48e9} 2 {2.52e9 2.36e9} 3 {2.41e9 2.25e9}
    }
    startup_folder [file join $root startup] 1e-9
    ramp_folder [file join $root ramp] 2.47e9 1.24
    swing_folder [file join $root swing] {vox_ vds_ vsw_ vbuf_ sat_}
    pnoise_folder [file join $root pnoise]
    format_folder [file join $root format]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 1} {
        puts stderr "usage: tclsh make_cases.tcl ?FOLDER?"
        exit 2
    }
    cases::build [expr {[llength $::argv] ? [lindex $::argv 0] : [file dirname [file normalize [info script]]]}]
}
