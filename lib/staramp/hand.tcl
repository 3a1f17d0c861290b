# ----------------------------------------------------------------------
# hand.tcl            hand analysis of the ring amplifier
# ----------------------------------------------------------------------

package require Tcl 8.6
package provide staramp::hand 1.0
package require staramp::devices
package require staramp::netlist

namespace eval ::staramp::hand {
    namespace export analyse noise_budget input_width table

    variable boltzmann 1.380649e-23

    # Shares of the noise row. The three terms of the amplifier and the
    # sampling switches take 87 % of the limit in rms, which leaves room
    # for the low-capacitance corners that the fits do not hold.
    variable noise_share 0.872

    # Share of the channel charge of S3 that goes to the summing node when
    # it opens, before its dummy takes its own back, as recorded with the
    # hand sizes. The large summing node takes more than half.
    variable injection_share 0.58

    variable device_types {
        M1 nfet M2 pfet M11 nfet M12 pfet M3 nfet M4 pfet
        M5 pfet M6 nfet M7 nfet M8 pfet M9 pfet M10 nfet
    }
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# fitted device and total width of one block device
proc ::staramp::hand::part {sizes corner_fits name} {
    variable device_types
    set size [::staramp::netlist::device_size $sizes $name]
    set device [::staramp::devices::transistor $corner_fits \
        [dict get $device_types $name] [dict get $size l]]
    set width [expr {[dict get $size w] * [dict get $size mult]}]
    return [list $device $width]
}

proc ::staramp::hand::parallel {args} {
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + 1.0 / $value}]
    }
    return [expr {1.0 / $sum}]
}

# Root of a rising function between low and high, by bisection. A current
# that no gate drive reaches counts as above the root.
proc ::staramp::hand::solve {function low high {logarithmic 0}} {
    if {[evaluate $function $low] > 0 || [evaluate $function $high] < 0} {
        return ""
    }
    if {$logarithmic} {
        set tolerance 1e-9
    } else {
        set tolerance [expr {1e-9 * ($high - $low)}]
    }
    return [::staramp::devices::bisect [list ::staramp::hand::evaluate $function] \
        $low $high $tolerance $logarithmic]
}

proc ::staramp::hand::evaluate {function x} {
    if {[catch {{*}$function $x} value]} {
        if {[string match "current * needs more than *" $value]} {
            return 1.0
        }
        return -code error $value
    }
    return $value
}

# ----------------------------------------------------------------------
# Stage 1 with its clamp devices
# ----------------------------------------------------------------------

# V_GS1 + V_SG2 + I (R11 + R12) = vdd, with M11 and M12 in triode
proc ::staramp::hand::stage1 {sizes corner_fits} {
    set vdd [dict get $corner_fits vdd]
    lassign [part $sizes $corner_fits M1]  n  wn
    lassign [part $sizes $corner_fits M2]  p  wp
    lassign [part $sizes $corner_fits M11] cn wcn
    lassign [part $sizes $corner_fits M12] cp wcp
    set rn [expr {1.0 / [::staramp::devices::triode_conductance $cn $vdd $wcn]}]
    set rp [expr {1.0 / [::staramp::devices::triode_conductance $cp $vdd $wcp]}]

    set balance [list apply {{n wn p wp rn rp vdd current} {
        expr {[::staramp::devices::vgs_for $n $current $wn] \
            + [::staramp::devices::vgs_for $p $current $wp] \
            + $current * ($rn + $rp) - $vdd}
    }} $n $wn $p $wp $rn $rp $vdd]
    set current [solve $balance 1e-12 1e-2 1]
    if {$current eq ""} {
        error "stage 1 has no balance point at vdd = $vdd V"
    }

    set vgsn [::staramp::devices::vgs_for $n $current $wn]
    set vsgp [::staramp::devices::vgs_for $p $current $wp]
    set gmn [::staramp::devices::gm $n $vgsn $wn]
    set gmp [::staramp::devices::gm $p $vsgp $wp]
    set ron [expr {[::staramp::devices::early $n $vgsn] / $current}]
    set rop [expr {[::staramp::devices::early $p $vsgp] / $current}]

    # source degeneration by the clamps
    set gm_total [expr {$gmn / (1.0 + $gmn * $rn) + $gmp / (1.0 + $gmp * $rp)}]
    set output [parallel [expr {$ron * (1.0 + $gmn * $rn)}] [expr {$rop * (1.0 + $gmp * $rp)}]]

    return [dict create \
        current $current trip [expr {$vgsn + $current * $rn}] \
        gm_n $gmn gm_p $gmp gm_in [expr {$gmn + $gmp}] \
        gamma_n [::staramp::devices::gamma $n] gamma_p [::staramp::devices::gamma $p] \
        clamp_n $rn clamp_p $rp output $output gain [expr {$gm_total * $output}] \
        cgg [expr {[::staramp::devices::gate_capacitance $n $wn] \
            + [::staramp::devices::gate_capacitance $p $wp]}] \
        cgd [expr {[::staramp::devices::gate_drain_capacitance $n $wn] \
            + [::staramp::devices::gate_drain_capacitance $p $wp]}]]
}

# ----------------------------------------------------------------------
# Bias branch, stage 2 and the output stage
# ----------------------------------------------------------------------

proc ::staramp::hand::segment {sizes corner_fits} {
    set segment [dict get $sizes segment]
    return [::staramp::devices::resistance $corner_fits [dict get $segment w] [dict get $segment l]]
}

# I_b = (vdd - V_SG9 - V_GS10) / R_b
proc ::staramp::hand::bias {sizes corner_fits} {
    set vdd [dict get $corner_fits vdd]
    lassign [part $sizes $corner_fits M9]  p9  w9
    lassign [part $sizes $corner_fits M10] n10 w10
    set rb [expr {[dict get $sizes rb_segments] * [segment $sizes $corner_fits]}]

    set balance [list apply {{p9 w9 n10 w10 rb vdd current} {
        expr {[::staramp::devices::vgs_for $p9 $current $w9 diode] \
            + [::staramp::devices::vgs_for $n10 $current $w10 diode] \
            + $current * $rb - $vdd}
    }} $p9 $w9 $n10 $w10 $rb $vdd]
    set current [solve $balance 1e-12 1e-2 1]
    if {$current eq ""} {
        error "bias branch has no solution at vdd = $vdd V"
    }
    set vsg9  [::staramp::devices::vgs_for $p9 $current $w9 diode]
    set vgs10 [::staramp::devices::vgs_for $n10 $current $w10 diode]
    return [dict create current $current rb $rb vsg9 $vsg9 vgs10 $vgs10 \
        gm9  [::staramp::devices::gm $p9 $vsg9 $w9 $vsg9] \
        gm10 [::staramp::devices::gm $n10 $vgs10 $w10 $vgs10] \
        gds9  [::staramp::devices::gds $p9 $vsg9 $w9 $vsg9] \
        gds10 [::staramp::devices::gds $n10 $vgs10 $w10 $vgs10]]
}

