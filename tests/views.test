# ----------------------------------------------------------------------
# views.test          pins of the committed LEF abstract
# ----------------------------------------------------------------------

# signoff's lef check holds the abstract to the layout: size, each pin on
# its own net's metal, all metal covered. The direction and use of each
# pin are the project's, and are read here from the committed file.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set lef  [file join $root views ringamp.lef]

close [file tempfile scratch staramp-views]
file delete $scratch
file mkdir $scratch

# The pins of a LEF file: a dict from name to a dict of direction, use and
# the routing layers (met1 to met5) of its ports. A pin without DIRECTION
# or USE stops the read.
proc lef_pins {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pins [dict create]
    foreach {whole name body} [regexp -all -inline {  PIN (\S+)\n(.*?)\n  END \1\n} $text] {
        if {![regexp {DIRECTION (\S+) ;} $body -> direction]} {
            error "pin $name has no DIRECTION"
        }
        if {![regexp {USE (\S+) ;} $body -> use]} {
            error "pin $name has no USE"
        }
        set layers {}
        foreach {line layer} [regexp -all -inline {LAYER (met[1-5]) ;} $body] {
            lappend layers $layer
        }
        dict set pins $name [dict create direction $direction use $use layers $layers]
    }
    if {[dict size $pins] == 0} {
        error "$path holds no pin"
    }
    return $pins
}

proc pin_summary {path} {
    set summary {}
    dict for {name pin} [lef_pins $path] {
        lappend summary $name [dict get $pin direction] [dict get $pin use] \
            [expr {[llength [dict get $pin layers]] > 0}]
    }
    return $summary
}

proc write_case {name text} {
    set path [file join $::scratch $name.lef]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test views-1.1 {each port is a pin on metal with its direction and use} -body {
    pin_summary $lef
} -result {in INPUT SIGNAL 1 out OUTPUT SIGNAL 1 vdd INOUT POWER 1 vss INOUT GROUND 1}

test views-1.2 {the abstract is a block of the cell's name} -body {
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    list [regexp {\nMACRO ringamp\n  CLASS BLOCK ;\n} $text] [regexp {\nEND ringamp\n} $text]
} -result {1 1}

test views-2.1 {a pin without DIRECTION fails} -body {
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    lef_pins [write_case no_direction [regsub {    DIRECTION OUTPUT ;\n} $text ""]]
} -returnCodes error -result {pin out has no DIRECTION}

test views-2.2 {a missing abstract fails} -body {
    lef_pins [file join $scratch no_such.lef]
} -returnCodes error -match glob -result {*no_such.lef is missing}

test views-2.3 {a file without pins fails} -body {
    lef_pins [write_case empty "VERSION 5.7 ;\nEND LIBRARY\n"]
} -returnCodes error -match glob -result {*empty.lef holds no pin}

file delete -force $scratch
cleanupTests
