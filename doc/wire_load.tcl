# ----------------------------------------------------------------------
# wire_load.tcl       step figures in schematic with extracted wiring
# ----------------------------------------------------------------------

# Sums the capacitors of an extracted block netlist over each net of the
# schematic, a coupling capacitor counting in full at both of its nets,
# and runs the tool's step deck of a sizes file at the given corners four
# times in schematic: as the netlister writes it, with every net's sum
# added as a capacitor to vss, with vp and vn alone loaded, and with every
# net but vp and vn loaded. Prints the sums and an RST table of the
# settling times and final errors. Counting a coupling capacitor at both
# nets, to vss, is an approximation of this script; the extracted figures
# themselves come from signoff's step runs and are not made here. Run
# from the repository root after signoff has extracted the block; it is
# not part of CI:
#   tclsh doc/wire_load.tcl SIZES EXTRACTED CORNER ...

source [file join [file dirname [file normalize [info script]]] step_runs.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh doc/wire_load.tcl SIZES EXTRACTED CORNER ..."
    exit 2
}
lassign $argv sizes_path extracted
set names [lrange $argv 2 end]
set sizes [::staramp::netlist::read_sizes $sizes_path]
set nets  {vp vn a out bp bn t2p t2n in p1 n1}

# capacitance of each net in fF. Magic names the pieces of a net NET__*
# or NET itself.
proc wiring {path nets} {
    set sums [dict create]
    foreach net $nets {
        dict set sums $net 0.0
    }
    set channel [open $path r]
    set count 0
    while {[gets $channel line] >= 0} {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            continue
        }
        if {[regexp {^([0-9.eE+-]+)f$} $value -> number]} {
            set value [expr {$number * 1e-15}]
        } elseif {![string is double -strict $value]} {
            error "capacitor value \"$value\" is not a number: $line"
        }
        incr count
        foreach node [list $a $b] {
            set net [lindex [split [string map {__ \x01} $node] \x01] 0]
            if {[dict exists $sums $net]} {
                dict set sums $net [expr {[dict get $sums $net] + 1e15 * $value}]
            }
        }
    }
    close $channel
    if {$count == 0} {
        error "$path holds no capacitor"
    }
    return $sums
}

# the deck with a capacitor to vss on each net of LOADS inside the block
proc loaded {text loads} {
    set lines {}
    dict for {net ff} $loads {
        lappend lines [format "CW_%s %s vss %.3ff" $net $net $ff]
    }
    set marker ".ends [dict get $::sizes cell]"
    if {[string first $marker $text] < 0} {
        error "the deck has no line $marker"
    }
    return [string map [list $marker "[join $lines \n]\n$marker"] $text]
}

set sums [wiring $extracted $nets]
puts [join [lmap net $nets {format "%s %.2f fF" $net [dict get $sums $net]}] ", "]
puts ""

set cases [list \
    schematic {} \
    "all nets" $sums \
    "vp and vn" [dict filter $sums key vp vn] \
    "all but vp and vn" [dict remove $sums vp vn]]
set runs {}
foreach name $names {
    set base [step_deck $sizes $name]
    set index 0
    foreach {label loads} $cases {
        lappend runs [dict create name wire_${index}_$name corner $name label $label \
            deck [loaded $base $loads]]
        incr index
    }
}
step_table [run_steps $runs] Wiring 18
