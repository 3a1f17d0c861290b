# ----------------------------------------------------------------------
# noise.test          noise bench deck and its measurements
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases noise]
lappend auto_path [file join $root lib]
package require staramp::ngspice
package require staramp::netlist
package require staramp::benches
package require staramp::spec
package require staramp::devices
package require staramp::hand

close [file tempfile scratch staramp-noise]
file delete $scratch
file mkdir $scratch
set ::staramp::ngspice::runs_root [file join $scratch runs]

set saved_jobs [expr {[info exists env(STARAMP_JOBS)] ? $env(STARAMP_JOBS) : ""}]
set env(STARAMP_JOBS) 2

set spec    [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]
set fits    [::staramp::devices::read_fits [file join $root design devices.tcl]]
set sizes   [::staramp::netlist::read_sizes [file join $root design ringamp.sizes.tcl]]
set typical {name tt process tt vdd 1.8 temp 27}
set hot     {name tt_125 process tt vdd 1.8 temp 125}
set figures $::staramp::benches::noise_figures

set boltzmann $::staramp::hand::boltzmann
set load      [::staramp::spec::number [::staramp::benches::value cload]]
set band_low  [expr {[::staramp::spec::number [::staramp::benches::value fclk]] / 3.0}]

# The stand-in's loop crosses over near 10 MHz, below the bench's lower
# edge, so its runs start the band at 1 kHz and its hand values hold over
# the whole single-pole spectrum.
set full_band {noise_low 1k}
set full_low  1e3
regexp -line {^rhold +out +sum +(\S+)} [::staramp::benches::noise $sizes] -> hold_text
set hold      [::staramp::spec::number $hold_text]

# ngspice's default conductance across each junction
set gmin 1e-12

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc kelvin {corner} {
    return [expr {[dict get $corner temp] + 273.15}]
}

# deck with the stand-in amplifier in place of the block
proc stand_in_deck {corner noisy} {
    set amplifier [string map [list noisy=1 noisy=$noisy] \
        [read_text [file join $::cases noisy_amplifier.sp]]]
    set lines [split [::staramp::benches::noise $::sizes $::full_band] \n]
    set control [lsearch -exact $lines .control]
    set lines [linsert $lines $control \
        [::staramp::benches::corner_header $corner] $amplifier ""]
    return [join $lines \n]
}

proc block_deck {{deck ""}} {
    if {$deck eq ""} {
        set deck [::staramp::benches::noise $::sizes]
    }
    return [::staramp::benches::own_deck $deck $::typical $::sizes]
}

# The schematic run of the hand checks also reads g_m of M1 and M2 at the
# held point and the thermal noise of both in the phase 2 analysis, which
# only a run with the block's own device names can do.
proc hand_deck {} {
    set m1 m.xsc.xdut.xm1.msky130_fd_pr__nfet_01v8
    set m2 m.xsc.xdut.xm2.msky130_fd_pr__pfet_01v8
    set phase2 "noise v(load) vcm $::staramp::benches::noise_band"
    set deck [::staramp::benches::noise $::sizes]
    set deck [string map [list \
        "onoise_spectrum onoise_total " \
        "onoise_spectrum onoise_total @$m1\[gm\] @$m2\[gm\] onoise_total.$m1.id onoise_total.$m2.id " \
        "let trip_v = v(sum)\n" \
        "let trip_v = v(sum)\nlet gm_n_us = 1e6 * @$m1\[gm\]\nlet gm_p_us = 1e6 * @$m2\[gm\]\necho \"gm_n_us = \$&gm_n_us\"\necho \"gm_p_us = \$&gm_p_us\"\n" \
        "$phase2\n" \
        "$phase2 1\nlet input_pair_uv = 1e6 * sqrt(onoise_total.$m1.id^2 + onoise_total.$m2.id^2) / op1.gain_sample\necho \"input_pair_uv = \$&input_pair_uv\"\n"] \
        $deck]
    return [block_deck $deck]
}