# The tails M7 and M8 mirror m I_b, and what is left of vdd after V_GS3
# and V_SG4 is shared between their drains, so the Early voltage of the
# short tails sets I2 below m I_b when that headroom is small.
proc ::staramp::hand::stage2 {sizes corner_fits bias} {
    set vdd [dict get $corner_fits vdd]
    lassign [part $sizes $corner_fits M3] n3 w3
    lassign [part $sizes $corner_fits M4] p4 w4
    lassign [part $sizes $corner_fits M7] n7 w7
    lassign [part $sizes $corner_fits M8] p8 w8
    set vgs10 [dict get $bias vgs10]
    set vsg9 [dict get $bias vsg9]
    set ideal [expr {[dict get $sizes m] * [dict get $bias current]}]

    set balance [list apply {{n3 w3 p4 w4 n7 w7 p8 w8 vgs10 vsg9 vdd current} {
        set headroom [expr {$vdd - [::staramp::devices::vgs_for $n3 $current $w3] \
            - [::staramp::devices::vgs_for $p4 $current $w4]}]
        if {$headroom <= 0} {
            return 1.0
        }
        set vds7 [::staramp::devices::vds_for $n7 $vgs10 $current $w7 $vdd]
        set vsd8 [::staramp::devices::vds_for $p8 $vsg9 $current $w8 $vdd]
        if {$vds7 eq "" || $vsd8 eq ""} {
            return 1.0
        }
        expr {$vds7 + $vsd8 - $headroom}
    }} $n3 $w3 $p4 $w4 $n7 $w7 $p8 $w8 $vgs10 $vsg9 $vdd]
    set current [solve $balance 1e-12 [expr {4.0 * $ideal}] 1]
    if {$current eq ""} {
        error "stage 2 has no balance point at vdd = $vdd V"
    }

    set vgs3 [::staramp::devices::vgs_for $n3 $current $w3]
    set vsg4 [::staramp::devices::vgs_for $p4 $current $w4]
    set vds7 [::staramp::devices::vds_for $n7 $vgs10 $current $w7 $vdd]
    set vsd8 [::staramp::devices::vds_for $p8 $vsg9 $current $w8 $vdd]
    set rdz [expr {[::staramp::netlist::dead_zone_segments $sizes] * [segment $sizes $corner_fits]}]

    # each side an inverter device degenerated by its tail
    set sides {}
    foreach {device width vgs tail tail_width tail_vgs tail_vds} [list \
            $n3 $w3 $vgs3 $n7 $w7 $vgs10 $vds7 \
            $p4 $w4 $vsg4 $p8 $w8 $vsg9 $vsd8] {
        set gm [::staramp::devices::gm $device $vgs $width]
        set ro [expr {[::staramp::devices::early $device $vgs] / $current}]
        set rtail [expr {1.0 / [::staramp::devices::gds $tail $tail_vgs $tail_width $tail_vds]}]
        lappend sides [expr {$gm / (1.0 + $gm * $rtail + $rtail / $ro)}] \
            [expr {$ro * (1.0 + $gm * $rtail) + $rtail}] $gm [expr {1.0 / $ro}] \
            [::staramp::devices::gm $tail $tail_vgs $tail_width $tail_vds] [expr {1.0 / $rtail}]
    }
    lassign $sides gmn rn gm3 gds3 gm7 gds7 gmp rp gm4 gds4 gm8 gds8
    set output [parallel $rn $rp]

    return [dict create current $current ideal $ideal vds7 $vds7 vsd8 $vsd8 \
        vgs3 $vgs3 vsg4 $vsg4 rdz $rdz dead_zone [expr {$current * $rdz}] \
        gm3 $gm3 gm4 $gm4 gds3 $gds3 gds4 $gds4 gm7 $gm7 gm8 $gm8 gds7 $gds7 gds8 $gds8 \
        output $output gain [expr {($gmn + $gmp) * $output}]]
}

# pole of the output gates vp and vn
proc ::staramp::hand::gate_pole {stage2 stage3} {
    set capacitance [expr {[dict get $stage3 gate_p] + [dict get $stage3 gate_n] \
        + [dict get $stage3 miller] * (1.0 + [dict get $stage3 gain])}]
    return [expr {1.0 / ([dict get $stage2 output] * $capacitance)}]
}

# V_SG5 + V_GS6 = vdd - V_dz with the output at the auto-zero level
proc ::staramp::hand::output_stage {sizes corner_fits stage2 level} {
    set vdd [dict get $corner_fits vdd]
    lassign [part $sizes $corner_fits M5] p5 w5
    lassign [part $sizes $corner_fits M6] n6 w6
    set drive [expr {$vdd - [dict get $stage2 dead_zone]}]
    set vsd5 [expr {$vdd - $level}]

    set balance [list apply {{p5 w5 n6 w6 vsd5 vds6 drive current} {
        expr {[::staramp::devices::vgs_for $p5 $current $w5 $vsd5] \
            + [::staramp::devices::vgs_for $n6 $current $w6 $vds6] - $drive}
    }} $p5 $w5 $n6 $w6 $vsd5 $level $drive]
    set current [solve $balance 1e-12 1e-2 1]
    if {$current eq ""} {
        error "output stage has no balance point at vdd = $vdd V"
    }
    set vsg5 [::staramp::devices::vgs_for $p5 $current $w5 $vsd5]
    set vgs6 [::staramp::devices::vgs_for $n6 $current $w6 $level]
    set gm5 [::staramp::devices::gm $p5 $vsg5 $w5 $vsd5]
    set gm6 [::staramp::devices::gm $n6 $vgs6 $w6 $level]
    set output [parallel \
        [expr {1.0 / [::staramp::devices::gds $p5 $vsg5 $w5 $vsd5]}] \
        [expr {1.0 / [::staramp::devices::gds $n6 $vgs6 $w6 $level]}]]

    # slewing: one output device with its full gate drive
    set slew_up   [::staramp::devices::current $p5 $vdd $w5 [expr {$vdd / 2.0}]]
    set slew_down [::staramp::devices::current $n6 $vdd $w6 [expr {$vdd / 2.0}]]
    return [dict create current $current vsg5 $vsg5 vgs6 $vgs6 \
        gm5 $gm5 gm6 $gm6 gm_out [expr {$gm5 + $gm6}] output $output \
        gain [expr {($gm5 + $gm6) * $output}] \
        slew_up $slew_up slew_down $slew_down \
        gate_p [::staramp::devices::gate_capacitance $p5 $w5] \
        gate_n [::staramp::devices::gate_capacitance $n6 $w6] \
        miller [expr {[::staramp::devices::gate_drain_capacitance $p5 $w5] \
            + [::staramp::devices::gate_drain_capacitance $n6 $w6]}] \
        vt_p [dict get $p5 vt] vt_n [dict get $n6 vt]]
}

