# ----------------------------------------------------------------------
# method.tcl          five-step sizing method of the ring amplifier
# ----------------------------------------------------------------------

package require Tcl 8.6
package provide staramp::method 1.0
package require staramp::spec
package require staramp::devices
package require staramp::hand
package require staramp::netlist
package require staramp::benches
package require staramp::ngspice

namespace eval ::staramp::method {
    namespace export size judge accepts rank best decision refusal

    # Dead-zone factors of step 4, from half the dead zone of k = 1 up to
    # the k = 3 that slowed ff_1v98_125 to 55 ns with the hand sizes, since
    # the fast 1.98 V corners bound k above 1. Half steps keep R_dz whole
    # with R_b drawn in 2 m segments.
    variable dead_zone_factors {0.5 1 1.5 2 2.5 3}

    # Share of the amplify phase in which M5 or M6 at full gate drive moves
    # the step across the phase 2 load, for the start width of step 4. The
    # rest of the phase is left to the decaying oscillation.
    variable slew_share 0.25

    variable width_factor   1.5
    variable width_limit    6
    variable scale_factor   0.8
    variable settle_share   0.8
    variable run_limit      300

    # Auto-zero residual at the summing node after a full-swing cycle. It
    # appears at the output times 1 / beta, about 0.1 mV.
    variable residual_limit 0.03e-3

    # stage 2 and bias share of the supply row at the base R_b
    variable stage2_budget  250e-6

    variable loop_gain_target 2500
    variable output_lengths   {0.25 0.5 1.0}
    variable input_lengths    {0.15 0.25 0.5}
    variable segment_widths   {0.35 0.69 1.41 2.85 5.73}
    variable grid             0.005
    variable narrowest_finger 0.42

    # Fingers are drawn at most this wide, which keeps the extracted
    # netlist, and with it the cost of a step run, near that of the hand
    # sizes.
    variable widest_finger    4.0

    variable output_devices {M5 M6}
    variable bias_devices   {M9 M10}
    variable stage2_devices {M3 M4}

    # transients of the current sizing run
    variable transients 0

    # progress lines on stdout
    variable verbose 0
}

proc ::staramp::method::say {text} {
    variable verbose
    variable transients
    if {$verbose} {
        puts "size: $text ($transients transients so far)"
        flush stdout
    }
}

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

proc ::staramp::method::snap {value} {
    variable grid
    return [expr {double([format %.3f [expr {round($value / $grid) * $grid}]])}]
}

# device scaled in width, fingers kept near their width
proc ::staramp::method::scale_device {size factor} {
    variable narrowest_finger
    set width [expr {[dict get $size w] * $factor}]
    set fingers [expr {max(1, int(round([dict get $size nf] * $factor)))}]
    set finger [snap [expr {$width / $fingers}]]
    if {$finger < $narrowest_finger} {
        error "a finger of [format %.3f [expr {$width / $fingers}]] um is under the\
            narrowest $narrowest_finger um"
    }
    dict set size w [expr {$finger * $fingers}]
    dict set size nf $fingers
    return $size
}

# every device in the fewest fingers of at most the widest finger
proc ::staramp::method::refinger {sizes} {
    variable widest_finger
    dict for {name size} [dict get $sizes devices] {
        set width [dict get $size w]
        set fingers [expr {max(1, int(ceil($width / $widest_finger - 1e-9)))}]
        dict set size nf $fingers
        dict set size w [expr {[snap [expr {$width / $fingers}]] * $fingers}]
        dict set sizes devices $name $size
    }
    return $sizes
}

proc ::staramp::method::scale_devices {sizes names factor} {
    foreach name $names {
        dict set sizes devices $name [scale_device [dict get $sizes devices $name] $factor]
    }
    return $sizes
}

# R_b of the sizes at one corner
proc ::staramp::method::bias_resistance {sizes corner_fits} {
    set segment [dict get $sizes segment]
    return [expr {[dict get $sizes rb_segments] * [::staramp::devices::resistance \
        $corner_fits [dict get $segment w] [dict get $segment l]]}]
}