# Phase 1 of 40 ns and a 100 ns phase 2 with every input at vcm. The
# reset level follows the summing node, so C_f starts phase 2 empty and
# the output settles at the trip level that the noise bench holds.
proc settled_deck {} {
    set vcm  [::staramp::benches::value vcm]
    set gain [::staramp::benches::value gain]
    set timeline [::staramp::benches::timeline \
        [list {1 treference} [list $vcm $vcm reference] {2 tlong} {}] $vcm $gain]
    set lines [list "* ring amplifier settled at its trip level" ""]
    foreach name {cload tgap tedge tearly tlong treference tramp} {
        lappend lines [format ".param %-10s = %s" $name [::staramp::benches::value $name]]
    }
    lappend lines \
        ".param vdd        = 1.8" \
        ".param vcm        = $vcm" \
        "" \
        {*}[dict get $timeline params] \
        "" \
        "vdd   vdd  0 pwl(0 0 {tramp} {vdd})" \
        "vss   vss  0 0" \
        "vcm   vcm  0 pwl(0 0 {tramp} {vcm})" \
        "vin   vin  0 [::staramp::benches::pwl [dict get $timeline vin]]" \
        "brst  vrst 0 v = v(sum)" \
        "vph1  ph1  0 [::staramp::benches::pwl [dict get $timeline clock1]]" \
        "vph1e ph1e 0 [::staramp::benches::pwl [dict get $timeline clock1e]]" \
        "vph2  ph2  0 [::staramp::benches::pwl [linsert [dict get $timeline clock2] 0 0 0]]" \
        "" \
        "xsc vdd vss vin vcm vrst ph1 ph1e ph2 sum out load sc_stage" \
        "cl load 0 {cload}" \
        "" \
        [::staramp::netlist::fixture $::sizes $gain] \
        "" \
        ".csparam t_end   = {e1 - tedge}" \
        ".csparam t_start = {e1 - tedge - 10n}" \
        ".save v(sum) v(out) i(vdd)" \
        ".tran 10p {tstop} 0 50p uic" \
        "" \
        ".control" \
        "run" \
        "meas tran settled_sum_v find v(sum) at=\$&t_end" \
        "meas tran settled_out_v find v(out) at=\$&t_end" \
        "meas tran settled_current avg i(vdd) from=\$&t_start to=\$&t_end" \
        "let settled_supply_ua = -1e6 * settled_current" \
        "echo \"settled_sum_v = \$&settled_sum_v\"" \
        "echo \"settled_out_v = \$&settled_out_v\"" \
        "echo \"settled_supply_ua = \$&settled_supply_ua\"" \
        ".endc" \
        "" \
        ".end"
    return [block_deck [join $lines \n]]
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
    return [parse_failure_with $text $::figures]
}

proc parse_failure_with {text figures} {
    if {![catch {::staramp::ngspice::parse $text $figures} message options]} {
        return "no failure, figures $message"
    }
    return [list [dict get $options -errorcode] $message]
}

proc near {measured expected tolerance} {
    set ratio [expr {double($measured) / $expected}]
    expr {abs($ratio - 1) < $tolerance ? "ok" : "measured $measured, expected $expected, ratio $ratio"}
}

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

test noise-1.1 {the sign-off deck holds no models, no temperature and no copy of the block} -body {
    set deck [::staramp::benches::noise $sizes]
    list [regexp -nocase -line {^\.lib\M} $deck] \
        [regexp -nocase -line {^\.subckt ringamp\M} $deck] \
        [regexp -nocase -line {^\.temp\M} $deck] \
        [regexp {\{cload\}} $deck] [regexp -line {^\.param vdd\M} $deck] \
        [regexp -line {^xdut vdd vss sum out ringamp$} $deck] \
        [lindex [split $deck \n] 0]
} -result {0 0 0 1 1 1 {* ring amplifier input-referred noise}}