# integral of the drain current over the gate drive from low to high
proc ::staramp::hand::ramp_charge {device w low high vds} {
    set steps 64
    set step [expr {($high - $low) / $steps}]
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set weight [expr {$i == 0 || $i == $steps ? 0.5 : 1.0}]
        set vgs [expr {$low + $i * $step}]
        set sum [expr {$sum + $weight * [::staramp::devices::current $device $vgs $w $vds]}]
    }
    return [expr {$sum * $step}]
}

# ----------------------------------------------------------------------
# Noise of every source
# ----------------------------------------------------------------------

# complex numbers as {real imaginary}
proc ::staramp::hand::complex_add {args} {
    set real 0.0
    set imaginary 0.0
    foreach value $args {
        lassign $value a b
        set real [expr {$real + $a}]
        set imaginary [expr {$imaginary + $b}]
    }
    return [list $real $imaginary]
}

proc ::staramp::hand::complex_multiply {args} {
    set real 1.0
    set imaginary 0.0
    foreach value $args {
        lassign $value a b
        set next [expr {$real * $a - $imaginary * $b}]
        set imaginary [expr {$real * $b + $imaginary * $a}]
        set real $next
    }
    return [list $real $imaginary]
}

proc ::staramp::hand::complex_inverse {value} {
    lassign $value a b
    set magnitude [expr {$a * $a + $b * $b}]
    return [list [expr {$a / $magnitude}] [expr {-$b / $magnitude}]]
}

proc ::staramp::hand::complex_divide {numerator denominator} {
    return [complex_multiply $numerator [complex_inverse $denominator]]
}

proc ::staramp::hand::complex_power {value} {
    lassign $value a b
    return [expr {$a * $a + $b * $b}]
}

# conductance in parallel with a capacitance at omega
proc ::staramp::hand::admittance {conductance capacitance omega} {
    return [list $conductance [expr {$omega * $capacitance}]]
}

# resistance in series with a capacitance at omega, as an admittance
proc ::staramp::hand::series_admittance {resistance capacitance omega} {
    return [complex_inverse [list $resistance [expr {-1.0 / ($omega * $capacitance)}]]]
}

# zero-bias junction of one diffusion of a block device, side s or d
proc ::staramp::hand::diffusion {sizes corner_fits name side} {
    variable device_types
    set size [::staramp::netlist::device_size $sizes $name]
    set junctions [::staramp::netlist::junctions $size]
    return [expr {[dict get $size mult] * [::staramp::devices::junction_capacitance $corner_fits \
        [dict get $device_types $name] [dict get $junctions a$side] [dict get $junctions p$side] \
        [dict get $size w]]}]
}

proc ::staramp::hand::overlap {sizes corner_fits name} {
    lassign [part $sizes $corner_fits $name] device width
    return [::staramp::devices::overlap_capacitance $device $width]
}

proc ::staramp::hand::gate {sizes corner_fits name} {
    lassign [part $sizes $corner_fits $name] device width
    return [::staramp::devices::gate_capacitance $device $width]
}

# small-signal network of the noise analysis at one corner
proc ::staramp::hand::noise_network {sizes corner_fits parts} {
    variable boltzmann
    dict with parts {}
    set kt [expr {$boltzmann * ([dict get $corner_fits temp] + 273.15)}]

    # devices: small-signal g_m, channel noise factor, fit and width
    set devices {}
    foreach {name gm} [list \
            M1 [dict get $stage1 gm_n] M2 [dict get $stage1 gm_p] \
            M3 [dict get $stage2 gm3] M4 [dict get $stage2 gm4] \
            M7 [dict get $stage2 gm7] M8 [dict get $stage2 gm8] \
            M9 [dict get $bias gm9] M10 [dict get $bias gm10] \
            M5 [dict get $stage3 gm5] M6 [dict get $stage3 gm6]] {
        lassign [part $sizes $corner_fits $name] device width
        dict set devices $name [dict create gm $gm device $device width $width]
    }

    # stage 1, its clamps and the node a
    set clamp_n [dict get $stage1 clamp_n]
    set clamp_p [dict get $stage1 clamp_p]
    set gm_n [dict get $stage1 gm_n]
    set gm_p [dict get $stage1 gm_p]
    set node_a [expr {[gate $sizes $corner_fits M3] + [gate $sizes $corner_fits M4] \
        + [diffusion $sizes $corner_fits M1 d] + [diffusion $sizes $corner_fits M2 d] \
        + [overlap $sizes $corner_fits M1] + [overlap $sizes $corner_fits M2] \
        + [overlap $sizes $corner_fits M3] + [overlap $sizes $corner_fits M4]}]

    # Tail nodes. The overlap of each tail couples its drain to a gate
    # line whose own impedance it sees, so it enters at each frequency.
    set tail_n [expr {[diffusion $sizes $corner_fits M7 d] + [diffusion $sizes $corner_fits M3 s]}]
    set tail_p [expr {[diffusion $sizes $corner_fits M8 d] + [diffusion $sizes $corner_fits M4 s]}]

    # output gates vp and vn, the overlaps of M5 and M6 twice for their Miller part
    set node_2 [expr {[gate $sizes $corner_fits M5] + [gate $sizes $corner_fits M6] \
        + [diffusion $sizes $corner_fits M3 d] + [diffusion $sizes $corner_fits M4 d] \
        + [overlap $sizes $corner_fits M3] + [overlap $sizes $corner_fits M4] \
        + [overlap $sizes $corner_fits M5] + [overlap $sizes $corner_fits M6]}]

    set node_out [expr {[diffusion $sizes $corner_fits M5 d] + [diffusion $sizes $corner_fits M6 d] \
        + [overlap $sizes $corner_fits M5] + [overlap $sizes $corner_fits M6]}]

    # bias lines, each a diode node that drives the tail gates
    set lines [dict create \
        bn [dict create conductance [expr {[dict get $bias gm10] + [dict get $bias gds10]}] \
            diode [gate $sizes $corner_fits M10] tails [gate $sizes $corner_fits M7]] \
        bp [dict create conductance [expr {[dict get $bias gm9] + [dict get $bias gds9]}] \
            diode [gate $sizes $corner_fits M9] tails [gate $sizes $corner_fits M8]]]

    set switches {}
    foreach name {S1 S2 S3 S4 S5 S6} {
        dict set switches $name [switch_resistance $sizes $corner_fits $name]
    }

    return [dict create kt $kt devices $devices \
        gm_n $gm_n gm_p $gm_p clamp_n $clamp_n clamp_p $clamp_p \
        g_n1 [expr {$gm_n / (1.0 + $gm_n * $clamp_n)}] g_p1 [expr {$gm_p / (1.0 + $gm_p * $clamp_p)}] \
        output_1 [dict get $stage1 output] node_a $node_a \
        gm3 [dict get $stage2 gm3] gds3 [dict get $stage2 gds3] \
        gm4 [dict get $stage2 gm4] gds4 [dict get $stage2 gds4] \
        gm7 [dict get $stage2 gm7] gds7 [dict get $stage2 gds7] \
        gm8 [dict get $stage2 gm8] gds8 [dict get $stage2 gds8] \
        tail_n $tail_n tail_p $tail_p \
        overlap_7 [overlap $sizes $corner_fits M7] overlap_8 [overlap $sizes $corner_fits M8] \
        output_2 [dict get $stage2 output] node_2 $node_2 \
        rb [dict get $bias rb] lines $lines \
        gm_out [dict get $stage3 gm_out] output_3 [dict get $stage3 output] node_out $node_out \
        switches $switches cs $cs cf $cf cin $cin cl $cl]
}

