# ----------------------------------------------------------------------
# hand.test           hand analysis against ngspice at the typical corner
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases hand]
lappend auto_path [file join $root lib]
package require staramp::spec
package require staramp::devices
package require staramp::hand
package require staramp::benches
package require staramp::ngspice

close [file tempfile scratch staramp-hand]
file delete $scratch
file mkdir $scratch
set ::staramp::ngspice::runs_root [file join $scratch runs]

set spec  [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]
set fits  [::staramp::devices::read_fits [file join $root design devices.tcl]]
set base  [::staramp::netlist::read_sizes [file join $root design ringamp.hand.sizes.tcl]]
set sizes [::staramp::hand::input_width $spec $base $fits [dict get $spec design_corners]]
set typical [::staramp::spec::corner $spec tt]
set hand [::staramp::hand::analyse $spec $sizes [::staramp::devices::corner_fits $fits tt]]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# hand value against ngspice, within a factor of 1.3 either way
proc within {hand measured} {
    set ratio [expr {double($hand) / $measured}]
    if {$ratio >= 1.0 / 1.3 && $ratio <= 1.3} {
        return within
    }
    return [format "hand %.4g, ngspice %.4g, ratio %.3f" $hand $measured $ratio]
}

# ----------------------------------------------------------------------
# Simulations of the hand first cut at the typical corner
# ----------------------------------------------------------------------

set jobs [list \
    [dict create name small_signal figures $::staramp::benches::small_signal_figures deck \
        [::staramp::benches::own_deck [::staramp::benches::small_signal $sizes] $typical $sizes]] \
    [dict create name step figures $::staramp::benches::step_figures deck \
        [::staramp::benches::own_deck [::staramp::benches::step $sizes] $typical $sizes]]]
set results {}
foreach result [::staramp::ngspice::run_all $jobs] {
    dict set results [dict get $result name] $result
}

set rows [::staramp::hand::against $hand [dict get $results small_signal figures] \
    [dict get $results step figures]]

proc compare {key} {
    foreach run {small_signal step} {
        set result [dict get $::results $run]
        if {[dict get $result status] ne "ok"} {
            error "run $run failed: [dict get $result reason]"
        }
    }
    lassign [dict get $::rows $key] label unit hand measured
    return [within $hand $measured]
}

# ----------------------------------------------------------------------
# Noise, by .noise
# ----------------------------------------------------------------------

test hand-1.1 {k T / C_s of S1 against its switch on the sampling array} -body {
    compare s1
} -result within

test hand-1.2 {k T C_f / C_s^2 of S4 against its switch on the feedback array} -body {
    compare s4
} -result within

test hand-1.3 {phase 2 noise of the input inverter, equation 3.6} -body {
    compare amplifier
} -result within

test hand-1.4 {noise held by the auto-zero, referred to the input} -body {
    compare autozero
} -result within

test hand-1.5 {input inverter width: its g_m at the width the budget gives} -body {
    compare gm_in
} -result within

# ----------------------------------------------------------------------
# Currents and voltages, by .op
# ----------------------------------------------------------------------

test hand-2.1 {clamped stage 1 current} -body {
    compare stage1
} -result within

test hand-2.2 {bias current I_b of the replica branch} -body {
    compare bias
} -result within

test hand-2.3 {stage 2 current I2} -body {
    compare stage2
} -result within

test hand-2.4 {dead-zone voltage I2 R_dz} -body {
    compare dead_zone
} -result within

test hand-2.5 {quiescent output current} -body {
    compare output
} -result within

# ----------------------------------------------------------------------
# Loop, by .ac
# ----------------------------------------------------------------------

test hand-3.1 {feedback factor with the input capacitance} -body {
    compare beta
} -result within

test hand-3.2 {loop gain A1 A2 A3} -body {
    compare loop_gain
} -result within

test hand-3.3 {crossover of the phase 2 loop} -body {
    compare crossover
} -result within

# ----------------------------------------------------------------------
# Transient, by the step bench
# ----------------------------------------------------------------------

test hand-4.1 {overshoot, equation 3.5} -body {
    compare overshoot
} -result within

# the two edges end at 1.3 V and 0.7 V, so their difference is the slope
test hand-4.2 {finite-gain part of the static error, 1 / (A beta)} -body {
    compare gain_error
} -result within

test hand-4.3 {static error at the step levels, gain and injection parts adding} -body {
    compare static
} -result within