test noise-1.2 {the hold is a noiseless resistor of at most 1 GOhm across the amplifier} -body {
    set deck [::staramp::benches::noise $sizes]
    set holds [regexp -all -inline -line {^r\S* .*$} $deck]
    list [llength $holds] [regexp {^rhold +out +sum +\S+ +noisy=0$} [lindex $holds 0]] \
        [expr {$hold <= 1e9}]
} -result {1 1 1}

test noise-1.3 {the tool's own deck adds the corner and the block} -body {
    set deck [block_deck]
    list [regexp -line {^\.include .*/combined/continuous/parameters_fet_tt\.spice$} $deck] \
        [regexp -line {^\.temp 27$} $deck] \
        [regexp -line {^\.subckt ringamp vdd vss in out$} $deck] \
        [lindex [split $deck \n] 0]
} -result {1 1 1 {* ring amplifier input-referred noise}}

test noise-1.4 {each phase runs one operating point and one noise analysis} -body {
    set lines [split [::staramp::benches::noise $sizes] \n]
    set steps {}
    foreach line $lines {
        if {$line eq "op" || [string match "noise *" $line] || [string match "alter *" $line]} {
            lappend steps $line
        }
    }
    set steps
} -result {op {noise v(load) vcm dec 250 $&noise_low 10g} {alter vph1 dc = 1} {alter vph1e dc = 1} {alter vph2 dc = 0} op {noise v(held) vin dec 250 $&noise_low 10g 1}}

test noise-1.7 {the band starts at a third of the clock frequency unless a case overrides it} -body {
    list [regexp -line {^\.csparam noise_low = \{fclk/3\}$} [::staramp::benches::noise $sizes]] \
        [regexp -line {^\.param fclk += 50meg$} [::staramp::benches::noise $sizes]] \
        [regexp -line {^\.csparam noise_low = \{1k\}$} [::staramp::benches::noise $sizes $full_band]]
} -result {1 1 1}

test noise-1.5 {the held charge weighs the bottom plates by their unit counts, at gain 2 and gain 4} -body {
    set weights {}
    foreach gain {2 4} {
        regexp -line {^bheld held 0 v = (.*)$} [::staramp::benches::noise $sizes [list gain $gain]] -> held
        lappend weights $held
    }
    set weights
} -result {{v(sum) - (16 * v(xsc.cs_b) + 8 * v(xsc.cf_b)) / 24} {v(sum) - (16 * v(xsc.cs_b) + 4 * v(xsc.cf_b)) / 20}}

test noise-1.6 {the deck prints every figure of the bench and saves only what it reads} -body {
    set deck [::staramp::benches::noise $sizes]
    set printed {}
    foreach figure $figures {
        lappend printed [regexp -all -line "^echo \"$figure = \\\$&$figure\"\$" $deck]
    }
    regexp -line {^\.save (.*)$} $deck -> saved
    list [lsort -unique $printed] $saved
} -result {1 {v(sum) v(out) i(vdd) v(temperature) onoise_spectrum onoise_total onoise_total.m.xsc.xs1.msky130_fd_pr__nfet_01v8 onoise_total.m.xsc.xs4.msky130_fd_pr__nfet_01v8}}

# ----------------------------------------------------------------------
# Parser on the deck's figures
# ----------------------------------------------------------------------

test noise-2.1 {the deck's echo lines parse to every figure} -body {
    dict keys [::staramp::ngspice::parse [echo_text [::staramp::benches::noise $sizes] 1.25] $figures]
} -result [lrange $figures 0 end]

test noise-2.2 {a deck that does not print one of the figures fails, for each figure} -body {
    set deck [::staramp::benches::noise $sizes]
    set failures {}
    foreach figure $figures {
        set text [echo_text [regsub -line "^echo \"$figure = .*\n" $deck {}] 1.25]
        lassign [parse_failure $text] code message
        lappend failures [list $code [string match "*$figure*" $message]]
    }
    lsort -unique $failures
} -result {{{STARAMP NGSPICE MISSING} 1}}

