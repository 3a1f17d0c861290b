# ----------------------------------------------------------------------
# netlist.tcl         block netlist and switched-capacitor stage
# ----------------------------------------------------------------------

package provide staramp::netlist 1.0

namespace eval ::staramp::netlist {
    namespace export block fixture read_sizes dead_zone_segments sizes_text
}

# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

# device table: name, kind, drain, gate, source, bulk
variable ::staramp::netlist::devices {
    M12 p p1  vss vdd vdd
    M2  p a   in  p1  vdd
    M1  n a   in  n1  vss
    M11 n n1  vdd vss vss
    M8  p t2p bp  vdd vdd
    M4  p vp  a   t2p vdd
    M3  n vn  a   t2n vss
    M7  n t2n bn  vss vss
    M5  p out vp  vdd vdd
    M6  n out vn  vss vss
    M9  p bp  bp  vdd vdd
    M10 n bn  bn  vss vss
}

variable ::staramp::netlist::models {
    n sky130_fd_pr__nfet_01v8
    p sky130_fd_pr__pfet_01v8
}

variable ::staramp::netlist::resistor_model sky130_fd_pr__res_xhigh_po

# The kit's generated resistor array fails P+poly.1a with shorter segments.
variable ::staramp::netlist::shortest_segment 0.505

# sizes file
proc ::staramp::netlist::refuse {path message} {
    return -code error -errorcode {STARAMP SIZES} "sizes file $path: $message"
}

proc ::staramp::netlist::read_sizes {path} {
    if {![file readable $path]} {
        refuse $path "cannot be read"
    }
    if {[catch {namespace eval ::staramp::netlist::sandbox [list source $path]} sizes]} {
        refuse $path $sizes
    }
    if {[catch {dict size $sizes}]} {
        refuse $path "does not give a dict"
    }
    foreach key {cell k m segment rb_segments devices switches} {
        if {![dict exists $sizes $key]} {
            refuse $path "key $key is missing"
        }
    }
    foreach key {m rb_segments} {
        set value [dict get $sizes $key]
        if {![string is entier -strict $value] || $value < 1} {
            refuse $path "$key = $value is not a whole number of at least 1"
        }
    }

    # dead-zone factor
    set k [dict get $sizes k]
    if {![string is double -strict $k] || [catch {expr {$k - $k}}]} {
        refuse $path "k = $k is not a number"
    }
    if {$k == 0} {
        refuse $path "k = 0 shorts R_dz, and the block must keep its dead-zone resistor"
    }
    if {$k < 0} {
        refuse $path "k = $k is below zero"
    }
    return $sizes
}

# R_dz = k R_b / m in whole segments
proc ::staramp::netlist::dead_zone_segments {sizes} {
    set k [dict get $sizes k]
    set m [dict get $sizes m]
    set nb [dict get $sizes rb_segments]
    if {![string is entier -strict $m] || $m < 1} {
        error "mirror ratio m = $m is not a whole number of at least 1"
    }
    if {![string is entier -strict $nb] || $nb < 1} {
        error "rb_segments = $nb is not a whole number of at least 1"
    }
    set ndz [expr {double($k) * $nb / $m}]
    set whole [expr {round($ndz)}]
    if {$whole < 1 || abs($ndz - $whole) > 1e-9} {
        error "R_dz = k R_b / m gives $ndz segments, which is not a whole number"
    }
    return $whole
}

