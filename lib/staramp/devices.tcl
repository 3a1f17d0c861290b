# ----------------------------------------------------------------------
# devices.tcl         device parameters fitted from ngspice sweeps
# ----------------------------------------------------------------------

package require Tcl 8.6
package require math::optimize
package provide staramp::devices 1.0
package require staramp::ngspice
package require staramp::benches
package require staramp::spec

namespace eval ::staramp::devices {
    namespace export sweep_deck fit_corner fit_spec read_fits write_fits \
        corner_fits transistor current gm gds vgs_for vds_for \
        triode_conductance gate_capacitance gate_drain_capacitance gamma \
        flicker overlap_capacitance junction_capacitance \
        resistance thermal_voltage

    # Every fit is taken at one finger width, because the kit's models are
    # binned by width and a 1 um finger draws a fifth less current per um.
    variable finger 2.0
    variable lengths {0.15 0.25 0.5 1.0}
    variable types {nfet pfet}
    variable models {
        nfet sky130_fd_pr__nfet_01v8
        pfet sky130_fd_pr__pfet_01v8
    }

    # resistor segments: fixed widths, two lengths for sheet and end parts
    variable resistor_widths  {0.35 0.69 1.41 2.85 5.73}
    variable resistor_lengths {1.0 10.0}

    # fit window: current density floor, noise frequency, drain resistor
    variable density_floor 1e-8
    variable noise_frequency 1e9
    variable noise_load 1e3

    # Flicker noise is read a decade either side of the middle of the
    # noise band, where the hand analysis integrates it.
    variable flicker_frequencies {1e7 1e9}

    # junction twins at zero bias: drain area in um2, drain perimeter in um
    variable junction_twins {
        area  {2 2}
        base  {1 2}
        side  {1 6}
    }

    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
}

proc ::staramp::devices::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

proc ::staramp::devices::label {type length} {
    return ${type}_[string map {. p} $length]
}

# ----------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------

