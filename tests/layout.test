# ----------------------------------------------------------------------
# layout.test         Magic layout of the ring amplifier
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases layout]

close [file tempfile scratch staramp-layout]
file delete $scratch
file mkdir $scratch

# ----------------------------------------------------------------------
# Scratch projects
# ----------------------------------------------------------------------

# Each case builds in its own copy of the sources with its sizes in place
# of the design's, so the project's build folder is never touched. A case
# file reads the base sizes beside it, so the copy holds the resolved dict.
proc project {name sizes} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {bin lib layout signoff design} {
        file copy [file join $::root $part] $folder
    }
    set resolved [namespace eval ::case_sizes [list source $sizes]]
    set channel [open [file join $folder design ringamp.sizes.tcl] w]
    puts $channel [list set sizes $resolved]
    close $channel
    return $folder
}

# exit status and output of a command run in a folder
proc run_in {folder args} {
    set before [pwd]
    cd $folder
    set status 0
    if {[catch {exec {*}$args < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
            set output [dict get $options -errorinfo]
        }
    }
    cd $before
    return [list $status $output]
}

proc magic_build {folder} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    return [run_in $folder magic -dnull -noconsole -rcfile $rc layout/ringamp.tcl]
}

# ----------------------------------------------------------------------
# Builds two at a time
# ----------------------------------------------------------------------

# Each build runs the netlister, Magic and signoff on one core for about
# 15 s, so the cases are queued and started two at a time, each as a shell
# pipeline whose close waits for its end.
set queue   {}
set running [dict create]
set cases_built [dict create]

proc enqueue {name sizes checks} {
    lappend ::queue [list $name [project $name $sizes] $checks]
}

proc start_next {} {
    set ::queue [lassign $::queue entry]
    lassign $entry name folder checks
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set steps {}
    foreach {part command} [list \
            netlist "bin/staramp netlist" \
            layout  "magic -dnull -noconsole -rcfile $rc layout/ringamp.tcl" \
            signoff "signoff run signoff/ringamp.toml --only $checks"] {
        lappend steps "$command < /dev/null > $part.out 2>&1; echo \$? > $part.status"
    }
    set channel [open |[list sh -c "cd [list $folder] && [join $steps {; }]" 2>@1] r]
    dict set ::running $name [list $channel $folder]
}

# Waits for one case, keeping two builds running, and reads its results.
proc built {name} {
    if {[dict exists $::cases_built $name]} {
        return [dict get $::cases_built $name]
    }
    while {![dict exists $::running $name]} {
        if {[llength $::queue] == 0} {
            error "case $name was never queued"
        }
        start_next
    }
    while {[dict size $::running] < 2 && [llength $::queue] > 0} {
        start_next
    }
    lassign [dict get $::running $name] channel folder
    close $channel
    dict unset ::running $name
    set result [dict create folder $folder]
    foreach part {netlist layout signoff} {
        set status_path [file join $folder $part.status]
        set status [expr {[file exists $status_path] ? [string trim [read_text $status_path]] : -1}]
        dict set result $part [list $status [read_text [file join $folder $part.out]]]
    }
    dict set ::cases_built $name $result
    return $result
}

proc design_build {} {
    return [built design]
}

# verdict line of each check in a sign-off printout
proc verdicts {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(PASS|FAIL|ERROR)\s+(\S+)} $line -> verdict check]} {
            dict set found $check $verdict
        }
    }
    return [lsort -stride 2 -index 0 $found]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# cell and transform of each instance in a .mag file
proc instances {path} {
    set found [dict create]
    set name ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell name]} {
            dict set found $name cell $cell
        } elseif {$name ne "" && [regexp {^transform (.*)$} $line -> transform]} {
            dict set found $name transform $transform
            set name ""
        }
    }
    return $found
}

# rotation and mirror part of a transform
proc orientation {instances name} {
    set transform [dict get $instances $name transform]
    return [concat [lrange $transform 0 1] [lrange $transform 3 4]]
}

# label rectangles of a .mag file by text
proc labels {path} {
    set found [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x0 y0 x1 y1 text]} {
            dict set found $text [list $layer $x0 $y0 $x1 $y1]
        }
    }
    return $found
}

# Coupling between two nets in an extracted netlist, in fF. A node of a
# net is named by the net alone or by the net and a suffix after "__".
proc coupling {path first second} {
    set text [string map [list "\n+" " "] [read_text $path]]
    set total 0.0
    set capacitors 0
    foreach line [split $text \n] {
        if {![string match {[Cc]*} $line]} {
            continue
        }
        lassign $line element a b value
        incr capacitors
        set a [lindex [split [string map {__ \x00} $a] \x00] 0]
        set b [lindex [split [string map {__ \x00} $b] \x00] 0]
        if {[lsort [list $a $b]] ne [lsort [list $first $second]]} {
            continue
        }
        if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $value -> number unit]} {
            error "capacitor $element: value $value is not a number"
        }
        set scale [dict get {"" 1e15 f 1 a 1e-3 p 1e3} [string tolower [string index $unit 0]]]
        set total [expr {$total + $number * $scale}]
    }
    if {$capacitors == 0} {
        error "$path holds no capacitors"
    }
    return $total
}