# resistor model of the segment width
proc ::staramp::netlist::segment_model {width} {
    variable resistor_model
    set fixed {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    foreach {value suffix} $fixed {
        if {abs($width - $value) < 1e-6} {
            return ${resistor_model}_$suffix
        }
    }
    error "segment width $width um is not one of the fixed res_xhigh_po widths"
}

# width of one device, the tails scaled from the bias branch
proc ::staramp::netlist::device_size {sizes name} {
    set devices [dict get $sizes devices]
    set m [dict get $sizes m]
    switch -- $name {
        M7 { set size [dict get $devices M10]; set scale $m }
        M8 { set size [dict get $devices M9];  set scale $m }
        default {
            if {![dict exists $devices $name]} {
                error "sizes: device $name is missing"
            }
            set size [dict get $devices $name]
            set scale 1
        }
    }
    foreach key {w l nf} {
        if {![dict exists $size $key]} {
            error "sizes: device $name has no $key"
        }
    }
    dict set size mult $scale
    return $size
}

proc ::staramp::netlist::format_number {value {places 4}} {
    set text [format %.${places}f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# ----------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------

# Diffusion of the kit's transistor generator in steps of the 5 nm grid.
# A contact centre sits gate_to_diffcont past the gate edge and the
# diffusion ends contact_reach beyond it. Fingers shorter than min_effl
# are spread to the pitch of a min_effl gate, with the contact centre
# rounded up onto the grid.
variable ::staramp::netlist::grid 0.005
variable ::staramp::netlist::diffusion {
    gate_to_diffcont  29
    contact_reach     29
    min_effl          37
}

# Outer and inner strip lengths in um. An inner strip is shared by the
# two fingers beside it.
proc ::staramp::netlist::strip_lengths {length fingers} {
    variable diffusion
    variable grid
    set gate [expr {round($length / $grid)}]
    set drawn $gate
    if {$fingers > 1} {
        set drawn [expr {max($gate, [dict get $diffusion min_effl])}]
    }
    set centre [expr {int(ceil($drawn / 2.0 + [dict get $diffusion gate_to_diffcont]))}]
    set outer [expr {$centre + [dict get $diffusion contact_reach] - $gate / 2.0}]
    set inner [expr {2 * $centre - $gate}]
    return [list [expr {$outer * $grid}] [expr {$inner * $grid}]]
}

# AD, AS, PD and PS of one copy, in um2 and um. The strips alternate
# source, drain, source from one end as the layout wires them, so the
# source takes both end strips at an even nf and one at an odd nf. The
# perimeters keep the gate edges, which the models take off again.
proc ::staramp::netlist::junctions {size} {
    set fingers [dict get $size nf]
    if {![string is entier -strict $fingers] || $fingers < 1} {
        error "nf = $fingers is not a whole number of at least 1"
    }
    set finger [expr {double([dict get $size w]) / $fingers}]
    lassign [strip_lengths [dict get $size l] $fingers] outer inner

    set source_strips [expr {$fingers / 2 + 1}]
    set drain_strips  [expr {($fingers + 1) / 2}]
    set source_ends   [expr {$fingers % 2 == 0 ? 2 : 1}]
    set drain_ends    [expr {$fingers % 2 == 0 ? 0 : 1}]

    set junctions [dict create]
    foreach {side strips ends} [list s $source_strips $source_ends d $drain_strips $drain_ends] {
        set run [expr {$ends * $outer + ($strips - $ends) * $inner}]
        dict set junctions a$side [expr {$finger * $run}]
        dict set junctions p$side [expr {2 * ($strips * $finger + $run)}]
    }
    return $junctions
}

# ----------------------------------------------------------------------
# Block netlist
# ----------------------------------------------------------------------

# Subcircuit of the block. Given a parameter name, R_dz is drawn with the
# segments of the sizes' k and the parameter sets how many of them are in
# use, so one ngspice process of the sizing runs can sweep k.
proc ::staramp::netlist::block {sizes {dead_zone_count ""}} {
    variable devices
    variable models
    set cell [dict get $sizes cell]
    set lines [list ".subckt $cell vdd vss in out"]

    foreach {name kind drain gate source bulk} $devices {
        set size [device_size $sizes $name]
        set mult [dict get $size mult]
        set line [format "X%-4s %-4s %-4s %-4s %-4s %s" \
            $name $drain $gate $source $bulk [dict get $models $kind]]
        append line " L=[format_number [dict get $size l]]"
        append line " W=[format_number [dict get $size w]]"
        append line " nf=[dict get $size nf]"
        set junctions [junctions $size]
        foreach key {ad as pd ps} {
            append line " [string toupper $key]=[format_number [dict get $junctions $key] 6]"
        }
        if {$mult != 1} {
            append line " m=[format_number $mult]"
        }
        lappend lines $line
    }

    set segment [dict get $sizes segment]
    set model [segment_model [dict get $segment w]]
    set length [format_number [dict get $segment l]]
    set dead_zone_total [dead_zone_segments $sizes]
    foreach {label from to count} [list \
            RB  bp bn [dict get $sizes rb_segments] \
            RDZ vp vn $dead_zone_total] {
        for {set i 1} {$i <= $count} {incr i} {
            set a [expr {$i == 1 ? $from : "[string tolower $label]_[expr {$i - 1}]"}]
            set b [expr {$i == $count ? $to : "[string tolower $label]_$i"}]
            set substrate vss
            if {$label eq "RDZ" && $dead_zone_count ne ""} {
                set substrate rdz_sub_$i
            }
            lappend lines [format "X%-5s %-5s %-5s %-4s %s L=%s" \
                ${label}$i $a $b $substrate $model $length]
        }
    }
    if {$dead_zone_count ne ""} {
        lappend lines {*}[dead_zone_switches $dead_zone_total $dead_zone_count]
    }

    lappend lines ".ends $cell"
    return [join $lines \n]
}

# Switches of a swept R_dz, ideal resistors of 1 mOhm closed and 1 TOhm
# open. A tap shorts the chain to vn after the segments in use. Each
# segment out of use has its substrate on vn, because its capacitance to
# vss would otherwise load the output gate vn.
proc ::staramp::netlist::dead_zone_switches {total parameter} {
    set closed 1e-3
    set open   1e12
    set lines {}
    for {set i 0} {$i < $total} {incr i} {
        set node [expr {$i == 0 ? "vp" : "rdz_$i"}]
        lappend lines [format "RDZTAP%-3d %-10s vn   {%s == %d ? %s : %s}" \
            $i $node $parameter $i $closed $open]
    }
    for {set i 1} {$i <= $total} {incr i} {
        lappend lines [format "RDZSUB%-3d %-10s vss  {%s >= %d ? %s : %s}" \
            $i rdz_sub_$i $parameter $i $closed $open]
        lappend lines [format "RDZOFF%-3d %-10s vn   {%s >= %d ? %s : %s}" \
            $i rdz_sub_$i $parameter $i $open $closed]
    }
    return $lines
}

# ----------------------------------------------------------------------
# Switched-capacitor stage
# ----------------------------------------------------------------------

# sampling array of the stage-1 CDAC, scaled by four, in 32 fF units
variable ::staramp::netlist::sampling_units {8 4 2 1 1}
variable ::staramp::netlist::unit_fF        32.0

# switch table: name, phase, the node the bootstrap follows, other node
variable ::staramp::netlist::switches {
    S1 ph1  vin  cs_b
    S2 ph2  vcm  cs_b
    S3 ph1e sum  out
    S4 ph1  vrst cf_b
    S5 ph2  out  cf_b
    S6 ph2  out  load
    S7 ph1  vrst load
}

# MIM unit drawn as a square; the model adds sw_cap_mim_dw to each side
proc ::staramp::netlist::unit_side {} {
    variable unit_fF
    set area [expr {$unit_fF / 2.0}]
    return [format %.4f [expr {sqrt($area) - 0.15}]]
}

proc ::staramp::netlist::sampling_total_fF {} {
    variable sampling_units
    variable unit_fF
    set units 0
    foreach count $sampling_units {
        incr units $count
    }
    return [expr {$units * $unit_fF}]
}

proc ::staramp::netlist::feedback_units {gain} {
    variable unit_fF
    if {![string is double -strict $gain] || $gain <= 0} {
        error "gain $gain is not a positive number"
    }
    set units [expr {[sampling_total_fF] / $gain / $unit_fF}]
    if {$units < 1 || abs($units - round($units)) > 1e-9} {
        error "gain $gain does not give a whole number of feedback units"
    }
    return [expr {round($units)}]
}

proc ::staramp::netlist::feedback_total_fF {gain} {
    variable unit_fF
    return [expr {[feedback_units $gain] * $unit_fF}]
}

# the stage around the block, with bootstrapped nfet_01v8 switches
proc ::staramp::netlist::fixture {sizes gain} {
    variable sampling_units
    variable switches
    set cell [dict get $sizes cell]
    set side [unit_side]
    set lines [list \
        ".subckt sc_stage vdd vss vin vcm vrst ph1 ph1e ph2 sum out load" \
        "xdut vdd vss sum out $cell"]

    # capacitor units, top plate first
    set index 0
    foreach count $sampling_units {
        for {set i 0} {$i < $count} {incr i} {
            incr index
            lappend lines [format "xcs%-3d sum  cs_b sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" \
                $index $side $side]
        }
    }
    for {set i 1} {$i <= [feedback_units $gain]} {incr i} {
        lappend lines [format "xcf%-3d sum  cf_b sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" \
            $i $side $side]
    }

    # The bootstrap circuit is modelled by a behavioural source that holds
    # each closed switch's gate one vdd above the node it follows.
    set switch_sizes [dict get $sizes switches]
    foreach {name phase follow other} $switches {
        set w [dict get $switch_sizes $name w]
        set l [dict get $switch_sizes $name l]
        set gate g[string tolower $name]
        lappend lines "b$gate $gate vss v = v($phase, vss) * (v($follow, vss) + v(vdd, vss))"
        lappend lines "x$name $follow $gate $other vss sky130_fd_pr__nfet_01v8 L=[format_number $l] W=[format_number $w]"
    }

    # dummies of S3, driven by the complement of its phase
    set w3 [dict get $switch_sizes S3 dummy]
    set l3 [dict get $switch_sizes S3 l]
    lappend lines "bgs3d gs3d vss v = (1 - v(ph1e, vss)) * (v(sum, vss) + v(vdd, vss))"
    foreach node {sum out} {
        lappend lines "xS3d_$node $node gs3d $node vss sky130_fd_pr__nfet_01v8 L=[format_number $l3] W=[format_number $w3]"
    }

    lappend lines ".ends sc_stage"
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------

# sizes dict as a file in the manner of the committed one
proc ::staramp::netlist::sizes_text {sizes banner comment} {
    set lines [list \
        "# ----------------------------------------------------------------------" \
        [format "# %-19s %s" [lindex $banner 0] [lindex $banner 1]] \
        "# ----------------------------------------------------------------------" \
        ""]
    foreach line $comment {
        lappend lines [string trimright "# $line"]
    }
    lappend lines "" "dict create \\"
    foreach key {cell k m segment rb_segments} {
        lappend lines [format "    %-11s %s \\" $key [list [dict get $sizes $key]]]
    }
    lappend lines "    devices \{"
    dict for {name size} [dict get $sizes devices] {
        set fields {}
        foreach key {w l nf} {
            set value [format_number [dict get $size $key]]
            if {$key ne "nf" && [string first . $value] < 0} {
                append value .0
            }
            lappend fields "$key $value"
        }
        lappend lines [format "        %-3s \{%s\}" $name [join $fields { }]]
    }
    lappend lines "    \} \\" "    switches \{"
    dict for {name size} [dict get $sizes switches] {
        set fields {}
        dict for {key value} $size {
            lappend fields "$key [format_number $value]"
        }
        lappend lines [format "        %-3s \{%s\}" $name [join $fields { }]]
    }
    lappend lines "    \}"
    return "[join $lines \n]\n"
}
