# ----------------------------------------------------------------------
# benches.tcl         testbench decks of the ring amplifier
# ----------------------------------------------------------------------

package provide staramp::benches 1.0
package require staramp::netlist

namespace eval ::staramp::benches {
    namespace export step signoff_decks corner_header
}

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

# The static bench's phases 2 last tlong, so slow settling stays out of
# the static error. The step bench's measured phases 2 last tfinal, twice
# the settling window, so its final value is read a whole window after the
# window closes.
variable ::staramp::benches::conditions {
    cload         0.5p
    fclk          50meg
    gain          2
    vcm           0.9
    vmid          0.9
    step_low      0.7
    step_high     1.3
    range_low     0.4
    range_high    1.4
    settle_window 25n
    settle_band   1m
    tgap          0.5n
    tedge         0.1n
    tearly        0.2n
    tlong         100n
    tfinal        2*settle_window
    treference    40n
    tramp         5n
    noise_low     fclk/3
}

proc ::staramp::benches::value {name {overrides {}}} {
    variable conditions
    if {[dict exists $overrides $name]} {
        return [dict get $overrides $name]
    }
    return [dict get $conditions $name]
}

# Models, temperature and supply for the tool's own runs: the lines of the
# process's section of the combined library with absolute paths, as signoff
# writes its header. ngspice takes about 6 s longer to load a section
# through .lib than through its lines. The library's own R and C sections
# pair low or high R and C with tt devices only, so an R and C corner takes
# its FET corner's section and swaps the nominal resistor and capacitor
# files for the low or high ones, as signoff does.
proc ::staramp::benches::corner_header {corner} {
    if {[dict exists $corner name]} {
        set name [dict get $corner name]
    } else {
        set name "at [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"
    }

    # resistor and capacitor levels
    set levels [dict create res nom cap nom]
    foreach key {res cap} {
        if {[dict exists $corner $key]} {
            set level [dict get $corner $key]
            if {$level ni {low high}} {
                error "corner $name sets $key $level, which is not low or high"
            }
            dict set levels $key $level
        }
    }
    set res [dict get $levels res]
    set cap [dict get $levels cap]
    set rescap [string map {nom typical} res_${res}__cap_$cap]
    set swaps [list \
        continuous/parameters_res_nom.spice          continuous/parameters_res_$res.spice \
        continuous/parameters_cap_nom.spice          continuous/parameters_cap_$cap.spice \
        rescap/res_typical__cap_typical.spice        rescap/$rescap.spice \
        rescap/res_typical__cap_typical__lin.spice   rescap/${rescap}__lin.spice]

    # FET corner's section
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set channel [open [file join $folder sky130.lib.spice] r]
    set text [read $channel]
    close $channel
    set process [dict get $corner process]
    if {![regexp -lineanchor "^\\.lib $process\n(.*?)^\\.endl $process\$" $text -> section]} {
        error "the combined library has no section $process for corner $name"
    }

    # section lines with swapped files
    set lines {}
    set swapped {}
    foreach line [split $section \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            if {[dict exists $swaps $path]} {
                lappend swapped $path
                set path [dict get $swaps $path]
                if {![file exists [file join $folder $path]]} {
                    error "the kit has no $path for corner $name"
                }
            }
            lappend lines ".include [file join $folder $path]"
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }

    # An R and C corner whose section misses a nominal file would run
    # with a mix of levels, so it fails.
    if {$res ne "nom" || $cap ne "nom"} {
        foreach path [dict keys $swaps] {
            if {$path ni $swapped} {
                error "section $process of the combined library has no $path to swap for corner $name"
            }
        }
    }

    lappend lines ".temp [dict get $corner temp]" ".param vdd = [dict get $corner vdd]"
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Step bench
# ----------------------------------------------------------------------

# Output levels of each cycle. Every measured step follows one full cycle
# at the opposite extreme, so its phase 1 starts from a full-swing kick.
proc ::staramp::benches::step_sequence {overrides} {
    set low  [value range_low $overrides]
    set high [value range_high $overrides]
    set mid  [value vmid $overrides]
    set step_low  [value step_low $overrides]
    set step_high [value step_high $overrides]

    # phase, duration, reset level, output target, role
    return [list \
        {1 treference} [list $mid $mid reference] \
        {2 tph}        {} \
        {1 tph}        [list $mid $high precondition] \
        {2 tph}        {} \
        {1 tph}        [list $step_low $step_high rise] \
        {2 tfinal}     {} \
        {1 tph}        [list $mid $low precondition] \
        {2 tph}        {} \
        {1 tph}        [list $step_high $step_low fall] \
        {2 tfinal}     {}]
}

proc ::staramp::benches::pwl {points} {
    set text "pwl("
    foreach {time level} $points {
        append text " {$time} $level"
    }
    return "$text )"
}

# title line and ruled banner of a generated deck
proc ::staramp::benches::banner_lines {title name description} {
    set rule "* [string repeat - 70]"
    return [list "* $title" $rule [format "* %-19s %s" $name $description] $rule \
        "* generated by bin/staramp netlist from the sizes file, do not edit" ""]
}

# .param lines of the named conditions, aligned on the longest name
proc ::staramp::benches::parameter_lines {names overrides} {
    set width 0
    foreach name $names {
        set width [expr {max($width, [string length $name])}]
    }
    set lines {}
    foreach name $names {
        switch -- $name {
            vdd     { set text 1.8 }
            vrst    { set text [value vmid $overrides] }
            tph     { set text "{0.5/fclk-tgap}" }
            tfinal  { set text "{[value tfinal $overrides]}" }
            default { set text [value $name $overrides] }
        }
        lappend lines [format ".param %-*s = %s" $width $name $text]
    }
    return $lines
}

# sources, clocks, load and stage of a transient deck; vdd and vcm ramp up
# over the given time, and vrst takes the given source text
proc ::staramp::benches::stage_lines {sizes gain timeline ramp vrst} {
    return [list \
        "vdd  vdd  0 pwl(0 0 {$ramp} {vdd})" \
        "vss  vss  0 0" \
        "vcm  vcm  0 pwl(0 0 {$ramp} {vcm})" \
        "vin  vin  0 [pwl [dict get $timeline vin]]" \
        "vrst vrst 0 $vrst" \
        "vph1  ph1  0 [pwl [dict get $timeline clock1]]" \
        "vph1e ph1e 0 [pwl [dict get $timeline clock1e]]" \
        "vph2  ph2  0 [pwl [linsert [dict get $timeline clock2] 0 0 0]]" \
        "" \
        "xsc vdd vss vin vcm vrst ph1 ph1e ph2 sum out load sc_stage" \
        "cl load 0 {cload}" \
        "" \
        [::staramp::netlist::fixture $sizes $gain] \
        ""]
}

# sums of the sampling and feedback capacitors of the stage, as read from
# the devices of each run
proc ::staramp::benches::capacitor_sums {gain} {
    set sampled {}
    set units 0
    foreach count $::staramp::netlist::sampling_units {
        incr units $count
    }
    for {set i 1} {$i <= $units} {incr i} {
        lappend sampled "@c.xsc.xcs$i.c1\[capacitance\]"
    }
    set feedback {}
    for {set i 1} {$i <= [::staramp::netlist::feedback_units $gain]} {incr i} {
        lappend feedback "@c.xsc.xcf$i.c1\[capacitance\]"
    }
    return [list [join $sampled { + }] [join $feedback { + }]]
}

# capacitor sums and the gain that the stage's own capacitors give, as
# control lines
proc ::staramp::benches::gain_lines {gain} {
    lassign [capacitor_sums $gain] sampled feedback
    return [list \
        "let c_sampled  = $sampled" \
        "let c_feedback = $feedback" \
        "let gain_sample = c_sampled / c_feedback"]
}

# times just before the end of each listed phase 2
proc ::staramp::benches::final_times {phases} {
    set lines {}
    set cycle 0
    foreach phase2 $phases {
        incr cycle
        lappend lines [format {.csparam %-10s = {e%d - tedge}} t_final_$cycle $phase2]
    }
    return $lines
}

# Phase times as .param lines, the points of the clocks, vin and vrst, and
# each phase 1 as index, reset level, target and input. The input of each
# phase 1 is written with the format given.
proc ::staramp::benches::timeline {sequence vcm gain {input_format %s}} {
    set params {}
    set index 0
    set previous ""
    set points [dict create clock1 {} clock1e {} clock2 {} vin {} vrst {}]
    set phases {}
    foreach {phase levels} $sequence {
        lassign $phase number duration
        set start t$index
        if {$previous eq ""} {
            lappend params ".param $start = 0"
        } else {
            lappend params ".param $start = {$previous + tgap}"
        }
        set end e$index
        lappend params ".param $end = {$start + $duration}"

        if {$number == 1} {
            lassign $levels reset target role
            set input [format $input_format [expr {$vcm + ($target - $reset) / double($gain)}]]
            if {$previous eq ""} {
                dict lappend points vin 0 0 tramp $input
                dict lappend points vrst 0 0 tramp $reset
                dict lappend points clock1 0 1
                dict lappend points clock1e 0 1
            } else {
                set change "$previous + tgap / 2"
                foreach {name level} [list vin $input vrst $reset] {
                    dict lappend points $name $change [lindex [dict get $points $name] end] \
                        "$change + tedge" $level
                }
                dict lappend points clock1 $start 0 "$start + tedge" 1
                dict lappend points clock1e $start 0 "$start + tedge" 1
            }
            dict lappend points clock1 "$end - tedge" 1 $end 0
            dict lappend points clock1e "$end - tearly - tedge" 1 "$end - tearly" 0
            lappend phases [list $index $reset $target $input $role]
        } else {
            dict lappend points clock2 $start 0 "$start + tedge" 1 "$end - tedge" 1 $end 0
        }
        set previous $end
        incr index
    }
    lappend params ".param tstop = {$previous + tgap}"
    return [dict merge $points [dict create params $params phases $phases]]
}

# closed-loop step settling deck; overrides change conditions for test cases
proc ::staramp::benches::step {sizes {overrides {}}} {
    set gain [value gain $overrides]
    set vcm  [value vcm $overrides]
    set lines [banner_lines "ring amplifier step settling" step.sp \
        "closed-loop step settling testbench"]

    # conditions
    lappend lines {*}[parameter_lines {cload fclk vdd vcm settle_window settle_band
        tgap tedge tearly tfinal treference tramp tph} $overrides] ""

    # timeline
    set timeline [timeline [step_sequence $overrides] $vcm $gain]
    lappend lines {*}[dict get $timeline params] ""
    set marks {}
    set cycles {}
    foreach phase [dict get $timeline phases] {
        lassign $phase index reset target input role
        lappend marks $role [list $index $reset $input]
        if {$role ne "reference"} {
            lappend cycles $index
        }
    }

    # sources
    lappend lines {*}[stage_lines $sizes $gain $timeline tramp [pwl [dict get $timeline vrst]]]

    # measurement times
    lassign [dict get $marks reference] reference_index
    lassign [dict get $marks rise] rise_index rise_reset rise_input
    lassign [dict get $marks fall] fall_index fall_reset fall_input
    set rise_phase2 [expr {$rise_index + 1}]
    set fall_phase2 [expr {$fall_index + 1}]
    lappend lines \
        ".csparam t_reference = {e$reference_index - tearly - tedge}" \
        ".csparam t_az_rise   = {e$rise_index - tearly - tedge}" \
        ".csparam t_az_fall   = {e$fall_index - tearly - tedge}" \
        ".csparam t_rise      = {t$rise_phase2}" \
        ".csparam t_rise_end  = {e$rise_phase2 - tedge}" \
        ".csparam t_fall      = {t$fall_phase2}" \
        ".csparam t_fall_end  = {e$fall_phase2 - tedge}" \
        ".csparam t_phase     = {tph}" \
        ".csparam period      = {1/fclk}" \
        ".csparam window      = {settle_window}" \
        ".csparam band        = {settle_band}" \
        ".csparam vcm_level   = {vcm}" \
        ".save v(load) v(sum) i(vdd)" \
        ".option trtol=0.01" \
        ".tran 10p {tstop} 0 1n uic" \
        ""
    foreach index $cycles {
        lappend lines ".csparam t_cycle_$index = {t$index}"
    }
    lappend lines ""

    lassign [capacitor_sums $gain] sampled feedback

    # The time step follows the truncation error, as in the static deck, so
    # the vectors are resampled onto the 10 ps output grid before the
    # settling time is read from the last sample outside the band.
    lappend lines \
        ".control" \
        "run" \
        "linearize" \
        "let c_sampled  = $sampled" \
        "let c_feedback = $feedback" \
        "let gain_sample = c_sampled / c_feedback" \
        "let ratio_error_pct = 100 * (gain_sample / $gain - 1)" \
        "" \
        "meas tran v_reference find v(sum) at=\$&t_reference" \
        "meas tran v_az_rise find v(sum) at=\$&t_az_rise" \
        "meas tran v_az_fall find v(sum) at=\$&t_az_fall" \
        "let az_residual_mv = 1000 * max(abs(v_az_rise - v_reference), abs(v_az_fall - v_reference))" \
        ""

    # Each cycle runs one clock period from the start of its phase 1, so the
    # measured steps count with their first 50 MHz period only.
    set largest {}
    foreach index $cycles {
        lappend lines \
            "let t_cycle_end_$index = t_cycle_$index + period" \
            "meas tran charge_$index integ i(vdd) from=\$&t_cycle_$index to=\$&t_cycle_end_$index"
        set current "(-charge_$index)"
        set largest [expr {$largest eq "" ? $current : "max($largest, $current)"}]
    }
    lappend lines \
        "let iavg_ua = 1e6 * $largest / period" \
        ""
    # Slewing lasts until the output first comes within the band of its
    # final value from the side it starts on. A crossing through the band
    # counts, because a ringing output passes it between two time points.
    foreach {edge reset input toward} [list rise $rise_reset $rise_input "v(load) - final_rise" \
            fall $fall_reset $fall_input "final_fall - v(load)"] {
        lappend lines \
            "* $edge" \
            "let ideal_$edge = $reset + gain_sample * ($input - vcm_level)" \
            "meas tran final_$edge find v(load) at=\$&t_${edge}_end" \
            "let t_${edge}_phase = t_$edge + t_phase" \
            "meas tran phase_$edge find v(load) at=\$&t_${edge}_phase" \
            "let inside_$edge = (time ge t_$edge) * (time le t_${edge}_end)" \
            "let outside_$edge = (abs(v(load) - final_$edge) ge band) * inside_$edge" \
            "let settle_$edge = vecmax(outside_$edge * time) - t_$edge" \
            "let reached_$edge = ($toward gt -band) * inside_$edge" \
            "let slew_$edge = vecmin(time + (1 - reached_$edge)) - t_$edge" \
            ""
    }
    lappend lines \
        "* overshoot past the final value, rising output up and falling down" \
        "let over_rise = vecmax((v(load) - final_rise) * inside_rise)" \
        "let over_fall = vecmax((final_fall - v(load)) * inside_fall)" \
        "let overshoot_rise_mv = 1000 * over_rise" \
        "let overshoot_fall_mv = 1000 * over_fall" \
        "let overshoot_mv = max(overshoot_rise_mv, overshoot_fall_mv)" \
        "let settle_ns = 1e9 * max(settle_rise, settle_fall)" \
        "let settle_rise_ns = 1e9 * settle_rise" \
        "let settle_fall_ns = 1e9 * settle_fall" \
        "let slew_rise_ns = 1e9 * slew_rise" \
        "let slew_fall_ns = 1e9 * slew_fall" \
        "let error_rise_mv = 1000 * (final_rise - ideal_rise)" \
        "let error_fall_mv = 1000 * (final_fall - ideal_fall)" \
        "let final_error_mv = max(abs(error_rise_mv), abs(error_fall_mv))" \
        "let phase_error_mv = 1000 * max(abs(phase_rise - ideal_rise), abs(phase_fall - ideal_fall))" \
        "let settle_ok = (settle_ns le 1e9 * window) * (final_error_mv lt 1000 * band)" \
        "" \
        "echo \"settle_ns = \$&settle_ns\"" \
        "echo \"settle_ok = \$&settle_ok\"" \
        "echo \"phase_error_mv = \$&phase_error_mv\"" \
        "echo \"az_residual_mv = \$&az_residual_mv\"" \
        "echo \"final_error_mv = \$&final_error_mv\"" \
        "echo \"error_rise_mv = \$&error_rise_mv\"" \
        "echo \"error_fall_mv = \$&error_fall_mv\"" \
        "echo \"ratio_error_pct = \$&ratio_error_pct\"" \
        "echo \"iavg_ua = \$&iavg_ua\"" \
        "echo \"overshoot_mv = \$&overshoot_mv\"" \
        "echo \"overshoot_rise_mv = \$&overshoot_rise_mv\"" \
        "echo \"overshoot_fall_mv = \$&overshoot_fall_mv\"" \
        "echo \"settle_rise_ns = \$&settle_rise_ns\"" \
        "echo \"settle_fall_ns = \$&settle_fall_ns\"" \
        "echo \"slew_rise_ns = \$&slew_rise_ns\"" \
        "echo \"slew_fall_ns = \$&slew_fall_ns\"" \
        "let c_sampled_ff = 1e15 * c_sampled" \
        "let c_feedback_ff = 1e15 * c_feedback" \
        "echo \"c_sampled_ff = \$&c_sampled_ff\"" \
        "echo \"c_feedback_ff = \$&c_feedback_ff\"" \
        ".endc" \
        "" \
        ".end"
    return [join $lines \n]
}

variable ::staramp::benches::step_figures {
    settle_ns settle_ok phase_error_mv az_residual_mv final_error_mv
    ratio_error_pct iavg_ua overshoot_mv overshoot_rise_mv overshoot_fall_mv
    error_rise_mv error_fall_mv
    settle_rise_ns settle_fall_ns slew_rise_ns slew_fall_ns
    c_sampled_ff c_feedback_ff
}

# ----------------------------------------------------------------------
# Small-signal deck
# ----------------------------------------------------------------------

# The block sits in a wrapper with an AC source between the summing node
# and its input, where the capacitor array drives a small gate, so the
# ratio of the two sides is the loop gain. A second source at its output
# gives the feedback factor with the input capacitance in place. A
# noiseless 1 GOhm resistor from out to sum holds the operating point of
# the floating summing node.
proc ::staramp::benches::small_signal {sizes {overrides {}}} {
    set gain [value gain $overrides]
    set vcm  [value vcm $overrides]
    set cell [dict get $sizes cell]
    set probe $sizes
    dict set probe cell ${cell}_probe
    set switch_sizes [dict get $sizes switches]
    set side [::staramp::netlist::unit_side]
    set sampled_units 0
    foreach count $::staramp::netlist::sampling_units {
        incr sampled_units $count
    }
    set feedback_units [::staramp::netlist::feedback_units $gain]

    set lines [list \
        "* ring amplifier operating point, loop gain and noise" \
        "* ----------------------------------------------------------------------" \
        "* small_signal.sp     held operating point, loop gain and noise" \
        "* ----------------------------------------------------------------------" \
        "* generated by the staramp package from the sizes, do not edit" \
        "" \
        ".param cload = [value cload $overrides]" \
        ".param vdd   = 1.8" \
        ".param vcm   = $vcm" \
        "" \
        ".subckt ${cell}_probe vdd vss in out" \
        "xamp   vdd vss gate drive $cell" \
        "vbreak gate in 0 ac 1" \
        "vdrive drive out 0 ac 0" \
        ".ends ${cell}_probe" \
        "" \
        "vdd   vdd   0 {vdd}" \
        "vss   vss   0 0" \
        "vcm   vcm   0 {vcm}" \
        "vin   vin   0 {vcm}" \
        "vrst  vrst  0 {vcm}" \
        "vph1  ph1   0 0" \
        "vph1e ph1e  0 0" \
        "vph2  ph2   0 1" \
        "xsc vdd vss vin vcm vrst ph1 ph1e ph2 sum out load sc_stage" \
        "cl    load  0 {cload}" \
        "rhold out   sum 1g noisy=0" \
        "" \
        [::staramp::netlist::fixture $probe $gain] \
        ""]

    # sampling switches alone on their capacitors, for the kT/C terms
    foreach {name node units} [list S1 ps $sampled_units S4 pf $feedback_units] {
        set w [dict get $switch_sizes $name w]
        set l [dict get $switch_sizes $name l]
        lappend lines \
            "v${node}_in  ${node}_in  0 {vcm} ac 1" \
            "v${node}_g   ${node}_g   0 {vcm + vdd}" \
            "x${node}_switch ${node}_in ${node}_g $node 0 sky130_fd_pr__nfet_01v8 L=[::staramp::netlist::format_number $l] W=[::staramp::netlist::format_number $w]"
        for {set i 1} {$i <= $units} {incr i} {
            lappend lines "x${node}_c$i $node 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
        }
    }
    lappend lines ""

    set amp xsc.xdut.xamp
    set nfet msky130_fd_pr__nfet_01v8
    set pfet msky130_fd_pr__pfet_01v8
    set m1 "m.$amp.xm1.$nfet"
    set m2 "m.$amp.xm2.$pfet"
    lassign [capacitor_sums $gain] sampled feedback

    # A noise analysis leaves its integrated plot current, so each term is
    # printed before the next analysis.
    set thermal "sqrt(onoise_total.$m1.id^2 + onoise_total.$m2.id^2)"
    set flicker "sqrt(onoise_total.$m1.1overf^2 + onoise_total.$m2.1overf^2)"
    lappend lines \
        ".control" \
        "save all @$m1\[id\] @$m1\[gm\] @$m2\[gm\] @m.$amp.xm9.$pfet\[id\] @m.$amp.xm3.$nfet\[id\] @m.$amp.xm5.$pfet\[id\]" \
        "op" \
        "let c_sampled  = $sampled" \
        "let c_feedback = $feedback" \
        "let gain_sample = c_sampled / c_feedback" \
        "let trip_v = v(sum)" \
        "let stage1_ua = 1e6 * @$m1\[id\]" \
        "let gm_in_us = 1e6 * (@$m1\[gm\] + @$m2\[gm\])" \
        "let bias_ua = 1e6 * @m.$amp.xm9.$pfet\[id\]" \
        "let stage2_ua = 1e6 * @m.$amp.xm3.$nfet\[id\]" \
        "let output_ua = 1e6 * @m.$amp.xm5.$pfet\[id\]" \
        "let dead_zone_mv = 1000 * (v($amp.vp) - v($amp.vn))"
    foreach figure {trip_v stage1_ua gm_in_us bias_ua stage2_ua output_ua dead_zone_mv gain_sample} {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines \
        "" \
        "ac dec 20 1k 10g" \
        "let loop = -v(sum) / v(xsc.xdut.gate)" \
        "let loop_db = db(loop)" \
        "let loop_deg = 180 / pi * cph(loop)" \
        "meas ac loop_low find loop_db at=1e4" \
        "meas ac crossover_hz when loop_db=0" \
        "meas ac crossover_deg find loop_deg at=crossover_hz" \
        "let phase_margin_deg = 180 + crossover_deg" \
        "echo \"crossover_hz = \$&crossover_hz\"" \
        "echo \"phase_margin_deg = \$&phase_margin_deg\"" \
        "" \
        "alter v.xsc.xdut.vbreak acmag = 0" \
        "alter v.xsc.xdut.vdrive acmag = 1" \
        "ac lin 1 1meg 1meg" \
        "let beta = mag(v(sum) / v(out))" \
        "let open_gain = 10^(ac1.loop_low / 20) / beta" \
        "echo \"beta = \$&beta\"" \
        "echo \"open_gain = \$&open_gain\"" \
        "alter v.xsc.xdut.vbreak acmag = 1" \
        "alter v.xsc.xdut.vdrive acmag = 0" \
        "" \
        "* phase 2, thermal and flicker noise of the input inverter at out" \
        "noise v(out) v.xsc.xdut.vbreak dec 20 1k 100g 1" \
        "let amp_out_uv = 1e6 * $thermal" \
        "let amp_uv = amp_out_uv / op1.gain_sample" \
        "let flicker_out_uv = 1e6 * $flicker" \
        "let all_out_uv = 1e6 * onoise_total" \
        "echo \"amp_out_uv = \$&amp_out_uv\"" \
        "echo \"amp_uv = \$&amp_uv\"" \
        "echo \"flicker_out_uv = \$&flicker_out_uv\"" \
        "echo \"all_out_uv = \$&all_out_uv\"" \
        "" \
        "* phase 1, noise held on the summing node, referred to the input" \
        "alter vph1 dc = 1" \
        "alter vph1e dc = 1" \
        "alter vph2 dc = 0" \
        "noise v(sum) v.xsc.xdut.vbreak dec 20 1k 100g 1" \
        "let az_uv = 1e6 * $thermal * (op1.c_sampled + op1.c_feedback) / op1.c_sampled" \
        "echo \"az_uv = \$&az_uv\"" \
        "" \
        "* sampling switches on their capacitors" \
        "noise v(ps) vps_in dec 20 1k 100g 1" \
        "let s1_uv = 1e6 * onoise_total" \
        "echo \"s1_uv = \$&s1_uv\"" \
        "noise v(pf) vpf_in dec 20 1k 100g 1" \
        "let s4_uv = 1e6 * onoise_total * op1.c_feedback / op1.c_sampled" \
        "echo \"s4_uv = \$&s4_uv\"" \
        ".endc" "" ".end"
    return [join $lines \n]
}

variable ::staramp::benches::small_signal_figures {
    trip_v stage1_ua gm_in_us bias_ua stage2_ua output_ua dead_zone_mv gain_sample
    beta open_gain crossover_hz phase_margin_deg
    amp_uv amp_out_uv flicker_out_uv all_out_uv az_uv s1_uv s4_uv
}

# ----------------------------------------------------------------------
# Static bench
# ----------------------------------------------------------------------

# Output levels of the eleven cycles, from both ends of the range inwards
# to the middle in five equal steps a side.
proc ::staramp::benches::static_levels {overrides} {
    set low  [value range_low $overrides]
    set high [value range_high $overrides]
    set mid  [value vmid $overrides]
    set levels {}
    for {set i 0} {$i < 5} {incr i} {
        lappend levels \
            [format %.6g [expr {$low + $i * ($mid - $low) / 5.0}]] \
            [format %.6g [expr {$high - $i * ($high - $mid) / 5.0}]]
    }
    lappend levels [format %.6g $mid]
    return $levels
}

# Each phase 1 is as short as the clock's and each phase 2 lasts tlong,
# so the error keeps the auto-zero residual after the swing before it and
# leaves out slow settling.
proc ::staramp::benches::static_sequence {overrides} {
    set mid [value vmid $overrides]
    set levels [static_levels $overrides]
    set last [expr {[llength $levels] - 1}]

    # phase, duration, reset level, output target, role
    set sequence [list {1 treference} [list $mid $mid precondition] {2 tph} {}]
    set position 0
    foreach target $levels {
        switch -- $position {
            0       { set role low }
            1       { set role high }
            default { set role [expr {$position == $last ? "mid" : "level"}] }
        }
        lappend sequence {1 tph} [list $mid $target $role] {2 tlong} {}
        incr position
    }
    return $sequence
}

# static error deck, with condition overrides for test cases
proc ::staramp::benches::static {sizes {overrides {}}} {
    set gain [value gain $overrides]
    set vcm  [value vcm $overrides]
    set lines [banner_lines "ring amplifier static error" static.sp \
        "settled output error over the input range"]

    # conditions
    lappend lines {*}[parameter_lines {cload fclk vdd vcm vrst
        tgap tedge tearly tlong treference tramp tph} $overrides] ""

    # timeline
    set timeline [timeline [static_sequence $overrides] $vcm $gain %.6g]
    lappend lines {*}[dict get $timeline params] ""
    set cycles {}
    set marks {}
    foreach phase [dict get $timeline phases] {
        lassign $phase index reset target input role
        if {$role ne "precondition"} {
            lappend cycles [list [expr {$index + 1}] $target $input]
            dict set marks $role [llength $cycles]
        }
    }


    # sources
    lappend lines {*}[stage_lines $sizes $gain $timeline tramp "pwl(0 0 {tramp} {vrst})"]

    # ends of the phases 2
    lappend lines \
        ".csparam vcm_level  = {vcm}" \
        ".csparam vrst_level = {vrst}"
    lappend lines {*}[final_times [lmap entry $cycles {lindex $entry 0}]]
    # The time step follows ngspice's truncation-error estimate with trtol
    # at 0.01 instead of its default 7, up to 1 ns, so the steps are short
    # where the final values are decided and long where the output rests.
    # At trtol 0.003 the final values move by 0.01 mV at most, except where
    # the auto-zero still rings at the end of phase 1 (section 6.5 of "Ring
    # amplifier study"); a fixed 50 ps step was 0.10 mV to 0.33 mV from
    # 25 ps.
    lappend lines ".save v(load)" ".option trtol=0.01" ".tran 10p {tstop} 0 1n uic" ""
    lappend lines ".control" "run" {*}[gain_lines $gain] ""

    # settled output of each cycle against its ideal
    set cycle 0
    foreach entry $cycles {
        lassign $entry phase2 target input
        incr cycle
        lappend lines \
            "* cycle $cycle, output $target V" \
            "meas tran final_$cycle find v(load) at=\$&t_final_$cycle" \
            "let ideal_$cycle = vrst_level + gain_sample * ($input - vcm_level)" \
            "let error_$cycle = final_$cycle - ideal_$cycle"
    }
    lappend lines ""

    # largest error and its level
    lappend lines \
        "let largest = abs(error_1)" \
        "let worst = ideal_1"
    for {set cycle 2} {$cycle <= [llength $cycles]} {incr cycle} {
        lappend lines \
            "let pick = abs(error_$cycle) gt largest" \
            "let worst = pick * ideal_$cycle + (1 - pick) * worst" \
            "let largest = max(largest, abs(error_$cycle))"
    }

    set low  [dict get $marks low]
    set high [dict get $marks high]
    set mid  [dict get $marks mid]
    lappend lines \
        "let error_mv = 1000 * largest" \
        "let error_worst_v = worst" \
        "let gain_error_pct = 100 * ((final_$high - final_$low) / (ideal_$high - ideal_$low) - 1)" \
        "let offset_mv = 1000 * error_$mid" \
        ""
    foreach figure $::staramp::benches::static_figures {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]
}

variable ::staramp::benches::static_figures {
    error_mv error_worst_v gain_error_pct offset_mv
}

# ----------------------------------------------------------------------
# Noise bench
# ----------------------------------------------------------------------

# Both noise analyses start at noise_low, fclk / 3 unless a test case
# overrides it. The auto-zero subtracts the noise that it stored half a
# clock period T before the output is sampled, which weighs the spectrum
# by 4 sin^2(pi f T). That weight crosses one at f = 1 / (6 T) = fclk / 3,
# so the band counts the spectrum in full above that edge, once in each
# phase, and drops the flicker noise below it, which the auto-zero
# removes. Both terms have rolled off by 10 GHz, where the typical and
# the cold corner read within 0.03 % of a band to 100 GHz. The loop of
# phase 1 peaks within 1 % of 85 MHz at ss, 1.62 V and -40 C, and 250
# points a decade put the trapezoid sum of spectrum_rms there within
# 0.1 % of 16000 points.
variable ::staramp::benches::noise_band {dec 250 $&noise_low 10g}

# rms of the summed output spectrum of one noise analysis, by trapezoids
# over its grid. ngspice's own total integrates each source apart. It read
# NaN when one extracted wire resistor with both ends on vss had a density
# of zero, and 0.58 of the trapezoid sum of its own spectrum at the sharp
# peak of phase 1 at ss, 1.62 V and -40 C.
proc ::staramp::benches::spectrum_rms {plot name} {
    return [list \
        "setplot $plot" \
        "let points = length(frequency)" \
        "let density = onoise_spectrum^2" \
        "let lower = density\[0,points-2\] * (frequency\[1,points-1\] - frequency\[0,points-2\])" \
        "let upper = density\[1,points-1\] * (frequency\[1,points-1\] - frequency\[0,points-2\])" \
        "let $name = sqrt(mean(lower + upper) * (points - 1) / 2)"]
}

# Phase 2 and then phase 1, each at its held DC operating point, with the
# noise of each phase referred to the stage input and added in power to
# the kT/C of S1 and S4 at the run's own temperature.
proc ::staramp::benches::noise {sizes {overrides {}}} {
    variable noise_band
    set gain [value gain $overrides]
    set vcm  [value vcm $overrides]
    set lines [banner_lines "ring amplifier input-referred noise" noise.sp \
        "held operating points and input-referred noise"]

    # conditions
    lappend lines {*}[parameter_lines {cload fclk vdd vcm} $overrides] \
        ".csparam noise_low = {[value noise_low $overrides]}" ""

    # Phase 1 reads the charge held on the summing node over C_s + C_f
    # through a noiseless source. The voltage of the node itself carries
    # the amplifier's noise current across the switch resistances above
    # the corner of the capacitors, where no charge is held, and does not
    # roll off within the band. The capacitors are whole units, so the
    # weights hold at every process corner, though not exactly under
    # mismatch.
    set sampled_units 0
    foreach count $::staramp::netlist::sampling_units {
        incr sampled_units $count
    }
    set feedback_units [::staramp::netlist::feedback_units $gain]
    set held "v(sum) - ($sampled_units * v(xsc.cs_b) + $feedback_units * v(xsc.cf_b))\
        / [expr {$sampled_units + $feedback_units}]"

    # noise vectors of the sampling switches
    set switch_vectors {}
    set switch_terms {}
    foreach name {S1 S4} {
        set vector "onoise_total.m.xsc.x[string tolower $name].m[dict get $::staramp::netlist::models n]"
        lappend switch_vectors $vector
        lappend switch_terms "$vector^2"
    }

    # The summing node floats between capacitors in phase 2, so a
    # noiseless resistor across the amplifier holds it at its trip point
    # instead of gmin. With 1 GOhm the operating points of the two phases
    # lay up to 1.4 V apart at 11 of the 29 corners on the extracted
    # netlist, one of them a false solution, so the hold is 1 MOhm. Its
    # corner with C_f, 0.62 MHz, lies 27 times below the band, and it
    # moved amp_uv by 0.03 % at the typical corner.
    lappend lines \
        "* phase 2 closed, inputs at vcm" \
        "vdd   vdd   0 {vdd}" \
        "vss   vss   0 0" \
        "vcm   vcm   0 {vcm} ac 1" \
        "vin   vin   0 {vcm} ac 1" \
        "vrst  vrst  0 {vcm}" \
        "vph1  ph1   0 0" \
        "vph1e ph1e  0 0" \
        "vph2  ph2   0 1" \
        "" \
        "xsc vdd vss vin vcm vrst ph1 ph1e ph2 sum out load sc_stage" \
        "cl    load  0 {cload}" \
        "rhold out   sum 1meg noisy=0" \
        "" \
        "* circuit temperature and held charge as node voltages" \
        "btemperature temperature 0 v = temper" \
        "bheld held 0 v = $held" \
        "" \
        [::staramp::netlist::fixture $sizes $gain] \
        "" \
        "* a noise analysis runs only with its spectrum saved" \
        ".save v(sum) v(out) i(vdd) v(temperature) onoise_spectrum onoise_total $switch_vectors" \
        ""

    # The noise of phase 2 is read at load, the node that the next stage
    # samples. The output node has no capacitance of its own behind the
    # switch resistances, so its noise stays flat far past 100 GHz. Each
    # phase names the input that it connects as the noise source, but the
    # terms are referred to the input by the ratios of the capacitors read
    # from the run, not through that source. ngspice runs no noise
    # analysis with the KLU solver, which the sign-off runs select, so the
    # deck goes back to the sparse solver first. Each operating point
    # steps the sources up from zero, without gmin stepping, because the
    # direct and gmin-stepped solutions with the 1 MOhm hold still fell
    # onto false points at fs, 1.98 V and 125 C and at ss, 1.62 V and
    # 125 C with low R and C.
    lappend lines \
        ".control" \
        "* phase 2, held by rhold" \
        "option sparse noopiter gminsteps=0" \
        "op" \
        {*}[gain_lines $gain] \
        "let c_sampled_ff = 1e15 * c_sampled" \
        "let c_feedback_ff = 1e15 * c_feedback" \
        "let trip_v = v(sum)" \
        "let out_v = v(out)" \
        "let supply_ua = -1e6 * i(vdd)" \
        "let temp_c = v(temperature)" \
        "let kt = boltz * (temp_c - kelvin)" \
        "let sampled_uv = 1e6 * sqrt(kt / c_sampled + kt * c_feedback / c_sampled^2)"
    foreach figure {c_sampled_ff c_feedback_ff trip_v out_v supply_ua temp_c sampled_uv} {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines \
        "noise v(load) vcm $noise_band" \
        {*}[spectrum_rms noise1 amp_out] \
        "let amp_uv = 1e6 * amp_out / op1.gain_sample" \
        "echo \"amp_uv = \$&amp_uv\"" \
        ""

    # S3 closes the loop in phase 1 and the hold stays beside it, 1 MOhm
    # against the switch's kilohms. The part of S1 and S4 in the held
    # charge is taken out, because sampled_uv counts their k T / C.
    lappend lines \
        "* phase 1, charge held on the summing node when S3 opens" \
        "alter vph1 dc = 1" \
        "alter vph1e dc = 1" \
        "alter vph2 dc = 0" \
        "op" \
        "let az_level_v = v(sum)" \
        "echo \"az_level_v = \$&az_level_v\"" \
        "noise v(held) vin $noise_band 1" \
        "let referral = (op1.c_sampled + op1.c_feedback) / op1.c_sampled" \
        "let az_switch_uv = 1e6 * referral * sqrt([join $switch_terms { + }])" \
        "echo \"az_switch_uv = \$&az_switch_uv\"" \
        {*}[spectrum_rms noise3 held] \
        "let az_uv = sqrt((1e6 * noise4.referral * held)^2 - noise4.az_switch_uv^2)" \
        "echo \"az_uv = \$&az_uv\"" \
        "" \
        "let vin_uv = sqrt(op1.sampled_uv^2 + noise3.az_uv^2 + noise1.amp_uv^2)" \
        "echo \"vin_uv = \$&vin_uv\"" \
        ".endc" \
        "" \
        ".end"
    return [join $lines \n]
}

variable ::staramp::benches::noise_figures {
    vin_uv sampled_uv az_uv amp_uv az_switch_uv
    trip_v out_v az_level_v supply_ua temp_c c_sampled_ff c_feedback_ff
}

# ----------------------------------------------------------------------
# Supply bench
# ----------------------------------------------------------------------

variable ::staramp::benches::supply_conditions {
    warmup_cycles   2
    measured_cycles 10
}

# Warm-up and measured cycles alternate between the ends of the output
# range from a fixed reset level, so every phase 1 follows a full swing.
# Two warm-up cycles, one to each end, precede the measured ones. At tt
# the first cycle after the reference phase starts from mid-range and
# draws 1 % more than the steady cycles, whose averages repeat within
# 0.01 % from the second cycle on, so the second warm-up cycle is margin
# for corners whose auto-zero settles more slowly.
proc ::staramp::benches::supply_sequence {overrides} {
    variable supply_conditions
    set counts   [dict merge $supply_conditions $overrides]
    set warmup   [value warmup_cycles $counts]
    set measured [value measured_cycles $counts]
    set mid      [value vmid $overrides]
    set low      [value range_low $overrides]
    set high     [value range_high $overrides]

    # phase, duration, reset level, output target, role
    set sequence [list {1 treference} [list $mid $mid reference] {2 tph} {}]
    for {set cycle 1} {$cycle <= $warmup + $measured} {incr cycle} {
        set target [expr {$cycle % 2 ? $high : $low}]
        set role [expr {$cycle <= $warmup ? "warmup" : "measured"}]
        lappend sequence {1 tph} [list $mid $target $role] {2 tph} {}
    }
    return $sequence
}

# supply current deck, with condition overrides for test cases
proc ::staramp::benches::supply {sizes {overrides {}}} {
    set gain [value gain $overrides]
    set vcm  [value vcm $overrides]
    set lines [banner_lines "ring amplifier supply current" supply.sp \
        "average and peak supply current of the block"]

    # conditions
    lappend lines {*}[parameter_lines {cload fclk vdd vcm vrst
        tgap tedge tearly treference tramp tph} $overrides] ""

    # timeline
    set timeline [timeline [supply_sequence $overrides] $vcm $gain %.6g]
    lappend lines {*}[dict get $timeline params] ""
    set starts {}
    foreach phase [dict get $timeline phases] {
        lassign $phase index reset target input role
        if {$role eq "measured"} {
            lappend starts $index
        }
    }

    # The switch gates are behavioural sources between their nodes and
    # vss that only sense vdd, so the vdd source feeds the block alone and
    # i(vdd) is the block's current.
    lappend lines {*}[stage_lines $sizes $gain $timeline tramp "pwl(0 0 {tramp} {vrst})"]

    # starts of the measured cycles
    lappend lines ".csparam period     = {1/fclk}"
    set cycle 0
    foreach index $starts {
        incr cycle
        lappend lines [format {.csparam %-10s = {t%d}} t_cycle_$cycle $index]
    }
    # The charge of a cycle is an integral, so the deck takes a maximum
    # step of 100 ps, which takes two thirds of the time of 50 ps. Over
    # the 29 corners on the extracted netlist iavg_ua moved by at most
    # 0.7 % against 50 ps, and the sharper ipeak_ma by at most 9 %.
    lappend lines ".save i(vdd)" ".tran 10p {tstop} 0 100p uic" ""

    lappend lines ".control" "run" ""

    # Each cycle runs one clock period from the start of its phase 1.
    set largest {}
    for {set cycle 1} {$cycle <= [llength $starts]} {incr cycle} {
        lappend lines \
            "let t_end_$cycle = t_cycle_$cycle + period" \
            "meas tran charge_$cycle integ i(vdd) from=\$&t_cycle_$cycle to=\$&t_end_$cycle"
        set drawn "(-charge_$cycle)"
        set largest [expr {$largest eq "" ? $drawn : "max($largest, $drawn)"}]
    }
    set last [llength $starts]
    lappend lines \
        "let iavg_ua = 1e6 * $largest / period" \
        "" \
        "* largest current over the measured cycles" \
        "let measured = (time ge t_cycle_1) * (time le t_end_$last)" \
        "let ipeak_ma = 1e3 * vecmax(-i(vdd) * measured)" \
        ""
    foreach figure $::staramp::benches::supply_figures {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]
}

variable ::staramp::benches::supply_figures {
    iavg_ua ipeak_ma
}

# ----------------------------------------------------------------------
# Start-up bench
# ----------------------------------------------------------------------

variable ::staramp::benches::startup_conditions {
    tpower         100n
    clocked_cycles 4
}

# Clocked cycles after the ramp alternate between the step levels. Four
# cycles are twice the stretch goal, so a block that misses it by one or
# two cycles still reads its count.
proc ::staramp::benches::startup_sequence {overrides} {
    variable startup_conditions
    set cycles [value clocked_cycles [dict merge $startup_conditions $overrides]]
    set mid    [value vmid $overrides]
    set low    [value step_low $overrides]
    set high   [value step_high $overrides]

    # phase, duration, reset level, output target, role
    set sequence {}
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set target [expr {$cycle % 2 ? $high : $low}]
        lappend sequence {1 tph} [list $mid $target clocked] {2 tph} {}
    }
    return $sequence
}

# The timeline opens its first phase 1 at time zero. A cold start holds
# both phases off while the supply ramps, so the first phase 1 opens at
# tpower and vin ramps with the supply.
proc ::staramp::benches::cold_start {timeline} {
    set params [dict get $timeline params]
    if {[lindex $params 0] ne ".param t0 = 0"} {
        error "timeline does not open at time zero: [lindex $params 0]"
    }
    lset params 0 ".param t0 = {tpower}"
    dict set timeline params $params

    foreach clock {clock1 clock1e} {
        set points [lrange [dict get $timeline $clock] 2 end]
        dict set timeline $clock [list 0 0 t0 0 "t0 + tedge" 1 {*}$points]
    }
    set points [dict get $timeline vin]
    if {[lindex $points 2] ne "tramp"} {
        error "timeline does not ramp vin at its start: [lrange $points 0 3]"
    }
    dict set timeline vin [lreplace $points 2 2 tpower]
    return $timeline
}

# cold start deck, with condition overrides for test cases
proc ::staramp::benches::startup {sizes {overrides {}}} {
    variable startup_conditions
    set gain [value gain $overrides]
    set vcm  [value vcm $overrides]
    set conditions [dict merge $startup_conditions $overrides]
    set lines [banner_lines "ring amplifier start-up" startup.sp \
        "clock cycles to settle after a cold start"]

    # conditions
    lappend lines {*}[parameter_lines {cload fclk vdd vcm vrst settle_band
        tgap tedge tearly tpower tph} $conditions] ""

    # timeline
    set timeline [cold_start [timeline [startup_sequence $overrides] $vcm $gain %.6g]]
    lappend lines {*}[dict get $timeline params] ""
    set cycles {}
    foreach phase [dict get $timeline phases] {
        lassign $phase index reset target input
        lappend cycles [list [expr {$index + 1}] $input]
    }

    # vcm, vrst and vin ramp with vdd, as references that a converter
    # derives from its own supply would. Every switch is open during the
    # ramp, so none of them reaches the stage before the first phase 1.
    lappend lines {*}[stage_lines $sizes $gain $timeline tpower "pwl(0 0 {tpower} {vrst})"]

    # ends of the phases 2
    lappend lines \
        ".csparam vcm_level  = {vcm}" \
        ".csparam vrst_level = {vrst}" \
        ".csparam band       = {settle_band}"
    lappend lines {*}[final_times [lmap entry $cycles {lindex $entry 0}]]
    lappend lines ".save v(load)" ".tran 10p {tstop} 0 50p uic" ""
    lappend lines ".control" "run" {*}[gain_lines $gain] ""

    # output of each cycle against its ideal
    set cycle 0
    foreach entry $cycles {
        lassign $entry phase2 input
        incr cycle
        lappend lines \
            "meas tran final_$cycle find v(load) at=\$&t_final_$cycle" \
            "let ideal_$cycle = vrst_level + gain_sample * ($input - vcm_level)" \
            "let inside_$cycle = abs(final_$cycle - ideal_$cycle) lt band"
    }
    lappend lines ""

    # When no cycle settles, cycles reads one past the run, which fails
    # the stretch limit whatever the count of cycles run, and settled
    # reads 0.
    set count [llength $cycles]
    lappend lines "let cycles = [expr {$count + 1}]"
    for {set cycle $count} {$cycle >= 1} {incr cycle -1} {
        lappend lines "let cycles = inside_$cycle * $cycle + (1 - inside_$cycle) * cycles"
    }
    lappend lines "let settled = cycles le $count" ""
    foreach figure $::staramp::benches::startup_figures {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]
}

variable ::staramp::benches::startup_figures {
    cycles settled
}

# ----------------------------------------------------------------------
# Decks for signoff
# ----------------------------------------------------------------------

proc ::staramp::benches::signoff_decks {sizes} {
    return [list \
        step    [step $sizes] \
        static  [static $sizes] \
        noise   [noise $sizes] \
        supply  [supply $sizes] \
        startup [startup $sizes]]
}

# the same deck with a corner header and the block, for the tool's own runs
proc ::staramp::benches::own_deck {deck corner sizes} {
    set lines [split $deck \n]
    set title [lindex $lines 0]
    set body [lrange $lines 1 end]
    set control [lsearch -exact $body .control]
    set body [linsert $body $control [corner_header $corner] \
        [::staramp::netlist::block $sizes] ""]
    return [join [list $title {*}$body] \n]
}
