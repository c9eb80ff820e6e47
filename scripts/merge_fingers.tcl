# Merges the parallel fingers of an extracted block
#   tclsh scripts/merge_fingers.tcl build/extracted/pair.spice build/merged/pair.spice [cells/pair.spice]
# Magic extracts one device a finger, which simulates slowly. Fingers of one
# model, width and length whose gate and bulk nets agree and whose source and
# drain nets agree in either order become one instance with m and mult set to
# their count and their mean junction areas and perimeters. m keeps each
# finger's body-resistance network, which one device of nf fingers would not,
# and mult scales the mismatch to the whole area. Every other line is kept.
# Given the schematic, a merged instance takes the name of the one schematic
# device with the same model, gate, bulk, finger size and source-drain nets,
# so that benches reach it by the same path on both netlists.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

if {[llength $argv] ni {2 3}} {
    fail "usage: tclsh merge_fingers.tcl EXTRACTED MERGED ?SCHEMATIC?"
}
lassign $argv input target schematic

proc read_lines {path} {
    if {[catch {open $path r} channel]} {
        fail $channel
    }
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc parameters {path line text} {
    set values [dict create]
    foreach field $text {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value] || ![string is double -strict $value]} {
            fail "$path: cannot read \"$field\" in \"$line\""
        }
        dict set values $key $value
    }
    return $values
}

# Finger widths and lengths are compared to 1 nm.
proc size_key {width length} {
    format "%.3f %.3f" $width $length
}

set lines [read_lines $input]

# DEVICES
set kept {}
set groups [dict create]
set order {}
set mos {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$}
foreach line $lines {
    if {![regexp $mos $line -> name drain gate source bulk model parameters]} {
        lappend kept $line
        continue
    }
    set values [parameters $input $line $parameters]
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            fail "$input: no $key in \"$line\""
        }
    }
    foreach key {nf m mult} {
        if {[dict exists $values $key] && [dict get $values $key] != 1} {
            fail "$input: a device with $key already set: \"$line\""
        }
    }

    # The first finger of a group fixes which net is the drain.
    set key [list $model $gate $bulk [size_key [dict get $values w] [dict get $values l]] [lsort [list $drain $source]]]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create name $name drain $drain source $source \
            ad 0.0 as 0.0 pd 0.0 ps 0.0 count 0]
    }
    set group [dict get $groups $key]
    if {$drain eq [dict get $group drain]} {
        set areas [list ad [dict get $values ad] as [dict get $values as] pd [dict get $values pd] ps [dict get $values ps]]
    } else {
        set areas [list ad [dict get $values as] as [dict get $values ad] pd [dict get $values ps] ps [dict get $values pd]]
    }
    foreach {field value} $areas {
        dict set group $field [expr {[dict get $group $field] + $value}]
    }
    dict incr group count
    dict set groups $key $group
}
if {![llength $order]} {
    fail "$input: no MOS device"
}

# SCHEMATIC NAMES
if {$schematic ne ""} {
    set named [dict create]
    foreach line [read_lines $schematic] {
        if {![regexp -nocase $mos $line -> name drain gate source bulk model parameters]} {
            continue
        }
        set values [parameters $schematic $line $parameters]
        foreach key {w l} {
            if {![dict exists $values $key]} {
                fail "$schematic: no $key in \"$line\""
            }
        }
        set fingers [expr {[dict exists $values nf] ? [dict get $values nf] : 1}]
        set size [size_key [expr {[dict get $values w] / $fingers}] [dict get $values l]]
        dict lappend named [list $model $gate $bulk $size [lsort [list $drain $source]]] $name
    }
    set taken [lmap line $lines {lindex $line 0}]
    foreach key $order {
        if {![dict exists $named $key] || [llength [dict get $named $key]] != 1} {
            continue
        }
        set name [dict get $named $key]
        if {[lsearch -exact -nocase $taken $name] >= 0} {
            fail "$input: the schematic name $name is already an instance"
        }
        dict set groups $key name $name
    }
}

# NETLIST
set merged {}
foreach key $order {
    lassign $key model gate bulk size
    lassign $size width length
    set group [dict get $groups $key]
    set count [dict get $group count]
    set line [format "%s %s %s %s %s %s w=%.6g l=%.6g" [dict get $group name] [dict get $group drain] \
        $gate [dict get $group source] $bulk $model $width $length]
    foreach field {ad as pd ps} {
        append line [format " %s=%.6g" $field [expr {[dict get $group $field] / $count}]]
    }
    if {$count > 1} {
        append line " m=$count mult=$count"
    }
    lappend merged $line
}
set ends [lsearch -regexp $kept {^\.ends}]
if {$ends < 0} {
    fail "$input: no .ends"
}
set text [join [list "* Generated by scripts/merge_fingers.tcl from $input" \
    {*}[lrange $kept 0 $ends-1] {*}$merged {*}[lrange $kept $ends end]] \n]
file mkdir [file dirname $target]
set channel [open $target w]
puts -nonewline $channel $text
close $channel
