# ----------------------------------------------------------------------
# supply.test         supply bench deck and its measurements
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases supply]
lappend auto_path [file join $root lib]
package require staramp::ngspice
package require staramp::netlist
package require staramp::benches

close [file tempfile scratch staramp-supply]
file delete $scratch
file mkdir $scratch
set ::staramp::ngspice::runs_root [file join $scratch runs]

set saved_jobs [expr {[info exists env(STARAMP_JOBS)] ? $env(STARAMP_JOBS) : ""}]
set env(STARAMP_JOBS) 2

set sizes [::staramp::netlist::read_sizes [file join $root design ringamp.sizes.tcl]]
set typical {name tt process tt vdd 1.8 temp 27}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# deck with the stand-in amplifier in place of the block
proc supply_deck {parameters} {
    set amplifier [read_text [file join $::cases supply_amplifier.sp]]
    set header [lindex [split $amplifier \n] [lsearch -glob [split $amplifier \n] .subckt*]]
    set changed $header
    foreach {name value} $parameters {
        regsub "\\m$name=\\S+" $changed $name=$value changed
    }
    set amplifier [string map [list $header $changed] $amplifier]
    set lines [split [::staramp::benches::supply $::sizes] \n]
    set control [lsearch -exact $lines .control]
    set lines [linsert $lines $control \
        [::staramp::benches::corner_header $::typical] $amplifier ""]
    return [join $lines \n]
}

# level of vin in each phase 1 after the first, by the index of the phase
proc vin_levels {deck} {
    regexp -line {^vin +vin +0 +pwl\((.*)\)$} $deck -> points
    set levels {}
    foreach {match previous level} [regexp -all -inline \
            {\{e(\d+) \+ tgap / 2 \+ tedge\} ([-0-9.]+)} $points] {
        dict set levels [expr {$previous + 1}] $level
    }
    return $levels
}

# phase indices of the measured cycles' starts
proc cycle_starts {deck} {
    set starts {}
    foreach {match index} [regexp -all -inline -line \
            {^\.csparam t_cycle_\d+ += \{t(\d+)\}$} $deck] {
        lappend starts $index
    }
    return $starts
}