# Node voltages of out and the summing node from a 2 by 2 admittance
# matrix {a11 a12 a21 a22} and the currents driven into each node.
proc ::staramp::hand::solve_nodes {matrix out sum} {
    lassign $matrix a11 a12 a21 a22
    set determinant [complex_add [complex_multiply $a11 $a22] \
        [complex_multiply {-1.0 0.0} $a12 $a21]]
    set v_out [complex_divide [complex_add [complex_multiply $out $a22] \
        [complex_multiply {-1.0 0.0} $a12 $sum]] $determinant]
    set v_sum [complex_divide [complex_add [complex_multiply $a11 $sum] \
        [complex_multiply {-1.0 0.0} $a21 $out]] $determinant]
    return [list $v_out $v_sum]
}

# drain noise current density of one device at f, thermal and flicker
proc ::staramp::hand::drain_noise {network name frequency} {
    set entry [dict get $network devices $name]
    dict with entry {}
    set thermal [expr {4.0 * [dict get $network kt] * [::staramp::devices::gamma $device] * $gm}]
    set flicker [expr {$gm ** 2 * [::staramp::devices::flicker $device $width $frequency]}]
    return [list $thermal $flicker]
}

# Admittance of a diode node with the tail gates on it, the transfer from
# the diode to the gates (one, as they share the node), and the impedance
# that the gates see, given the admittance that R_b adds to the node.
proc ::staramp::hand::bias_line {line omega through_rb} {
    dict with line {}
    set node [complex_add [admittance $conductance [expr {$diode + $tails}] $omega] $through_rb]
    return [list $node {1.0 0.0} [complex_inverse $node]]
}