test noise-2.3 {a figure printed as text fails, for each of the four noise terms} -body {
    set text [echo_text [::staramp::benches::noise $sizes] 1.25]
    set failures {}
    foreach figure {vin_uv sampled_uv az_uv amp_uv} {
        foreach garbled [list nan "\$&$figure" {}] {
            lassign [parse_failure [string map [list "$figure = 1.25" "$figure = $garbled"] $text]] \
                code message
            lappend failures [list $code [string match *$figure* $message]]
        }
    }
    lsort -unique $failures
} -result {{{STARAMP NGSPICE GARBLED} 1}}

# ----------------------------------------------------------------------
# Per-device noise summary
# ----------------------------------------------------------------------

# devices of the summary and their models
set summary_devices {
    m1 n m2 p m11 n m12 p m3 n m4 p m7 n m8 p m9 p m10 n m5 p m6 n
    s2 n s3 n s5 n s6 n
}

# the integrated noise vector of one device in one noise plot
proc summary_vector {plot name kind} {
    set model [dict get $::staramp::netlist::models $kind]
    if {[string match s* $name]} {
        return "$plot.onoise_total.m.xsc.x$name.m$model"
    }
    return "$plot.onoise_total.m.xsc.xdut.x$name.m$model"
}

# The bench with each device's noise integrated over the band by ngspice
# and referred to the stage input: phase 2 at load times C_f / C_s and
# phase 1 held charge times (C_s + C_f) / C_s. The integrated plots are
# noise2 and noise4, and the deck saves every vector so that they exist.
proc summary_deck {} {
    set deck [::staramp::benches::noise $::sizes]
    regsub -line {^\.save .*$} $deck {} deck
    set phase2 "noise v(load) vcm $::staramp::benches::noise_band"
    set deck [string map [list "$phase2\n" "$phase2 1\n"] $deck]
    set lines {}
    foreach {name kind} $::summary_devices {
        foreach {phase plot scale} {
            2 noise2 {op1.c_feedback / op1.c_sampled}
            1 noise4 {(op1.c_sampled + op1.c_feedback) / op1.c_sampled}
        } {
            lappend lines "let summary_${phase}_$name = 1e6 * $scale * [summary_vector $plot $name $kind]" \
                "echo \"summary_${phase}_$name = \$&summary_${phase}_$name\""
            if {$name in {m1 m2}} {
                lappend lines \
                    "let flicker_${phase}_$name = 1e6 * $scale * [summary_vector $plot $name $kind].1overf" \
                    "echo \"flicker_${phase}_$name = \$&flicker_${phase}_$name\""
            }
        }
    }
    return [block_deck [string map [list "\n.endc\n" "\n[join $lines \n]\n.endc\n"] $deck]]
}

proc summary_figures {} {
    set figures {}
    foreach {name kind} $::summary_devices {
        foreach phase {2 1} {
            lappend figures summary_${phase}_$name
            if {$name in {m1 m2}} {
                lappend figures flicker_${phase}_$name
            }
        }
    }
    return $figures
}

# Classes of source in uV at the stage input from the summary figures of
# one phase. A device vector that is missing or not a number stops the
# sum, because a source read as zero would pass any class.
variable noise_classes {
    input_thermal {m1 m2}
    input_flicker {m1 m2}
    clamps        {m11 m12}
    stage2        {m3 m4 m7 m8}
    bias          {m9 m10}
    output        {m5 m6}
}
variable phase_switches {2 {s2 s5 s6} 1 {s3}}

proc summary_value {figures key} {
    if {![dict exists $figures $key]} {
        error "summary has no $key"
    }
    set value [dict get $figures $key]
    if {![string is double -strict $value] || $value != $value || $value < 0} {
        error "summary $key = \"$value\" is not a noise figure"
    }
    return $value
}

proc measured_classes {figures phase} {
    set classes {}
    foreach {class names} [concat $::noise_classes [list switches [dict get $::phase_switches $phase]]] {
        set power 0.0
        foreach name $names {
            set total [summary_value $figures summary_${phase}_$name]
            switch -- $class {
                input_thermal {
                    set power [expr {$power + $total ** 2 - [summary_value $figures flicker_${phase}_$name] ** 2}]
                }
                input_flicker {
                    set power [expr {$power + [summary_value $figures flicker_${phase}_$name] ** 2}]
                }
                default {
                    set power [expr {$power + $total ** 2}]
                }
            }
        }
        dict set classes $class [expr {sqrt(max($power, 0.0))}]
    }
    return $classes
}

