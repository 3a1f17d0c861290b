# ----------------------------------------------------------------------
# method.test         five-step sizing method and its choices
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
lappend auto_path [file join $root lib]
package require staramp::method

close [file tempfile scratch staramp-method]
file delete $scratch
file mkdir $scratch
set ::staramp::ngspice::runs_root [file join $scratch runs]

set saved_jobs [expr {[info exists env(STARAMP_JOBS)] ? $env(STARAMP_JOBS) : ""}]
set env(STARAMP_JOBS) 4

set spec  [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]
set fits  [::staramp::devices::read_fits [file join $root design devices.tcl]]
set base  [::staramp::netlist::read_sizes [file join $root design ringamp.hand.sizes.tcl]]
set typical {name tt process tt vdd 1.8 temp 27}

# Steps 1 to 3 take about 15 s of hand analysis and do not depend on the
# runner, so the sizing runs below share one result for each input.
set prepared [dict create]
rename ::staramp::method::prepare ::staramp::method::prepare_once
proc ::staramp::method::prepare {spec base fits} {
    set key [list $spec $base]
    if {![dict exists $::prepared $key]} {
        dict set ::prepared $key [::staramp::method::prepare_once $spec $base $fits]
    }
    return [dict get $::prepared $key]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# figures of one design corner, good unless changed
proc corner_figures {args} {
    return [dict merge {
        settle_ns 5.0 settle_ok 1 final_error_mv 0.2 az_residual_mv 0.01 iavg_ua 300
        settle_rise_ns 5.0 settle_fall_ns 4.0 slew_rise_ns 2.0 slew_fall_ns 1.5
    } $args]
}

proc candidate {args} {
    set figures [dict create]
    foreach name [dict get $::spec design_corners] {
        dict set figures $name [corner_figures {*}$args]
    }
    return $figures
}

proc static_figures {error} {
    set figures [dict create]
    foreach name [dict get $::spec design_corners] {
        dict set figures $name [dict create error_mv $error]
    }
    return $figures
}

# step 4 choice that passes everywhere, as step 5 takes it
proc chosen {sizes} {
    set figures [candidate]
    set static [static_figures 0.3]
    return [dict create sizes $sizes figures $figures static $static \
        judged [::staramp::method::judge $::spec $figures $static]]
}

# k R_b / (m R_dz) of a sizes dict at one corner
proc tracking {sizes corner_fits} {
    set segment [dict get $sizes segment]
    set each [::staramp::devices::resistance $corner_fits [dict get $segment w] [dict get $segment l]]
    set bias [expr {[dict get $sizes rb_segments] * $each}]
    set dead_zone [expr {[::staramp::netlist::dead_zone_segments $sizes] * $each}]
    return [expr {[dict get $sizes k] * $bias / ([dict get $sizes m] * $dead_zone)}]
}

# ----------------------------------------------------------------------
# Stand-in runners
# ----------------------------------------------------------------------

# Settling time of a stand-in candidate from its output width and k:
# every step 4 width improves on the last, so only the bound stops it.
proc improving_runner {kind spec sizes args} {
    switch -- $kind {
        sweep {
            lassign $args factors corners
            set width [dict get $sizes devices M5 w]
            set cases {}
            foreach k $factors {
                set settle [expr {20.0 / $width + 0.1 * $k}]
                set case [dict create]
                foreach name $corners {
                    dict set case $name [corner_figures settle_ns $settle \
                        settle_rise_ns $settle slew_rise_ns [expr {0.9 * $settle}] \
                        settle_fall_ns $settle slew_fall_ns [expr {0.9 * $settle}]]
                }
                lappend cases $case
            }
            return $cases
        }
        static {
            lassign $args corners
            set result [dict create]
            foreach name $corners {
                dict set result $name [dict create error_mv 0.3]
            }
            return $result
        }
    }
}

# every candidate passes and settles fast, so step 5 scales to the end
proc passing_runner {kind spec sizes args} {
    switch -- $kind {
        sweep {
            lassign $args factors corners
            set cases {}
            foreach k $factors {
                set case [dict create]
                foreach name $corners {
                    dict set case $name [corner_figures]
                }
                lappend cases $case
            }
            return $cases
        }
        static {
            lassign $args corners
            return [static_figures 0.3]
        }
    }
}

# sizes after step 2, which several loops below start from
set stage2_sizes [lindex [::staramp::method::step2 $spec $base $fits] 0]

# ----------------------------------------------------------------------
# Acceptance and choice
# ----------------------------------------------------------------------

test method-1.1 {a residual of 0.031 mV is rejected and 0.029 mV is kept} -body {
    list [::staramp::method::accepts [::staramp::method::judge $spec \
            [candidate az_residual_mv 0.031] [static_figures 0.3]]] \
        [::staramp::method::accepts [::staramp::method::judge $spec \
            [candidate az_residual_mv 0.029] [static_figures 0.3]]]
} -result {0 1}

test method-1.2 {a static error of 1.01 mV is rejected and 0.99 mV is kept} -body {
    list [::staramp::method::accepts [::staramp::method::judge $spec \
            [candidate] [static_figures 1.01]]] \
        [::staramp::method::accepts [::staramp::method::judge $spec \
            [candidate] [static_figures 0.99]]]
} -result {0 1}

test method-1.3 {settling, final error and supply current just past their limits are rejected} -body {
    set outcome {}
    foreach {past inside} {
        {settle_ns 25.01} {settle_ns 24.99}
        {final_error_mv 1.001} {final_error_mv 0.999}
        {iavg_ua 1000.1} {iavg_ua 999.9}
    } {
        lappend outcome \
            [::staramp::method::accepts [::staramp::method::judge $spec [candidate {*}$past]]] \
            [::staramp::method::accepts [::staramp::method::judge $spec [candidate {*}$inside]]]
    }
    set outcome
} -result {0 1 0 1 0 1}

test method-1.4 {a miss at one corner names that corner} -body {
    set figures [candidate]
    dict set figures sf_1v62_m40 az_residual_mv 0.2
    ::staramp::method::judge $spec $figures
} -match glob -result {misses {{sf_1v62_m40: auto-zero residual 0.2000 mV}} failing 1 *}

test method-1.5 {the worst settling time and its corner are picked in both orders} -body {
    set picked {}
    foreach {first second} {7.0 9.0 9.0 7.0} {
        set figures [candidate]
        dict set figures tt settle_ns $first
        dict set figures ff_1v98_125 settle_ns $second
        set judged [::staramp::method::judge $spec $figures]
        lappend picked [dict get $judged worst_ns] [dict get $judged corner]
    }
    set picked
} -result {9.0 ff_1v98_125 9.0 tt}

test method-1.6 {the best candidate is chosen with unequal times in both orders} -body {
    set fast [dict create failing 0 worst_ns 4.0]
    set slow [dict create failing 0 worst_ns 6.0]
    list [::staramp::method::best [list $fast $slow]] [::staramp::method::best [list $slow $fast]]
} -result {0 1}

test method-1.7 {fewer missing corners outrank a shorter time in both orders} -body {
    set passing [dict create failing 0 worst_ns 9.0]
    set missing [dict create failing 1 worst_ns 3.0]
    list [::staramp::method::best [list $passing $missing]] \
        [::staramp::method::best [list $missing $passing]]
} -result {0 1}

test method-1.8 {equal candidates keep the first} -body {
    set one [dict create failing 1 worst_ns 5.0]
    ::staramp::method::best [list $one $one $one]
} -result 0

# ----------------------------------------------------------------------
# Slewing and stabilization on stand-in waveforms
# ----------------------------------------------------------------------

# The step deck with a stand-in stage whose output follows written shapes,
# so its measurements run without the models. A ramp reaches its final
# value after its time and enters the band once; a ring crosses the band at
# a quarter of its period and decays with its time constant.
proc ramp {time} {
    return "max(0, 1 - @x / $time)"
}

proc ring {period tau} {
    return "exp(-@x / $tau) * cos(6.2831853 * @x / $period)"
}

proc waveform_deck {rise fall {stage waveform_stage.sp}} {
    set deck [::staramp::benches::step $::base]
    regexp -line {^\.csparam t_rise += \{(t[0-9]+)\}$} $deck -> rise_start
    regexp -line {^\.csparam t_fall += \{(t[0-9]+)\}$} $deck -> fall_start
    set shapes [list \
        RISE_SHAPE [string map [list @x "(time - $rise_start)"] $rise] \
        FALL_SHAPE [string map [list @x "(time - $fall_start)"] $fall] \
        RISE_START $rise_start FALL_START $fall_start]
    set stage [string map $shapes [read_text [file join $::cases method $stage]]]
    set first [string first ".subckt sc_stage " $deck]
    set last [expr {[string first ".ends sc_stage" $deck] + [string length ".ends sc_stage"]}]
    return [string replace $deck $first [expr {$last - 1}] $stage]
}

set waveforms [dict create \
    ramp_fast  [list [ramp 6n] [ramp 5n]] \
    ramp_slow  [list [ramp 20n] [ramp 15n]] \
    ring       [list [ring 2n 2n] [ring 2n 1.5n]] \
    ring_rise  [list [ring 2n 2n] [ramp 6n]] \
    ramp_rise  [list [ramp 20n] [ring 2n 2n]]]
# The first stand-in writes its shapes straight onto the load capacitor,
# the second drives them through 10 Ohm.
set jobs {}
dict for {name shapes} $waveforms {
    lappend jobs [dict create name $name deck [waveform_deck {*}$shapes] \
        figures $::staramp::benches::step_figures]
    lappend jobs [dict create name driven_$name \
        deck [waveform_deck {*}$shapes waveform_driven_stage.sp] \
        figures $::staramp::benches::step_figures]
}
set written [dict create]
foreach result [::staramp::ngspice::run_all $jobs] {
    dict set written [dict get $result name] $result
}

proc written_figures {name} {
    set result [dict get $::written $name]
    if {[dict get $result status] ne "ok"} {
        error "run $name failed: [dict get $result reason]"
    }
    return [dict get $result figures]
}

proc written_judged {name} {
    return [::staramp::method::judge $::spec [dict create tt [written_figures $name]]]
}

proc choice {names} {
    set judged [lmap name $names {written_judged $name}]
    set index [::staramp::method::best $judged]
    return [list [lindex $names $index] [::staramp::method::decision [lindex $judged $index]]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value against $expected"}
}

# A ramp of 6 ns enters the 1 mV band of 0.6 V at 6 ns (1 - 1/600), and the
# ring of 2 ns period first crosses it near 0.5 ns and leaves it for the
# last time near tau ln(600) = 12.8 ns, a little earlier on the cosine.
# Each check runs on both stand-ins, the written ones as method-2.1 to 2.6
# and the driven ones as method-2.7 to 2.12. The marker @ stands for the
# prefix of the stand-in's run names.
foreach {first stand_in prefix} {1 written {} 7 driven driven_} {
    set number $first

    test method-2.$number "slewing of a $stand_in ramp and ring against their written shapes" \
        -body [string map [list @ $prefix] {
            set ramp [written_figures @ramp_fast]
            set ring [written_figures @ring]
            list [near [dict get $ramp slew_rise_ns] 5.99 0.1] \
                [near [dict get $ramp settle_rise_ns] 5.99 0.1] \
                [near [dict get $ring slew_rise_ns] 0.5 0.1] \
                [expr {[dict get $ring settle_rise_ns] > 11.0 && [dict get $ring settle_rise_ns] < 12.9}]
        }] -result {ok ok ok 1}
    incr number

    test method-2.$number "a $stand_in ramp widens the output and a decaying ring narrows it" \
        -body [string map [list @ $prefix] {
            lmap name {@ramp_fast @ring} {::staramp::method::decision [written_judged $name]}
        }] -result {widen narrow}
    incr number

    test method-2.$number "the split of each $stand_in candidate holds in both orders of two" \
        -body [string map [list @ $prefix] {
            list [lmap name {@ramp_fast @ring} {::staramp::method::decision [written_judged $name]}] \
                [lmap name {@ring @ramp_fast} {::staramp::method::decision [written_judged $name]}]
        }] -result {{widen narrow} {narrow widen}}
    incr number

    test method-2.$number "the faster $stand_in ramp is chosen over a slower ring and widens, in both orders" \
        -body [string map [list @ $prefix] {
            list [choice {@ramp_fast @ring}] [choice {@ring @ramp_fast}]
        }] -result [string map [list @ $prefix] {{@ramp_fast widen} {@ramp_fast widen}}]
    incr number

    test method-2.$number "the faster $stand_in ring is chosen over a slower ramp and narrows, in both orders" \
        -body [string map [list @ $prefix] {
            list [choice {@ring @ramp_slow}] [choice {@ramp_slow @ring}]
        }] -result [string map [list @ $prefix] {{@ring narrow} {@ring narrow}}]
    incr number

    test method-2.$number "the split of the $stand_in stand-in follows the slower edge, rising or falling" \
        -body [string map [list @ $prefix] {
            lmap name {@ring_rise @ramp_rise} {
                set judged [written_judged $name]
                list [dict get $judged edge] [::staramp::method::decision $judged]
            }
        }] -result {{rise narrow} {rise widen}}
}

# ----------------------------------------------------------------------
# Loops and their bounds
# ----------------------------------------------------------------------

test method-3.1 {a loop that never stops improving ends at six widths} -body {
    set ::staramp::method::transients 0
    lassign [::staramp::method::step4 $spec $base $fits improving_runner] best widths
    list [llength $widths] [dict get $best stop] \
        [lmap width $widths {dict get $width exponent}]
} -result {6 {stopped after 6 widths} {0 1 2 3 4 5}}

test method-3.2 {the run bound stops the loop before a batch would pass it} -setup {
    set saved $::staramp::method::run_limit
    set ::staramp::method::run_limit 80
} -body {
    set ::staramp::method::transients 0
    lassign [::staramp::method::step4 $spec $base $fits improving_runner] best widths
    list [llength $widths] [dict get $best stop] $::staramp::method::transients
} -cleanup {
    set ::staramp::method::run_limit $saved
} -result {2 {stopped at the bound of the run} 70}

# At the five design corners of the default specification the longest run
# is six widths of seven runs (210), the static deck of the choice (5) and
# step 5 down from m = 8 to m = 1 in six steps of both decks (60).
test method-3.3 {a whole sizing run counts its transients and stays within 300} -body {
    set result [::staramp::method::size $spec $base $fits improving_runner]
    set transients [dict get $result transients]
    list $transients [expr {$transients <= 300}]
} -result {275 1}

test method-3.4 {every sizes dict of step 5 keeps k R_b / (m R_dz) at 1} -body {
    set ::staramp::method::transients 0
    set start $stage2_sizes
    lassign [::staramp::method::step5 $spec $fits passing_runner [chosen $start]] last scaled stop
    set reference [::staramp::devices::corner_fits $fits tt]
    set off {}
    foreach row $scaled {
        set ratio [tracking [dict get $row sizes] $reference]
        if {abs($ratio - 1.0) > 1e-9} {
            lappend off [dict get $row m] $ratio
        }
    }
    list [lmap row $scaled {dict get $row m}] $stop $off
} -result {{6 5 4 3 2 1} {stopped at m = 1} {}}

# Hand output current of each sizes dict after the first at every design
# corner, where it rises by more than 1 % over the one before. With R_dz
# scaled it moves by under 0.1 % a step through the tails' Early voltage;
# with R_dz left alone a step raised it 2.2 to 2.8 times.
proc raised_output {chain} {
    set raised {}
    foreach name [dict get $::spec design_corners] {
        set corner_fits [::staramp::devices::corner_fits $::fits $name]
        set previous ""
        foreach sizes $chain {
            set current [dict get [::staramp::hand::analyse $::spec $sizes $corner_fits] stage3 current]
            if {$previous ne "" && $current > 1.01 * $previous} {
                lappend raised $name [dict get $sizes m] [format %.2f [expr {$current / $previous}]]
            }
            set previous $current
        }
    }
    return $raised
}

test method-3.5 {step 5 never raises the output quiescent current} -body {
    set ::staramp::method::transients 0
    set start $stage2_sizes
    lassign [::staramp::method::step5 $spec $fits passing_runner [chosen $start]] last scaled stop
    raised_output [concat [list $start] [lmap row $scaled {dict get $row sizes}]]
} -result {}

test method-3.6 {the same check flags a step that leaves R_dz alone} -body {
    set start $stage2_sizes
    set scaled [::staramp::method::scale_stage2 $start $fits tt 0.8]
    dict set scaled k [expr {double([dict get $scaled m]) / [dict get $start m]}]
    dict set scaled rb_segments [dict get $start rb_segments]
    dict set scaled segment [dict get $start segment]
    expr {[llength [raised_output [list $start $scaled]]] > 0}
} -result 1

test method-3.7 {R_dz rises as m falls in step 5, R_b held} -body {
    set start $stage2_sizes
    set scaled [::staramp::method::scale_stage2 $start $fits tt 0.8]
    set reference [::staramp::devices::corner_fits $fits tt]
    set before [::staramp::method::bias_resistance $start $reference]
    set after [::staramp::method::bias_resistance $scaled $reference]
    set units_before [expr {double([::staramp::netlist::dead_zone_segments $start]) / [dict get $start rb_segments]}]
    set units_after [expr {double([::staramp::netlist::dead_zone_segments $scaled]) / [dict get $scaled rb_segments]}]
    list [dict get $start m] [dict get $scaled m] \
        [expr {abs($after / $before - 1) < 0.01}] \
        [format %.4f [expr {$units_after / $units_before}]] \
        [format %.3f [expr {[dict get $scaled devices M3 w] / [dict get $start devices M3 w]}]]
} -result {8 6 1 1.3333 0.750}

test method-3.8 {a failed run stops the method} -body {
    ::staramp::method::checked [list \
        [dict create name a status ok reason "" log a.log] \
        [dict create name b status failed reason "figure settle_ns is missing" log b.log]]
} -returnCodes error -match glob -result {ngspice run b failed: figure settle_ns is missing*}

# ----------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------

test method-4.1 {the sweep deck loads the models once and reruns each k} -body {
    set sizes [dict replace $base m 4 rb_segments 8]
    set deck [::staramp::method::sweep_deck $spec $sizes $typical {0 0.5 1 3}]
    list [regexp -all -line {^\.include .*/parameters_fet_tt\.spice$} $deck] \
        [regexp -all -line {^alterparam dead_zone_count = } $deck] \
        [regexp -all -line {^reset$} $deck] \
        [regexp -all -line {^run$} $deck] \
        [regexp -all -line {^echo "settle_ns_[1234] = } $deck] \
        [regexp -all -line {^XRDZ[0-9]+ } $deck] \
        [regexp -all -inline -line {^alterparam dead_zone_count = \d+$} $deck] \
        [regexp -line {^\.param dead_zone_count = 0$} $deck]
} -result {1 4 4 4 4 6 {{alterparam dead_zone_count = 0} {alterparam dead_zone_count = 1} {alterparam dead_zone_count = 2} {alterparam dead_zone_count = 6}} 1}

test method-4.2 {a length that cannot be drawn stops the chain} -body {
    set reference [::staramp::devices::corner_fits $fits tt]
    ::staramp::method::chain $base $reference 100 {1}
} -returnCodes error -match glob -result {R_b of 100 ohm cannot be drawn*}

test method-4.3 {each device is drawn in the fewest fingers of at most 4 um} -body {
    set sizes [::staramp::method::refinger [dict create devices {
        A {w 8.0 l 0.15 nf 4}
        B {w 4.0 l 0.15 nf 2}
        C {w 4.005 l 0.15 nf 2}
        D {w 2.665 l 0.25 nf 1}
        E {w 13.51 l 0.25 nf 7}
    }]]
    dict for {name size} [dict get $sizes devices] {
        lappend drawn $name [dict get $size nf] [dict get $size w]
    }
    set drawn
} -result {A 2 8.0 B 1 4.0 C 2 4.01 D 1 2.665 E 4 13.52}

test method-4.4 {the chain draws R_b within 0.5 % at the reference corner} -body {
    set reference [::staramp::devices::corner_fits $fits tt]
    set off {}
    foreach value {11800 16700 23500 33300} {
        set chain [::staramp::method::chain $base $reference $value $::staramp::method::dead_zone_factors]
        set drawn [expr {[dict get $chain count] * [::staramp::devices::resistance \
            $reference [dict get $chain w] [dict get $chain length]]}]
        if {abs($drawn / $value - 1) > 0.005} {
            lappend off $value $drawn
        }
    }
    set off
} -result {}

# ----------------------------------------------------------------------
# Dead-zone factor and its reference
# ----------------------------------------------------------------------

# Stand-in step 4 runs whose k = 0 reference settles in 2 ns at every
# design corner, faster than every candidate, which settle in 5 ns plus
# 0.5 ns for each unit of k. With a slow reference it stalls at tt.
proc shorted_runner {reference kind spec sizes args} {
    switch -- $kind {
        sweep {
            lassign $args factors corners
            set cases {}
            foreach k $factors {
                set case [dict create]
                foreach name $corners {
                    if {$k == 0 && $reference eq "slow" && $name eq "tt"} {
                        set figures [corner_figures settle_ns 40.0 final_error_mv 3.0 \
                            settle_rise_ns 40.0]
                    } elseif {$k == 0} {
                        set figures [corner_figures settle_ns 2.0 settle_rise_ns 2.0 \
                            settle_fall_ns 1.5 slew_rise_ns 0.5 slew_fall_ns 0.5]
                    } else {
                        set settle [expr {5.0 + 0.5 * $k}]
                        set figures [corner_figures settle_ns $settle settle_rise_ns $settle \
                            slew_rise_ns 1.0]
                    }
                    dict set case $name $figures
                }
                lappend cases $case
            }
            return $cases
        }
        static {
            return [static_figures 0.3]
        }
    }
}

proc step4_with {runner} {
    set ::staramp::method::transients 0
    set start $::stage2_sizes
    return [::staramp::method::step4 $::spec $start $::fits $runner]
}

test method-6.1 {a k = 0 reference faster than every candidate is still not chosen} -body {
    lassign [step4_with {shorted_runner fast}] best widths
    set first [lindex $widths 0]
    list [dict get $best sizes k] [dict get $best judged worst_ns] \
        [dict get $first short worst_ns] [lindex [dict get $first factors] [dict get $first index]] \
        [::staramp::netlist::dead_zone_segments [dict get $best sizes]]
} -result {0.5 5.25 2.0 0.5 1}

test method-6.2 {the trace says when the reference settles wherever the best k passes, in both orders} -body {
    set said {}
    foreach reference {fast slow slow fast} {
        lassign [step4_with [list shorted_runner $reference]] best widths
        set width [lindex $widths 0]
        lappend said [dict get $width early]
    }
    set said
} -result {1 0 0 1}

# The stand-in narrows once and stops at the second width, which does not
# improve on the first.
test method-6.3 {the trace prints the reference beside the best k of each width and names the regime} -body {
    set result [::staramp::method::size $spec $base $fits {shorted_runner fast}]
    set lines [::staramp::method::trace_lines $result]
    list [llength [lsearch -all -glob $lines "    k = 0 reference: *"]] \
        [llength [lsearch -all -glob $lines "    best k = 0.5, worst 5.25 ns with 0 missing corners, beside the k = 0 reference at 2.00 ns with 0, *"]] \
        [llength [lsearch -all -glob $lines "    this width has not reached the ring-amplifier regime*"]]
} -result {2 2 2}

test method-6.4 {the k grid gives R_dz = k R_b / m exactly in whole segments at every design corner} -body {
    set start $stage2_sizes
    set reference [::staramp::devices::corner_fits $fits tt]
    set resistance [::staramp::method::bias_resistance $start $reference]
    set chain [::staramp::method::chain $start $reference $resistance \
        $::staramp::method::dead_zone_factors]
    set sizes [::staramp::method::with_chain $start $chain]
    set off {}
    foreach k $::staramp::method::dead_zone_factors {
        set drawn [dict replace $sizes k $k]
        set segments [::staramp::netlist::dead_zone_segments $drawn]
        if {$segments != $k * [dict get $drawn rb_segments] / [dict get $drawn m]} {
            lappend off $k $segments
        }
        foreach name [dict get $spec design_corners] {
            set ratio [tracking $drawn [::staramp::devices::corner_fits $fits $name]]
            if {abs($ratio - 1.0) > 1e-12} {
                lappend off $k $name $ratio
            }
        }
    }
    set bias [::staramp::method::bias_resistance $sizes $reference]
    list [dict get $sizes m] [dict get $sizes rb_segments] \
        [expr {abs($bias / $resistance - 1) < 0.005}] $off
} -result {8 16 1 {}}

test method-6.5 {every k of the grid stays whole in segments down to m = 1 in step 5} -body {
    set start $stage2_sizes
    set reference [::staramp::devices::corner_fits $fits tt]
    set off {}
    foreach k $::staramp::method::dead_zone_factors {
        set sizes [dict replace $start k $k]
        set sizes [::staramp::method::with_chain $sizes [::staramp::method::chain $sizes $reference \
            [::staramp::method::bias_resistance $start $reference] \
            $::staramp::method::dead_zone_factors]]
        set reached {}
        while {[set sizes [::staramp::method::scale_stage2 $sizes $fits tt 0.8]] ne ""} {
            lappend reached [dict get $sizes m]
            if {[catch {tracking $sizes $reference} ratio] || abs($ratio - 1.0) > 1e-12} {
                lappend off $k [dict get $sizes m] $ratio
            }
        }
        lappend off $k $reached
    }
    set off
} -result {0.5 {6 5 4 3 2 1} 1 {6 5 4 3 2 1} 1.5 {6 5 4 3 2 1} 2 {6 5 4 3 2 1} 2.5 {6 5 4 3 2 1} 3 {6 5 4 3 2 1}}

# ----------------------------------------------------------------------
# Start width
# ----------------------------------------------------------------------

# The sizes after steps 1 to 3 of the default specification serve every
# specification here, so that only the load or the clock differs.
set start_sizes [lindex [::staramp::method::prepare $spec $base $fits] 0]

proc start_output {path} {
    set case_spec [::staramp::spec::read $path]
    return [dict get [::staramp::method::start_width $case_spec $::start_sizes $::fits] \
        sizes devices M5 w]
}

# the default specification with the text OLD, found once, replaced by
# NEW, written to the scratch folder
proc edited_default {name old new} {
    set text [read_text $::default_spec]
    set start [string first $old $text]
    if {$start < 0 || [string first $old $text [expr {$start + 1}]] >= 0} {
        error "\"$old\" is not found exactly once in $::default_spec"
    }
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string replace $text $start [expr {$start + [string length $old] - 1}] $new]
    close $channel
    return $path
}

set default_spec [file join $root specs ringamp_g2.tcl]
set heavy_spec   [edited_default load_1p "load           0.5p" "load           1p"]
set slow_spec    [edited_default clock_25meg "clock          50meg" "clock          25meg"]

test method-7.1 {the start width grows with the load, in both orders} -body {
    set light [start_output $default_spec]
    set heavy [start_output $heavy_spec]
    set heavy_first [start_output $heavy_spec]
    set light_second [start_output $default_spec]
    list [expr {$heavy > 1.3 * $light}] [expr {$heavy_first > 1.3 * $light_second}] \
        [expr {$light == $light_second && $heavy == $heavy_first}]
} -result {1 1 1}

test method-7.2 {the start width shrinks with a longer amplify phase, in both orders} -body {
    set fast [start_output $default_spec]
    set slow [start_output $slow_spec]
    set slow_first [start_output $slow_spec]
    set fast_second [start_output $default_spec]
    list [expr {$slow < 0.7 * $fast}] [expr {$slow_first < 0.7 * $fast_second}] \
        [expr {$fast == $fast_second && $slow == $slow_first}]
} -result {1 1 1}

# 0.25 of the 9.5 ns amplify phase is 2.375 ns, in which C_L,eff of about
# 0.67 pF moves 0.6 V with 170 uA.
test method-7.3 {the start current follows C_L,eff times the step over a quarter of the amplify phase} -body {
    set start [::staramp::method::start_width $spec $start_sizes $fits]
    list [format %.3g [dict get $start amplify]] [format %.4g [dict get $start time]] \
        [expr {abs([dict get $start current] - 170e-6) < 5e-6}]
} -result {9.5e-09 2.375e-09 1}

# ----------------------------------------------------------------------
# Step 5 against the corners of the step 4 choice
# ----------------------------------------------------------------------

proc missing_at {args} {
    set figures [candidate]
    foreach name $args {
        dict set figures $name settle_ns 40.0
    }
    return $figures
}

proc refused {passing figures} {
    set judged [::staramp::method::judge $::spec $figures [static_figures 0.3]]
    return [expr {[::staramp::method::refusal $::spec $passing $figures $judged] ne ""}]
}

test method-8.1 {a step that adds a miss is refused and one that adds none is kept, in both orders} -body {
    set passing {tt sf_1v62_m40 ff_1v98_125}
    set adding [missing_at ss_1v62_m40 tt]
    set same [missing_at ss_1v62_m40]
    list [refused $passing $adding] [refused $passing $same] \
        [refused $passing $same] [refused $passing $adding]
} -result {1 0 0 1}

test method-8.2 {a step slower than 80 % of the window at a corner the choice passes is refused} -body {
    set passing {tt sf_1v62_m40 ff_1v98_125}
    set inside [missing_at ss_1v62_m40]
    dict set inside tt settle_ns 19.9
    set past [missing_at ss_1v62_m40]
    dict set past tt settle_ns 20.1
    list [refused $passing $inside] [refused $passing $past]
} -result {0 1}

# Stand-in runs in which every candidate misses at ss_1v62_m40. With
# "adding" each also misses at tt, which the choice of scaled_with passes.
proc scaling_runner {mode kind spec sizes args} {
    switch -- $kind {
        sweep {
            lassign $args factors corners
            set case [dict create]
            foreach name $corners {
                if {$name eq "ss_1v62_m40" || ($mode eq "adding" && $name eq "tt")} {
                    dict set case $name [corner_figures settle_ns 40.0]
                } else {
                    dict set case $name [corner_figures]
                }
            }
            return [lrepeat [llength $factors] $case]
        }
        static {
            return [static_figures 0.3]
        }
    }
}

proc scaled_with {mode} {
    set ::staramp::method::transients 0
    set start $::stage2_sizes
    set figures [missing_at ss_1v62_m40]
    set static [static_figures 0.3]
    set choice [dict create sizes $start figures $figures static $static \
        judged [::staramp::method::judge $::spec $figures $static]]
    lassign [::staramp::method::step5 $::spec $::fits [list scaling_runner $mode] $choice] \
        last scaled stop
    return [list [dict get $last sizes m] [llength $scaled] \
        [llength [dict get $last judged misses]] [string match "stopped at m = 6, because *tt*" $stop]]
}

test method-8.3 {step 5 runs past a missing corner of the choice and stops at a new one, in both orders} -body {
    list [scaled_with adding] [scaled_with same] [scaled_with same] [scaled_with adding]
} -result {{8 1 1 1} {1 6 1 0} {1 6 1 0} {8 1 1 1}}

test method-8.4 {a sizing run whose choice misses a corner runs step 5 and prints the misses} -body {
    set result [::staramp::method::size $spec $base $fits {scaling_runner same}]
    set lines [::staramp::method::trace_lines $result]
    set step5 [dict get $result trace step5]
    list [llength [dict get $step5 scaled]] [dict get $step5 stop] \
        [llength [lsearch -all -glob $lines "    ss_1v62_m40: settles in 40.00 ns*"]] \
        [dict get $result sizes m]
} -result {6 {stopped at m = 1} 1 1}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc size_command {spec_path} {
    set status [catch {exec tclsh [file join $::root bin staramp] size $spec_path \
        --output [file join $::scratch out.sizes.tcl] 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

test method-5.1 {a missing specification stops the tool} -body {
    size_command [file join $scratch missing.tcl]
} -match glob -result {1 *missing.tcl*}

test method-5.2 {a garbled specification stops the tool} -body {
    set path [file join $scratch garbled.tcl]
    set channel [open $path w]
    puts $channel "dict create load 0.5p gain \{2"
    close $channel
    size_command $path
} -match glob -result {1 *garbled.tcl*}

test method-5.3 {a specification with an unknown process stops the tool} -body {
    set path [file join $scratch nokit.tcl]
    set text [read_text [file join $root specs ringamp_g2.tcl]]
    set channel [open $path w]
    puts -nonewline $channel [regsub {process tt\M} $text {process nokit}]
    close $channel
    size_command $path
} -match glob -result {1 *nokit*}

# make -n prints the sizing commands without running them, and -B prints
# them whether or not the sizes files are fresh.
test method-5.4 {make size sizes both specifications by the method} -body {
    set before [pwd]
    cd $root
    set lines [split [exec make -n --no-print-directory -B size 2>@1] \n]
    cd $before
    lsearch -all -inline -glob $lines {tclsh bin/staramp size *}
} -result {{tclsh bin/staramp size specs/ringamp_g2.tcl --base design/ringamp.hand.sizes.tcl --devices design/devices.tcl}\
{tclsh bin/staramp size specs/ringamp_g4_1p.tcl --base design/ringamp.hand.sizes.tcl --devices design/devices.tcl\
--output build/size/ringamp_g4_1p.sizes.tcl}}

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------

if {$saved_jobs eq ""} {
    unset env(STARAMP_JOBS)
} else {
    set env(STARAMP_JOBS) $saved_jobs
}
file delete -force $scratch
cleanupTests
