source [file join $::project scripts jitter_budget.tcl]

set ::pi [expr {acos(-1)}]

proc expect_failure {body pattern what} {
    if {![catch {uplevel 1 $body} message]} {
        error "$what: no error"
    }
    if {![string match $pattern $message]} {
        error "$what: error \"$message\" does not match \"$pattern\""
    }
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc decades {low high count} {
    set values {}
    for {set i 0} {$low * pow(10, double($i) / $count) <= $high * 1.000001} {incr i} {
        lappend values [expr {$low * pow(10, double($i) / $count)}]
    }
    return $values
}

# INTEGRATION

case "-110 dBc/Hz at 1 MHz falling as 1/f^2, 1 MHz to 2.5 GHz, against the closed form" {
    set variance [jitter::variance {1e-11 0.0 0.0} 1e6 2.5e9]
    set closed [expr {2 * 1e-11 * 1e12 * (1 / 1e6 - 1 / 2.5e9)}]
    expect_near $variance $closed 1e-9 variance
    expect_near [expr {[jitter::seconds $variance 2.5e9] * 1e15}] 284.65 1e-3 "jitter in fs"
    expect_near [jitter::variance {1e-11 0.0 0.0} 2e6 2.5e9] [expr {2 * 1e-11 * 1e12 * (1 / 2e6 - 1 / 2.5e9)}] 1e-9 "from 2 MHz"
}

case "1/f^3 and flat parts against their closed forms" {
    expect_near [jitter::variance {0.0 1e-11 0.0} 1e6 1e12] [expr {1e-11 * 1e6}] 1e-6 "1/f^3 from 1 MHz"
    expect_near [jitter::variance {0.0 1e-11 0.0} 2e6 1e12] [expr {1e-11 * 1e6 / 4}] 1e-6 "1/f^3 from 2 MHz"
    expect_near [jitter::variance {0.0 0.0 1e-16} 1e6 2.5e9] [expr {2 * 1e-16 * (2.5e9 - 1e6)}] 1e-9 flat
    expect_near [jitter::level {1e-11 1e-12 1e-16} 1e5] [expr {1e-9 + 1e-9 + 1e-16}] 1e-9 "level at 100 kHz"
}

case "a reversed band, a negative power or a short term fails" {
    expect_failure {jitter::variance {1e-11 0.0 0.0} 2.5e9 1e6} "*not a band*" reversed
    expect_failure {jitter::variance {-1e-11 0.0 0.0} 1e6 2.5e9} "*not a noise power*" negative
    expect_failure {jitter::variance {1e-11 0.0} 1e6 2.5e9} "*three parts*" short
    expect_failure {jitter::seconds 1e-5 0} "*no jitter*" carrier
}

case "sums over terms, and of their 1/f parts alone" {
    set terms [dict create a {1e-11 0.0 0.0} b {0.0 1e-11 0.0}]
    expect_near [jitter::total $terms 1e6 1e12] [expr {2e-5 + 1e-5}] 1e-6 total
    expect_near [jitter::total $terms 1e6 1e12 1] 1e-5 1e-6 "1/f parts"
}

case "power-law integral of sampled 1/f^2 and 1/f, with ends between samples" {
    set f [decades 1e3 1e8 10]
    set y [lmap x $f {expr {1e-11 * pow(1e6 / $x, 2)}}]
    expect_near [jitter::powerlaw_integral $f $y 1e6 1e8] [expr {1e-11 * 1e12 * (1e-6 - 1e-8)}] 1e-9 "1/f^2"
    expect_near [jitter::powerlaw_integral $f $y 1.5e6 7e7] [expr {1e-11 * 1e12 * (1 / 1.5e6 - 1 / 7e7)}] 1e-9 "1/f^2 inside"
    expect_near [jitter::powerlaw_integral {1.0 10.0} {1.0 0.1} 1.0 10.0] [expr {log(10)}] 1e-12 "1/f"
    expect_failure {jitter::powerlaw_integral $f $y 1e2 1e6} "*outside*" "below the data"
}

case "spectra behind a brick wall and behind a type-II loop" {
    set f [decades 1e3 1e8 20]
    set terms [dict create floor {0.0 0.0 0.0} supply {0.0 0.0 0.0}]
    set curve [dict create frequency $f level [lmap x $f {expr {1e-11 * pow(1e6 / $x, 2)}}]]
    set brick [jitter::spectral_variance $terms $curve 1e6 0]
    expect_near $brick [jitter::variance {1e-11 0.0 0.0} 1e6 2.5e9] 1e-6 "brick wall"
    expect_near [expr {[jitter::spectral_variance $terms $curve 1e6 2] / $brick}] [expr {$::pi / (2 * sqrt(2))}] 1e-2 "type-II loop"
}

# PICKS

case "worst picks the largest in either order, and a tie keeps the first" {
    expect_equal [jitter::worst {a 1.0 b 2.0}] b "rising"
    expect_equal [jitter::worst {b 2.0 a 1.0}] b "falling"
    expect_equal [jitter::worst {a -3.0 b -2.0}] b "negative"
    expect_equal [jitter::worst {a 2.0 b 2.0}] a "tie"
    expect_failure {jitter::worst {a 1.0 b NaN}} "*no value*" "not a number"
    expect_failure {jitter::worst {}} "*no points*" empty
}

# INPUTS

case "figures, and a garbled, repeated, missing or absent one fails" {
    set folder [scratch]
    write_file $folder/good.log "ql = 9.5\npn_1mhz_dbc = -114.36\n\n"
    expect_equal [jitter::read_figures $folder/good.log {ql}] {ql 9.5 pn_1mhz_dbc -114.36} figures
    write_file $folder/stray.log "ql = 9.5\npnoise: the ct step moved ct by 0.2 mV\n"
    expect_failure {jitter::read_figures $folder/stray.log} "*line 2 is not a figure*" stray
    write_file $folder/twice.log "ql = 9.5\nql = 9.6\n"
    expect_failure {jitter::read_figures $folder/twice.log} "*line 2*" repeated
    write_file $folder/nan.log "ql = nan\n"
    expect_failure {jitter::read_figures $folder/nan.log} "*not a figure*" "not a number"
    expect_failure {jitter::read_figures $folder/good.log {ql sv}} "*no figure sv*" missing
    expect_failure {jitter::read_figures $folder/none.log} "*no such file*" absent
}

case "run folders by corner, band and vtune, with the band as 0 or 0.0" {
    set folder [scratch]
    file mkdir $folder/spec/pnoise/slow_band_0.0_vtune_1.4 $folder/spec/pnoise/slow_band_1_vtune_0.2
    expect_equal [file tail [jitter::run_folder $folder pnoise slow/0/1.4]] slow_band_0.0_vtune_1.4 "band 0.0"
    expect_equal [file tail [jitter::run_folder $folder pnoise slow/1/0.2]] slow_band_1_vtune_0.2 "band 1"
    expect_failure {jitter::run_folder $folder pnoise slow/2/0.2} "*no run at slow/2/0.2*" "missing run"
    expect_failure {jitter::run_folder $folder flicker slow/0/1.4} "*no such folder*" "missing bench"
    file mkdir $folder/spec/pnoise/slow_band_x
    expect_failure {jitter::run_folder $folder pnoise slow/0/1.4} "*not a run folder*" "stray folder"
}

case "stamps, and a garbled one fails" {
    set folder [scratch]
    write_file $folder/jitter.stamp [list command "signoff sim x" commit abc1234 changed {a b}]\n
    expect_equal [dict get [jitter::read_stamp $folder] changed] {a b} changed
    write_file $folder/jitter.stamp "command signoff sim x\ncommit abc1234\n"
    expect_failure {jitter::read_stamp $folder} "*not a stamp*" garbled
    file delete $folder/jitter.stamp
    expect_failure {jitter::read_stamp $folder} "*no such file*" missing
}

case "noise generators split into 1/f and thermal, and must add up to the total" {
    set table [dict create frequency {1e5 1e6} \
        onoise.m.xdut.xtail.x1.msky130_fd_pr__pfet_01v8 {5.0 2.0} \
        onoise.m.xdut.xtail.x1.msky130_fd_pr__pfet_01v8.1overf {3.0 1.0} \
        onoise.m.xdut.xtail.x1.msky130_fd_pr__pfet_01v8.id {4.0 1.0} \
        onoise_r.xdut.xbias.xr1.rbody {2.0 2.0} \
        onoise_r.xdut.xbias.xr1.rbody_thermal {2.0 2.0} \
        onoise_spectrum [list [expr {sqrt(29.0)}] [expr {sqrt(6.0)}]]]
    set split [jitter::split_generators $table]
    expect_equal [dict get $split flicker] {9.0 1.0} flicker
    expect_equal [dict get $split white] {20.0 5.0} white
    expect_equal [dict get [jitter::split_generators $table {xtail}] white] {16.0 1.0} "tail alone"
    dict set table onoise_spectrum {5.0 2.0}
    expect_failure {jitter::split_generators $table} "*generators give*" "sum"
    dict set table onoise.x.odd {1.0 1.0}
    expect_failure {jitter::split_generators $table} "*neither a noise generator*" "unknown column"
}

case "document blocks are filled, and a missing or unknown block fails" {
    set text "a\n<!-- BEGIN one -->\nold\n<!-- END one -->\nb\n<!-- BEGIN two -->\n<!-- END two -->\n"
    set filled [jitter::fill $text {one {x y} two {z}}]
    expect_equal $filled "a\n<!-- BEGIN one -->\nx\ny\n<!-- END one -->\nb\n<!-- BEGIN two -->\nz\n<!-- END two -->\n" filled
    expect_equal [jitter::fill $filled {one {x y} two {z}}] $filled "filled again"
    expect_failure {jitter::fill $text {one {x}}} "*block two*" unknown
    expect_failure {jitter::fill $text {one {x} two {z} three {w}}} "*no block three*" missing
}

case "the budget fails on missing runs" {
    set folder [scratch]
    foreach name {pnoise_typical pnoise_slow pnoise_fast flicker pushing} {
        write_file $folder/$name/jitter.stamp [list command "signoff sim" commit abc1234 changed {}]\n
    }
    write_file $folder/doc.md ""
    set status [catch {exec [info nameofexecutable] [file join $::project scripts jitter_budget.tcl] \
        budget $folder $folder/doc.md $folder/plot 2>@1} message]
    expect_true {$status} "non-zero exit"
    expect_true {[string match "*pushing: no such folder*" $message]} "names the missing run: $message"
    file delete $folder/pushing/jitter.stamp
    catch {exec [info nameofexecutable] [file join $::project scripts jitter_budget.tcl] \
        budget $folder $folder/doc.md $folder/plot 2>@1} message
    expect_true {[string match "*pushing/jitter.stamp: no such file*" $message]} "names the missing stamp: $message"
}

# PUSHING POST

proc pushing_folder {frequencies} {
    cases::reseed 21
    set folder [scratch]
    foreach band {0 1 2 3} {
        foreach end {low high} frequency [dict get $frequencies $band] {
            set times [cases::cycle_times $frequency 0.0 [expr {66 / $frequency}]]
            cases::write_table [file join $folder pushing_b${band}_$end.dat] {time vd} \
                [list $times [cases::ramped_sine $times $frequency 1.2 0.6 0.8e-9]]
        }
    }
    return $folder
}

case "pushing of every band, the largest by magnitude" {
    set folder [pushing_folder {0 {2.70e9 2.7054e9} 1 {2.60e9 2.6018e9} 2 {2.50e9 2.4928e9} 3 {2.40e9 2.4009e9}}]
    set result [run_post pushing $folder]
    expect_clean $result
    expect_figure $result pushing_b0_mhz_per_v 15.0 5e-3
    expect_figure $result pushing_b1_mhz_per_v 5.0 5e-3
    expect_figure $result pushing_b2_mhz_per_v -20.0 5e-3
    expect_figure $result pushing_b3_mhz_per_v 2.5 5e-3
    expect_figure $result f_b2_high_ghz 2.4928 1e-5
    expect_figure $result pushing_max_mhz_per_v 20.0 5e-3
}

case "a missing supply end voids its band and the largest" {
    set folder [pushing_folder {0 {2.70e9 2.7054e9} 1 {2.60e9 2.6018e9} 2 {2.50e9 2.4928e9} 3 {2.40e9 2.4009e9}}]
    file delete [file join $folder pushing_b1_high.dat]
    set result [run_post pushing $folder]
    expect_voided $result "*pushing_b1_high.dat*"
    expect_no_figure $result pushing_b1_mhz_per_v pushing_max_mhz_per_v
    expect_figure $result pushing_b0_mhz_per_v 15.0 5e-3
}