# Noise power densities at f of each class, referred to the stage input,
# in phase 2 (at load times C_f / C_s) and in phase 1 (charge held on the
# summing node times (C_s + C_f) / C_s).
proc ::staramp::hand::noise_point {network frequency} {
    dict with network {}
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set j [list 0.0 $omega]
    set four_kt [expr {4.0 * $kt}]

    # stage 1
    set g1 [expr {$g_n1 + $g_p1}]
    set a1 [complex_multiply [list $g1 0.0] [complex_inverse [admittance [expr {1.0 / $output_1}] $node_a $omega]]]

    # bias lines, each seen through R_b from the other diode
    set lone_n [admittance [dict get $lines bn conductance] [dict get $lines bn diode] $omega]
    set lone_p [admittance [dict get $lines bp conductance] [dict get $lines bp diode] $omega]
    set rb_n [complex_inverse [complex_add [list $rb 0.0] [complex_inverse $lone_p]]]
    set rb_p [complex_inverse [complex_add [list $rb 0.0] [complex_inverse $lone_n]]]
    lassign [bias_line [dict get $lines bn] $omega $rb_n] node_bn gate_bn seen_bn
    lassign [bias_line [dict get $lines bp] $omega $rb_p] node_bp gate_bp seen_bp
    set across_n [complex_inverse [complex_add {1.0 0.0} [complex_multiply [list $rb 0.0] $lone_p]]]
    set across_p [complex_inverse [complex_add {1.0 0.0} [complex_multiply [list $rb 0.0] $lone_n]]]

    # tail nodes with the Miller part of the tails' overlap
    set miller_n [complex_add {1.0 0.0} [complex_multiply [list $gm7 0.0] $seen_bn]]
    set miller_p [complex_add {1.0 0.0} [complex_multiply [list $gm8 0.0] $seen_bp]]
    set y_n [complex_add [admittance $gds7 $tail_n $omega] [complex_multiply $j [list $overlap_7 0.0] $miller_n]]
    set y_p [complex_add [admittance $gds8 $tail_p $omega] [complex_multiply $j [list $overlap_8 0.0] $miller_p]]
    set d_n [complex_add [list [expr {$gm3 + $gds3}] 0.0] $y_n]
    set d_p [complex_add [list [expr {$gm4 + $gds4}] 0.0] $y_p]
    set gm2 [complex_add [complex_divide [complex_multiply [list $gm3 0.0] $y_n] $d_n] \
        [complex_divide [complex_multiply [list $gm4 0.0] $y_p] $d_p]]
    set through_n [complex_divide [list [expr {$gm3 + $gds3}] 0.0] $d_n]
    set through_p [complex_divide [list [expr {$gm4 + $gds4}] 0.0] $d_p]
    set z2 [complex_inverse [admittance [expr {1.0 / $output_2}] $node_2 $omega]]
    set to_input [complex_inverse [complex_multiply $a1 $gm2]]
    set forward [complex_multiply $a1 $gm2 $z2 [list $gm_out 0.0]]

    # phase 2: feedback through S5 and C_f, load through S6
    set array_2 [series_admittance [dict get $switches S2] $cs $omega]
    set sum_2 [complex_add [list 0.0 [expr {$omega * $cin}]] $array_2]
    set feedback [series_admittance [dict get $switches S5] $cf $omega]
    set load [series_admittance [dict get $switches S6] $cl $omega]
    set on_load [complex_divide $load [list 0.0 [expr {$omega * $cl}]]]
    set refer_2 [list [expr {$cf / $cs}] 0.0]
    set out_node [admittance [expr {1.0 / $output_3}] $node_out $omega]
    set phase_2 [list \
        [complex_add $out_node $feedback $load] \
        [complex_add $forward [complex_multiply {-1.0 0.0} $feedback]] \
        $feedback [complex_multiply {-1.0 0.0} [complex_add $feedback $sum_2]]]
    set minus_forward [complex_multiply {-1.0 0.0} $forward]
    set minus_feedback [complex_multiply {-1.0 0.0} $feedback]
    set at_load [list apply {{solution v6 on_load refer} {
        ::staramp::hand::complex_multiply [::staramp::hand::complex_add [lindex $solution 0] $v6] \
            $on_load $refer
    }}]
    set from_input_2 [{*}$at_load [solve_nodes $phase_2 $minus_forward {0.0 0.0}] {0.0 0.0} $on_load $refer_2]
    set from_out_2 [{*}$at_load [solve_nodes $phase_2 {1.0 0.0} {0.0 0.0}] {0.0 0.0} $on_load $refer_2]
    set s2 [{*}$at_load [solve_nodes $phase_2 {0.0 0.0} [complex_multiply {-1.0 0.0} $array_2]] \
        {0.0 0.0} $on_load $refer_2]
    set s5 [{*}$at_load [solve_nodes $phase_2 $minus_feedback $minus_feedback] {0.0 0.0} $on_load $refer_2]
    set s6 [{*}$at_load [solve_nodes $phase_2 [complex_multiply {-1.0 0.0} $load] {0.0 0.0}] \
        {1.0 0.0} $on_load $refer_2]

    # phase 1: S3 from out to the summing node, the arrays on S1 and S4
    set array_s [series_admittance [dict get $switches S1] $cs $omega]
    set array_f [series_admittance [dict get $switches S4] $cf $omega]
    set sum_1 [complex_add [list 0.0 [expr {$omega * $cin}]] $array_s $array_f]
    set closing [list [expr {1.0 / [dict get $switches S3]}] 0.0]
    set minus_closing [complex_multiply {-1.0 0.0} $closing]
    set phase_1 [list \
        [complex_add $out_node $closing] \
        [complex_add $forward $minus_closing] \
        $closing [complex_multiply {-1.0 0.0} [complex_add $closing $sum_1]]]
    set held [complex_divide [complex_add $array_s $array_f] [list 0.0 [expr {$omega * $cs}]]]
    set from_input_1 [complex_multiply [lindex [solve_nodes $phase_1 $minus_forward {0.0 0.0}] 1] $held]
    set from_out_1 [complex_multiply [lindex [solve_nodes $phase_1 {1.0 0.0} {0.0 0.0}] 1] $held]
    set s3 [complex_multiply [lindex [solve_nodes $phase_1 $minus_closing $minus_closing] 1] $held]

    # transfers of each injection point to the stage input, both phases
    set gain_2 [complex_power $from_input_2]
    set gain_1 [complex_power $from_input_1]
    set out_gain_2 [complex_power $from_out_2]
    set out_gain_1 [complex_power $from_out_1]
    set tail_n_through [complex_multiply $through_n $to_input]
    set tail_p_through [complex_multiply $through_p $to_input]
    set bias_n [complex_add \
        [complex_multiply [list $gm7 0.0] $gate_bn [complex_inverse $node_bn] $tail_n_through] \
        [complex_multiply [list $gm8 0.0] $gate_bp [complex_inverse $node_bn] $across_n $tail_p_through]]
    set bias_p [complex_add \
        [complex_multiply [list $gm8 0.0] $gate_bp [complex_inverse $node_bp] $tail_p_through] \
        [complex_multiply [list $gm7 0.0] $gate_bn [complex_inverse $node_bp] $across_p $tail_n_through]]
    set referral [dict create \
        M1 [expr {1.0 / ((1.0 + $gm_n * $clamp_n) * $g1) ** 2}] \
        M2 [expr {1.0 / ((1.0 + $gm_p * $clamp_p) * $g1) ** 2}] \
        M3 [complex_power [complex_multiply [complex_divide $y_n $d_n] $to_input]] \
        M4 [complex_power [complex_multiply [complex_divide $y_p $d_p] $to_input]] \
        M7 [complex_power $tail_n_through] \
        M8 [complex_power $tail_p_through] \
        M10 [complex_power $bias_n] \
        M9 [complex_power $bias_p]]

    set classes {input_thermal input_flicker clamps stage2 bias switches output}
    foreach phase {2 1} {
        foreach class $classes {
            dict set result $phase $class 0.0
        }
    }
    foreach {name class} {M1 input M2 input M3 stage2 M4 stage2 M7 stage2 M8 stage2 M9 bias M10 bias} {
        lassign [drain_noise $network $name $frequency] thermal flicker
        set input [dict get $referral $name]
        if {$class eq "input"} {
            dict set result 2 input_thermal [expr {[dict get $result 2 input_thermal] + $thermal * $input * $gain_2}]
            dict set result 1 input_thermal [expr {[dict get $result 1 input_thermal] + $thermal * $input * $gain_1}]
            dict set result 2 input_flicker [expr {[dict get $result 2 input_flicker] + $flicker * $input * $gain_2}]
            dict set result 1 input_flicker [expr {[dict get $result 1 input_flicker] + $flicker * $input * $gain_1}]
        } else {
            set power [expr {($thermal + $flicker) * $input}]
            dict set result 2 $class [expr {[dict get $result 2 $class] + $power * $gain_2}]
            dict set result 1 $class [expr {[dict get $result 1 $class] + $power * $gain_1}]
        }
    }

    # The clamps sit in series with the sources of M1 and M2 in triode, so
    # each adds the 4 k T R of its channel to that side's gate drive.
    set clamps [expr {$four_kt * ($clamp_n * $g_n1 ** 2 + $clamp_p * $g_p1 ** 2) / $g1 ** 2}]
    dict set result 2 clamps [expr {$clamps * $gain_2}]
    dict set result 1 clamps [expr {$clamps * $gain_1}]

    foreach name {M5 M6} {
        lassign [drain_noise $network $name $frequency] thermal flicker
        dict set result 2 output [expr {[dict get $result 2 output] + ($thermal + $flicker) * $out_gain_2}]
        dict set result 1 output [expr {[dict get $result 1 output] + ($thermal + $flicker) * $out_gain_1}]
    }

    # switches as resistors in their closed phase
    dict set result 2 switches [expr {$four_kt * ([dict get $switches S2] * [complex_power $s2] \
        + [dict get $switches S5] * [complex_power $s5] + [dict get $switches S6] * [complex_power $s6])}]
    dict set result 1 switches [expr {$four_kt * [dict get $switches S3] * [complex_power $s3]}]
    return $result
}