# Segment width, count and length that draw R_b with R_dz = k R_b / m in
# whole segments of the same length for every k given, so the two
# resistors track at every corner. The fewest segments give the longest.
proc ::staramp::method::chain {sizes corner_fits resistance factors} {
    variable segment_widths
    set m [dict get $sizes m]
    set count ""
    for {set n 1} {$n <= 1000 && $count eq ""} {incr n} {
        set whole 1
        foreach k $factors {
            set dead_zone [expr {double($k) * $n / $m}]
            if {$dead_zone < 1 - 1e-9 || abs($dead_zone - round($dead_zone)) > 1e-9} {
                set whole 0
                break
            }
        }
        if {$whole} {
            set count $n
        }
    }
    if {$count eq ""} {
        error "no whole number of segments gives R_dz = k R_b / m with\
            k = [join $factors {, }] and m = $m"
    }
    set shortest $::staramp::netlist::shortest_segment
    foreach width $segment_widths {
        set length [snap [::staramp::devices::length_for $corner_fits $width \
            [expr {double($resistance) / $count}]]]
        if {$length >= $shortest} {
            return [dict create w $width count $count length $length]
        }
    }
    error "R_b of [format %.0f $resistance] ohm cannot be drawn in $count segments\
        of at least $shortest um"
}

proc ::staramp::method::with_chain {sizes chain} {
    dict set sizes segment [dict create w [dict get $chain w] l [dict get $chain length]]
    dict set sizes rb_segments [dict get $chain count]
    return $sizes
}

# ----------------------------------------------------------------------
# Steps 1 to 3, by hand analysis
# ----------------------------------------------------------------------

proc ::staramp::method::analyses {spec sizes fits} {
    set result [dict create]
    foreach name [dict get $spec design_corners] {
        dict set result $name [::staramp::hand::analyse $spec $sizes \
            [::staramp::devices::corner_fits $fits $name]]
    }
    return $result
}

proc ::staramp::method::least_loop_gain {spec sizes fits} {
    set least ""
    dict for {name analysis} [analyses $spec $sizes $fits] {
        set value [expr {[dict get $analysis loop_gain] * [dict get $analysis beta]}]
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $name]
        }
    }
    return $least
}

proc ::staramp::method::step1 {spec sizes fits} {
    return [::staramp::hand::input_width $spec $sizes $fits [dict get $spec design_corners]]
}

# Lengths of the input inverter and of the output group (M5, M6 and their
# replicas M9, M10), the shortest that give A beta of at least the target
# at the worst design corner. A pair counts only when, with the input
# width sized again for noise, the noise and supply rows hold and the phase 2
# crossover stays at least that of the starting lengths at every design
# corner, because a longer output group trades the ring's speed for gain.
proc ::staramp::method::step1a {spec sizes fits} {
    variable loop_gain_target
    variable output_lengths
    variable input_lengths
    variable output_devices
    variable bias_devices
    set floor [dict create]
    dict for {name analysis} [analyses $spec $sizes $fits] {
        dict set floor $name [dict get $analysis crossover_phase2]
    }
    set tried {}
    foreach input $input_lengths {
        foreach output $output_lengths {
            set candidate $sizes
            foreach name {M1 M2} {
                dict set candidate devices $name l $input
            }
            foreach name [concat $output_devices $bias_devices] {
                dict set candidate devices $name l $output
            }
            if {[catch {
                set candidate [step1 $spec $candidate $fits]
                set analyses [analyses $spec $candidate $fits]
            } reason]} {
                lappend tried [dict create input $input output $output \
                    eligible 0 reason $reason]
                continue
            }
            set least ""
            set noise 0.0
            set supply 0.0
            set slower {}
            dict for {name analysis} $analyses {
                set value [expr {[dict get $analysis loop_gain] * [dict get $analysis beta]}]
                if {$least eq "" || $value < [lindex $least 0]} {
                    set least [list $value $name]
                }
                set noise [expr {max($noise, [dict get $analysis noise_input_total])}]
                set supply [expr {max($supply, [::staramp::hand::supply_current $spec $analysis])}]
                if {[dict get $analysis crossover_phase2] < (1.0 - 1e-9) * [dict get $floor $name]} {
                    lappend slower $name
                }
            }
            set eligible [expr {$noise <= [dict get $spec limits noise]
                && $supply <= [dict get $spec limits supply_current] && [llength $slower] == 0}]
            lappend tried [dict create input $input output $output \
                loop_gain [lindex $least 0] corner [lindex $least 1] \
                noise $noise supply $supply slower $slower eligible $eligible]
            if {$eligible && [lindex $least 0] >= $loop_gain_target} {
                return [list $candidate $tried 1]
            }
        }
    }
    return [list $sizes $tried 0]
}