# measured against hand within a factor either way
proc within_factor {measured hand factor} {
    set ratio [expr {double($measured) / $hand}]
    if {$ratio >= 1.0 / $factor && $ratio <= $factor} {
        return within
    }
    return [format "ngspice %.4g, hand %.4g, ratio %.3f" $measured $hand $ratio]
}

# ----------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------

# ngspice's own integral of the phase 2 noise beside the bench's
proc with_ngspice_total {deck} {
    return [string map [list "\n.endc\n" "
let ngspice_amp_uv = 1e6 * noise2.onoise_total / op1.gain_sample
echo \"ngspice_amp_uv = \$&ngspice_amp_uv\"
.endc
"] $deck]
}

# The runs share one pool: the stand-in with its noise resistor noisy and
# noiseless at 27 C and noiseless at 125 C, and the block at the typical
# corner for the hand checks, with the hold noisy, and settled in a
# transient.
set hand_figures [concat $figures gm_n_us gm_p_us input_pair_uv]
set settled_figures {settled_sum_v settled_out_v settled_supply_ua}
set jobs [list \
    [dict create name stand_in_noisy deck [with_ngspice_total [stand_in_deck $typical 1]] \
        figures [concat $figures ngspice_amp_uv]] \
    [dict create name stand_in_quiet deck [stand_in_deck $typical 0] figures $figures] \
    [dict create name stand_in_hot deck [stand_in_deck $hot 0] figures $figures] \
    [dict create name block deck [hand_deck] figures $hand_figures] \
    [dict create name noisy_hold figures $figures deck \
        [block_deck [regsub -line {^(rhold .*) noisy=0$} [::staramp::benches::noise $sizes] {\1}]]] \
    [dict create name settled deck [settled_deck] figures $settled_figures] \
    [dict create name summary deck [summary_deck] figures [concat $figures [summary_figures]]]]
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

# capacitor sums of one run in farads
proc capacitors {run} {
    return [list [expr {1e-15 * [figure $run c_sampled_ff]}] [expr {1e-15 * [figure $run c_feedback_ff]}]]
}

# k T / C_s + k T C_f / C_s^2 in uV
proc hand_sampled_uv {run corner} {
    lassign [capacitors $run] cs cf
    set kt [expr {$::boltzmann * [kelvin $corner]}]
    return [expr {1e6 * sqrt($kt / $cs + $kt * $cf / $cs ** 2)}]
}

# noise power of the stand-in's resistor alone, in uV^2
proc resistor_power {name} {
    expr {[figure stand_in_noisy $name] ** 2 - [figure stand_in_quiet $name] ** 2}
}

# ----------------------------------------------------------------------
# Stand-in amplifier
# ----------------------------------------------------------------------

# The stand-in is a transconductor of g_m = 100 uS whose input sees the
# 4 k T R of R = 1 MOhm. In phase 2 its loop has beta = C_f / (C_s + C_f)
# and drives C_eff = C_L + C_f C_s / (C_s + C_f), so the noise at the
# output over the noise bandwidth of a single pole, a quarter of its
# crossover g_m beta / C_eff, is k T R g_m / (beta C_eff). In phase 1 the
# loop charges C_s + C_f alone, so the charge held over C_s + C_f carries
# k T R g_m / (C_s + C_f). The noiseless twin takes the switches out. The
# capacitance of the switches at both nodes and the zeros of S1, S4 and
# S6 with their capacitors, above 0.5 GHz against crossovers near 10 MHz,
# move the hand values by about 2 %, so 5 % still catches a lost referral
# of (C_s + C_f) / C_s.
set stand_in {resistance 1e6 gm 100e-6}

test noise-3.1 {amp_uv of the stand-in against k T R g_m / (beta C_eff) by hand} -body {
    lassign [capacitors stand_in_noisy] cs cf
    set kt [expr {$boltzmann * [kelvin $typical]}]
    set beta [expr {$cf / ($cs + $cf)}]
    set effective [expr {$load + $cf * $cs / ($cs + $cf)}]
    set output [expr {$kt * [dict get $stand_in resistance] * [dict get $stand_in gm] / ($beta * $effective)}]
    near [expr {sqrt([resistor_power amp_uv])}] [expr {1e6 * sqrt($output) * $cf / $cs}] 0.05
} -result ok

test noise-3.2 {az_uv of the stand-in against k T R g_m / (C_s + C_f) by hand} -body {
    lassign [capacitors stand_in_noisy] cs cf
    set kt [expr {$boltzmann * [kelvin $typical]}]
    set held [expr {$kt * [dict get $stand_in resistance] * [dict get $stand_in gm] / ($cs + $cf)}]
    near [expr {sqrt([resistor_power az_uv])}] [expr {1e6 * sqrt($held) * ($cs + $cf) / $cs}] 0.05
} -result ok

# The stand-in's spectrum falls smoothly from one pole, where ngspice's
# integral of each source and the bench's trapezoid sum of the spectrum
# must agree.
test noise-3.5 {the trapezoid sum of the spectrum against ngspice's own integral on a smooth spectrum} -body {
    near [figure stand_in_noisy amp_uv] [figure stand_in_noisy ngspice_amp_uv] 1e-3
} -result ok

test noise-3.3 {temp_c reads the temperature of each run} -body {
    list [figure stand_in_quiet temp_c] [figure stand_in_hot temp_c]
} -result {27 125}

# The MIM capacitors have no temperature coefficient, so the sums are the
# same in both runs and the ratio is the square root of the temperatures.
test noise-3.4 {sampled_uv scales as the square root of the temperature} -body {
    set ratio [expr {[figure stand_in_hot sampled_uv] / [figure stand_in_quiet sampled_uv]}]
    list [near [figure stand_in_quiet sampled_uv] [hand_sampled_uv stand_in_quiet $typical] 1e-4] \
        [near [figure stand_in_hot sampled_uv] [hand_sampled_uv stand_in_hot $hot] 1e-4] \
        [near $ratio [expr {sqrt([kelvin $hot] / [kelvin $typical])}] 1e-4]
} -result {ok ok ok}

# ----------------------------------------------------------------------
# Hand checks of the block at the typical corner
# ----------------------------------------------------------------------

test noise-4.1 {sampled_uv against k T / C_s and k T C_f / C_s^2 by hand} -body {
    list [figure block c_sampled_ff] [figure block c_feedback_ff] \
        [near [figure block sampled_uv] [hand_sampled_uv block $typical] 1e-4]
} -result {512 256 ok}

# Equation 3.6 of "Ring amplifiers for high speed pipeline assisted SAR
# ADCs", in the form of the hand analysis: the input inverter's density
# 4 k T (gamma_n g_mn + gamma_p g_mp) / g_m,in^2, over beta^2, over the
# noise bandwidth of the closed loop, a quarter of its crossover, and
# referred to the input by C_s / C_f. The g_m come from the run, gamma
# from the fits, beta and the crossover from the hand analysis.
set hand [::staramp::hand::analyse $spec $sizes [::staramp::devices::corner_fits $fits tt]]

proc equation_3_6_uv {run} {
    set stage1 [dict get $::hand stage1]
    set gmn [expr {1e-6 * [figure $run gm_n_us]}]
    set gmp [expr {1e-6 * [figure $run gm_p_us]}]
    set kt [expr {$::boltzmann * [kelvin $::typical]}]
    set density [expr {4.0 * $kt * ([dict get $stage1 gamma_n] * $gmn \
        + [dict get $stage1 gamma_p] * $gmp) / ($gmn + $gmp) ** 2}]
    set output [expr {$density / [dict get $::hand beta] ** 2 * [dict get $::hand crossover_phase2] / 4.0}]
    lassign [capacitors $run] cs cf
    return [expr {1e6 * sqrt($output) * $cf / $cs}]
}

proc within {measured hand low high} {
    set ratio [expr {double($measured) / $hand}]
    expr {$ratio >= $low && $ratio <= $high ? "within" : [format "bench %.4g, hand %.4g, ratio %.3f" $measured $hand $ratio]}
}

# Equation 3.6 holds only the thermal noise of M1 and M2, which noise-4.3
# checks. amp_uv carries every source of the stage, which the full hand
# formula counts.
test noise-4.2 {amp_uv against the hand formula of every source} -body {
    within [figure block amp_uv] [expr {1e6 * [dict get $hand noise_amplifier]}] [expr {1 / 1.3}] 1.3
} -result within

test noise-4.3 {the thermal noise of M1 and M2 in amp_uv against equation 3.6} -body {
    within [figure block input_pair_uv] [equation_3_6_uv block] [expr {1 / 1.3}] 1.3
} -result within

# The phase 1 loop crosses over far above the corner of S1 and S4 with
# their capacitors, so the held charge keeps nearly their whole k T / C,
# which sampled_uv counts instead. The bound is that of the hand analysis
# test for the kT/C of one switch on its array.
test noise-4.4 {the part of S1 and S4 in the held charge against k T / C by hand} -body {
    within [figure block az_switch_uv] [hand_sampled_uv block $typical] [expr {1 / 1.3}] 1.3
} -result within

# ----------------------------------------------------------------------
# Classes of source against the per-device summary
# ----------------------------------------------------------------------

proc summary_classes {phase} {
    set result [dict get $::results summary]
    if {[dict get $result status] ne "ok"} {
        error "run summary failed: [dict get $result reason]"
    }
    return [measured_classes [dict get $result figures] $phase]
}

proc hand_classes {phase} {
    set key [dict get {2 noise_amplifier_classes 1 noise_autozero_classes} $phase]
    set classes {}
    dict for {class value} [dict get $::hand $key] {
        dict set classes $class [expr {1e6 * $value}]
    }
    return $classes
}

set case 0
foreach {phase label} {2 "phase 2" 1 "phase 1, held by the auto-zero"} {
    foreach class {input_thermal input_flicker clamps stage2 bias switches output} {
        incr case
        test noise-6.$case "$label: $class against the per-device summary" -body {
            within_factor [dict get [summary_classes $phase] $class] [dict get [hand_classes $phase] $class] 1.3
        } -result within
    }
}

test noise-6.15 {the summary's phase 2 classes add up to amp_uv} -body {
    set power 0.0
    dict for {class value} [summary_classes 2] {
        set power [expr {$power + $value ** 2}]
    }
    near [expr {sqrt($power)}] [figure summary amp_uv] 0.01
} -result ok

test noise-6.16 {az_uv against the hand formula of every source} -body {
    within [figure block az_uv] [expr {1e6 * [dict get $hand noise_autozero]}] [expr {1 / 1.3}] 1.3
} -result within

test noise-6.17 {a value 1.31 times the hand value is refused, 1.29 times accepted, either way} -body {
    list [within_factor 1.31 1.0 1.3] [within_factor 1.29 1.0 1.3] \
        [within_factor 1.0 1.31 1.3] [within_factor 1.0 1.29 1.3]
} -result {{ngspice 1.31, hand 1, ratio 1.310} within {ngspice 1, hand 1.31, ratio 0.763} within}

# a summary whose device vectors each read as text, nothing, or go missing
proc damaged_summary {phase damage} {
    set figures [dict get $::results summary figures]
    set failures {}
    foreach {name kind} $::summary_devices {
        set key summary_${phase}_$name
        if {[string match s* $name] && $name ni [dict get $::phase_switches $phase]} {
            continue
        }
        set broken $figures
        if {$damage eq "missing"} {
            dict unset broken $key
        } else {
            dict set broken $key $damage
        }
        if {![catch {measured_classes $broken $phase} message]} {
            lappend failures "$key read as [dict get [measured_classes $broken $phase] input_thermal]"
        } elseif {![string match "*$key*" $message]} {
            lappend failures $message
        }
    }
    return $failures
}

test noise-6.19 {a missing or garbled device vector fails the class sum, never reads as zero} -body {
    set failures {}
    foreach phase {2 1} {
        foreach damage {missing nan {} -1 {$&summary}} {
            lappend failures {*}[damaged_summary $phase $damage]
        }
    }
    set failures
} -result {}

test noise-6.20 {the summary deck's echo lines fail to parse with a device vector missing} -body {
    set deck [summary_deck]
    set text [echo_text [regsub -line {^echo "summary_2_m10 = .*\n} $deck {}] 1.25]
    lassign [parse_failure_with $text [concat $figures [summary_figures]]] code message
    list $code [string match *summary_2_m10* $message]
} -result {{STARAMP NGSPICE MISSING} 1}

# ----------------------------------------------------------------------
# Held operating point
# ----------------------------------------------------------------------

# The amplifier holds its input at the trip point in the noise bench and
# at the end of the settled phase 2, so v(sum) agrees within 10 uV. The
# hold carries the gmin current of the three junctions of S3 and its
# dummy on the summing node, which puts out above sum by 3 gmin V_sum R,
# 2.5 uV, where the transient keeps out within the charge of S3, 0.3 mV
# in the static budget, of sum. The supply current agrees within 1 %.
test noise-5.1 {the held point of phase 2 against the end of a settled 100 ns phase 2} -body {
    set offset [expr {3 * $gmin * [figure block trip_v] * $hold}]
    set moved [expr {[figure block out_v] - [figure settled settled_out_v]}]
    list [expr {abs([figure block trip_v] - [figure settled settled_sum_v]) < 10e-6}] \
        [expr {abs($moved - $offset) < 0.3e-3}] \
        [near [figure block supply_ua] [figure settled settled_supply_ua] 0.01]
} -result {1 1 ok}

# S3 closes the same loop in phase 1 beside the hold, so a false
# operating point of either phase shows as a difference.
test noise-5.2 {the summing node of phase 1 rests at the trip point of phase 2} -body {
    expr {abs([figure block az_level_v] - [figure block trip_v]) < 10e-6}
} -result 1

# A noisy hold puts its current noise 4 k T / R through C_f, so out
# carries 4 k T R f_h (pi / 2 - atan(f_low / f_h)) from the bottom of the
# band, with f_h = 1 / (2 pi R C_f), 0.62 MHz for 1 MOhm. From fclk / 3
# that is about 10 uV at the input, which adds 0.1 uV to the typical
# corner's total in power. The bench's hold is noiseless, so it adds
# nothing. In phase 1 the hold sits beside the closed S3, whose kilohms
# take its noise current, so az_uv moves by less than 1 uV.
proc hold_uv {band_low} {
    lassign [capacitors block] cs cf
    set kt [expr {$::boltzmann * [kelvin $::typical]}]
    set corner [expr {1 / (2 * acos(-1) * $::hold * $cf)}]
    set output [expr {4 * $kt * $::hold * $corner * (acos(0) - atan($band_low / $corner))}]
    return [expr {1e6 * sqrt($output) * $cf / $cs}]
}

test noise-5.3 {a noisy hold adds its hand value to amp_uv, and a tenth of a microvolt to the total} -body {
    set added [expr {[figure noisy_hold amp_uv] ** 2 - [figure block amp_uv] ** 2}]
    set moved [expr {sqrt([figure block vin_uv] ** 2 + [hold_uv $band_low] ** 2) - [figure block vin_uv]}]
    list [within [expr {sqrt($added)}] [hold_uv $band_low] 0.7 1.3] \
        [expr {abs([figure noisy_hold az_uv] - [figure block az_uv]) < 1.0}] \
        [expr {$moved < 0.2}]
} -result {within 1 1}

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
