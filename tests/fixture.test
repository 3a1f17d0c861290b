# ----------------------------------------------------------------------
# fixture.test        switch settling of the switched-capacitor stage
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases fixture]
lappend auto_path [file join $root lib]
package require staramp::ngspice
package require staramp::netlist
package require staramp::benches

close [file tempfile scratch staramp-fixture]
file delete $scratch
file mkdir $scratch
set ::staramp::ngspice::runs_root [file join $scratch runs]

set design_sizes [::staramp::netlist::read_sizes \
    [file join $root design ringamp.sizes.tcl]]

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

# slow corner, the bootstrap holds each gate one vdd above its source
set corner {
    section  ss
    temp     -40
    boot     1.62
}

# source levels at the ends of the signal range, in V
set levels {
    low   0.4
    high  1.4
}

set drain_step 1e-3

# A step of up to 1.0 V must settle to 0.1 mV, which takes 9.2 tau.
set settle_taus [expr {log(1.0 / 0.1e-3)}]

# capacitor each switch charges, in fF
set loads {
    S1  512
    S2  512
    S3  768
    S4  256
    S5  256
    S6  500
    S7  500
}

# Phase lengths in ns. ph1e falls tearly (0.2 ns) ahead of ph1, so S3
# has 0.2 ns less than the other switches.
set phases {
    ph1   9.5
    ph1e  9.3
    ph2   9.5
}

# ----------------------------------------------------------------------
# Hand point
# ----------------------------------------------------------------------

# textbook nfet_01v8 at tt and 27 C
set textbook {
    mu_cox  270e-6
    vt      0.5
}

# The square law holds for a long channel without body bias, so the hand
# point is a 4 um by 2 um device with its source on vss.
set hand_corner {
    section  tt
    temp     27
    boot     1.8
}
set hand_device {hand sky130_fd_pr__nfet_01v8 4 2}

# ----------------------------------------------------------------------
# Switches of the stage
# ----------------------------------------------------------------------

# switch instances as written in the stage
proc stage_switches {sizes} {
    set found [dict create]
    foreach line [split [::staramp::netlist::fixture $sizes 2] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^x(S[0-9]+)$} [lindex $words 0] -> name]} {
            continue
        }
        set record [dict create line $line]
        foreach key {drain gate source bulk model} word [lrange $words 1 5] {
            dict set record $key $word
        }
        foreach word [lrange $words 6 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set record [string tolower $key] $value
            }
        }
        dict set found $name $record
    }

    foreach {name phase follow other} $::staramp::netlist::switches {
        if {![dict exists $found $name]} {
            error "switch $name is not in the stage"
        }
    }
    return $found
}

# devices of one sizes set as label, model, W and L
proc switch_devices {prefix sizes} {
    set devices {}
    dict for {name record} [stage_switches $sizes] {
        lappend devices [list [string tolower ${prefix}_$name] \
            [dict get $record model] [dict get $record w] [dict get $record l]]
    }
    return $devices
}

# ----------------------------------------------------------------------
# On-resistance deck
# ----------------------------------------------------------------------

# Each device sits with its source at every level, its gate BOOT above
# and its drain one step above, so the drain current gives R_on.
proc resistance_deck {title corner levels devices} {
    global env drain_step
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* $title" \
        ".lib $library [dict get $corner section]" \
        ".temp [dict get $corner temp]" \
        ".param boot = [dict get $corner boot]" \
        ".param step = $drain_step" \
        ""]

    set figures {}
    set measures {}
    dict for {level volts} $levels {
        lappend lines \
            "vs_$level s_$level 0 $volts" \
            "vg_$level g_$level 0 {$volts + boot}"
        foreach device $devices {
            lassign $device label model w l
            set drain d_${label}_$level
            lappend lines \
                "vd_${label}_$level $drain 0 {$volts + step}" \
                "x_${label}_$level $drain g_$level s_$level 0 $model L=$l W=$w"
            set figure r_${label}_$level
            lappend figures $figure
            lappend measures \
                "let $figure = $drain_step / abs(i(vd_${label}_$level))" \
                "print $figure"
        }
        lappend lines ""
    }

    lappend lines ".control" "op" {*}$measures ".endc" "" ".end"
    return [list [join $lines \n] $figures]
}

