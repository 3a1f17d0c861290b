# ----------------------------------------------------------------------
# lef.tcl             LEF abstract of the built layout
# ----------------------------------------------------------------------

# Loads the cell that layout/ringamp.tcl saved in build/layout/mag and
# writes its abstract with Magic's lef write: every port as a pin on its
# metal, with the direction and use that the generator gave it, and the
# rest of the metal as obstructions. Run through make views from the
# repository root. Written in the generator's own session, the same
# command left out the pins' DIRECTION lines, which the cell read back
# from disk carries.

if {[catch {
    set root   [pwd]
    set cell   ringamp
    set folder [file join $root build layout mag]
    set output [file join $root build views]
    if {![file exists [file join $folder $cell.mag]]} {
        error "[file join $folder $cell.mag] is missing; run make layout first"
    }
    file mkdir $output
    addpath $folder
    load $cell
    lef write [file join $output $cell]
    if {![file exists [file join $output $cell.lef]]} {
        error "lef write left no [file join $output $cell.lef]"
    }
    puts "wrote build/views/$cell.lef"
} message]} {
    puts stderr "lef.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
