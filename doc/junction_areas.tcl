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

source [file join [file dirname [file normalize [info script]]] step_runs.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh doc/junction_areas.tcl SIZES CORNER ..."
    exit 2
}
set sizes [::staramp::netlist::read_sizes [lindex $argv 0]]
set names [lrange $argv 1 end]

# The block without areas: every AD, AS, PD and PS parameter taken out.
proc without_areas {text} {
    set stripped [regsub -all { (AD|AS|PD|PS)=[0-9.eE+-]+} $text ""]
    if {$stripped eq $text} {
        error "the block netlist carries no junction areas to take out"
    }
    return $stripped
}

set runs {}
foreach name $names {
    set with [step_deck $sizes $name]
    lappend runs \
        [dict create name no_areas_$name corner $name label "no areas" deck [without_areas $with]] \
        [dict create name areas_$name corner $name label areas deck $with]
}
step_table [run_steps $runs] Netlist 12