# Power of each class over the bench's band, by trapezoids on a log grid
# of 20 points a decade from a third of the clock to 10 GHz.
proc ::staramp::hand::noise_classes {network low {high 1e10} {per_decade 20}} {
    set points [expr {max(2, int(ceil($per_decade * log10($high / $low))) + 1)}]
    set ratio [expr {($high / $low) ** (1.0 / ($points - 1))}]
    set totals {}
    set previous ""
    for {set i 0} {$i < $points} {incr i} {
        set frequency [expr {$low * $ratio ** $i}]
        set point [noise_point $network $frequency]
        if {$previous ne ""} {
            set width [expr {$frequency - $previous_frequency}]
            dict for {phase classes} $point {
                dict for {class density} $classes {
                    set before [dict get $previous $phase $class]
                    set sum [expr {[dict exists $totals $phase $class] ? [dict get $totals $phase $class] : 0.0}]
                    dict set totals $phase $class [expr {$sum + 0.5 * ($density + $before) * $width}]
                }
            }
        }
        set previous $point
        set previous_frequency $frequency
    }
    return $totals
}

# ----------------------------------------------------------------------
# Whole amplifier
# ----------------------------------------------------------------------

# Crossover of a loop that falls at 20 dB a decade from the output pole,
# reaching unity at loop, with the zero of the switch in series with the
# load and the pole of the output gates, by bisection on a log scale.
proc ::staramp::hand::crossover {loop zero pole} {
    set magnitude [list apply {{loop zero pole omega} {
        expr {1.0 - $loop / $omega * sqrt(1.0 + ($omega / $zero) ** 2) \
            / sqrt(1.0 + ($omega / $pole) ** 2)}
    }} $loop $zero $pole]
    set omega [solve $magnitude [expr {$loop * 1e-6}] [expr {$loop * 1e6}] 1]
    if {$omega eq ""} {
        error "the loop does not cross unity gain"
    }
    return $omega
}

# on resistance of a bootstrapped switch, one vdd above its source
proc ::staramp::hand::switch_resistance {sizes corner_fits name} {
    set switch [dict get $sizes switches $name]
    set device [::staramp::devices::transistor $corner_fits nfet [dict get $switch l]]
    return [expr {1.0 / [::staramp::devices::triode_conductance $device \
        [dict get $corner_fits vdd] [dict get $switch w]]}]
}

