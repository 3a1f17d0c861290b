# ----------------------------------------------------------------------
# noise_summary.tcl   per-device noise of the noise bench
# ----------------------------------------------------------------------

# Runs the noise deck with ngspice's per-device summary and prints, for
# each device of the block and each switch of the stage, its noise at the
# stage input in both phases: phase 2 at load times C_f / C_s, phase 1 as
# the charge held on the summing node times (C_s + C_f) / C_s, each
# integrated by ngspice over the bench's band. The bench's own figures
# are printed beside them. Extracted transistors are named after the
# schematic device whose drain, gate and source nets they share, and the
# fingers of one device add in power. Run from the repository root; it is
# not part of CI:
#   tclsh doc/noise_summary.tcl SIZES CORNER ...
#   tclsh doc/noise_summary.tcl --deck DECK LABEL

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require staramp::method
package require staramp::views

proc usage {} {
    puts stderr "usage: tclsh doc/noise_summary.tcl SIZES CORNER ..."
    puts stderr "       tclsh doc/noise_summary.tcl --deck DECK LABEL"
    exit 2
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# The bench saves only what it reads, so the summary deck saves all, asks
# for the per-device summary in phase 2 and prints both integrated plots.
proc summary_deck {deck} {
    if {![regsub -line {^\.save .*$} $deck {} deck]} {
        error "the noise deck has no .save line"
    }
    if {![regsub -line {^(noise v\(load\) vcm dec \S+ \S+ \S+)$} $deck {\1 1} deck]} {
        error "the noise deck has no phase 2 noise analysis"
    }
    set prints "setplot noise2\nprint all\nsetplot noise4\nprint all\n.endc"
    set index [string last .endc $deck]
    if {$index < 0} {
        error "the noise deck has no .endc"
    }
    return [string replace $deck $index [expr {$index + 4}] $prints]
}

# ----------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------

# schematic device of each drain, gate and source net triple
proc device_names {} {
    set names [dict create]
    foreach {name kind drain gate source bulk} $::staramp::netlist::devices {
        dict set names [list $drain $gate $source] $name
        dict set names [list $source $gate $drain] $name
    }
    return $names
}

# net of an extracted node name, net__suffix or net
proc net_of {node} {
    return [lindex [split [string map {__ \x01} $node] \x01] 0]
}

# schematic name of every transistor instance of an extracted block
proc extracted_names {deck} {
    set names [device_names]
    set map [dict create]
    set inside 0
    foreach line [split $deck \n] {
        if {[regexp {^\.subckt\s+ringamp\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set inside 0
        }
        if {!$inside || ![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet_01v8} \
                $line -> instance drain gate source]} {
            continue
        }
        set key [list [net_of $drain] [net_of $gate] [net_of $source]]
        if {![dict exists $names $key]} {
            error "extracted $instance on $key matches no device of the block"
        }
        dict set map [string tolower $instance] [dict get $names $key]
    }
    return $map
}

# ----------------------------------------------------------------------
# Run and read
# ----------------------------------------------------------------------

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)$" $log -> value] || ![string is double -strict $value]} {
        error "the summary run printed no $name"
    }
    return $value
}

# powers in uV^2 at the stage input, by device, of one printed plot
proc powers {text scale names} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^onoise_total\.m\.xsc\.(\S+?)\.msky130_fd_pr__[np]fet_01v8(\.1overf)?\s*=\s*(\S+)$} \
                $line -> instance part value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "device $instance: \"$value\" is not a noise figure"
        }
        if {[regexp {^xdut\.(\S+)$} $instance -> inner]} {
            if {[dict exists $names $inner]} {
                set device [dict get $names $inner]
            } elseif {[regexp {^x(m\d+)$} $inner -> short]} {
                set device [string toupper $short]
            } else {
                error "device $instance has no name in the block"
            }
        } elseif {[regexp {^x(s\d)$} $instance -> switch]} {
            set device [string toupper $switch]
        } else {
            continue
        }
        set key [expr {$part eq "" ? "total" : "flicker"}]
        dict set result $device $key [expr {[dict exists $result $device $key] \
            ? [dict get $result $device $key] : 0.0} + (1e6 * $scale * $value) ** 2]
    }
    if {[dict size $result] == 0} {
        error "the summary run printed no device"
    }
    return $result
}

