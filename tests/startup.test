# ----------------------------------------------------------------------
# startup.test        start-up bench deck and its measurements
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases startup]
lappend auto_path [file join $root lib]
package require staramp::ngspice
package require staramp::netlist
package require staramp::benches

close [file tempfile scratch staramp-startup]
file delete $scratch
file mkdir $scratch
set ::staramp::ngspice::runs_root [file join $scratch runs]

set saved_jobs [expr {[info exists env(STARAMP_JOBS)] ? $env(STARAMP_JOBS) : ""}]
set env(STARAMP_JOBS) 2

set sizes [::staramp::netlist::read_sizes [file join $root design ringamp.sizes.tcl]]
set typical {name tt process tt vdd 1.8 temp 27}
set clocked [dict get $::staramp::benches::startup_conditions clocked_cycles]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Deck with the stand-in amplifier in place of the block. The stand-in
# has no bias to start, so its decks ramp the supply in 20 ns, which keeps
# the runs short.
proc delayed_deck {parameters} {
    set amplifier [read_text [file join $::cases delayed_amplifier.sp]]
    set lines [split $amplifier \n]
    set header [lindex $lines [lsearch -glob $lines .subckt*]]
    set changed $header
    foreach {name value} $parameters {
        regsub "\\m$name=\\S+" $changed $name=$value changed
    }
    set amplifier [string map [list $header $changed] $amplifier]
    set lines [split [::staramp::benches::startup $::sizes {tpower 20n}] \n]
    set control [lsearch -exact $lines .control]
    set lines [linsert $lines $control \
        [::staramp::benches::corner_header $::typical] $amplifier ""]
    return [join $lines \n]
}

# points of one source's pwl, times without their braces
proc source_points {deck name} {
    regexp -line "^$name +\\S+ +0 +pwl\\((.*)\\)\$" $deck -> points
    return [lrange $points 0 end]
}

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

test startup-1.1 {the sign-off deck holds no models and no copy of the block} -body {
    set deck [::staramp::benches::startup $sizes]
    list [regexp -nocase -line {^\.lib\M} $deck] \
        [regexp -nocase -line {^\.subckt ringamp\M} $deck] \
        [regexp -nocase -line {^\.temp\M} $deck] \
        [regexp {\{cload\}} $deck] [regexp -line {^\.param fclk\M} $deck] \
        [regexp -line {^\.param tph += \{0\.5/fclk-tgap\}$} $deck] \
        [regexp -line {^xdut vdd vss sum out ringamp$} $deck] \
        [regexp -line {^\.save v\(load\)$} $deck] \
        [lindex [split $deck \n] 0]
} -result {0 0 0 1 1 1 1 1 {* ring amplifier start-up}}

test startup-1.2 {the tool's own deck adds the corner and the block} -body {
    set deck [::staramp::benches::own_deck [::staramp::benches::startup $sizes] $typical $sizes]
    list [regexp -line {^\.include .*/combined/continuous/parameters_fet_tt\.spice$} $deck] \
        [regexp -line {^\.temp 27$} $deck] \
        [regexp -line {^\.subckt ringamp vdd vss in out$} $deck]
} -result {1 1 1}

test startup-1.3 {vdd ramps from 0 V to its level in 100 ns, and the references ramp with it} -body {
    set deck [::staramp::benches::startup $sizes]
    list [regexp -line {^\.param tpower += 100n$} $deck] \
        [source_points $deck vdd] [source_points $deck vcm] [source_points $deck vrst] \
        [lrange [source_points $deck vin] 0 3]
} -result {1 {0 0 tpower vdd} {0 0 tpower vcm} {0 0 tpower vrst} {0 0 tpower 1.1}}

test startup-1.4 {both phases are held off during the ramp, and phase 1 opens at its end} -body {
    set deck [::staramp::benches::startup $sizes]
    list [regexp -line {^\.param t0 = \{tpower\}$} $deck] \
        [regexp -line {^\.param t1 = \{e0 \+ tgap\}$} $deck] \
        [lrange [source_points $deck vph1] 0 5] \
        [lrange [source_points $deck vph1e] 0 5] \
        [lrange [source_points $deck vph2] 0 5]
} -result {1 1 {0 0 t0 0 {t0 + tedge} 1} {0 0 t0 0 {t0 + tedge} 1} {0 0 t1 0 {t1 + tedge} 1}}

# With vrst at 0.9 V and a gain of 2 each ideal output is 0.9 + 2 (vin - 0.9).
test startup-1.5 {four clock cycles after the ramp alternate between outputs of 1.3 V and 0.7 V} -body {
    set deck [::staramp::benches::startup $sizes]
    set outputs {}
    foreach {match input} [regexp -all -inline -line \
            {^let ideal_\d+ = vrst_level \+ gain_sample \* \(([0-9.]+) - vcm_level\)$} $deck] {
        lappend outputs [format %.3g [expr {0.9 + 2 * ($input - 0.9)}]]
    }
    set ends {}
    foreach {match phase} [regexp -all -inline -line \
            {^\.csparam t_final_\d+ += \{e(\d+) - tedge\}$} $deck] {
        lappend ends $phase
    }
    list $outputs $ends [regexp -line {^\.param tstop = \{e7 \+ tgap\}$} $deck] \
        [regexp -line {^\.tran 10p \{tstop\} 0 50p uic$} $deck]
} -result {{1.3 0.7 1.3 0.7} {1 3 5 7} 1 1}