proc ::staramp::hand::analyse {spec sizes corner_fits} {
    variable boltzmann
    variable injection_share
    set vdd  [dict get $corner_fits vdd]
    set temp [dict get $corner_fits temp]
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set gain [dict get $spec gain]
    set cs [expr {[::staramp::netlist::sampling_total_fF] * 1e-15}]
    set cf [expr {[::staramp::netlist::feedback_total_fF $gain] * 1e-15}]
    set cl [dict get $spec load]

    set stage1 [stage1 $sizes $corner_fits]
    set bias   [bias $sizes $corner_fits]
    set stage2 [stage2 $sizes $corner_fits $bias]
    set level  [dict get $stage1 trip]
    set stage3 [output_stage $sizes $corner_fits $stage2 $level]
    set a1 [dict get $stage1 gain]
    set a2 [dict get $stage2 gain]
    set a3 [dict get $stage3 gain]
    set loop_gain [expr {$a1 * $a2 * $a3}]

    # feedback factor with the Miller part of the input capacitance
    set cin [expr {[dict get $stage1 cgg] + [dict get $stage1 cgd] * (1.0 + $a1)}]
    set ctotal [expr {$cs + $cf + $cin}]
    set beta [expr {$cf / $ctotal}]
    set cl_eff [expr {$cl + $cf * ($cs + $cin) / $ctotal}]

    # Loop crossover in each phase. The output drives its load through
    # S6 in phase 2 and the summing node through S3 in phase 1, and the
    # zero of each switch with its capacitor flattens the loop until the
    # pole of the output gates.
    set gate_pole [gate_pole $stage2 $stage3]
    set loop2 [expr {$beta * $a1 * $a2 * [dict get $stage3 gm_out] / $cl_eff}]
    set loop1 [expr {$a1 * $a2 * [dict get $stage3 gm_out] / $ctotal}]
    set zero2 [expr {1.0 / ([switch_resistance $sizes $corner_fits S6] * $cl)}]
    set zero1 [expr {1.0 / ([switch_resistance $sizes $corner_fits S3] * $ctotal)}]
    set crossover2 [crossover $loop2 $zero2 $gate_pole]
    set crossover1 [crossover $loop1 $zero1 $gate_pole]

    # thermal density of the input inverter at its gate
    set gmn [dict get $stage1 gm_n]
    set gmp [dict get $stage1 gm_p]
    set gm_in [dict get $stage1 gm_in]
    set density [expr {4.0 * $kt * ([dict get $stage1 gamma_n] * $gmn \
        + [dict get $stage1 gamma_p] * $gmp) / $gm_in ** 2}]

    # every source over the bench's band, in both phases
    set network [noise_network $sizes $corner_fits [dict create \
        stage1 $stage1 bias $bias stage2 $stage2 stage3 $stage3 cs $cs cf $cf cin $cin cl $cl]]
    set powers [noise_classes $network [expr {[dict get $spec clock] / 3.0}]]
    set amp_in 0.0
    set az_in 0.0
    set amplifier_classes {}
    set autozero_classes {}
    dict for {class power} [dict get $powers 2] {
        set amp_in [expr {$amp_in + $power}]
        dict set amplifier_classes $class [expr {sqrt($power)}]
    }
    dict for {class power} [dict get $powers 1] {
        set az_in [expr {$az_in + $power}]
        dict set autozero_classes $class [expr {sqrt($power)}]
    }
    set s1 [expr {$kt / $cs}]
    set s4 [expr {$kt * $cf / $cs ** 2}]
    set total [expr {sqrt($s1 + $s4 + $amp_in + $az_in)}]

    # The method's noise step still sizes the input inverter from its
    # thermal noise alone (equation 3.6 over a quarter of each phase's
    # crossover), because the full formula leaves stage 1 no share of the
    # budget at any design corner of the stacked bias branch.
    set closed_gain [expr {$cs / $cf}]
    set input_amp [expr {$density / $beta ** 2 * $crossover2 / 4.0 / $closed_gain ** 2}]
    set input_az [expr {$density * $crossover1 / 4.0 * (($cs + $cf) / $cs) ** 2}]
    set input_total [expr {sqrt($s1 + $s4 + $input_amp + $input_az)}]

    # Overshoot, V_os = t_d I_slew / C_L,eff. When the output reaches its
    # target, stage 2 ramps the slewing device's gate from the rail back to
    # its quiescent drive with its current I2, and the output device keeps
    # conducting along that ramp, so t_d I_slew is the charge of the drain
    # current integrated over the ramp.
    lassign [part $sizes $corner_fits M5] p5 w5
    lassign [part $sizes $corner_fits M6] n6 w6
    set half [expr {$vdd / 2.0}]
    set i2 [dict get $stage2 current]
    set charge_up [expr {[dict get $stage3 gate_p] / $i2 \
        * [ramp_charge $p5 $w5 [dict get $stage3 vsg5] $vdd $half]}]
    set charge_down [expr {[dict get $stage3 gate_n] / $i2 \
        * [ramp_charge $n6 $w6 [dict get $stage3 vgs6] $vdd $half]}]
    set overshoot_up [expr {$charge_up / $cl_eff}]
    set overshoot_down [expr {$charge_down / $cl_eff}]
    set delay_up [expr {$charge_up / [dict get $stage3 slew_up]}]
    set delay_down [expr {$charge_down / [dict get $stage3 slew_down]}]

    # charge of S3 left on the summing node beside its dummy
    set switch [dict get $sizes switches S3]
    set n_switch [::staramp::devices::transistor $corner_fits nfet [dict get $switch l]]
    set channel [expr {1.5 * [::staramp::devices::gate_capacitance $n_switch [dict get $switch w]] \
        * max($vdd - [dict get $n_switch vt], 0.0)}]
    set injected [expr {abs($injection_share - [dict get $switch dummy]) * $channel}]

    return [dict create \
        vdd $vdd temp $temp cs $cs cf $cf cl $cl cl_eff $cl_eff cin $cin beta $beta \
        stage1 $stage1 bias $bias stage2 $stage2 stage3 $stage3 \
        a1 $a1 a2 $a2 a3 $a3 loop_gain $loop_gain autozero_level $level \
        gate_pole $gate_pole zero_phase2 $zero2 zero_phase1 $zero1 \
        crossover_phase2 $crossover2 crossover_phase1 $crossover1 \
        noise_density $density \
        noise_sampled_s1 [expr {sqrt($s1)}] noise_sampled_s4 [expr {sqrt($s4)}] \
        noise_amplifier [expr {sqrt($amp_in)}] noise_autozero [expr {sqrt($az_in)}] \
        noise_amplifier_output [expr {sqrt($amp_in) * $cs / $cf}] \
        noise_autozero_sum [expr {sqrt($az_in) * $cs / ($cs + $cf)}] \
        noise_amplifier_classes $amplifier_classes noise_autozero_classes $autozero_classes \
        noise_total $total \
        noise_input_amplifier [expr {sqrt($input_amp)}] noise_input_autozero [expr {sqrt($input_az)}] \
        noise_input_total $input_total \
        overshoot_up $overshoot_up overshoot_down $overshoot_down \
        delay_up $delay_up delay_down $delay_down \
        injected_charge $injected]
}

# Error of the settled output at one level against the ideal output, the
# finite-gain part and the charge that S3 leaves taken as adding.
proc ::staramp::hand::static_error {analysis level} {
    return [expr {[gain_error $analysis $level] \
        + [dict get $analysis injected_charge] / [dict get $analysis cf]}]
}

# finite-gain part: the swing from the auto-zero level over A beta
proc ::staramp::hand::gain_error {analysis level} {
    set swing [expr {abs($level - [dict get $analysis autozero_level])}]
    return [expr {$swing / ([dict get $analysis loop_gain] * [dict get $analysis beta])}]
}

# ----------------------------------------------------------------------
# Noise budget and the input width
# ----------------------------------------------------------------------

# rms share of the phase 2 amplifier term at the stage input
proc ::staramp::hand::noise_budget {spec analysis} {
    variable noise_share
    set allowed [expr {($noise_share * [dict get $spec limits noise]) ** 2 \
        - [dict get $analysis noise_sampled_s1] ** 2 - [dict get $analysis noise_sampled_s4] ** 2}]
    set ratio [expr {([dict get $analysis noise_input_autozero] / [dict get $analysis noise_input_amplifier]) ** 2}]
    if {$allowed <= 0} {
        return 0.0
    }
    return [expr {sqrt($allowed / (1.0 + $ratio))}]
}