proc corner_deck {} {
    global corner levels design_sizes cases
    set small [::staramp::netlist::read_sizes [file join $cases small_s6.sizes.tcl]]
    set title [format "switch on-resistance at %s, boot %s V, %s C" \
        [dict get $corner section] [dict get $corner boot] [dict get $corner temp]]
    return [resistance_deck $title $corner $levels \
        [concat [switch_devices design $design_sizes] [switch_devices small $small]]]
}

# The corner run is shared by the tests below. A failed run fails each of
# them with the runner's message.
proc corner_figures {} {
    global corner_run
    if {![info exists corner_run]} {
        set code [catch {
            lassign [corner_deck] deck figures
            ::staramp::ngspice::run fixture_ss $deck $figures
        } result]
        set corner_run [list $code $result]
    }
    lassign $corner_run code result
    if {$code} {
        error $result
    }
    return $result
}

# ----------------------------------------------------------------------
# Settling check
# ----------------------------------------------------------------------

# worst R_on, tau and settling time of each switch of one sizes set
proc settle_times {figures prefix} {
    global levels loads settle_taus
    set times [dict create]
    foreach {name phase follow other} $::staramp::netlist::switches {
        set worst 0.0
        foreach level [dict keys $levels] {
            set figure [string tolower r_${prefix}_${name}_$level]
            if {![dict exists $figures $figure]} {
                error "figure $figure is missing"
            }
            set worst [expr {max($worst, [dict get $figures $figure])}]
        }
        set tau_ns [expr {$worst * [dict get $loads $name] * 1e-6}]
        dict set times $name [dict create \
            phase      $phase \
            resistance $worst \
            tau_ns     $tau_ns \
            settle_ns  [expr {$settle_taus * $tau_ns}]]
    }
    return $times
}

proc slow_switches {figures prefix} {
    global phases
    set slow {}
    dict for {name time} [settle_times $figures $prefix] {
        if {[dict get $time settle_ns] >= [dict get $phases [dict get $time phase]]} {
            lappend slow $name
        }
    }
    return $slow
}

# ----------------------------------------------------------------------
# Stage and check
# ----------------------------------------------------------------------

test fixture-1.1 {every switch is a bootstrapped nfet_01v8 of its sizes} -body {
    set written [::staramp::netlist::fixture $design_sizes 2]
    set sizes [dict get $design_sizes switches]
    set wrong {}
    set written_switches [stage_switches $design_sizes]
    foreach {name phase follow other} $::staramp::netlist::switches {
        set record [dict get $written_switches $name]
        set gate [dict get $record gate]
        set boot "b$gate $gate vss v = v($phase, vss) * (v($follow, vss) + v(vdd, vss))"
        if {[dict get $record model] ne "sky130_fd_pr__nfet_01v8"
            || [dict get $record drain] ne $follow
            || [dict get $record source] ne $other
            || [dict get $record bulk] ne "vss"
            || [dict get $record w] != [dict get $sizes $name w]
            || [dict get $record l] != [dict get $sizes $name l]
            || $boot ni [split $written \n]} {
            lappend wrong $name
        }
    }
    list [dict size $written_switches] $wrong
} -result {7 {}}

test fixture-1.2 {the loads are the capacitors of the stage} -body {
    set gain [dict get $::staramp::benches::conditions gain]
    set sampling [::staramp::netlist::sampling_total_fF]
    set feedback [::staramp::netlist::feedback_total_fF $gain]
    list \
        [expr {[dict get $loads S1] == $sampling && [dict get $loads S2] == $sampling}] \
        [expr {[dict get $loads S3] == $sampling + $feedback}] \
        [expr {[dict get $loads S4] == $feedback && [dict get $loads S5] == $feedback}] \
        [dict get $::staramp::benches::conditions cload] \
        [dict get $loads S6] [dict get $loads S7]
} -result {1 1 1 0.5p 500 500}

test fixture-1.3 {the deck loads the corner and holds every switch at both levels} -body {
    lassign [corner_deck] deck figures
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [split $deck \n]
    list \
        [expr {".lib $library [dict get $corner section]" in $lines}] \
        [expr {".temp [dict get $corner temp]" in $lines}] \
        [expr {".param boot = [dict get $corner boot]" in $lines}] \
        [regexp -all -line {^x_design_s[0-9]_(low|high) } $deck] \
        [regexp -all -line {^x_small_s[0-9]_(low|high) } $deck] \
        [llength $figures]
} -result {1 1 1 14 14 28}