# ----------------------------------------------------------------------
# Input width and noise budget
# ----------------------------------------------------------------------

test hand-5.1 {the width comes from the worst corner whichever order they are given in} -body {
    set forward [::staramp::hand::input_width $spec $base $fits {tt ff_1v98_125}]
    set backward [::staramp::hand::input_width $spec $base $fits {ff_1v98_125 tt}]
    list [expr {[dict get $forward devices M1] eq [dict get $backward devices M1]}] \
        [expr {[dict get $forward devices M1 w] >= [dict get [::staramp::hand::input_width \
            $spec $base $fits tt] devices M1 w]}]
} -result {1 1}

test hand-5.2 {a tighter noise limit gives a wider input inverter} -body {
    set tight $spec
    dict set tight limits noise 200e-6
    expr {[dict get [::staramp::hand::input_width $tight $base $fits tt] devices M1 w] \
        > [dict get [::staramp::hand::input_width $spec $base $fits tt] devices M1 w]}
} -result 1

test hand-5.3 {the first cut keeps the ratios of M2, M11 and M12 to M1} -body {
    set ratios {}
    foreach name {M2 M11 M12} {
        lappend ratios [expr {[dict get $sizes devices $name w] / [dict get $sizes devices M1 w]}]
    }
    set ratios
} -result {2.0 2.0 4.0}

test hand-5.4 {a noise limit below the sampled noise stops the sizing} -body {
    set low $spec
    dict set low limits noise 100e-6
    ::staramp::hand::input_width $low $base $fits tt
} -returnCodes error -match glob -result {*sampled noise alone exceeds*}

test hand-5.5 {a corner without fits stops the analysis} -body {
    ::staramp::devices::corner_fits $fits nokit
} -returnCodes error -match glob -result {*no corner nokit*}

test hand-5.6 {a length without fits stops the analysis} -body {
    set long $sizes
    dict set long devices M5 l 0.3
    ::staramp::hand::analyse $spec $long [::staramp::devices::corner_fits $fits tt]
} -returnCodes error -match glob -result {*L = 0.3 um is not fitted*}

# flat at 1e6 from the zero up to a pole beyond the search range
test hand-5.7 {a loop that never reaches unity gain stops the analysis} -body {
    ::staramp::hand::crossover 1e9 1e3 1e16
} -returnCodes error -match glob -result {*does not cross unity gain*}

# ----------------------------------------------------------------------
# Noise referral of a changed block
# ----------------------------------------------------------------------

proc classes_of {changed} {
    set analysis [::staramp::hand::analyse $::spec $changed [::staramp::devices::corner_fits $::fits tt]]
    return [dict get $analysis noise_amplifier_classes]
}

test hand-7.3 {longer tails and diodes change the referral through their fits} -body {
    set longer $sizes
    dict set longer devices M9 l 0.5
    dict set longer devices M10 l 0.5
    expr {[dict get [classes_of $longer] bias] != [dict get [classes_of $sizes] bias]}
} -result 1

# ----------------------------------------------------------------------
# Table of predicted figures
# ----------------------------------------------------------------------

# limits set a thousandth either side of the typical figures
proc marks {factor} {
    set limited $::spec
    lassign [dict get $::spec output_range] low high
    dict set limited limits noise [expr {$factor * [dict get $::hand noise_total]}]
    dict set limited limits static_error [expr {$factor * max( \
        [::staramp::hand::static_error $::hand $low], [::staramp::hand::static_error $::hand $high])}]
    dict set limited limits supply_current \
        [expr {$factor * [::staramp::hand::supply_current $::spec $::hand]}]
    lassign [::staramp::hand::table $limited [dict create tt $::hand]] text misses
    list $misses [regexp -all {\*} $text]
}

test hand-6.1 {figures just above their limits are marked as misses} -body {
    marks 0.999
} -result {3 3}

test hand-6.2 {figures just below their limits are not marked} -body {
    marks 1.001
} -result {0 0}

test hand-6.3 {the table holds every design corner in its given order} -body {
    set analyses [dict create]
    foreach name {ff_1v98_125 tt} {
        dict set analyses $name [::staramp::hand::analyse $spec $sizes \
            [::staramp::devices::corner_fits $fits $name]]
    }
    lassign [::staramp::hand::table $spec $analyses] text misses
    regexp -inline {ff_1v98_125\s+tt} [lindex [split $text \n] 0]
} -result {{ff_1v98_125            tt}}

file delete -force $scratch
cleanupTests