# Stage 2 wide with a high current: m and the widths of M3 and M4 raised
# together, up to twice the base, while stage 2 and the bias branch stay
# within their share of the supply row at every design corner.
proc ::staramp::method::step2 {spec sizes fits} {
    variable stage2_budget
    variable stage2_devices
    set base_m [dict get $sizes m]
    set reference [::staramp::devices::corner_fits $fits [lindex [dict get $spec design_corners] 0]]
    set resistance [bias_resistance $sizes $reference]
    set chosen ""
    set tried {}
    for {set m $base_m} {$m <= 2 * $base_m} {incr m} {
        set candidate [scale_devices $sizes $stage2_devices [expr {double($m) / $base_m}]]
        dict set candidate m $m
        set candidate [with_chain $candidate \
            [chain $candidate $reference $resistance [list [dict get $candidate k]]]]
        set largest 0.0
        dict for {name analysis} [analyses $spec $candidate $fits] {
            set current [expr {[dict get $analysis stage2 current] + [dict get $analysis bias current]}]
            set largest [expr {max($largest, $current)}]
        }
        lappend tried [list $m $largest]
        if {$chosen eq "" || $largest <= $stage2_budget} {
            set chosen $candidate
        }
        if {$largest > $stage2_budget} {
            break
        }
    }
    return [list $chosen $tried]
}

# ----------------------------------------------------------------------
# Judging candidates
# ----------------------------------------------------------------------

# Misses of one candidate at the design corners, the corners that pass,
# and the worst settling time. A corner that misses cannot rank candidates
# by time, so the worst time is taken over the corners that pass, and over
# all when none does.
proc ::staramp::method::judge {spec figures {static {}}} {
    variable residual_limit
    set window_ns [expr {1e9 * [dict get $spec settle_window]}]
    set band_mv [expr {1e3 * [dict get $spec settle_band]}]
    set supply_ua [expr {1e6 * [dict get $spec limits supply_current]}]
    set static_mv [expr {1e3 * [dict get $spec limits static_error]}]
    set residual_mv [expr {1e3 * $residual_limit}]

    set misses {}
    set failing 0
    set passing {}
    set worst ""
    set worst_any ""
    dict for {corner values} $figures {
        set reasons {}
        set settle [dict get $values settle_ns]
        set final [dict get $values final_error_mv]
        if {$settle > $window_ns || $final >= $band_mv} {
            lappend reasons [format "settles in %.2f ns with %.3f mV of final error" $settle $final]
        }
        set residual [dict get $values az_residual_mv]
        if {$residual > $residual_mv} {
            lappend reasons [format "auto-zero residual %.4f mV" $residual]
        }
        set current [dict get $values iavg_ua]
        if {$current > $supply_ua} {
            lappend reasons [format "supply current %.1f uA" $current]
        }
        if {[dict exists $static $corner]} {
            set error [dict get $static $corner error_mv]
            if {$error > $static_mv} {
                lappend reasons [format "static error %.3f mV" $error]
            }
        }
        foreach reason $reasons {
            lappend misses "$corner: $reason"
        }

        set edge [expr {[dict get $values settle_rise_ns] >= [dict get $values settle_fall_ns] ? "rise" : "fall"}]
        set entry [list $settle $corner $edge]
        if {$worst_any eq "" || $settle > [lindex $worst_any 0]} {
            set worst_any $entry
        }
        if {[llength $reasons] > 0} {
            incr failing
            continue
        }
        lappend passing $corner
        if {$worst eq "" || $settle > [lindex $worst 0]} {
            set worst $entry
        }
    }
    if {$worst eq ""} {
        set worst $worst_any
    }
    lassign $worst settle corner edge
    set values [dict get $figures $corner]
    return [dict create misses $misses failing $failing passing $passing \
        worst_ns $settle corner $corner edge $edge \
        slew_ns [dict get $values slew_${edge}_ns] \
        edge_ns [dict get $values settle_${edge}_ns]]
}

proc ::staramp::method::accepts {judged} {
    return [expr {[llength [dict get $judged misses]] == 0}]
}

# -1 when a is better than b: fewer failing corners, then the shorter time
proc ::staramp::method::rank {a b} {
    foreach key {failing worst_ns} {
        set x [dict get $a $key]
        set y [dict get $b $key]
        if {$x < $y} {
            return -1
        }
        if {$x > $y} {
            return 1
        }
    }
    return 0
}

# index of the best judged candidate, the first of equals
proc ::staramp::method::best {judged} {
    set index 0
    for {set i 1} {$i < [llength $judged]} {incr i} {
        if {[rank [lindex $judged $i] [lindex $judged $index]] < 0} {
            set index $i
        }
    }
    return $index
}