# Widths of M1 and M2, with their clamps in proportion, in whole fingers
# of the fitted width, so that the thermal terms of the input inverter fit
# the budget at every corner given.
proc ::staramp::hand::input_width {spec sizes fits corners} {
    set finger [dict get $fits finger]
    set base [dict get $sizes devices M1 w]
    set ratios {}
    foreach name {M1 M2 M11 M12} {
        dict set ratios $name [expr {[dict get $sizes devices $name w] / $base}]
    }

    set width $base
    for {set pass 0} {$pass < 8} {incr pass} {
        set scale 0.0
        foreach name $corners {
            set analysis [analyse $spec $sizes [::staramp::devices::corner_fits $fits $name]]
            set budget [noise_budget $spec $analysis]
            if {$budget <= 0} {
                error "the sampled noise alone exceeds the noise row at $name"
            }
            set scale [expr {max($scale, ([dict get $analysis noise_input_amplifier] / $budget) ** 2)}]
        }
        set fingers [expr {max(1, int(ceil($width * $scale / $finger - 1e-9)))}]
        set next [expr {$fingers * $finger}]
        foreach name {M1 M2 M11 M12} {
            set count [expr {max(1, int(round($next * [dict get $ratios $name] / $finger)))}]
            dict set sizes devices $name w [expr {$count * $finger}]
            dict set sizes devices $name nf $count
        }
        if {abs($next - $width) < 1e-9} {
            break
        }
        set width $next
    }
    return $sizes
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

# largest supply current over one cycle: quiescent plus one full-range
# charge of the effective load
proc ::staramp::hand::supply_current {spec analysis} {
    lassign [dict get $spec output_range] low high
    set quiescent [expr {[dict get $analysis stage1 current] + [dict get $analysis bias current] \
        + [dict get $analysis stage2 current] + [dict get $analysis stage3 current]}]
    return [expr {$quiescent + [dict get $spec clock] * [dict get $analysis cl_eff] * ($high - $low)}]
}

# predicted figures of each corner: name, unit, scale, limit key, values
proc ::staramp::hand::figures {spec analyses} {
    lassign [dict get $spec output_range] low high
    set rows {}
    foreach {label unit scale limit script} {
        "noise, total"          uV 1e6 noise          {dict get $a noise_total}
        "  sampled by S1"       uV 1e6 {}             {dict get $a noise_sampled_s1}
        "  sampled by S4"       uV 1e6 {}             {dict get $a noise_sampled_s4}
        "  amplifier, phase 2"  uV 1e6 {}             {dict get $a noise_amplifier}
        "  held by auto-zero"   uV 1e6 {}             {dict get $a noise_autozero}
        "static error"          mV 1e3 static_error   {expr {max([static_error $a $low], [static_error $a $high])}}
        "supply current"        uA 1e6 supply_current {supply_current $spec $a}
        "loop gain A beta"      {} 1   {}             {expr {[dict get $a loop_gain] * [dict get $a beta]}}
        "feedback factor"       {} 1   {}             {dict get $a beta}
        "crossover, phase 2"    MHz 1e-6 {}           {expr {[dict get $a crossover_phase2] / (2.0 * acos(-1))}}
        "stage 1 current"       uA 1e6 {}             {dict get $a stage1 current}
        "bias current I_b"      uA 1e6 {}             {dict get $a bias current}
        "stage 2 current I2"    uA 1e6 {}             {dict get $a stage2 current}
        "dead zone V_dz"        mV 1e3 {}             {dict get $a stage2 dead_zone}
        "output current"        uA 1e6 {}             {dict get $a stage3 current}
        "overshoot, rising"     mV 1e3 {}             {dict get $a overshoot_up}
        "overshoot, falling"    mV 1e3 {}             {dict get $a overshoot_down}
    } {
        set values {}
        dict for {name a} $analyses {
            lappend values [eval $script]
        }
        lappend rows [list $label $unit $scale $limit $values]
    }
    return $rows
}

# table of the predicted figures against the limits, each miss marked
proc ::staramp::hand::table {spec analyses} {
    set corners [dict keys $analyses]
    set header [format "%-22s %-4s" figure unit]
    foreach name $corners {
        append header [format " %13s" $name]
    }
    append header [format " %9s" limit]
    set lines [list $header [string repeat - [string length $header]]]
    set misses 0
    foreach row [figures $spec $analyses] {
        lassign $row label unit scale limit values
        set line [format "%-22s %-4s" $label $unit]
        set bound ""
        if {$limit ne ""} {
            set bound [dict get $spec limits $limit]
        }
        foreach value $values {
            set mark " "
            if {$bound ne "" && $value > $bound} {
                set mark *
                incr misses
            }
            append line [format " %12.4g%s" [expr {$value * $scale}] $mark]
        }
        if {$bound ne ""} {
            append line [format " %9.4g" [expr {$bound * $scale}]]
        }
        lappend lines $line
    }
    return [list [join $lines \n] $misses]
}

# ----------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------

# Hand figures beside the small-signal and step decks' figures at one
# corner: key, label, unit, hand value and ngspice value. The small-signal
# deck's amp_uv and az_uv hold the thermal noise of M1 and M2 alone, the
# quantity of equation 3.6.
proc ::staramp::hand::against {analysis small step} {
    set a $analysis
    set slope [expr {([dict get $step error_fall_mv] - [dict get $step error_rise_mv]) / 0.6}]
    set rows {}
    foreach {key label unit hand measured} [list \
        s1         "k T / C_s of S1"                uV [expr {1e6 * [dict get $a noise_sampled_s1]}] [dict get $small s1_uv] \
        s4         "k T C_f / C_s^2 of S4"          uV [expr {1e6 * [dict get $a noise_sampled_s4]}] [dict get $small s4_uv] \
        amplifier  "input inverter noise, phase 2"  uV [expr {1e6 * [dict get $a noise_input_amplifier]}] [dict get $small amp_uv] \
        autozero   "input inverter noise, held"     uV [expr {1e6 * [dict get $a noise_input_autozero]}] [dict get $small az_uv] \
        gm_in      "g_m of the input inverter"      uS [expr {1e6 * [dict get $a stage1 gm_in]}] [dict get $small gm_in_us] \
        stage1     "stage 1 current, clamped"       uA [expr {1e6 * [dict get $a stage1 current]}] [dict get $small stage1_ua] \
        bias       "bias current I_b"               uA [expr {1e6 * [dict get $a bias current]}] [dict get $small bias_ua] \
        stage2     "stage 2 current I2"             uA [expr {1e6 * [dict get $a stage2 current]}] [dict get $small stage2_ua] \
        dead_zone  "dead-zone voltage"              mV [expr {1e3 * [dict get $a stage2 dead_zone]}] [dict get $small dead_zone_mv] \
        output     "output current"                 uA [expr {1e6 * [dict get $a stage3 current]}] [dict get $small output_ua] \
        beta       "feedback factor"                {} [dict get $a beta] [dict get $small beta] \
        loop_gain  "loop gain A1 A2 A3"             {} [dict get $a loop_gain] [dict get $small open_gain] \
        crossover  "crossover, phase 2"             MHz [expr {1e-6 * [dict get $a crossover_phase2] / (2.0 * acos(-1))}] [expr {1e-6 * [dict get $small crossover_hz]}] \
        overshoot  "overshoot"                      mV [expr {1e3 * max([dict get $a overshoot_up], [dict get $a overshoot_down])}] [dict get $step overshoot_mv] \
        gain_error "finite-gain error per volt"     mV/V [expr {1e3 / ([dict get $a loop_gain] * [dict get $a beta])}] $slope \
        static     "static error at 0.7 V and 1.3 V" mV [expr {1e3 * max([static_error $a 1.3], [static_error $a 0.7])}] [dict get $step final_error_mv] \
    ] {
        dict set rows $key [list $label $unit $hand $measured]
    }
    return $rows
}