# elements of the deck with a node named vdd, behavioural sources that
# only sense it left out
proc vdd_elements {deck} {
    set found {}
    foreach line [split $deck \n] {
        set words [regexp -inline -all {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {$name eq "" || [string index $name 0] in {* + .} && $name ne ".subckt"} {
            continue
        }
        switch -glob -- $name {
            .subckt { set nodes [lrange $words 2 end] }
            x*      { set nodes [lrange $words 1 end-1]
                      set nodes [lsearch -all -inline -not $nodes *=*] }
            default { set nodes [lrange $words 1 2] }
        }
        if {"vdd" in $nodes} {
            lappend found [lindex $words [expr {$name eq ".subckt" ? 1 : 0}]]
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

test supply-1.1 {the sign-off deck holds no models and no copy of the block} -body {
    set deck [::staramp::benches::supply $sizes]
    list [regexp -nocase -line {^\.lib\M} $deck] \
        [regexp -nocase -line {^\.subckt ringamp\M} $deck] \
        [regexp -nocase -line {^\.temp\M} $deck] \
        [regexp {\{cload\}} $deck] [regexp -line {^\.param fclk\M} $deck] \
        [regexp -line {^\.param tph += \{0\.5/fclk-tgap\}$} $deck] \
        [regexp -line {^\.csparam period += \{1/fclk\}$} $deck] \
        [regexp -line {^\.param vdd += 1\.8$} $deck] \
        [regexp -line {^xdut vdd vss sum out ringamp$} $deck] \
        [lindex [split $deck \n] 0]
} -result {0 0 0 1 1 1 1 1 1 {* ring amplifier supply current}}

test supply-1.2 {the tool's own deck adds the corner and the block} -body {
    set deck [::staramp::benches::own_deck [::staramp::benches::supply $sizes] $typical $sizes]
    list [regexp -line {^\.include .*/combined/continuous/parameters_fet_tt\.spice$} $deck] \
        [regexp -line {^\.temp 27$} $deck] \
        [regexp -line {^\.subckt ringamp vdd vss in out$} $deck]
} -result {1 1 1}

test supply-1.3 {a 40 ns reference phase 1, two warm-up and ten measured cycles of clock phases} -body {
    set roles {}
    set durations {}
    foreach {phase levels} [::staramp::benches::supply_sequence {}] {
        lappend durations [lindex $phase 1]
        if {[lindex $phase 0] == 1} {
            lappend roles [lindex $levels 2]
        }
    }
    list $roles $durations
} -result [list [concat reference warmup warmup [lrepeat 10 measured]] \
    [concat treference [lrepeat 25 tph]]]

# With vrst at 0.9 V and a gain of 2 each ideal output is 0.9 + 2 (vin - 0.9).
test supply-1.4 {ten measured cycles, each from a phase 1, alternate between outputs of 1.4 V and 0.4 V} -body {
    set deck [::staramp::benches::supply $sizes]
    set levels [vin_levels $deck]
    set outputs {}
    set phases {}
    foreach index [cycle_starts $deck] {
        lappend outputs [format %.3g [expr {0.9 + 2 * ([dict get $levels $index] - 0.9)}]]
        lappend phases [regexp "\\{t$index\\} 0 \\{t$index \\+ tedge\\} 1" \
            [lindex [regexp -inline -line {^vph1 .*$} $deck] 0]]
    }
    list [cycle_starts $deck] $outputs $phases [regexp -line {^\.param vrst += 0\.9$} $deck]
} -result [list {6 8 10 12 14 16 18 20 22 24} [lrepeat 5 1.4 0.4] [lrepeat 10 1] 1]

test supply-1.5 {the last cycle ends where the run ends, one clock period after its start} -body {
    set deck [::staramp::benches::supply $sizes]
    set last [lindex [cycle_starts $deck] end]
    list [regexp -line "^\\.param tstop = \\{e[expr {$last + 1}] \\+ tgap\\}\$" $deck] \
        [regexp -line {^let t_end_10 = t_cycle_10 \+ period$} $deck] \
        [regexp -line {^\.save i\(vdd\)$} $deck] \
        [regexp -line {^\.tran 10p \{tstop\} 0 100p uic$} $deck]
} -result {1 1 1 1}

# The switch gates are behavioural sources from vss that only sense vdd,
# so the vdd source feeds the block alone.
test supply-1.6 {the vdd source feeds only the block} -body {
    vdd_elements [::staramp::benches::supply $sizes]
} -result {vdd xsc sc_stage xdut}

test supply-1.7 {the deck prints both figures} -body {
    set deck [::staramp::benches::supply $sizes]
    set printed {}
    foreach figure $::staramp::benches::supply_figures {
        lappend printed $figure [regexp -line "^echo \"$figure = \\\$&$figure\"\$" $deck]
    }
    set printed
} -result {iavg_ua 1 ipeak_ma 1}

# ----------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------

# operating point of the block in unity feedback, as in phase 1
proc quiescent_deck {} {
    return [join [list \
        "* ring amplifier quiescent current" \
        [::staramp::benches::corner_header $::typical] \
        [::staramp::netlist::block $::sizes] \
        "vdd vdd 0 {vdd}" \
        "xdut vdd 0 out out ringamp" \
        ".control" \
        "op" \
        "let iq_ua = -1e6 * i(vdd)" \
        "echo \"iq_ua = \$&iq_ua\"" \
        ".endc" \
        ".end"] \n]
}

# The runs share one pool: stand-ins with a constant current, with more
# in the first or the last measured cycle, with current pulses, two decks
# that print iavg_ua wrongly, and the committed sizes at the typical
# corner with their operating point.
set figures $::staramp::benches::supply_figures
set charges $figures
for {set cycle 1} {$cycle <= 10} {incr cycle} {
    lappend charges charge_$cycle
}
set quiet [supply_deck {}]
set jobs [list \
    [dict create name quiet deck $quiet figures $charges] \
    [dict create name early_over figures $charges \
        deck [supply_deck {iquiet 800u iearly 201u ilate 150u}]] \
    [dict create name late_under figures $charges \
        deck [supply_deck {iquiet 800u iearly 150u ilate 199u}]] \
    [dict create name pulse_early figures $figures \
        deck [supply_deck {pwarm 8m pearly 3m plate 2m}]] \
    [dict create name pulse_late figures $figures \
        deck [supply_deck {pwarm 8m pearly 2m plate 4m}]] \
    [dict create name no_current figures $figures \
        deck [string map {{echo "iavg_ua = $&iavg_ua"} {}} $quiet]] \
    [dict create name text_current figures $figures \
        deck [string map {{echo "iavg_ua = $&iavg_ua"} {echo "iavg_ua = iavg_ua"}} $quiet]] \
    [dict create name committed figures $charges deck \
        [::staramp::benches::own_deck [::staramp::benches::supply $sizes] $typical $sizes]] \
    [dict create name quiescent figures iq_ua deck [quiescent_deck]]]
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

proc near {measured expected tolerance} {
    expr {abs($measured - $expected) < $tolerance ? "ok" : "measured $measured, expected $expected"}
}

# The stand-in's current is exact. Its steps at the cycle boundaries fall
# inside one time step of at most 50 ps, which moves a cycle's average by
# at most 0.25 uA for a step of 200 uA.
test supply-2.1 {iavg_ua reads a constant supply current, and ipeak_ma the same current} -body {
    list [near [figure quiet iavg_ua] 100 0.01] [near [figure quiet ipeak_ma] 0.1 1e-5]
} -result {ok ok}

test supply-2.2 {iavg_ua takes the first measured cycle when it draws more} -body {
    near [figure early_over iavg_ua] 1001 0.25
} -result ok

test supply-2.3 {iavg_ua takes the last measured cycle when it draws more} -body {
    near [figure late_under iavg_ua] 999 0.25
} -result ok

test supply-2.4 {a current just past the 1000 uA of the supply row reads past it, and one just under reads under} -body {
    list [expr {[figure early_over iavg_ua] > 1000}] [expr {[figure late_under iavg_ua] < 1000}]
} -result {1 1}

# Pulses of 1 ns stand on 100 uA: 8 mA in the first warm-up cycle, which
# the peak leaves out, and two smaller ones in the first and last
# measured cycles.
test supply-2.5 {ipeak_ma takes the larger pulse in the first measured cycle} -body {
    near [figure pulse_early ipeak_ma] 3.1 1e-4
} -result ok

test supply-2.6 {ipeak_ma takes the larger pulse in the last measured cycle} -body {
    near [figure pulse_late ipeak_ma] 4.1 1e-4
} -result ok

test supply-2.7 {a deck that does not print iavg_ua fails its run} -body {
    set result [dict get $results no_current]
    list [dict get $result status] [string match {*figure iavg_ua is missing*} [dict get $result reason]]
} -result {failed 1}

test supply-2.8 {a deck that prints iavg_ua as text fails its run} -body {
    set result [dict get $results text_current]
    list [dict get $result status] [string match {*iavg_ua is not a number*} [dict get $result reason]]
} -result {failed 1}

# Hand estimate at the typical corner. In unity feedback, as in phase 1,
# the block draws I_q = 253 uA. The larger cycle rises to 1.4 V from the
# reset level of 0.9 V, so in phase 2 the output lifts C_L and C_f by
# 0.5 V, (0.5 pF + 256 fF) * 0.5 V = 378 fC, or 18.9 uA at 50 MHz. Its
# phase 1 follows a fall to 0.4 V, so the auto-zero swing pulls the
# output down and draws nothing from vdd. The swing back that pulls up,
# 0.5 V on C_f and 0.25 V on C_s, 256 fC or 12.8 uA, falls in the cycle
# to 0.4 V. The hand value of the larger cycle is therefore 272 uA. It is
# an upper bound, because M5 carries about 20 uA of I_q and loses part of
# it while the output pulls down, so the bench may read up to 10 % less.
test supply-3.1 {iavg_ua of the committed sizes against the hand estimate at the typical corner} -body {
    set iq [figure quiescent iq_ua]
    set hand [expr {$iq + (0.5e-12 + 256e-15) * 0.5 * 50e6 * 1e6}]
    set ratio [expr {[figure committed iavg_ua] / $hand}]
    list [expr {$ratio > 0.9 && $ratio <= 1.0 ? "ok" : "iq $iq uA, hand $hand uA, ratio $ratio"}] \
        [expr {-[figure committed charge_1] > -[figure committed charge_2]}]
} -result {ok 1}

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