# Slewing lasts until the output first enters the settling band of its
# final value, and the decaying oscillation is the rest of the time.
proc ::staramp::method::decision {judged} {
    if {[dict get $judged slew_ns] > 0.5 * [dict get $judged edge_ns]} {
        return widen
    }
    return narrow
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

proc ::staramp::method::conditions {spec} {
    lassign [dict get $spec output_range] low high
    return [dict create \
        cload         [dict get $spec load] \
        fclk          [dict get $spec clock] \
        gain          [dict get $spec gain] \
        settle_window [dict get $spec settle_window] \
        settle_band   [dict get $spec settle_band] \
        range_low     $low \
        range_high    $high]
}

proc ::staramp::method::suffixed {figures index} {
    set names {}
    foreach figure $figures {
        lappend names ${figure}_$index
    }
    return $names
}

# Step deck at one corner that runs once for each dead-zone factor, with
# the models loaded once. R_dz is drawn for the largest factor and a
# parameter sets how many of its segments are in use, none at k = 0.
# Each case prints its figures with its number.
proc ::staramp::method::sweep_deck {spec sizes corner factors} {
    set counts {}
    foreach k $factors {
        if {$k == 0} {
            lappend counts 0
        } else {
            lappend counts [::staramp::netlist::dead_zone_segments [dict replace $sizes k $k]]
        }
    }
    set drawn [dict replace $sizes k [::tcl::mathfunc::max [dict get $sizes k] {*}$factors]]

    set lines [split [::staramp::benches::step $sizes [conditions $spec]] \n]
    set start [lsearch -exact $lines .control]
    set end [lsearch -exact $lines .endc]
    set body [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]

    set control {.control}
    set index 0
    foreach count $counts {
        incr index
        lappend control "alterparam dead_zone_count = $count" reset
        foreach line $body {
            regsub {^echo "([a-z0-9_]+) = } $line "echo \"\\1_$index = " line
            lappend control $line
        }
        lappend control "destroy all"
    }
    lappend control .endc

    return [join [concat \
        [lrange $lines 0 [expr {$start - 1}]] \
        [list [::staramp::benches::corner_header $corner] \
            ".param dead_zone_count = [lindex $counts 0]" \
            [::staramp::netlist::block $drawn dead_zone_count] ""] \
        $control \
        [lrange $lines [expr {$end + 1}] end]] \n]
}

proc ::staramp::method::checked {results} {
    foreach result $results {
        if {[dict get $result status] ne "ok"} {
            return -code error -errorcode {STARAMP METHOD RUN} \
                "ngspice run [dict get $result name] failed: [dict get $result reason]\
                 (log [dict get $result log])"
        }
    }
    return $results
}

# the step bench of each dead-zone factor at each corner: a list, one
# dict of corner figures for each factor
proc ::staramp::method::ngspice_sweep {spec sizes factors corners tag} {
    set figures $::staramp::benches::step_figures
    set names {}
    for {set i 1} {$i <= [llength $factors]} {incr i} {
        lappend names {*}[suffixed $figures $i]
    }
    set jobs {}
    foreach name $corners {
        set corner [::staramp::spec::corner $spec $name]
        lappend jobs [dict create name size-$tag-$name \
            deck [sweep_deck $spec $sizes $corner $factors] figures $names]
    }
    set results [checked [::staramp::ngspice::run_all $jobs]]

    set cases {}
    for {set i 1} {$i <= [llength $factors]} {incr i} {
        set case [dict create]
        foreach name $corners result $results {
            foreach figure $figures {
                dict set case $name $figure [dict get $result figures ${figure}_$i]
            }
        }
        lappend cases $case
    }
    return $cases
}

proc ::staramp::method::ngspice_static {spec sizes corners tag} {
    set jobs {}
    foreach name $corners {
        set corner [::staramp::spec::corner $spec $name]
        set deck [::staramp::benches::own_deck \
            [::staramp::benches::static $sizes [conditions $spec]] $corner $sizes]
        lappend jobs [dict create name size-$tag-static-$name deck $deck \
            figures $::staramp::benches::static_figures]
    }
    set result [dict create]
    foreach name $corners run [checked [::staramp::ngspice::run_all $jobs]] {
        dict set result $name [dict get $run figures]
    }
    return $result
}

# runner of the method's transients through ngspice
proc ::staramp::method::ngspice_runner {kind args} {
    switch -- $kind {
        sweep  { return [ngspice_sweep {*}$args] }
        static { return [ngspice_static {*}$args] }
    }
    error "unknown run kind $kind"
}

# A batch that would take the run past its bound is not started.
proc ::staramp::method::affordable {count} {
    variable transients
    variable run_limit
    return [expr {$transients + $count <= $run_limit}]
}

proc ::staramp::method::sweep {runner spec sizes factors tag} {
    variable transients
    set corners [dict get $spec design_corners]
    incr transients [expr {[llength $factors] * [llength $corners]}]
    return [{*}$runner sweep $spec $sizes $factors $corners $tag]
}

proc ::staramp::method::static {runner spec sizes tag} {
    variable transients
    set corners [dict get $spec design_corners]
    incr transients [llength $corners]
    return [{*}$runner static $spec $sizes $corners $tag]
}

# ----------------------------------------------------------------------
# Step 4, the automatic loop
# ----------------------------------------------------------------------

proc ::staramp::method::output_scale {sizes exponent} {
    variable width_factor
    variable output_devices
    return [scale_devices $sizes $output_devices [expr {$width_factor ** $exponent}]]
}

# Output widths from the load. M5 or M6 at full gate drive must move the
# step across the phase 2 load C_L,eff within a share of the amplify phase
# at every design corner, by the hand analysis. Both are scaled by one
# factor, which keeps the ratio of their replicas M9 and M10.
proc ::staramp::method::start_width {spec sizes fits} {
    variable slew_share
    variable output_devices
    set gap [::staramp::spec::number [::staramp::benches::value tgap]]
    set amplify [expr {0.5 / [dict get $spec clock] - $gap}]
    set time [expr {$slew_share * $amplify}]
    set factor 0.0
    set corner ""
    set current 0.0
    dict for {name analysis} [analyses $spec $sizes $fits] {
        set needed [expr {[dict get $analysis cl_eff] * [dict get $spec step] / $time}]
        set drive [expr {min([dict get $analysis stage3 slew_up], [dict get $analysis stage3 slew_down])}]
        if {$needed / $drive > $factor} {
            set factor [expr {$needed / $drive}]
            set corner $name
            set current $needed
        }
    }
    set scaled [scale_devices $sizes $output_devices $factor]
    return [dict create sizes $scaled amplify $amplify time $time current $current \
        corner $corner factor $factor]
}

# The k = 0 reference settles at every design corner that the best k
# passes, so the dead zone does no work yet at this width.
proc ::staramp::method::short_settles {spec reference passing} {
    if {[llength $passing] == 0} {
        return 0
    }
    set window_ns [expr {1e9 * [dict get $spec settle_window]}]
    set band_mv [expr {1e3 * [dict get $spec settle_band]}]
    foreach corner $passing {
        set values [dict get $reference $corner]
        if {[dict get $values settle_ns] > $window_ns || [dict get $values final_error_mv] >= $band_mv} {
            return 0
        }
    }
    return 1
}

# At each output width, k over its grid at the R_b of step 2 and one run
# at k = 0, which is a reference and never a candidate. The best
# candidate's split sets the next width. Returns the best sizes with their
# figures and judgement, the trace of each width, and the segments and
# start width.
proc ::staramp::method::step4 {spec sizes fits runner} {
    variable dead_zone_factors
    variable width_limit
    set reference [::staramp::devices::corner_fits $fits [lindex [dict get $spec design_corners] 0]]
    set resistance [bias_resistance $sizes $reference]
    set chain [chain $sizes $reference $resistance $dead_zone_factors]
    set sizes [with_chain $sizes $chain]
    set start [start_width $spec $sizes $fits]
    set sizes [dict get $start sizes]
    set setup [dict create resistance $resistance chain $chain start $start]

    set factors [concat 0 $dead_zone_factors]
    set corners [llength [dict get $spec design_corners]]
    set trace {}
    set best ""
    set exponent 0
    set tried {}
    set stop "stopped after $width_limit widths"
    while {[llength $tried] < $width_limit} {
        if {![affordable [expr {[llength $factors] * $corners}]]} {
            set stop "stopped at the bound of the run"
            break
        }
        lappend tried $exponent
        set scaled [output_scale $sizes $exponent]
        set cases [lassign [sweep $runner $spec $scaled $factors w$exponent] shorted]

        set judged {}
        foreach case $cases {
            lappend judged [judge $spec $case]
        }
        set index [best $judged]
        set choice [lindex $judged $index]
        set k [lindex $dead_zone_factors $index]
        set next [decision $choice]
        set short [judge $spec $shorted]
        set early [short_settles $spec $shorted [dict get $choice passing]]
        set candidate [dict create sizes [dict replace $scaled k $k] \
            figures [lindex $cases $index] judged $choice]
        lappend trace [dict create exponent $exponent \
            output [dict get $scaled devices M5 w] \
            factors $dead_zone_factors judged $judged index $index decision $next \
            short $short early $early]
        say [format "step 4, M5 W = %s um, best k = %s, worst %.2f ns with %d missing corners,\
            k = 0 reference %.2f ns with %d" \
            [::staramp::netlist::format_number [dict get $scaled devices M5 w]] $k \
            [dict get $choice worst_ns] [dict get $choice failing] \
            [dict get $short worst_ns] [dict get $short failing]]

        if {$best ne "" && [rank $choice [dict get $best judged]] >= 0} {
            set stop "stopped when the best time no longer improved"
            break
        }
        set best $candidate
        set exponent [expr {$next eq "widen" ? $exponent + 1 : $exponent - 1}]
        if {$exponent in $tried} {
            set stop "stopped when the next width had been run already"
            break
        }
    }
    dict set best stop $stop
    return [list $best $trace $setup]
}

# ----------------------------------------------------------------------
# Step 5, scaling stage 2 down
# ----------------------------------------------------------------------

# M3, M4 and the tails M7 and M8 scaled by the factor, with m kept whole,
# and R_dz up by the same factor at the same R_b. The segments are drawn
# again, because R_dz = k R_b / m need not be whole at the new m.
proc ::staramp::method::scale_stage2 {sizes fits reference_name factor} {
    variable stage2_devices
    set reference [::staramp::devices::corner_fits $fits $reference_name]
    set m [dict get $sizes m]
    set next [expr {int(round($m * $factor))}]
    if {$next >= $m} {
        set next [expr {$m - 1}]
    }
    if {$next < 1} {
        return ""
    }
    set resistance [bias_resistance $sizes $reference]
    set scaled [scale_devices $sizes $stage2_devices [expr {double($next) / $m}]]
    dict set scaled m $next
    return [with_chain $scaled [chain $scaled $reference $resistance [list [dict get $scaled k]]]]
}

# Why a step 5 candidate is refused, or nothing when it is kept. Only the
# design corners that the step 4 choice passes hold it back, so a corner
# that the choice misses may go on missing.
proc ::staramp::method::refusal {spec passing figures judged} {
    variable settle_share
    set lost {}
    foreach corner $passing {
        if {$corner ni [dict get $judged passing]} {
            lappend lost $corner
        }
    }
    if {[llength $lost] > 0} {
        return "it misses at [join $lost {, }], which the step 4 choice passes"
    }
    set worst 0.0
    foreach corner $passing {
        set worst [expr {max($worst, [dict get $figures $corner settle_ns])}]
    }
    set window_ns [expr {1e9 * [dict get $spec settle_window]}]
    if {$worst > $settle_share * $window_ns} {
        return [format "its worst settling time there, %.2f ns, passed %.0f %% of the window" \
            $worst [expr {100 * $settle_share}]]
    }
    return ""
}

proc ::staramp::method::step5 {spec fits runner candidate} {
    variable scale_factor
    set corners [dict get $spec design_corners]
    set passing [dict get $candidate judged passing]
    set trace {}
    set count 0
    while 1 {
        if {![affordable [expr {2 * [llength $corners]}]]} {
            return [list $candidate $trace "stopped at the bound of the run"]
        }
        set sizes [scale_stage2 [dict get $candidate sizes] $fits [lindex $corners 0] $scale_factor]
        if {$sizes eq ""} {
            return [list $candidate $trace "stopped at m = 1"]
        }
        incr count
        set figures [lindex [sweep $runner $spec $sizes [list [dict get $sizes k]] s$count] 0]
        set static [static $runner $spec $sizes s$count]
        set judged [judge $spec $figures $static]
        set refusal [refusal $spec $passing $figures $judged]
        lappend trace [dict create m [dict get $sizes m] sizes $sizes judged $judged refusal $refusal]
        say [format "step 5, m = %d, worst %.2f ns, %d misses" [dict get $sizes m] \
            [dict get $judged worst_ns] [llength [dict get $judged misses]]]
        if {$refusal ne ""} {
            return [list $candidate $trace "stopped at m = [dict get $sizes m], because $refusal"]
        }
        set candidate [dict create sizes $sizes figures $figures static $static judged $judged]
    }
}

# ----------------------------------------------------------------------
# Whole method
# ----------------------------------------------------------------------

# Steps 1 to 3 by hand, and the devices in their drawn fingers. Returns
# the sizes and the trace of the three steps.
proc ::staramp::method::prepare {spec base fits} {
    variable loop_gain_target
    set trace [dict create]

    set sizes [step1 $spec $base $fits]
    dict set trace step1 [list M1 [dict get $sizes devices M1] M2 [dict get $sizes devices M2]]

    lassign [step1a $spec $sizes $fits] sizes tried met
    dict set trace step1a [dict create tried $tried met $met target $loop_gain_target]

    lassign [step2 $spec $sizes $fits] sizes tried
    dict set trace step2 $tried

    dict set trace step3 "not applicable: the single-ended block has no common-mode feedback capacitor"
    return [list [refinger $sizes] $trace]
}

# Sizes from the specification by the five steps. Returns the sizes, the
# final figures, their judgement and a trace of each step's choice.
proc ::staramp::method::size {spec base fits runner} {
    variable transients
    set transients 0

    lassign [prepare $spec $base $fits] sizes trace

    lassign [step4 $spec $sizes $fits $runner] candidate widths setup
    dict set trace step4 [dict merge $setup \
        [dict create widths $widths stop [dict get $candidate stop]]]

    set static [static $runner $spec [dict get $candidate sizes] final]
    say "static bench of the step 4 choice"
    dict set candidate static $static
    dict set candidate judged [judge $spec [dict get $candidate figures] $static]
    set choice_misses [dict get $candidate judged misses]

    if {[llength [dict get $candidate judged passing]] > 0} {
        lassign [step5 $spec $fits $runner $candidate] candidate scaled stop
    } else {
        set scaled {}
        set stop "not run, because the step 4 choice passes no design corner"
    }
    dict set trace step5 [dict create misses $choice_misses scaled $scaled stop $stop]

    return [dict create sizes [dict get $candidate sizes] \
        figures [dict get $candidate figures] static [dict get $candidate static] \
        judged [dict get $candidate judged] trace $trace transients $transients]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc ::staramp::method::device_text {size} {
    return [format "W = %s um, L = %s um, nf = %d" \
        [::staramp::netlist::format_number [dict get $size w]] \
        [::staramp::netlist::format_number [dict get $size l]] [dict get $size nf]]
}

proc ::staramp::method::judged_text {label judged} {
    return [format "%-17s %d missing corners, worst %6.2f ns at %s (%s, slewing %.2f of %.2f ns)" \
        "$label:" [dict get $judged failing] [dict get $judged worst_ns] \
        [dict get $judged corner] [dict get $judged edge] \
        [dict get $judged slew_ns] [dict get $judged edge_ns]]
}

# each step's choice and the figures it was based on
proc ::staramp::method::trace_lines {result} {
    set trace [dict get $result trace]
    set lines {}

    dict with trace {}
    lappend lines "step 1: input inverter for the noise budget, M1 [device_text [dict get $step1 M1]],\
        M2 [device_text [dict get $step1 M2]]"

    set met [dict get $step1a met]
    lappend lines "step 1a: lengths for A beta of at least [dict get $step1a target] at the worst design corner"
    foreach row [dict get $step1a tried] {
        set text [format "  L(M1, M2) = %.2f um, L(M5, M6, M9, M10) = %.2f um:" \
            [dict get $row input] [dict get $row output]]
        if {[dict exists $row reason]} {
            append text " no hand analysis ([dict get $row reason])"
        } else {
            append text [format " A beta %.0f at %s, noise %.0f uV, supply %.0f uA" \
                [dict get $row loop_gain] [dict get $row corner] \
                [expr {1e6 * [dict get $row noise]}] [expr {1e6 * [dict get $row supply]}]]
            if {[llength [dict get $row slower]] > 0} {
                append text ", slower crossover at [join [dict get $row slower] {, }]"
            }
        }
        lappend lines $text
    }
    if {$met} {
        lappend lines "  chosen: the first pair that reaches the target"
    } else {
        lappend lines "  no pair reaches the target within the noise and supply rows and the\
            starting crossover, so the starting lengths stay"
    }

    lappend lines "step 2: m and the widths of M3 and M4 raised together within the stage 2\
        and bias share of [format %.0f [expr {1e6 * $::staramp::method::stage2_budget}]] uA"
    foreach row $step2 {
        lassign $row m current
        lappend lines [format "  m = %d: stage 2 and bias %.1f uA at the worst design corner" $m [expr {1e6 * $current}]]
    }

    lappend lines "step 3: $step3"
    lappend lines "fingers: every device drawn in the fewest fingers of at most\
        [::staramp::netlist::format_number $::staramp::method::widest_finger] um"

    set chain [dict get $step4 chain]
    set start [dict get $step4 start]
    lappend lines [format "step 4: k swept over %s at R_b = %.1f kOhm, drawn in %d segments of\
        W = %s um and L = %s um, with R_dz = k R_b / m in whole segments and a k = 0 reference" \
        [join $::staramp::method::dead_zone_factors {, }] \
        [expr {[dict get $step4 resistance] / 1e3}] [dict get $chain count] \
        [::staramp::netlist::format_number [dict get $chain w]] \
        [::staramp::netlist::format_number [dict get $chain length]]]
    lappend lines [format "  start: %.0f uA moves the step across C_L,eff in %.2f ns, %.0f %% of the\
        %.2f ns amplify phase, which M5 and M6 scaled by %.3f reach at %s" \
        [expr {1e6 * [dict get $start current]}] [expr {1e9 * [dict get $start time]}] \
        [expr {100 * $::staramp::method::slew_share}] [expr {1e9 * [dict get $start amplify]}] \
        [dict get $start factor] [dict get $start corner]]
    foreach width [dict get $step4 widths] {
        lappend lines [format "  M5 W = %s um (1.5^%d of the start):" \
            [::staramp::netlist::format_number [dict get $width output]] [dict get $width exponent]]
        foreach k [dict get $width factors] judged [dict get $width judged] {
            lappend lines "    [judged_text "k = $k" $judged]"
        }
        set short [dict get $width short]
        lappend lines "    [judged_text {k = 0 reference} $short]"
        set choice [lindex [dict get $width judged] [dict get $width index]]
        lappend lines [format "    best k = %s, worst %.2f ns with %d missing corners, beside the\
            k = 0 reference at %.2f ns with %d, next: %s" \
            [lindex [dict get $width factors] [dict get $width index]] \
            [dict get $choice worst_ns] [dict get $choice failing] \
            [dict get $short worst_ns] [dict get $short failing] [dict get $width decision]]
        if {[dict get $width early]} {
            lappend lines "    this width has not reached the ring-amplifier regime: the k = 0\
                reference also settles at [join [dict get $choice passing] {, }]"
        }
    }
    lappend lines "  [dict get $step4 stop]"

    lappend lines "step 5: M3, M4, M7 and M8 scaled by $::staramp::method::scale_factor a step,\
        R_dz up by as much, while every design corner that the step 4 choice passes still passes\
        and settles within [format %.0f [expr {100 * $::staramp::method::settle_share}]] % of the window"
    if {[llength [dict get $step5 misses]] == 0} {
        lappend lines "  the step 4 choice misses nowhere"
    } else {
        lappend lines "  misses of the step 4 choice:"
        foreach miss [dict get $step5 misses] {
            lappend lines "    $miss"
        }
    }
    foreach row [dict get $step5 scaled] {
        set judged [dict get $row judged]
        set text [format "  m = %d: worst %.2f ns, %d misses" [dict get $row m] \
            [dict get $judged worst_ns] [llength [dict get $judged misses]]]
        if {[dict get $row refusal] eq ""} {
            append text ", kept"
        } else {
            append text ", refused"
        }
        lappend lines $text
    }
    lappend lines "  [dict get $step5 stop]"
    return $lines
}

# final figures at the design corners against the limits, misses marked
proc ::staramp::method::table {spec result} {
    variable residual_limit
    set rows [list \
        settle_ns      "settling time"      ns [expr {1e9 * [dict get $spec settle_window]}] \
        final_error_mv "final error"        mV [expr {1e3 * [dict get $spec settle_band]}] \
        az_residual_mv "auto-zero residual" mV [expr {1e3 * $residual_limit}] \
        iavg_ua        "supply current"     uA [expr {1e6 * [dict get $spec limits supply_current]}] \
        error_mv       "static error"       mV [expr {1e3 * [dict get $spec limits static_error]}]]
    set corners [dict get $spec design_corners]
    set header [format "%-20s %-3s" figure unit]
    foreach name $corners {
        append header [format " %13s" $name]
    }
    append header [format " %9s" limit]
    set lines [list $header [string repeat - [string length $header]]]
    set misses 0
    foreach {key label unit limit} $rows {
        set line [format "%-20s %-3s" $label $unit]
        foreach name $corners {
            if {$key eq "error_mv"} {
                set value [dict get $result static $name $key]
            } else {
                set value [dict get $result figures $name $key]
            }
            set mark " "
            if {$value > $limit || ($key eq "final_error_mv" && $value >= $limit)} {
                set mark *
                incr misses
            }
            append line [format " %12.4g%s" $value $mark]
        }
        append line [format " %9.4g" $limit]
        lappend lines $line
    }
    return [list [join $lines \n] $misses]
}