test fixture-1.4 {the check flags a switch whose settling outlasts its phase} -body {
    set figures {}
    foreach {name phase follow other} $::staramp::netlist::switches {
        foreach level [dict keys $levels] {
            dict set figures [string tolower r_trial_${name}_$level] 100.0
        }
    }
    dict set figures r_trial_s6_high 2100.0
    dict set figures r_trial_s3_low  1330.0
    slow_switches $figures trial
} -result {S3 S6}

test fixture-1.5 {the check fails when a figure is missing} -body {
    set figures {}
    foreach {name phase follow other} $::staramp::netlist::switches {
        dict set figures [string tolower r_trial_${name}_low] 100.0
        dict set figures [string tolower r_trial_${name}_high] 100.0
    }
    dict unset figures r_trial_s7_high
    slow_switches $figures trial
} -returnCodes error -result {figure r_trial_s7_high is missing}

# ----------------------------------------------------------------------
# Settling at the slow corner
# ----------------------------------------------------------------------

test fixture-2.1 {the run gives a resistance for every switch and level} -body {
    set figures [corner_figures]
    set bad {}
    dict for {figure value} $figures {
        if {!($value > 0)} {
            lappend bad $figure
        }
    }
    list [dict size $figures] $bad
} -result {28 {}}

test fixture-2.2 {body effect raises R_on at the upper level} -body {
    set figures [corner_figures]
    set lower {}
    foreach {name phase follow other} $::staramp::netlist::switches {
        set name [string tolower $name]
        if {[dict get $figures r_design_${name}_high]
                <= [dict get $figures r_design_${name}_low]} {
            lappend lower $name
        }
    }
    set lower
} -result {}

foreach {name phase follow other} $::staramp::netlist::switches {
    test fixture-2.3.$name "$name settles within its phase" -body {
        set time [dict get [settle_times [corner_figures] design] $name]
        set settle [dict get $time settle_ns]
        list [expr {$settle < [dict get $phases [dict get $time phase]]}] \
            [format "%.0f ohm, tau %.3f ns, settles in %.2f ns" \
                [dict get $time resistance] [dict get $time tau_ns] $settle]
    } -match glob -result {1 *}
}

test fixture-2.4 {a 0.42 um S6 does not settle and is flagged} -body {
    set time [dict get [settle_times [corner_figures] small] S6]
    list [slow_switches [corner_figures] small] \
        [expr {[dict get $time settle_ns] > [dict get $phases ph2]}]
} -result {S6 1}

# ----------------------------------------------------------------------
# Square law at the hand point
# ----------------------------------------------------------------------

test fixture-3.1 {R_on agrees with the square law within a factor of 2} -body {
    lassign [resistance_deck "on-resistance at the hand point" \
        $hand_corner {zero 0.0} [list $hand_device]] deck figures
    set measured [dict get [::staramp::ngspice::run fixture_tt $deck $figures] r_hand_zero]

    lassign $hand_device label model w l
    set overdrive [expr {[dict get $hand_corner boot] - [dict get $textbook vt]}]
    set hand [expr {1.0 / ([dict get $textbook mu_cox] * $w / $l * $overdrive)}]
    set ratio [expr {$measured / $hand}]
    list [expr {$ratio > 0.5 && $ratio < 2.0}] \
        [format "measured %.0f ohm, hand %.0f ohm, ratio %.2f" $measured $hand $ratio]
} -match glob -result {1 *}

# ----------------------------------------------------------------------
# Run without a figure
# ----------------------------------------------------------------------

test fixture-4.1 {a run whose output lacks a figure raises an error} -body {
    lassign [corner_deck] deck figures
    set deck [join [lsearch -all -inline -exact -not [split $deck \n] \
        "print r_design_s7_high"] \n]
    ::staramp::ngspice::run fixture_missing $deck $figures
} -returnCodes error -match glob \
  -result {ngspice run fixture_missing failed: figure r_design_s7_high is missing (log *)}

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------

file delete -force $scratch
cleanupTests
