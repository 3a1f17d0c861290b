# ----------------------------------------------------------------------
# bias_probe.tcl      schematic probe of one-threshold bias branches
# ----------------------------------------------------------------------

# Writes the block of a sizes file with its stacked bias branch replaced:
# each diode gets its own string of res_xhigh_po_0p35 segments to the far
# rail, M9 from bp to vss and M10 from vdd to bn, so each tail gate rests
# one threshold from its rail and the tails sit in triode. R_dz can be
# drawn in segments of another length. Runs the tool's step, static and
# noise decks of the default specification with that block at the given
# corners and prints an RST table. The netlister does not draw this
# branch, so the probe edits the written block; it is not part of CI:
#   tclsh doc/bias_probe.tcl SIZES BIAS_SEGMENTS BIAS_L DEAD_ZONE_SEGMENTS DEAD_ZONE_L CORNER ...

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require staramp::method

if {[llength $argv] < 6} {
    puts stderr "usage: tclsh doc/bias_probe.tcl SIZES BIAS_SEGMENTS BIAS_L DEAD_ZONE_SEGMENTS DEAD_ZONE_L CORNER ..."
    exit 2
}
lassign $argv sizes_path bias_count bias_length dead_zone_count dead_zone_length
set names [lrange $argv 5 end]
set spec [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]
set sizes [::staramp::netlist::read_sizes $sizes_path]

# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

proc string_of {label from to count length} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        set a [expr {$i == 1 ? $from : "[string tolower $label]_[expr {$i - 1}]"}]
        set b [expr {$i == $count ? $to : "[string tolower $label]_$i"}]
        lappend lines [format "X%-5s %-5s %-5s vss  sky130_fd_pr__res_xhigh_po_0p35 L=%s" \
            $label$i $a $b $length]
    }
    return $lines
}

set lines {}
foreach line [split [::staramp::netlist::block $sizes] \n] {
    if {[regexp {^X(RB|RDZ)\d} $line]} {
        continue
    }
    if {$line eq ".ends [dict get $sizes cell]"} {
        lappend lines {*}[string_of RBP bp  vss $bias_count $bias_length] \
            {*}[string_of RBN vdd bn  $bias_count $bias_length] \
            {*}[string_of RDZ vp  vn  $dead_zone_count $dead_zone_length]
    }
    lappend lines $line
}
set block [join $lines \n]

proc with_block {deck corner} {
    set lines [split $deck \n]
    set control [lsearch -exact $lines .control]
    set lines [linsert $lines $control [::staramp::benches::corner_header $corner] $::block ""]
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

set conditions [::staramp::method::conditions $spec]
set decks [list \
    step   [::staramp::benches::step $sizes $conditions]   $::staramp::benches::step_figures \
    static [::staramp::benches::static $sizes $conditions] $::staramp::benches::static_figures \
    noise  [::staramp::benches::noise $sizes $conditions]  $::staramp::benches::noise_figures]
set jobs {}
foreach name $names {
    set corner [::staramp::spec::corner $spec $name]
    foreach {bench deck figures} $decks {
        lappend jobs [dict create name bias_probe_${bench}_$name \
            deck [with_block $deck $corner] figures $figures]
    }
}
set results [::staramp::ngspice::run_all $jobs]
foreach result $results {
    if {[dict get $result status] ne "ok"} {
        puts stderr "run [dict get $result name] failed: [dict get $result reason]"
        exit 1
    }
}

# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

set format "%-18s  %9s  %9s  %10s  %10s  %11s  %10s  %11s"
set rule [format $format [string repeat = 18] [string repeat = 9] [string repeat = 9] \
    [string repeat = 10] [string repeat = 10] [string repeat = 11] [string repeat = 10] [string repeat = 11]]
puts $rule
puts [format $format Corner "Rise (ns)" "Fall (ns)" "Rise (mV)" "Fall (mV)" "Static (mV)" "Noise (uV)" "Supply (uA)"]
puts $rule
set index 0
foreach name $names {
    lassign [lrange $results $index [expr {$index + 2}]] step static noise
    incr index 3
    set row [list $name]
    foreach {result figure places} {
        step settle_rise_ns 2 step settle_fall_ns 2 step error_rise_mv 3 step error_fall_mv 3
        static error_mv 3 noise vin_uv 0 step iavg_ua 0
    } {
        lappend row [format %.${places}f [dict get [set $result] figures $figure]]
    }
    puts [format $format {*}$row]
}
puts $rule