proc summarize {label deck names} {
    regsub -all {[^A-Za-z0-9_.-]+} "noise_summary_$label" _ folder
    set results [::staramp::ngspice::run_all [list [dict create name $folder \
        deck [summary_deck $deck] figures {vin_uv sampled_uv amp_uv az_uv c_sampled_ff c_feedback_ff}]]]
    set result [lindex $results 0]
    if {[dict get $result status] ne "ok"} {
        error "$label: [dict get $result reason]"
    }
    set log [::staramp::views::read_text [file join $::root build runs $folder run.log]]
    set cs [figure $log c_sampled_ff]
    set cf [figure $log c_feedback_ff]

    # the two prints follow each other, phase 2 first
    set first [string first "onoise_total" $log]
    set second [string first "onoise_total" $log [string first "inoise_total" $log [expr {$first + 1}]]]
    if {$first < 0 || $second < 0} {
        error "$label: the summary run printed fewer than two plots"
    }
    set phase2 [powers [string range $log $first [expr {$second - 1}]] [expr {double($cf) / $cs}] $names]
    set phase1 [powers [string range $log $second end] [expr {double($cs + $cf) / $cs}] $names]
    return [list $result $phase2 $phase1]
}

# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

proc table {label result phase2 phase1} {
    puts ""
    puts $label
    puts [string repeat - [string length $label]]
    puts ""
    foreach name {vin_uv sampled_uv amp_uv az_uv} {
        puts [format "%-11s %7.1f uV" $name [dict get $result figures $name]]
    }
    puts ""
    set rows {}
    foreach device [lsort -unique [concat [dict keys $phase2] [dict keys $phase1]]] {
        set row [list $device]
        foreach phase [list $phase2 $phase1] {
            foreach key {total flicker} {
                lappend row [expr {[dict exists $phase $device $key] ? sqrt([dict get $phase $device $key]) : 0.0}]
            }
        }
        lappend rows $row
    }
    set rule "======  =============  ========  =============  ========"
    puts $rule
    puts "Device  Phase 2 (uV)   flicker   Phase 1 (uV)   flicker"
    puts $rule
    foreach row [lsort -real -decreasing -index 1 $rows] {
        lassign $row device p2 f2 p1 f1
        if {$p2 < 1.0 && $p1 < 1.0} {
            continue
        }
        puts [format "%-6s  %13.1f  %8.1f  %13.1f  %8.1f" $device $p2 $f2 $p1 $f1]
    }
    puts $rule
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if {[llength $argv] < 2} {
    usage
}
if {[lindex $argv 0] eq "--deck"} {
    if {[llength $argv] != 3} {
        usage
    }
    lassign $argv - path label

    # relative includes, such as signoff's cells.spice, from the deck's folder
    set folder [file dirname [file normalize $path]]
    set deck ""
    set cells ""
    foreach line [split [::staramp::views::read_text $path] \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> included] && [file pathtype $included] eq "relative"} {
            set included [file join $folder $included]
            append cells [::staramp::views::read_text $included] \n
            set line ".include $included"
        }
        append deck $line \n
    }
    lassign [summarize $label $deck [extracted_names "$deck\n$cells"]] result phase2 phase1
    table $label $result $phase2 $phase1
    exit 0
}

set spec [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]
set sizes [::staramp::netlist::read_sizes [lindex $argv 0]]
set bench [::staramp::benches::noise $sizes [::staramp::method::conditions $spec]]
foreach name [lrange $argv 1 end] {
    set deck [::staramp::benches::own_deck $bench [::staramp::spec::corner $spec $name] $sizes]
    lassign [summarize "[file tail [lindex $argv 0]] at $name" $deck {}] result phase2 phase1
    table "[file tail [lindex $argv 0]] at $name, schematic" $result $phase2 $phase1
}
