# ----------------------------------------------------------------------
# static.test         static bench deck and its measurements
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases static]
lappend auto_path [file join $root lib]
package require staramp::ngspice
package require staramp::netlist
package require staramp::benches

close [file tempfile scratch staramp-static]
file delete $scratch
file mkdir $scratch
set ::staramp::ngspice::runs_root [file join $scratch runs]

set saved_jobs [expr {[info exists env(STARAMP_JOBS)] ? $env(STARAMP_JOBS) : ""}]
set env(STARAMP_JOBS) 5

set sizes [::staramp::netlist::read_sizes [file join $root design ringamp.sizes.tcl]]
set typical {name tt process tt vdd 1.8 temp 27}
set levels {0.4 1.4 0.5 1.3 0.6 1.2 0.7 1.1 0.8 1 0.9}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Deck with the stand-in amplifier at one trip level in place of the
# block. The stand-in settles with a time constant of about 2 ns, so its
# phases 2 last 40 ns, which keeps the runs short.
proc trip_deck {trip} {
    set amplifier [string map [list trip=0.9 trip=$trip] \
        [read_text [file join $::cases trip_amplifier.sp]]]
    set lines [split [::staramp::benches::static $::sizes {tlong 40n}] \n]
    set control [lsearch -exact $lines .control]
    set lines [linsert $lines $control \
        [::staramp::benches::corner_header $::typical] $amplifier ""]
    return [join $lines \n]
}

# vin level of each phase 1 after the first, in the order of the deck
proc vin_levels {deck} {
    regexp -line {^vin +vin +0 +pwl\((.*)\)$} $deck -> points
    set inputs {}
    foreach {time level} [lrange $points 4 end] {
        if {[string match *tedge* $time]} {
            lappend inputs $level
        }
    }
    return $inputs
}

# the deck's echo lines as ngspice prints them
proc echo_text {deck value} {
    set lines {}
    foreach line [split $deck \n] {
        if {[regexp {^echo "(\w+) = \$&(\w+)"$} $line -> name vector] && $name eq $vector} {
            lappend lines "$name = $value"
        }
    }
    return [join $lines \n]
}

