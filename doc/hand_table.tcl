# ----------------------------------------------------------------------
# hand_table.tcl      hand analysis against ngspice at one corner
# ----------------------------------------------------------------------

# Prints an RST table of the hand first cut of the default specification
# beside its small-signal and step decks at the typical corner, from the
# same runs as tests/hand.test. Run from the repository root.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require staramp::spec
package require staramp::devices
package require staramp::hand
package require staramp::benches
package require staramp::ngspice

set spec  [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]
set fits  [::staramp::devices::read_fits [file join $root design devices.tcl]]
set base  [::staramp::netlist::read_sizes [file join $root design ringamp.sizes.tcl]]
set sizes [::staramp::hand::input_width $spec $base $fits [dict get $spec design_corners]]
set corner [::staramp::spec::corner $spec tt]
set hand [::staramp::hand::analyse $spec $sizes [::staramp::devices::corner_fits $fits tt]]

set jobs [list \
    [dict create name hand_small_signal figures $::staramp::benches::small_signal_figures deck \
        [::staramp::benches::own_deck [::staramp::benches::small_signal $sizes] $corner $sizes]] \
    [dict create name hand_step figures $::staramp::benches::step_figures deck \
        [::staramp::benches::own_deck [::staramp::benches::step $sizes] $corner $sizes]]]
set figures {}
foreach result [::staramp::ngspice::run_all $jobs] {
    if {[dict get $result status] ne "ok"} {
        puts stderr "run [dict get $result name] failed: [dict get $result reason]"
        exit 1
    }
    dict set figures [dict get $result name] [dict get $result figures]
}

puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - Quantity"
puts "     - Unit"
puts "     - Hand"
puts "     - ngspice"
puts "     - Ratio"
dict for {key row} [::staramp::hand::against $hand \
        [dict get $figures hand_small_signal] [dict get $figures hand_step]] {
    lassign $row label unit value measured
    set ratio [expr {$value / $measured}]
    set mark [expr {$ratio > 1.3 || $ratio < 1.0 / 1.3 ? " (miss)" : ""}]
    puts "   * - $label"
    puts "     - [expr {$unit eq {} ? {} : $unit}]"
    puts "     - [format %.4g $value]"
    puts "     - [format %.4g $measured]"
    puts "     - [format %.3f $ratio]$mark"
}
