# ----------------------------------------------------------------------
# step.test           step bench deck and its measurements
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases step]
lappend auto_path [file join $root lib]
package require staramp::ngspice
package require staramp::netlist
package require staramp::benches

close [file tempfile scratch staramp-step]
file delete $scratch
file mkdir $scratch
set ::staramp::ngspice::runs_root [file join $scratch runs]

set saved_jobs [expr {[info exists env(STARAMP_JOBS)] ? $env(STARAMP_JOBS) : ""}]
set env(STARAMP_JOBS) 4

set sizes [::staramp::netlist::read_sizes [file join $root design ringamp.sizes.tcl]]
set typical {process tt vdd 1.8 temp 27}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Deck with a stand-in amplifier in place of the block. The stand-ins
# settle within 15 ns, so their measured phases 2 last 40 ns, which keeps
# the runs short.
proc deck_with {amplifier} {
    set lines [split [::staramp::benches::step $::sizes {tfinal 40n}] \n]
    set control [lsearch -exact $lines .control]
    set lines [linsert $lines $control \
        [::staramp::benches::corner_header $::typical] $amplifier ""]
    return [join $lines \n]
}

proc stand_in_deck {rise fall {resistance 100meg}} {
    return [deck_with [string map [list irise=50u irise=$rise ifall=100u ifall=$fall \
        "rout out vss 100meg" "rout out vss $resistance"] \
        [read_text [file join $::cases slew_amplifier.sp]]]]
}

proc ringing_deck {rise fall} {
    return [deck_with [string map [list irise=50u irise=$rise ifall=100u ifall=$fall] \
        [read_text [file join $::cases ringing_amplifier.sp]]]]
}

# stand-in that draws a known supply current
proc supply_deck {early late} {
    return [deck_with [string map [list iearly=0 iearly=$early ilate=0 ilate=$late] \
        [read_text [file join $::cases supply_amplifier.sp]]]]
}

proc block_deck {sizes {overrides {}}} {
    return [::staramp::benches::own_deck [::staramp::benches::step $sizes $overrides] \
        $::typical $sizes]
}

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

test step-1.1 {the sign-off deck holds no models and no copy of the block} -body {
    set deck [::staramp::benches::step $sizes]
    list [regexp -nocase -line {^\.lib\M} $deck] \
        [regexp -nocase -line {^\.subckt ringamp\M} $deck] \
        [regexp -nocase -line {^\.temp\M} $deck] \
        [regexp {\{cload\}} $deck] [regexp {fclk} $deck] \
        [regexp -line {^xdut vdd vss sum out ringamp$} $deck]
} -result {0 0 0 1 1 1}

test step-1.2 {the tool's own deck adds the corner and the block} -body {
    set deck [block_deck $sizes]
    list [regexp -line {^\.include .*/combined/continuous/parameters_fet_tt\.spice$} $deck] \
        [regexp -line {^\.temp 27$} $deck] \
        [regexp -line {^\.subckt ringamp vdd vss in out$} $deck]
} -result {1 1 1}

test step-1.3 {each measured step follows a cycle at the opposite extreme} -body {
    set roles {}
    foreach {phase levels} [::staramp::benches::step_sequence {}] {
        if {[lindex $phase 0] == 1} {
            lappend roles [lindex $levels 2] [lindex $levels 1]
        }
    }
    set roles
} -result {reference 0.9 precondition 1.4 rise 1.3 precondition 0.4 fall 0.7}

test step-1.4 {the measured phases 2 last twice the settling window, the reference phase 1 40 ns, and the others follow the clock} -body {
    set durations {}
    foreach {phase levels} [::staramp::benches::step_sequence {}] {
        lappend durations [lindex $phase 1]
    }
    set deck [::staramp::benches::step $sizes]
    list $durations \
        [regexp -line {^\.param tph += \{0\.5/fclk-tgap\}$} $deck] \
        [regexp -line {^\.param tfinal += \{2\*settle_window\}$} $deck] \
        [regexp -line {^\.param settle_window += 25n$} $deck]
} -result {{treference tph tph tph tph tfinal tph tph tph tfinal} 1 1 1}

