# ----------------------------------------------------------------------
# hand_table.tcl      hand analysis against ngspice at one corner
# ----------------------------------------------------------------------

# Prints an RST table of the hand first cut of the default specification
# beside its small-signal and step decks, from the same runs as
# tests/hand.test. With one corner it gives hand value, ngspice value and
# ratio; with several, the ratio at each. Run from the repository root:
#   tclsh doc/hand_table.tcl [CORNER ...]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require staramp::spec
package require staramp::devices
package require staramp::hand
package require staramp::benches
package require staramp::ngspice

set spec  [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]
set fits  [::staramp::devices::read_fits [file join $root design devices.tcl]]
set base  [::staramp::netlist::read_sizes [file join $root design ringamp.hand.sizes.tcl]]
set sizes [::staramp::hand::input_width $spec $base $fits [dict get $spec design_corners]]
set names [expr {[llength $argv] > 0 ? $argv : "tt"}]

# runs
set jobs {}
foreach name $names {
    set corner [::staramp::spec::corner $spec $name]
    lappend jobs \
        [dict create name hand_small_signal_$name figures $::staramp::benches::small_signal_figures \
            deck [::staramp::benches::own_deck [::staramp::benches::small_signal $sizes] $corner $sizes]] \
        [dict create name hand_step_$name figures $::staramp::benches::step_figures \
            deck [::staramp::benches::own_deck [::staramp::benches::step $sizes] $corner $sizes]]
}
set figures {}
foreach result [::staramp::ngspice::run_all $jobs] {
    if {[dict get $result status] ne "ok"} {
        puts stderr "run [dict get $result name] failed: [dict get $result reason]"
        exit 1
    }
    dict set figures [dict get $result name] [dict get $result figures]
}

# rows of each corner
set tables {}
foreach name $names {
    set hand [::staramp::hand::analyse $spec $sizes [::staramp::devices::corner_fits $fits $name]]
    dict set tables $name [::staramp::hand::against $hand \
        [dict get $figures hand_small_signal_$name] [dict get $figures hand_step_$name]]
}

proc ratio_text {value measured} {
    set ratio [expr {$value / $measured}]
    set mark [expr {$ratio > 1.3 || $ratio < 1.0 / 1.3 ? " (miss)" : ""}]
    return "[format %.3f $ratio]$mark"
}

puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
if {[llength $names] == 1} {
    puts "   * - Quantity\n     - Unit\n     - Hand\n     - ngspice\n     - Ratio"
    dict for {key row} [dict get $tables $names] {
        lassign $row label unit value measured
        puts "   * - $label"
        puts "     - $unit"
        puts "     - [format %.4g $value]"
        puts "     - [format %.4g $measured]"
        puts "     - [ratio_text $value $measured]"
    }
} else {
    puts "   * - Quantity"
    foreach name $names {
        puts "     - $name"
    }
    foreach key [dict keys [dict get $tables [lindex $names 0]]] {
        puts "   * - [lindex [dict get $tables [lindex $names 0] $key] 0]"
        foreach name $names {
            lassign [dict get $tables $name $key] label unit value measured
            puts "     - [ratio_text $value $measured]"
        }
    }
}
