# ----------------------------------------------------------------------
# method_grid.tcl     full width and k grid beside the method
# ----------------------------------------------------------------------

# Runs the step 4 sweep of the sizing method at six output widths, each
# over the method's k grid and the k = 0 reference at the design corners,
# and prints each width's best candidate and the grid's best as an RST
# table. Run from the project's root with tclsh doc/method_grid.tcl; it is
# not part of CI.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require staramp::method

set spec  [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]
set fits  [::staramp::devices::read_fits [file join $root design devices.tcl]]
set base  [::staramp::netlist::read_sizes [file join $root design ringamp.hand.sizes.tcl]]
set exponents {-3 -2 -1 0 1 2}

# steps 1 to 3 as the method takes them
set sizes [lindex [::staramp::method::prepare $spec $base $fits] 0]

set reference [::staramp::devices::corner_fits $fits [lindex [dict get $spec design_corners] 0]]
set resistance [::staramp::method::bias_resistance $sizes $reference]
set values $::staramp::method::dead_zone_factors
set sizes [::staramp::method::with_chain $sizes \
    [::staramp::method::chain $sizes $reference $resistance $values]]
set sizes [dict get [::staramp::method::start_width $spec $sizes $fits] sizes]

set rows {}
set best ""
foreach exponent $exponents {
    set scaled [::staramp::method::output_scale $sizes $exponent]
    set cases [lassign [::staramp::method::ngspice_sweep $spec $scaled [concat 0 $values] \
        [dict get $spec design_corners] grid$exponent] shorted]
    set judged [lmap case $cases {::staramp::method::judge $spec $case}]
    set index [::staramp::method::best $judged]
    set choice [lindex $judged $index]
    lappend rows [list [dict get $scaled devices M5 w] [lindex $values $index] $choice \
        [::staramp::method::judge $spec $shorted]]
    if {$best eq "" || [::staramp::method::rank $choice [lindex $best 2]] < 0} {
        set best [lindex $rows end]
    }
}

# table
set format "%-10s  %-6s  %-15s  %-20s  %-12s  %-18s"
set rule [format $format [string repeat = 10] [string repeat = 6] [string repeat = 15] \
    [string repeat = 20] [string repeat = 12] [string repeat = 18]]
puts $rule
puts [string trimright [format $format "M5 W (um)" "Best k" "Missing corners" \
    "Worst settling (ns)" "Worst corner" "k = 0 (ns, misses)"]]
puts $rule
foreach row $rows {
    lassign $row width value judged short
    puts [string trimright [format $format [::staramp::netlist::format_number $width] $value \
        [dict get $judged failing] [format %.2f [dict get $judged worst_ns]] \
        [dict get $judged corner] \
        [format "%.2f, %d" [dict get $short worst_ns] [dict get $short failing]]]]
}
puts $rule
puts ""
lassign $best width value judged
puts [format "grid best: M5 W = %s um, k = %s, %d missing corners, %.2f ns; %d transients" \
    [::staramp::netlist::format_number $width] $value \
    [dict get $judged failing] [dict get $judged worst_ns] \
    [expr {[llength $exponents] * ([llength $values] + 1) * [llength [dict get $spec design_corners]]}]]