test step-1.5 {an unknown sizes key fails the deck} -body {
    ::staramp::benches::step [dict remove $sizes switches]
} -returnCodes error -match glob -result {*switches*}

test step-1.6 {the step follows the truncation error up to 1 ns, and the figures are read on the 10 ps output grid} -body {
    set deck [::staramp::benches::step $sizes]
    list [regexp -line {^\.option trtol=0\.01$} $deck] \
        [regexp -line {^\.tran 10p \{tstop\} 0 1n uic$} $deck] \
        [regexp {\nrun\nlinearize\n} $deck]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------

# The runs share one pool: stand-ins with the slow edge rising and falling,
# a stalled output and a shortened phase 1. The committed block is judged
# by the settle row of signoff at every corner on the extracted netlist,
# so no run of it is made here.
set figures [concat $::staramp::benches::step_figures \
    final_rise final_fall phase_rise phase_fall]
set jobs [list \
    [dict create name rise_slow deck [stand_in_deck 50u 100u] figures $figures] \
    [dict create name fall_slow deck [stand_in_deck 100u 50u] figures $figures] \
    [dict create name finite_gain deck [stand_in_deck 50u 100u 100k] figures $figures] \
    [dict create name ring_fast_fall deck [ringing_deck 50u 200u] figures $figures] \
    [dict create name ring_fast_rise deck [ringing_deck 200u 50u] figures $figures] \
    [dict create name stalled figures $figures deck \
        [block_deck [::staramp::netlist::read_sizes [file join $cases stalled.sizes.tcl]]]] \
    [dict create name short_phase figures $figures deck \
        [block_deck $sizes {fclk 400meg}]] \
    [dict create name quiet deck [supply_deck 0 0] figures $figures] \
    [dict create name early_high deck [supply_deck 200u 100u] figures $figures] \
    [dict create name late_high deck [supply_deck 100u 200u] figures $figures] \
    [dict create name no_current figures $figures deck \
        [string map {{echo "iavg_ua = $&iavg_ua"} {}} [supply_deck 0 0]]]]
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

# Hand estimate of the stand-in: the output slews 0.6 V into the load and
# C_f in series with C_s at the limited current, then settles linearly from
# the 15 mV where the transconductor leaves its limit, with tau = C / (gm beta).
# It leaves out the charge that the output brings from the rail it reached in
# the 0.5 ns gap, about 0.08 V more swing, so the bound is 0.8 to 1.25.
proc hand_settle_ns {current} {
    set load [expr {0.5e-12 + 256e-15 * 512e-15 / (256e-15 + 512e-15)}]
    set slewing [expr {0.6 * $load / $current}]
    set tau [expr {$load / (10e-3 / 3.0)}]
    return [expr {1e9 * ($slewing + $tau * log(15.0))}]
}

proc near_hand {run} {
    set measured [figure $run settle_ns]
    set ratio [expr {$measured / [hand_settle_ns 50e-6]}]
    expr {$ratio > 0.8 && $ratio < 1.25 ? "ok" : "measured $measured ns, ratio $ratio"}
}

# phase errors of both edges, the worse first
proc edge_errors {run} {
    set gain [expr {[figure $run c_sampled_ff] / [figure $run c_feedback_ff]}]
    set rise [expr {1000 * abs([figure $run phase_rise] - (0.7 + $gain * 0.3))}]
    set fall [expr {1000 * abs([figure $run phase_fall] - (1.3 - $gain * 0.3))}]
    return [lsort -real -decreasing [list $rise $fall]]
}

test step-2.1 {settle_ns takes the slower rising edge, against a hand estimate} -body {
    near_hand rise_slow
} -result ok

test step-2.2 {settle_ns takes the slower falling edge, against a hand estimate} -body {
    near_hand fall_slow
} -result ok

test step-2.3 {phase_error_mv takes the worse edge in both orders} -body {
    set picked {}
    foreach run {rise_slow fall_slow} {
        lassign [edge_errors $run] worse better
        lappend picked [expr {abs([figure $run phase_error_mv] - $worse) < 0.01}] \
            [expr {$worse - $better > 1}]
    }
    set picked
} -result {1 1 1 1}

test step-2.4 {the capacitor sums match the hand values at the nominal corner} -body {
    list [format %.1f [figure rise_slow c_sampled_ff]] \
        [format %.1f [figure rise_slow c_feedback_ff]] \
        [expr {abs([figure rise_slow ratio_error_pct]) < 1e-9}]
} -result {512.0 256.0 1}

# The stand-in's supply current is exact, so the bound only covers the
# edges of its current steps on the time grid.
proc near_current {run expected} {
    set measured [figure $run iavg_ua]
    expr {abs($measured / $expected - 1) < 0.01 ? "ok" : "measured $measured uA, expected $expected uA"}
}

test step-2.5 {iavg_ua reads a constant supply current} -body {
    near_current quiet 100
} -result ok

test step-2.6 {iavg_ua takes the largest cycle when the early one draws more} -body {
    near_current early_high 300
} -result ok

test step-2.7 {iavg_ua takes the largest cycle when the late one draws more} -body {
    near_current late_high 300
} -result ok

test step-2.8 {a deck that does not print iavg_ua fails its run} -body {
    set result [dict get $results no_current]
    list [dict get $result status] [string match *iavg_ua* [dict get $result reason]]
} -result {failed 1}

# By hand the stand-in with 100 kOhm has A = 1000 and beta = 1/3, so each
# settled output falls short of its target by its distance from the phase 1
# level over 1 + A beta. The two edges end 0.6 V apart, so the falling
# error exceeds the rising one by 0.6 V / 334 = 1.796 mV. Both also carry
# the offset of the charge that S3 leaves on the summing node, which the
# difference removes.
test step-2.9 {the signed final errors of a finite-gain stand-in, against a hand estimate} -body {
    set difference [expr {[figure finite_gain error_fall_mv] - [figure finite_gain error_rise_mv]}]
    list [expr {abs($difference / 1.796 - 1) < 0.05}] \
        [expr {abs([figure finite_gain final_error_mv] - max(abs([figure finite_gain error_rise_mv]), \
            abs([figure finite_gain error_fall_mv]))) < 1e-6}]
} -result {1 1}

# a transconductor that leaves its current limit settles without ringing
test step-2.10 {overshoot_mv reads no overshoot of a first-order stand-in} -body {
    list [expr {[figure rise_slow overshoot_mv] < 0.5}] [expr {[figure fall_slow overshoot_mv] < 0.5}]
} -result {1 1}

# Behind its delay the stand-in overshoots by about the slew current times
# the delay over the load, so the faster edge overshoots about four times
# as much, and overshoot_mv takes it in both orders.
test step-2.11 {overshoot_mv takes the edge that overshoots more, in both orders} -body {
    set picked {}
    foreach {run faster slower} {ring_fast_fall fall rise ring_fast_rise rise fall} {
        set large [figure $run overshoot_${faster}_mv]
        set small [figure $run overshoot_${slower}_mv]
        lappend picked [expr {$large > 2 * $small}] \
            [expr {abs([figure $run overshoot_mv] - $large) < 1e-6}]
    }
    set picked
} -result {1 1 1 1}

test step-3.2 {a stalled output reads settle_ok 0 although it settles on its own final value} -body {
    list [expr {[figure stalled settle_ns] < 25}] \
        [expr {[figure stalled final_error_mv] > 1}] [figure stalled settle_ok]
} -result {1 1 0}

test step-3.3 {a shortened phase 1 leaves an auto-zero residual} -body {
    expr {[figure short_phase az_residual_mv] > 1}
} -result 1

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