proc parse_failure {text} {
    if {![catch {::staramp::ngspice::parse $text $::staramp::benches::static_figures} message options]} {
        return "no failure, figures $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

test static-1.1 {the sign-off deck holds no models and no copy of the block} -body {
    set deck [::staramp::benches::static $sizes]
    list [regexp -nocase -line {^\.lib\M} $deck] \
        [regexp -nocase -line {^\.subckt ringamp\M} $deck] \
        [regexp -nocase -line {^\.temp\M} $deck] \
        [regexp {\{cload\}} $deck] [regexp -line {^\.param fclk\M} $deck] \
        [regexp -line {^\.param tph += \{0\.5/fclk-tgap\}$} $deck] \
        [regexp -line {^\.param vdd\M} $deck] \
        [regexp -line {^xdut vdd vss sum out ringamp$} $deck] \
        [string match {\* *} [lindex [split $deck \n] 0]]
} -result {0 0 0 1 1 1 1 1 1}

test static-1.2 {the tool's own deck adds the corner and the block} -body {
    set deck [::staramp::benches::own_deck [::staramp::benches::static $sizes] $typical $sizes]
    list [regexp -line {^\.include .*/combined/continuous/parameters_fet_tt\.spice$} $deck] \
        [regexp -line {^\.temp 27$} $deck] \
        [regexp -line {^\.subckt ringamp vdd vss in out$} $deck]
} -result {1 1 1}

test static-1.3 {the output levels run from both ends of the range to the middle} -body {
    ::staramp::benches::static_levels {}
} -result $levels

# With vrst at 0.9 V and a gain of 2 each input is 0.9 + (level - 0.9) / 2.
test static-1.4 {the vin levels of the deck follow the output levels in order} -body {
    vin_levels [::staramp::benches::static $sizes]
} -result {0.65 1.15 0.7 1.1 0.75 1.05 0.8 1 0.85 0.95 0.9}

test static-1.5 {a 40 ns reference phase 1 and a clock phase 2, then eleven of a clock phase 1 and a 100 ns phase 2, at a step that follows the truncation error up to 1 ns} -body {
    set deck [::staramp::benches::static $sizes]
    set durations {}
    foreach {phase targets} [::staramp::benches::static_sequence {}] {
        lappend durations [lindex $phase 1]
    }
    set windows {}
    foreach {match end} [regexp -all -inline -line {^\.csparam t_final_\d+ += \{e(\d+) - tedge\}$} $deck] {
        lappend windows [regexp -line "^\\.param e$end = \\{t$end \\+ tlong\\}\$" $deck]
    }
    list $durations $windows \
        [regexp -line {^vrst vrst 0 pwl\(0 0 \{tramp\} \{vrst\}\)$} $deck] \
        [regexp -line {^\.param vrst += 0\.9$} $deck] \
        [regexp -line {^\.option trtol=0\.01$} $deck] \
        [regexp -line {^\.tran 10p \{tstop\} 0 1n uic$} $deck]
} -result [list [concat treference tph [lrepeat 11 tph tlong]] [lrepeat 11 1] 1 1 1 1]

test static-1.6 {the deck prints every figure of the bench} -body {
    set deck [::staramp::benches::static $sizes]
    set printed {}
    foreach figure $::staramp::benches::static_figures {
        lappend printed [regexp -line "^echo \"$figure = \\\$&$figure\"\$" $deck]
    }
    list [lrange $::staramp::benches::static_figures 0 end] $printed
} -result {{error_mv error_worst_v gain_error_pct offset_mv} {1 1 1 1}}

# ----------------------------------------------------------------------
# Parser on the deck's figures
# ----------------------------------------------------------------------

test static-2.1 {the deck's echo lines parse to every figure} -body {
    dict keys [::staramp::ngspice::parse \
        [echo_text [::staramp::benches::static $sizes] 1.25] $::staramp::benches::static_figures]
} -result {error_mv error_worst_v gain_error_pct offset_mv}

test static-2.2 {a missing figure fails the parse, for each figure} -body {
    set text [echo_text [::staramp::benches::static $sizes] 1.25]
    set failures {}
    foreach figure $::staramp::benches::static_figures {
        lassign [parse_failure [regsub -line "^$figure = .*\n?" $text {}]] code message
        lappend failures [list $code [string match "*$figure*" $message]]
    }
    lsort -unique $failures
} -result {{{STARAMP NGSPICE MISSING} 1}}

test static-2.3 {a figure printed as text fails the parse} -body {
    set text [echo_text [::staramp::benches::static $sizes] 1.25]
    set failures {}
    foreach garbled {nan {$&offset_mv} {}} {
        lassign [parse_failure [string map [list "offset_mv = 1.25" "offset_mv = $garbled"] $text]] \
            code message
        lappend failures [list $code [string match *offset_mv* $message]]
    }
    lsort -unique $failures
} -result {{{STARAMP NGSPICE GARBLED} 1}}

# ----------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------

# The runs share one pool: the stand-in with its trip level at vrst, above
# and below it, and the stand-in stopped before its last two cycles. The
# committed block is judged by the static row of signoff at every corner
# on the extracted netlist, so no run of it is made here.
set figures $::staramp::benches::static_figures
for {set cycle 1} {$cycle <= [llength $levels]} {incr cycle} {
    lappend figures final_$cycle
}
set jobs [list \
    [dict create name reference deck [trip_deck 0.9] figures $figures] \
    [dict create name trip_high deck [trip_deck 1.102] figures $figures] \
    [dict create name trip_low deck [trip_deck 0.698] figures $figures] \
    [dict create name cut_short figures $::staramp::benches::static_figures deck \
        [string map {".tran 10p {tstop}" ".tran 10p {e19}"} [trip_deck 0.9]]]]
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

# Hand value of the stand-in. In phase 1 S3 holds sum and out at the trip
# level V_t. In phase 2 the charge kept on sum gives out = ideal + (V_y -
# V_t) / beta, with beta = C_f / (C_s + C_f) = 1/3, while the stand-in
# holds its input at V_y = V_t - (out - V_t) / A. Together the error is
# (V_t - ideal) / (1 + A beta), with A = 300 and 1 + A beta = 101.
proc hand_error_mv {trip level} {
    return [expr {1000 * ($trip - $level) / 101.0}]
}

# The charge that S3 leaves on sum adds a part of a few tenths of a mV to
# every level of one run. It moves by only about 0.1 mV with the trip
# level, so the reference run with V_t at vrst reads it alone and the
# tests take it off. At 0.9 V the hand offsets are then +2.00 mV and
# -2.00 mV, and a tolerance of 0.3 mV still catches a factor of 2 or a
# swapped sign.
test static-3.1 {offset_mv reads a positive offset of the stand-in with its sign} -body {
    set offset [expr {[figure trip_high offset_mv] - [figure reference offset_mv]}]
    list [expr {[figure trip_high offset_mv] > 0}] [near $offset [hand_error_mv 1.102 0.9] 0.3]
} -result {1 ok}

test static-3.2 {offset_mv reads a negative offset of the stand-in with its sign} -body {
    set offset [expr {[figure trip_low offset_mv] - [figure reference offset_mv]}]
    list [expr {[figure trip_low offset_mv] < 0}] [near $offset [hand_error_mv 0.698 0.9] 0.3]
} -result {1 ok}

# errors of the eleven levels of one run, in mV
proc level_errors {run} {
    set errors {}
    set cycle 0
    foreach level $::levels {
        incr cycle
        lappend errors $level [expr {1000 * ([figure $run final_$cycle] - $level)}]
    }
    return $errors
}

# The error falls linearly with the level from V_t, so with V_t = 1.102 V
# it is largest at 0.4 V, 6.95 mV against -2.95 mV at 1.4 V, and with
# V_t = 0.698 V at 1.4 V, in both runs plus the part of S3.
test static-3.3 {error_mv and error_worst_v take the low end when its error is larger} -body {
    set expected [expr {abs([hand_error_mv 1.102 0.4] + [figure reference offset_mv])}]
    list [near [figure trip_high error_worst_v] 0.4 1e-6] [near [figure trip_high error_mv] $expected 0.3]
} -result {ok ok}

test static-3.4 {error_mv and error_worst_v take the high end when its error is larger} -body {
    set expected [expr {abs([hand_error_mv 0.698 1.4] + [figure reference offset_mv])}]
    list [near [figure trip_low error_worst_v] 1.4 1e-6] [near [figure trip_low error_mv] $expected 0.3]
} -result {ok ok}

# The capacitor ratio is exact at tt, so each ideal output is its level.
test static-3.5 {error_mv is the largest of the eleven errors and error_worst_v its level} -body {
    set picked {}
    foreach run {reference trip_high trip_low} {
        set largest 0
        set worst ""
        foreach {level error} [level_errors $run] {
            if {abs($error) > $largest} {
                set largest [expr {abs($error)}]
                set worst $level
            }
        }
        lappend picked [near [figure $run error_mv] $largest 1e-3] \
            [near [figure $run error_worst_v] $worst 1e-6]
    }
    set picked
} -result {ok ok ok ok ok ok}

# The slope of the output against the ideal is 1 - 1 / (1 + A beta), so
# the hand gain error is -0.99 %. The capacitance that sum sees besides
# the array lowers beta by a few percent.
test static-3.6 {gain_error_pct reads the finite gain of the stand-in} -body {
    set picked {}
    foreach run {reference trip_high trip_low} {
        lappend picked [near [figure $run gain_error_pct] -0.990 0.05]
    }
    set picked
} -result {ok ok ok}

test static-3.7 {a cycle past the end of the run fails the run rather than reading zero} -body {
    set result [dict get $results cut_short]
    list [dict get $result status] [string match *final_10* [dict get $result reason]]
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
