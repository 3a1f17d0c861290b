# ----------------------------------------------------------------------
# step_runs.tcl       shared part of the schematic step-run studies
# ----------------------------------------------------------------------

# Sourced by doc/junction_areas.tcl and doc/wire_load.tcl, which each run
# variants of the tool's step deck at a few corners in schematic. It loads
# the package and the default specification, and gives the step deck of a
# sizes file, the runs of a list of decks, and the RST table of their
# settling times and final errors. It runs nothing by itself.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require staramp::method

set spec [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]

# the step deck of SIZES at the default specification's load and gain,
# with the block of SIZES and the corner header of corner NAME
proc step_deck {sizes name} {
    set deck [::staramp::benches::step $sizes [::staramp::method::conditions $::spec]]
    return [::staramp::benches::own_deck $deck [::staramp::spec::corner $::spec $name] $sizes]
}

# Runs RUNS, a list of dicts of name, corner, label and deck, and returns
# them with the figures of each. A run that fails stops the script.
proc run_steps {runs} {
    set jobs [lmap run $runs {
        dict create name [dict get $run name] deck [dict get $run deck] \
            figures $::staramp::benches::step_figures
    }]
    set done {}
    foreach run $runs result [::staramp::ngspice::run_all $jobs] {
        if {[dict get $result status] ne "ok"} {
            puts stderr "run [dict get $result name] failed: [dict get $result reason]"
            exit 1
        }
        lappend done [dict set run figures [dict get $result figures]]
    }
    return $done
}

# The RST table of RUNS, in their order, with a label column of the given
# heading and width.
proc step_table {runs heading width} {
    set format "%-14s  %-${width}s  %-9s  %-9s  %-15s  %-15s"
    set rule [format $format [string repeat = 14] [string repeat = $width] \
        [string repeat = 9] [string repeat = 9] [string repeat = 15] [string repeat = 15]]
    puts $rule
    puts [string trimright [format $format Corner $heading "Rise (ns)" "Fall (ns)" \
        "Rise error (mV)" "Fall error (mV)"]]
    puts $rule
    foreach run $runs {
        set row {}
        foreach figure {settle_rise_ns settle_fall_ns error_rise_mv error_fall_mv} {
            set value [dict get $run figures $figure]
            if {[string is double -strict $value]} {
                set value [format %.3f $value]
            }
            lappend row $value
        }
        puts [string trimright [format $format [dict get $run corner] [dict get $run label] {*}$row]]
    }
    puts $rule
}