test startup-1.6 {the deck prints both figures} -body {
    set deck [::staramp::benches::startup $sizes]
    set printed {}
    foreach figure $::staramp::benches::startup_figures {
        lappend printed $figure [regexp -line "^echo \"$figure = \\\$&$figure\"\$" $deck]
    }
    set printed
} -result {cycles 1 settled 1}

# ----------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------

# The runs share one pool: the stand-in on from the start and switched on
# at the start of the third cycle, with finite gains that end just past
# and just inside the band, and two decks that print cycles wrongly. The
# committed block is judged by the start-up row of signoff at every corner
# on the extracted netlist, so no run of it is made here.
set figures $::staramp::benches::startup_figures
set finals $figures
for {set cycle 1} {$cycle <= $clocked} {incr cycle} {
    lappend finals final_$cycle
}
set prompt [delayed_deck {}]
set jobs [list \
    [dict create name prompt deck $prompt figures $finals] \
    [dict create name third deck [delayed_deck {ton t4}] figures $finals] \
    [dict create name just_past deck [delayed_deck {trip 1.0 rgain 92k}] figures $finals] \
    [dict create name just_inside deck [delayed_deck {trip 1.0 rgain 108k}] figures $finals] \
    [dict create name no_cycles figures $figures \
        deck [string map {{echo "cycles = $&cycles"} {}} $prompt]] \
    [dict create name text_cycles figures $figures \
        deck [string map {{echo "cycles = $&cycles"} {echo "cycles = cycles"}} $prompt]]]
set results {}
foreach result [::staramp::ngspice::run_all $jobs] {
    dict set results [dict get $result name] $result
}

proc figure {run name} {
    set result [dict get $::results $run]
    if {[dict get $result status] ne "ok"} {
        error "run $run failed: [dict get $result reason]"
    }
    return [dict get $result figures $name]
}

# distance of each cycle's output from its ideal, in mV; the capacitor
# ratio is exact at tt
proc errors_mv {run} {
    set errors {}
    for {set cycle 1} {$cycle <= $::clocked} {incr cycle} {
        set ideal [expr {$cycle % 2 ? 1.3 : 0.7}]
        lappend errors [expr {1000 * abs([figure $run final_$cycle] - $ideal)}]
    }
    return $errors
}

proc all_within {values low high} {
    foreach value $values {
        if {$value <= $low || $value >= $high} {
            return "$value outside $low to $high in $values"
        }
    }
    return ok
}

test startup-2.1 {a stand-in on from the start settles in the first cycle} -body {
    list [figure prompt cycles] [figure prompt settled] [all_within [errors_mv prompt] 0 1]
} -result {1 1 ok}

# The stand-in is off until t4, the start of the third cycle's phase 1,
# so its first two outputs sit near the reset level.
test startup-2.2 {a stand-in switched on in the third cycle reads 3} -body {
    list [figure third cycles] [figure third settled] \
        [all_within [lrange [errors_mv third] 0 1] 100 1000]
} -result {3 1 ok}

# By hand the errors are 0.3 V / (1 + A beta) of both signs, with A = 920
# and beta near 0.29 once the stand-in's 100 fF joins the summing node,
# plus about 0.05 mV that S3 leaves there. The two gains put the errors
# about 5 % either side of the band.
test startup-2.3 {outputs that stay just past 1 mV from the ideal read no settled cycle} -body {
    list [figure just_past cycles] [figure just_past settled] \
        [all_within [errors_mv just_past] 1.0 1.2]
} -result [list [expr {$clocked + 1}] 0 ok]

test startup-2.4 {outputs just inside 1 mV of the ideal read settled in the first cycle} -body {
    list [figure just_inside cycles] [figure just_inside settled] \
        [all_within [errors_mv just_inside] 0.8 1.0]
} -result {1 1 ok}

test startup-2.5 {a deck that does not print cycles fails its run} -body {
    set result [dict get $results no_cycles]
    list [dict get $result status] [string match {*figure cycles is missing*} [dict get $result reason]]
} -result {failed 1}

test startup-2.6 {a deck that prints cycles as text fails its run} -body {
    set result [dict get $results text_cycles]
    list [dict get $result status] [string match {*cycles is not a number*} [dict get $result reason]]
} -result {failed 1}

# ----------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------

file delete -force $scratch
if {$saved_jobs eq ""} {
    unset env(STARAMP_JOBS)
} else {
    set env(STARAMP_JOBS) $saved_jobs
}
cleanupTests
