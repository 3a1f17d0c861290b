# ----------------------------------------------------------------------
# junction_areas.tcl  step figures in schematic with and without areas
# ----------------------------------------------------------------------

# Runs the tool's step deck of a sizes file at the given corners twice in
# schematic: once with the block netlist as the netlister writes it, with
# the drain and source areas and perimeters of every device, and once with
# those four parameters taken out of each device line. Prints the settling
# time and the final error of both as an RST table. The extracted figures
# of the same corners come from signoff's step runs and are not made here.
# Run from the repository root; it is not part of CI:
#   tclsh doc/junction_areas.tcl SIZES CORNER ...

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require staramp::method

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh doc/junction_areas.tcl SIZES CORNER ..."
    exit 2
}
set spec  [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]
set sizes [::staramp::netlist::read_sizes [lindex $argv 0]]
set names [lrange $argv 1 end]
set deck  [::staramp::benches::step $sizes [::staramp::method::conditions $spec]]

# The block without areas: every AD, AS, PD and PS parameter taken out.
proc without_areas {text} {
    set stripped [regsub -all { (AD|AS|PD|PS)=[0-9.eE+-]+} $text ""]
    if {$stripped eq $text} {
        error "the block netlist carries no junction areas to take out"
    }
    return $stripped
}

set jobs {}
foreach name $names {
    set corner [::staramp::spec::corner $spec $name]
    set with [::staramp::benches::own_deck $deck $corner $sizes]
    lappend jobs \
        [dict create name areas_$name deck $with figures $::staramp::benches::step_figures] \
        [dict create name no_areas_$name deck [without_areas $with] \
            figures $::staramp::benches::step_figures]
}
set figures [dict create]
foreach job $jobs result [::staramp::ngspice::run_all $jobs] {
    if {[dict get $result status] ne "ok"} {
        puts stderr "run [dict get $result name] failed: [dict get $result reason]"
        exit 1
    }
    dict set figures [dict get $job name] [dict get $result figures]
}

set format "%-14s  %-12s  %-9s  %-9s  %-15s  %-15s"
set rule [format $format [string repeat = 14] [string repeat = 12] [string repeat = 9] \
    [string repeat = 9] [string repeat = 15] [string repeat = 15]]
puts $rule
puts [string trimright [format $format Corner Netlist "Rise (ns)" "Fall (ns)" \
    "Rise error (mV)" "Fall error (mV)"]]
puts $rule
foreach name $names {
    foreach {tag label} {no_areas_ "no areas" areas_ "areas"} {
        set values [dict get $figures $tag$name]
        set row {}
        foreach figure {settle_rise_ns settle_fall_ns error_rise_mv error_fall_mv} {
            set value [dict get $values $figure]
            if {[string is double -strict $value]} {
                set value [format %.3f $value]
            }
            lappend row $value
        }
        puts [string trimright [format $format $name $label {*}$row]]
    }
}
puts $rule
