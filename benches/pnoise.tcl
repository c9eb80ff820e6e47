# The phase-noise estimate runs as two decks, so that the closed loop's
# transients do not carry the open-loop copy, which would double their matrix.
# Each deck gets the corner's models and the blocks that signoff supplies.

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "pnoise: environment variable $name is not set"
        exit 1
    }
    return $::env($name)
}

# DECKS
source [file join [file dirname [info script]] lib deck.tcl]
set root [pwd]
deck::setup $root [setting SIGNOFF_DIR] [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST]

# The bias deck holds the loop at the preset that the closed-loop deck found.
set rgate_on {}
foreach name {pnoise_open pnoise_loop pnoise_bias} {
    set points ""
    if {$name eq "pnoise_bias"} {
        set preset [deck::printed pnoise_loop loop_preset_v]
        if {[llength $preset] != 1} {
            puts stderr "pnoise: pnoise_loop printed [llength $preset] loop presets, not one"
            exit 1
        }
        set points ".param vc_preset=[lindex $preset 0]\n"
    }
    deck::write $name $name $points
    if {[catch {
        deck::run $name
        set printed [deck::printed $name rgate_on]
    } message]} {
        puts stderr "pnoise: $message"
        exit 1
    }
    if {![llength $printed]} {
        puts stderr "pnoise: $name printed no rgate_on"
        exit 1
    }
    lappend rgate_on {*}$printed
}

# RF LOSSES
# the least count of the pair and varactor devices that carry the intrinsic
# input resistance, over every analysis of the three decks
puts "rgate_on = [tcl::mathfunc::min {*}$rgate_on]"

# FIGURES
if {[catch {exec [info nameofexecutable] [file join $root benches post pnoise.tcl] >@stdout 2>@stderr}]} {
    exit 1
}