# ----------------------------------------------------------------------
# Queue
# ----------------------------------------------------------------------

set size_cases {odd_counts wide_devices minimum long_gates single_dead_zone
    single_segments eight_tails sixteen_tails short_segments long_segments}
enqueue design [file join $root design ringamp.sizes.tcl] drc,lvs,pex
foreach case $size_cases {
    enqueue $case [file join $cases $case.sizes.tcl] drc,lvs
}

# ----------------------------------------------------------------------
# Design sizes
# ----------------------------------------------------------------------

test layout-design-build {the netlist and layout build from the design sizes} -body {
    set result [design_build]
    list [lindex [dict get $result netlist] 0] [lindex [dict get $result layout] 0] \
        [file exists [file join [dict get $result folder] build layout ringamp.gds]]
} -result {0 0 1}

test layout-design-signoff {DRC, LVS and extraction pass} -body {
    set result [design_build]
    lassign [dict get $result signoff] status text
    list $status [verdicts $text]
} -result {0 {drc PASS lvs PASS pex PASS}}

test layout-matched-orientation {matched pairs share cell and orientation} -body {
    set folder [dict get [design_build] folder]
    set placed [instances [file join $folder build layout mag ringamp.mag]]
    set problems {}
    foreach {copy single} {XM7_1 XM10 XM8_1 XM9} {
        set prefix [string range $copy 0 end-2]
        dict for {name record} $placed {
            if {[string match ${prefix}_* $name]} {
                if {[dict get $record cell] ne [dict get $placed $single cell]} {
                    lappend problems "$name is not the cell of $single"
                }
                if {[orientation $placed $name] ne [orientation $placed $single]} {
                    lappend problems "$name is not oriented as $single"
                }
            }
        }
    }
    foreach {first second} {XM5 XM9 XM6 XM10} {
        if {[orientation $placed $first] ne [orientation $placed $second]} {
            lappend problems "$first is not oriented as $second"
        }
    }
    set problems
} -result {}

test layout-ports {ports are labelled on metal, in west and out east} -body {
    set folder [dict get [design_build] folder]
    set found [labels [file join $folder build layout mag ringamp.mag]]
    set layers [lmap port {vdd vss in out} {lindex [dict get $found $port] 0}]
    set input_x [lindex [dict get $found in] 1]
    set output_x [lindex [dict get $found out] 3]
    list $layers [expr {$input_x < $output_x}]
} -result {{metal1 metal1 metal1 metal2} 1}

test layout-input-output-coupling {out couples less than 0.03 fF into in} -body {
    set folder [dict get [design_build] folder]
    set netlist [file join $folder build signoff ringamp netlists ringamp.spice]
    expr {[coupling $netlist in out] < 0.03}
} -result 1

# ----------------------------------------------------------------------
# Other sizes
# ----------------------------------------------------------------------

test layout-single-segment-cases {the edge cases keep their segment counts and lengths} -setup {
    source [file join $root lib staramp netlist.tcl]
} -body {
    lmap case {single_dead_zone single_segments eight_tails sixteen_tails short_segments long_segments} {
        set sizes [::staramp::netlist::read_sizes [file join $cases $case.sizes.tcl]]
        list [dict get $sizes rb_segments] [::staramp::netlist::dead_zone_segments $sizes] \
            [dict get $sizes segment l]
    }
} -result {{4 1 1.0} {1 1 0.6} {8 1 0.6} {16 1 0.6} {4 1 0.52} {1 1 20.0}}

foreach case $size_cases {
    test layout-sizes-$case "the layout of $case passes DRC and LVS" -body {
        set result [built $case]
        lassign [dict get $result signoff] status text
        list [lindex [dict get $result netlist] 0] [lindex [dict get $result layout] 0] \
            $status [verdicts $text]
    } -result {0 0 0 {drc PASS lvs PASS}}
}

test layout-off-grid {a finger off the 5 nm grid stops the build} -body {
    set folder [project off_grid [file join $cases off_grid.sizes.tcl]]
    lassign [magic_build $folder] status text
    list $status [regexp {M1: finger width \S+ um is off the 5 nm grid} $text] \
        [file exists [file join $folder build layout ringamp.gds]]
} -result {1 1 0}

test layout-short-segment {a segment of 0.5 um stops the build} -body {
    set folder [project too_short [file join $cases too_short.sizes.tcl]]
    lassign [magic_build $folder] status text
    list $status [regexp {segment length 0.5 um is under 0.505 um} $text] \
        [file exists [file join $folder build layout ringamp.gds]]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