# Gate sweep at |V_DS| = vdd / 2 for each device, then a spot noise run
# of a twin with its gate at vdd / 2 and a noiseless drain resistor.
proc ::staramp::devices::sweep_deck {corner} {
    variable finger
    variable lengths
    variable types
    variable models
    variable resistor_widths
    variable resistor_lengths
    variable noise_frequency
    variable noise_load
    variable flicker_frequencies
    variable junction_twins

    set lines [list \
        "* device sweeps for the hand analysis" \
        "* ----------------------------------------------------------------------" \
        "* devices.sp          gate sweeps, spot noise and resistor segments" \
        "* ----------------------------------------------------------------------" \
        "" \
        [::staramp::benches::corner_header $corner] \
        "" \
        "vdd  vdd  0 {vdd}" \
        "vmid mid  0 {vdd/2}" \
        "vg   g    0 0" \
        "egp  gp   0 vdd g 1" \
        "vng  ng   0 {vdd/2} ac 1" \
        "vpg  pg   0 {vdd/2} ac 1" \
        ""]

    # transistors
    set swept {}
    set twins {}
    foreach type $types {
        set model [dict get $models $type]
        foreach length $lengths {
            set name [label $type $length]
            set size "W=$finger L=$length nf=1"
            if {$type eq "nfet"} {
                lappend lines \
                    "xs_$name mid g  0   0   $model $size" \
                    "xn_$name d_$name ng 0 0 $model $size"
            } else {
                lappend lines \
                    "xs_$name mid gp vdd vdd $model $size" \
                    "xn_$name d_$name pg vdd vdd $model $size"
            }
            lappend lines "rn_$name d_$name mid $noise_load noisy=0"
            foreach quantity {id gm gds} {
                lappend swept "@m.xs_$name.m$model\[$quantity\]"
            }
            foreach quantity {gm gds cgg cgd cgdo} {
                lappend twins "@m.xn_$name.m$model\[$quantity\]"
            }
        }
    }
    lappend lines ""

    # junction twins of the shortest length, every terminal on one rail
    set shortest [lindex $lengths 0]
    foreach type $types {
        set model [dict get $models $type]
        set rail [expr {$type eq "nfet" ? 0 : "vdd"}]
        foreach {twin geometry} $junction_twins {
            lassign $geometry area perimeter
            lappend lines "xj_${twin}_$type $rail $rail $rail $rail $model\
                W=$finger L=$shortest nf=1 AD=$area PD=$perimeter AS=$area PS=$perimeter"
            lappend twins "@m.xj_${twin}_$type.m$model\[capbd\]"
        }
    }
    lappend lines ""

    # resistor segments from vdd / 2 to ground
    foreach width $resistor_widths {
        set suffix [string map {. p} [format %.2f $width]]
        foreach length $resistor_lengths {
            set name [string map {. p} r_${width}_$length]
            lappend lines \
                "v$name mid $name 0" \
                "x$name $name 0 0 sky130_fd_pr__res_xhigh_po_$suffix L=$length"
        }
    }
    lappend lines ""

    # sweeps
    lappend lines ".control" \
        "save v(g) [join $swept { }]" \
        "dc vg 0 [dict get $corner vdd] 0.025" \
        "wrdata sweep.txt [join $swept { }]" \
        "" \
        "save all [join $twins { }]" \
        "op"
    foreach type $types {
        set model [dict get $models $type]
        foreach length $lengths {
            set name [label $type $length]
            foreach quantity {gm gds cgg cgd cgdo} {
                lappend lines "echo \"${quantity}_$name = \$&@m.xn_$name.m$model\[$quantity\]\""
            }
        }
        foreach twin [dict keys $junction_twins] {
            lappend lines "echo \"junction_${twin}_$type = \$&@m.xj_${twin}_$type.m$model\[capbd\]\""
        }
    }
    foreach width $resistor_widths {
        foreach length $resistor_lengths {
            set name [string map {. p} r_${width}_$length]
            lappend lines "echo \"i_$name = \$&i(v$name)\""
        }
    }
    lappend lines ""

    # spot noise of each twin, channel thermal part only
    foreach type $types {
        set model [dict get $models $type]
        set source [expr {$type eq "nfet" ? "vng" : "vpg"}]
        foreach length $lengths {
            set name [label $type $length]
            lappend lines \
                "noise v(d_$name) $source lin 1 $noise_frequency $noise_frequency 1" \
                "let thermal_$name = onoise.m.xn_$name.m$model.id" \
                "echo \"noise_$name = \$&thermal_$name\""
            foreach frequency $flicker_frequencies band {low high} {
                lappend lines \
                    "noise v(d_$name) $source lin 1 $frequency $frequency 1" \
                    "let flicker_${band}_$name = onoise.m.xn_$name.m$model.1overf" \
                    "echo \"flicker_${band}_$name = \$&flicker_${band}_$name\""
            }
        }
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------

# EKV drain current in saturation: w I_s q^2 / (1 + theta q), with
# q = ln(1 + exp((V_GS - V_T) / (2 n U_T))).
proc ::staramp::devices::inversion {parameters vgs ut} {
    lassign $parameters vt n
    set x [expr {($vgs - $vt) / (2.0 * $n * $ut)}]
    if {$x > 40.0} {
        return $x
    }
    return [expr {log(1.0 + exp($x))}]
}

proc ::staramp::devices::model_current {parameters vgs ut} {
    lassign $parameters vt n is theta
    set q [inversion $parameters $vgs $ut]
    return [expr {$is * $q * $q / (1.0 + $theta * $q)}]
}

proc ::staramp::devices::model_gm {parameters vgs ut} {
    lassign $parameters vt n is theta
    set q [inversion $parameters $vgs $ut]
    set x [expr {($vgs - $vt) / (2.0 * $n * $ut)}]
    set dq [expr {$x > 40.0 ? 1.0 : 1.0 / (1.0 + exp(-$x))}]
    set di [expr {$is * $q * (2.0 + $theta * $q) / (1.0 + $theta * $q) ** 2}]
    return [expr {$di * $dq / (2.0 * $n * $ut)}]
}

# least squares on log current and log g_m over the points above the floor
proc ::staramp::devices::fit_transistor {points ut} {
    variable density_floor
    variable finger
    set used {}
    foreach {vgs id gm gds} $points {
        if {$id / $finger >= $density_floor && $gm > 0} {
            lappend used $vgs [expr {log($id / $finger)}] [expr {log($gm / $finger)}]
        }
    }
    if {[llength $used] < 24} {
        error "device sweep has [expr {[llength $used] / 3}] points above\
            $density_floor A/um, too few to fit"
    }

    set objective [list apply {{used ut vt n logis theta} {
        if {$n < 0.8 || $theta < 0} {
            return 1e9
        }
        set parameters [list $vt $n [expr {exp($logis)}] $theta]
        set sum 0.0
        foreach {vgs logid loggm} $used {
            set current [::staramp::devices::model_current $parameters $vgs $ut]
            set gm [::staramp::devices::model_gm $parameters $vgs $ut]
            if {$current <= 0 || $gm <= 0} {
                return 1e9
            }
            set sum [expr {$sum + (log($current) - $logid) ** 2 + (log($gm) - $loggm) ** 2}]
        }
        return $sum
    }} $used $ut]

    # start from the gate voltage at 1 uA/um
    set start 0.5
    foreach {vgs logid loggm} $used {
        if {$logid >= log(1e-6)} {
            set start $vgs
            break
        }
    }
    set best {}
    foreach guess [list [list $start 1.4 -13.0 0.2] [list $start 1.2 -12.0 0.5]] {
        set result [::math::optimize::nelderMead $objective $guess \
            -scale {0.1 0.2 1.0 0.2} -ftol 1e-10 -maxiter 4000]
        if {$best eq "" || [dict get $result y] < [dict get $best y]} {
            set best $result
        }
    }
    # is comes out per um of width
    lassign [dict get $best x] vt n logis theta
    set parameters [list $vt $n [expr {exp($logis)}] $theta]
    set residual [expr {sqrt([dict get $best y] / (2.0 * [llength $used] / 3))}]
    return [list $parameters $residual]
}

# Early voltage I_D / g_ds at each 0.1 V of gate voltage above the floor
proc ::staramp::devices::early_table {points} {
    variable density_floor
    variable finger
    set table {}
    foreach {vgs id gm gds} $points {
        set tenth [expr {round($vgs * 10.0)}]
        if {abs($vgs * 10.0 - $tenth) > 1e-6 || $id / $finger < $density_floor || $gds <= 0} {
            continue
        }
        lappend table [format %.2f $vgs] [format %.4g [expr {$id / $gds}]]
    }
    return $table
}

# sweep.txt columns: x and y of id, gm and gds for each device in turn
proc ::staramp::devices::read_sweep {path} {
    variable types
    variable lengths
    if {[catch {open $path r} channel]} {
        error "device sweep $path cannot be read"
    }
    set text [read $channel]
    close $channel

    set expected [expr {[llength $types] * [llength $lengths] * 6}]
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $expected} {
            error "device sweep $path: a row has [llength $fields] columns, not $expected"
        }
        foreach field $fields {
            if {![regexp $::staramp::ngspice::number_pattern $field]} {
                error "device sweep $path: \"$field\" is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 10} {
        error "device sweep $path has [llength $rows] rows"
    }

    set sweeps [dict create]
    set column 0
    foreach type $types {
        foreach length $lengths {
            set points {}
            foreach row $rows {
                lassign [lrange $row $column [expr {$column + 5}]] vgs id - gm - gds
                lappend points $vgs [expr {abs($id)}] [expr {abs($gm)}] [expr {abs($gds)}]
            }
            dict set sweeps $type $length $points
            incr column 6
        }
    }
    return $sweeps
}

# fitted parameters of one corner from its sweep file and printed figures
proc ::staramp::devices::fit_corner {corner sweep_path figures} {
    variable types
    variable lengths
    variable finger
    variable noise_load
    variable resistor_widths
    variable resistor_lengths
    variable boltzmann
    variable flicker_frequencies
    variable junction_twins

    set temp [dict get $corner temp]
    set vdd [dict get $corner vdd]
    set ut [thermal_voltage $temp]
    set sweeps [read_sweep $sweep_path]

    set fits [dict create temp $temp vdd $vdd]
    foreach type $types {
        foreach length $lengths {
            set name [label $type $length]
            lassign [fit_transistor [dict get $sweeps $type $length] $ut] parameters residual
            lassign $parameters vt n is theta

            set gm  [dict get $figures gm_$name]
            set gds [dict get $figures gds_$name]
            set load [expr {1.0 / (1.0 / $noise_load + $gds)}]
            set sid [expr {([dict get $figures noise_$name] / $load) ** 2}]
            set gamma [expr {$sid / (4.0 * $boltzmann * ($temp + 273.15) * $gm)}]

            # gate-referred flicker density kf / (w f^ef)
            lassign $flicker_frequencies low high
            set flicker_low  [expr {([dict get $figures flicker_low_$name] / $load / $gm) ** 2}]
            set flicker_high [expr {([dict get $figures flicker_high_$name] / $load / $gm) ** 2}]
            set ef [expr {log($flicker_low / $flicker_high) / log($high / $low)}]
            set kf [expr {$flicker_low * $finger * $low ** $ef}]

            dict set fits $type $length [dict create \
                vt       [format %.5f $vt] \
                n        [format %.4f $n] \
                is       [format %.5g $is] \
                theta    [format %.4f $theta] \
                residual [format %.3f $residual] \
                early    [early_table [dict get $sweeps $type $length]] \
                cgg      [format %.4g [expr {[dict get $figures cgg_$name] / $finger}]] \
                cgd      [format %.4g [expr {abs([dict get $figures cgd_$name]) / $finger}]] \
                cov      [format %.4g [expr {[dict get $figures cgdo_$name] / $finger}]] \
                gamma    [format %.4f $gamma] \
                kf       [format %.4g $kf] \
                ef       [format %.4f $ef]]
        }

        # Drain junction per um2 of area, per um of perimeter away from the
        # gate and per um of gate edge, which the kit counts in the perimeter.
        set base [dict get $figures junction_base_$type]
        lassign [dict get $junction_twins base] base_area base_perimeter
        lassign [dict get $junction_twins area] area_area
        lassign [dict get $junction_twins side] - side_perimeter
        set area [expr {([dict get $figures junction_area_$type] - $base) / ($area_area - $base_area)}]
        set side [expr {([dict get $figures junction_side_$type] - $base) / ($side_perimeter - $base_perimeter)}]
        set edge [expr {($base - $area * $base_area - $side * ($base_perimeter - $finger)) / $finger}]
        dict set fits junction $type [dict create \
            area [format %.4g $area] side [format %.4g $side] edge [format %.4g $edge]]
    }

    set drive [expr {$vdd / 2.0}]
    lassign $resistor_lengths short long
    foreach width $resistor_widths {
        set tag_short [string map {. p} r_${width}_$short]
        set tag_long  [string map {. p} r_${width}_$long]
        set r_short [expr {$drive / [dict get $figures i_$tag_short]}]
        set r_long  [expr {$drive / [dict get $figures i_$tag_long]}]
        set square [expr {($r_long - $r_short) * $width / ($long - $short)}]
        set end [expr {$r_short - $square * $short / $width}]
        dict set fits res_xhigh_po $width [dict create \
            square [format %.5g $square] end [format %.5g $end]]
    }
    return $fits
}

# figures printed by the sweep deck
proc ::staramp::devices::sweep_figures {} {
    variable types
    variable lengths
    variable resistor_widths
    variable resistor_lengths
    set figures {}
    foreach type $types {
        foreach length $lengths {
            set name [label $type $length]
            lappend figures gm_$name gds_$name cgg_$name cgd_$name cgdo_$name noise_$name \
                flicker_low_$name flicker_high_$name
        }
        foreach twin [dict keys $::staramp::devices::junction_twins] {
            lappend figures junction_${twin}_$type
        }
    }
    foreach width $resistor_widths {
        foreach length $resistor_lengths {
            lappend figures i_[string map {. p} r_${width}_$length]
        }
    }
    return $figures
}

# ----------------------------------------------------------------------
# Devices file
# ----------------------------------------------------------------------

proc ::staramp::devices::write_fits {path corners generator} {
    variable finger
    set lines [list \
        "# ----------------------------------------------------------------------" \
        "# devices.tcl         device parameters of the design corners" \
        "# ----------------------------------------------------------------------" \
        "" \
        "# Generated by $generator from ngspice sweeps at each design corner," \
        "# do not edit. Widths are per um at the fitted finger width, vt is the" \
        "# magnitude of the threshold, early holds I_D / g_ds at |V_DS| = vdd / 2" \
        "# against |V_GS|, kf and ef give the gate-referred flicker density" \
        "# kf / (w f^ef), cov is the gate-drain overlap, junction holds the drain" \
        "# junction at zero bias per um2, per um of free perimeter and per um of" \
        "# gate edge, and res_xhigh_po gives ohms per square and per end." \
        "" \
        "dict create \\" \
        "    finger $finger \\" \
        "    corners \{"]
    dict for {name fits} $corners {
        lappend lines "        $name \{" \
            "            temp [dict get $fits temp] vdd [dict get $fits vdd]"
        foreach type {nfet pfet} {
            lappend lines "            $type \{"
            dict for {length fit} [dict get $fits $type] {
                set fields {}
                foreach key {vt n is theta gamma kf ef cgg cgd cov residual} {
                    lappend fields $key [dict get $fit $key]
                }
                lappend lines "                $length \{[join $fields { }]" \
                    "                    early \{[dict get $fit early]\}\}"
            }
            lappend lines "            \}"
        }
        lappend lines "            junction \{"
        dict for {type fit} [dict get $fits junction] {
            lappend lines "                $type \{area [dict get $fit area] side [dict get $fit side]\
                edge [dict get $fit edge]\}"
        }
        lappend lines "            \}"
        lappend lines "            res_xhigh_po \{"
        dict for {width fit} [dict get $fits res_xhigh_po] {
            lappend lines "                $width \{square [dict get $fit square] end [dict get $fit end]\}"
        }
        lappend lines "            \}" "        \}"
    }
    lappend lines "    \}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::staramp::devices::read_fits {path} {
    if {![file readable $path]} {
        error "device file $path cannot be read"
    }
    set interpreter [interp create -safe]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set failed [catch {$interpreter eval $text} fits]
    interp delete $interpreter
    if {$failed} {
        error "device file $path: $fits"
    }
    if {[catch {dict get $fits corners}] || [catch {dict get $fits finger}]} {
        error "device file $path: no corners or finger"
    }
    return $fits
}

# fits of one corner
proc ::staramp::devices::corner_fits {fits name} {
    if {![dict exists $fits corners $name]} {
        error "device file has no corner $name; run staramp devices with it among the design corners"
    }
    return [dict get $fits corners $name]
}

# one transistor's fit with the corner's thermal voltage
proc ::staramp::devices::transistor {corner_fits type length} {
    set found ""
    dict for {fitted fit} [dict get $corner_fits $type] {
        if {abs($fitted - $length) < 1e-6} {
            set found $fit
        }
    }
    if {$found eq ""} {
        error "$type at L = $length um is not fitted; lengths are\
            [dict keys [dict get $corner_fits $type]]"
    }
    dict set found ut [thermal_voltage [dict get $corner_fits temp]]
    dict set found vds_fit [expr {[dict get $corner_fits vdd] / 2.0}]
    return $found
}

# ----------------------------------------------------------------------
# Device quantities
# ----------------------------------------------------------------------

proc ::staramp::devices::parameters {device} {
    return [list [dict get $device vt] [dict get $device n] \
        [dict get $device is] [dict get $device theta]]
}

# Drain current at |V_GS| for w um. Without |V_DS| it is the current at
# the fitted vdd / 2; with it, the Early voltage and the weak-inversion
# drain factor move it.
proc ::staramp::devices::current {device vgs w {vds ""}} {
    set ut [dict get $device ut]
    set current [expr {$w * [model_current [parameters $device] $vgs $ut]}]
    if {$vds eq ""} {
        return $current
    }
    set va [early $device $vgs]
    set factor [expr {(1.0 + ($vds - [dict get $device vds_fit]) / $va) * (1.0 - exp(-$vds / $ut))}]
    return [expr {$current * max($factor, 0.0)}]
}

# channel conductance at zero |V_DS|, for a switch or a clamp in triode
proc ::staramp::devices::triode_conductance {device vgs w} {
    lassign [parameters $device] vt n is theta
    set q [inversion [parameters $device] $vgs [dict get $device ut]]
    return [expr {$w * $is * $q / ([dict get $device ut] * (1.0 + $theta * $q))}]
}

proc ::staramp::devices::gm {device vgs w {vds ""}} {
    set gm [expr {$w * [model_gm [parameters $device] $vgs [dict get $device ut]]}]
    if {$vds eq ""} {
        return $gm
    }
    return [expr {$gm * [current $device $vgs $w $vds] / [current $device $vgs $w]}]
}

# Early voltage at |V_GS|, linear between table points, held at the ends
proc ::staramp::devices::early {device vgs} {
    set table [dict get $device early]
    lassign $table first_vgs first_va
    if {$vgs <= $first_vgs} {
        return $first_va
    }
    foreach {x0 y0} [lrange $table 0 end-2] {x1 y1} [lrange $table 2 end] {
        if {$x1 eq ""} {
            break
        }
        if {$vgs <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($vgs - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $table end]
}

proc ::staramp::devices::gds {device vgs w {vds ""}} {
    if {$vds eq ""} {
        return [expr {[current $device $vgs $w] / [early $device $vgs]}]
    }
    set step 1e-3
    return [expr {([current $device $vgs $w [expr {$vds + $step}]] \
        - [current $device $vgs $w [expr {max($vds - $step, 0.0)}]]) / ($vds + $step - max($vds - $step, 0.0))}]
}

# Root of a rising function between low and high by bisection, to the
# tolerance given, which is a ratio when the steps are logarithmic.
proc ::staramp::devices::bisect {function low high tolerance {logarithmic 0}} {
    while {$logarithmic ? $high > $low * (1.0 + $tolerance) : $high - $low > $tolerance} {
        set middle [expr {$logarithmic ? sqrt($low * $high) : 0.5 * ($low + $high)}]
        if {[{*}$function $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$logarithmic ? sqrt($low * $high) : 0.5 * ($low + $high)}]
}

# |V_GS| that carries the current, by bisection; vds may be "diode"
proc ::staramp::devices::vgs_for {device target w {vds ""}} {
    if {$target <= 0} {
        error "current $target is not positive"
    }
    set high 3.0
    if {[drain_current $device $high $w $vds] < $target} {
        error "current $target A needs more than $high V of gate drive at w = $w um"
    }
    return [bisect [list apply {{device target w vds vgs} {
        expr {[drain_current $device $vgs $w $vds] - $target}
    } ::staramp::devices} $device $target $w $vds] -0.5 $high 1e-9]
}

proc ::staramp::devices::drain_current {device vgs w vds} {
    if {$vds eq "diode"} {
        return [current $device $vgs $w [expr {max($vgs, 0.0)}]]
    }
    return [current $device $vgs $w $vds]
}

# |V_DS| at which the device carries the current, by bisection
proc ::staramp::devices::vds_for {device vgs target w limit} {
    if {[current $device $vgs $w $limit] < $target} {
        return ""
    }
    return [bisect [list apply {{device vgs target w vds} {
        expr {[current $device $vgs $w $vds] - $target}
    } ::staramp::devices} $device $vgs $target $w] 0.0 $limit 1e-9]
}

proc ::staramp::devices::gate_capacitance {device w} {
    return [expr {$w * [dict get $device cgg]}]
}

proc ::staramp::devices::gate_drain_capacitance {device w} {
    return [expr {$w * [dict get $device cgd]}]
}

proc ::staramp::devices::gamma {device} {
    return [dict get $device gamma]
}

# gate-referred flicker density at f for w um, V^2/Hz
proc ::staramp::devices::flicker {device w frequency} {
    return [expr {[dict get $device kf] / ($w * $frequency ** [dict get $device ef])}]
}

# gate-drain overlap of w um
proc ::staramp::devices::overlap_capacitance {device w} {
    return [expr {$w * [dict get $device cov]}]
}

# Junction at zero bias of one diffusion of ad um2 and pd um beside a gate
# edge of w um.
proc ::staramp::devices::junction_capacitance {corner_fits type ad pd w} {
    set fit [dict get $corner_fits junction $type]
    return [expr {[dict get $fit area] * $ad + [dict get $fit side] * max($pd - $w, 0.0) \
        + [dict get $fit edge] * $w}]
}

# fit of one res_xhigh_po width
proc ::staramp::devices::resistor_fit {corner_fits width} {
    dict for {fitted fit} [dict get $corner_fits res_xhigh_po] {
        if {abs($fitted - $width) < 1e-6} {
            return $fit
        }
    }
    error "res_xhigh_po width $width um is not fitted"
}

# one res_xhigh_po segment
proc ::staramp::devices::resistance {corner_fits width length} {
    set fit [resistor_fit $corner_fits $width]
    return [expr {[dict get $fit square] * $length / $width + [dict get $fit end]}]
}

# segment length of one resistance
proc ::staramp::devices::length_for {corner_fits width resistance} {
    set fit [resistor_fit $corner_fits $width]
    return [expr {($resistance - [dict get $fit end]) * $width / [dict get $fit square]}]
}

# ----------------------------------------------------------------------
# Sweeps of the design corners
# ----------------------------------------------------------------------

proc ::staramp::devices::fit_spec {spec} {
    set jobs {}
    foreach name [dict get $spec design_corners] {
        set corner [::staramp::spec::corner $spec $name]
        lappend jobs [dict create name devices_$name \
            deck [sweep_deck $corner] figures [sweep_figures]]
    }
    set results [::staramp::ngspice::run_all $jobs]

    set corners [dict create]
    foreach name [dict get $spec design_corners] result $results {
        if {[dict get $result status] ne "ok"} {
            error "device sweep at $name failed: [dict get $result reason]\
                (log [dict get $result log])"
        }
        set sweep [file join [file dirname [dict get $result log]] sweep.txt]
        dict set corners $name [fit_corner [::staramp::spec::corner $spec $name] \
            $sweep [dict get $result figures]]
    }
    return $corners
}
