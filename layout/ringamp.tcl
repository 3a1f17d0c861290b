# ----------------------------------------------------------------------
# ringamp.tcl         Magic layout of the ring amplifier
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Rules, in steps of 5 nm
# ----------------------------------------------------------------------

# Geometry is kept in integer steps of the 5 nm grid and handed to Magic
# in microns. Magic's internal unit halves once a generator draws on the
# 5 nm grid, so internal units are never used for our own shapes.
set step 0.005

proc steps {microns} {
    return [expr {round($microns / $::step)}]
}

proc microns {value} {
    return [format %.3f [expr {$value * $::step}]]
}

set rule [dict create \
    via1_pad          [steps 0.32] \
    via1              [steps 0.26] \
    via2              [steps 0.28] \
    via3              [steps 0.32] \
    pad_m1            [steps 0.32] \
    pad_m2            [steps 0.37] \
    pad_m3            [steps 0.50] \
    pad_m4            [steps 0.50] \
    bar               [steps 0.32] \
    m2_space          [steps 0.14] \
    wide_m2           [steps 3.00] \
    join_strap        [steps 2.00] \
    m3_space          [steps 0.30] \
    m4_space          [steps 0.30] \
    gate_line         [steps 0.26] \
    gate_clearance    [steps 0.20] \
    band_metal        [steps 0.115] \
    well_margin       [steps 0.30] \
    channel           [steps 0.80] \
    stack_gap         [steps 0.50] \
    well_gap          [steps 1.80] \
    row_gap           [steps 0.50] \
    ring_tie_inset    [steps 0.30] \
    gap_supply        [steps 2.00] \
    gap_array         [steps 0.80] \
    track_m3          [steps 0.34] \
    line_m4           [steps 0.50] \
    rail              [steps 0.70] \
    rail_stitch       [steps 2.00] \
    output_strap      [steps 1.00] \
    pin               [steps 0.40] \
    shortest_segment  [steps 0.505] \
]

proc rule {name} {
    return [dict get $::rule $name]
}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

proc paint_rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
    if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
    box values [microns $x0] [microns $y0] [microns $x1] [microns $y1]
    paint $layer
}

proc paint_list {layer rectangle} {
    paint_rect $layer {*}$rectangle
}

proc paint_square {layer x y size} {
    set low  [expr {$size / 2}]
    set high [expr {$size - $low}]
    paint_rect $layer [expr {$x - $low}] [expr {$y - $low}] \
        [expr {$x + $high}] [expr {$y + $high}]
}

# via1 with its pads stretched along the line it sits on
proc via1_on_line {x y direction} {
    set cut  [rule via1]
    set long [rule via1_pad]
    set half [expr {$cut / 2}]
    set reach [expr {$long / 2}]
    if {$direction eq "vertical"} {
        set pad [list [expr {$x - $half}] [expr {$y - $reach}] \
            [expr {$x - $half + $cut}] [expr {$y + $reach}]]
    } else {
        set pad [list [expr {$x - $reach}] [expr {$y - $half}] \
            [expr {$x + $reach}] [expr {$y - $half + $cut}]]
    }
    paint_list m1 $pad
    paint_list m2 $pad
    paint_square via1 $x $y $cut
}

# Via stack between two metal layers. The metal 3 and metal 4 pads are
# sized for the minimum area, since some stacks carry no other wire.
proc via_stack {x y from to} {
    set levels {m1 m2 m3 m4}
    set pads   [list [rule pad_m1] [rule pad_m2] [rule pad_m3] [rule pad_m4]]
    set cuts   [list via1 [rule via1] via2 [rule via2] via3 [rule via3]]
    set first [lsearch $levels $from]
    set last  [lsearch $levels $to]
    for {set level $first} {$level <= $last} {incr level} {
        paint_square [lindex $levels $level] $x $y [lindex $pads $level]
    }
    for {set level $first} {$level < $last} {incr level} {
        lassign [lrange $cuts [expr {2 * $level}] [expr {2 * $level + 1}]] type size
        paint_square $type $x $y $size
    }
}

# outline of a straight wire between two centre points
proc wire {x0 y0 x1 y1 width} {
    set low  [expr {$width / 2}]
    set high [expr {$width - $low}]
    if {$y0 == $y1} {
        return [list [expr {min($x0, $x1) - $low}] [expr {$y0 - $low}] \
            [expr {max($x0, $x1) + $high}] [expr {$y0 + $high}]]
    } elseif {$x0 == $x1} {
        return [list [expr {$x0 - $low}] [expr {min($y0, $y1) - $low}] \
            [expr {$x0 + $high}] [expr {max($y0, $y1) + $high}]]
    }
    error "line from $x0,$y0 to $x1,$y1 is not straight"
}

proc line {layer x0 y0 x1 y1 width} {
    paint_list $layer [wire $x0 $y0 $x1 $y1 $width]
}

proc port_label {name layer rectangle} {
    box values {*}[lmap value $rectangle {microns $value}]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------
# Generated cells
# ----------------------------------------------------------------------

# The generators draw in internal units, so they run with Magic's units
# set to internal and the script returns to microns afterwards.
proc generate {device args} {
    units internal
    set name [magic::gencell_makecell sky130::$device {*}$args]
    units microns
    writeall force $name
    return $name
}

proc read_shapes {name} {
    set channel [open $name.mag r]
    set layer ""
    set shapes [dict create]
    while {[gets $channel text] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $text -> numerator denominator]} {
            if {$numerator != 1 || $denominator != 2} {
                error "$name.mag: magscale $numerator $denominator, expected 1 2"
            }
        } elseif {[regexp {^<< (\S+) >>} $text -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list $x0 $y0 $x1 $y1]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x0 y0 x1 y1]} {
            dict set shapes boundary [list [list $x0 $y0 $x1 $y1]]
        }
    }
    close $channel
    return $shapes
}

proc shapes_of {shapes args} {
    set found {}
    foreach layer $args {
        if {[dict exists $shapes $layer]} {
            lappend found {*}[dict get $shapes $layer]
        }
    }
    return $found
}

proc touching {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

proc overlapping {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

proc grow {rectangle margin} {
    lassign $rectangle x0 y0 x1 y1
    return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
        [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
}

proc bounds {rectangles} {
    set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
    foreach rectangle $rectangles {
        lassign $rectangle a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc find_root {array_name i} {
    upvar 1 $array_name parent
    while {$parent($i) != $i} { set i $parent($i) }
    return $i
}

# connected pieces of one layer
proc pieces {rectangles} {
    set count [llength $rectangles]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touching [lindex $rectangles $i] [lindex $rectangles $j]]} {
                set parent([find_root parent $i]) [find_root parent $j]
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find_root parent $i] [lindex $rectangles $i]
    }
    set result {}
    dict for {key members} $groups {
        lappend result [bounds $members]
    }
    return $result
}

proc touches_any {rectangle others} {
    foreach other $others {
        if {[overlapping $rectangle $other]} { return 1 }
    }
    return 0
}

proc by_x {a b} {
    return [expr {[lindex $a 0] - [lindex $b 0]}]
}

# strips, gate pads and ring of a transistor
proc transistor_shapes {name} {
    set shapes [read_shapes $name]
    set metal [pieces [shapes_of $shapes metal1 viali]]
    set contacts [shapes_of $shapes ndiffc pdiffc]
    set gates [shapes_of $shapes polycont]
    set strips {}
    set top {}
    set bottom {}
    foreach piece $metal {
        if {[touches_any $piece $contacts]} {
            lappend strips $piece
        } elseif {[touches_any $piece $gates]} {
            if {[lindex $piece 1] + [lindex $piece 3] > 0} {
                lappend top $piece
            } else {
                lappend bottom $piece
            }
        }
    }
    if {[llength $top] == 0 || [llength $bottom] == 0} {
        error "$name: gate contacts on one side only"
    }
    return [dict create \
        ring   [lindex [dict get $shapes boundary] 0] \
        strips [lsort -command by_x $strips] \
        top    [lsort -command by_x $top] \
        bottom [lsort -command by_x $bottom]]
}

# segment heads and ring of a resistor array
proc resistor_shapes {name} {
    set shapes [read_shapes $name]
    set metal [pieces [shapes_of $shapes metal1 viali]]
    set contacts [shapes_of $shapes xpolycontact]
    set top {}
    set bottom {}
    foreach piece $metal {
        if {[touches_any $piece $contacts]} {
            if {[lindex $piece 1] + [lindex $piece 3] > 0} {
                lappend top $piece
            } else {
                lappend bottom $piece
            }
        }
    }
    return [dict create \
        ring   [lindex [dict get $shapes boundary] 0] \
        top    [lsort -command by_x $top] \
        bottom [lsort -command by_x $bottom]]
}

proc shift {rectangle dx dy} {
    lassign $rectangle x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc shift_all {rectangles dx dy} {
    return [lmap rectangle $rectangles {shift $rectangle $dx $dy}]
}

proc width_of {rectangle} {
    return [expr {[lindex $rectangle 2] - [lindex $rectangle 0]}]
}

proc height_of {rectangle} {
    return [expr {[lindex $rectangle 3] - [lindex $rectangle 1]}]
}

proc centre_x {rectangle} {
    return [expr {([lindex $rectangle 0] + [lindex $rectangle 2]) / 2}]
}

proc centre_y {rectangle} {
    return [expr {([lindex $rectangle 1] + [lindex $rectangle 3]) / 2}]
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

set generator [dict create \
    n sky130_fd_pr__nfet_01v8 \
    p sky130_fd_pr__pfet_01v8]

# guard-ringed devices, and the via coverage of the other rings in percent
set guarded      {M1 M2}
set tie_coverage 20

proc device_kind {name} {
    foreach {device kind drain gate source bulk} $::staramp::netlist::devices {
        if {$device eq $name} { return $kind }
    }
    error "device $name is not in the netlister's table"
}

# Transistor cell with contacts on the given ring sides. A mirror is one
# cell with the fingers of all its copies, each as wide as a finger of
# its diode. Cells of the same parameters are generated once.
#
# Only the rings of the input inverter are guard rings, contacted all
# round. The other rings tie the well or substrate and are contacted
# only on the sides that meet a rail or a ring tie, with a short row of
# vias, because each contact adds nodes to the extracted supply network.
proc transistor_cell {name ring_vias} {
    set size [::staramp::netlist::device_size $::sizes $name]
    set copies [dict get $size mult]
    if {$copies != round($copies) || $copies < 1} {
        error "$name: mirror ratio $copies is not a whole number of copies"
    }
    set fingers [dict get $size nf]
    set finger [expr {double([dict get $size w]) / $fingers}]
    if {abs($finger / $::step - round($finger / $::step)) > 1e-6} {
        error "$name: finger width $finger um is off the 5 nm grid"
    }
    set arguments [list \
        w [microns [steps $finger]] \
        l [dict get $size l] \
        nf [expr {int(round($copies)) * $fingers}] \
        m 1 \
        guard 1]
    if {$name in $::guarded} {
        set coverage 100
    } else {
        set coverage $::tie_coverage
        lappend arguments glc 0 grc 0 full_metal 0 \
            gtc [expr {"viagt" in $ring_vias}] gbc [expr {"viagb" in $ring_vias}]
    }
    foreach ring_via $ring_vias {
        lappend arguments $ring_via $coverage
    }
    set device [dict get $::generator [device_kind $name]]
    set key [list $device {*}$arguments]
    if {![dict exists $::generated $key]} {
        dict set ::generated $key [generate $device {*}$arguments]
    }
    return [dict get $::generated $key]
}

set generated [dict create]

# A unit is a row of abutted transistor cells that share one gate. Each
# member names a device, its cell and which of its source or drain
# strips are tied above the device.
proc unit_create {name side members} {
    set instances {}
    set width 0
    set height 0
    foreach member $members {
        lassign $member device cellname upper
        set shapes [transistor_shapes $cellname]
        lappend instances [dict create \
            instance X$device device $device cell $cellname \
            shapes $shapes upper $upper]
        set width [expr {$width + [width_of [dict get $shapes ring]]}]
        set height [expr {max($height, [height_of [dict get $shapes ring]])}]
    }
    return [dict create name $name side $side instances $instances \
        width $width height $height]
}

# unit placed with its ring corner at x, y
proc unit_place {unit x y} {
    set placed {}
    set cursor $x
    foreach instance [dict get $unit instances] {
        set shapes [dict get $instance shapes]
        set ring [dict get $shapes ring]
        set dx [expr {$cursor - [lindex $ring 0]}]
        set dy [expr {$y - [lindex $ring 1]}]
        getcell [dict get $instance cell] child 0 0 parent [microns $dx] [microns $dy]
        identify [dict get $instance instance]
        dict set instance ring [shift $ring $dx $dy]
        foreach key {strips top bottom} {
            dict set instance $key [shift_all [dict get $shapes $key] $dx $dy]
        }
        dict unset instance shapes
        lappend placed $instance
        set cursor [expr {$cursor + [width_of $ring]}]
    }
    dict set unit instances $placed
    dict set unit ring [bounds [lmap instance $placed {dict get $instance ring}]]
    return $unit
}

# Unit of the devices of the list that the block holds for these sizes,
# each in its own cell with contacts on the given ring sides.
proc unit {name side ring_vias upper devices} {
    set members {}
    foreach device $devices {
        if {[::staramp::netlist::present $::sizes $device]} {
            lappend members [list $device [transistor_cell $device $ring_vias] $upper]
        }
    }
    return [unit_create $name $side $members]
}

proc has_device {unit device} {
    return [dict exists [dict get $unit bars] $device]
}

# ----------------------------------------------------------------------
# Device wiring
# ----------------------------------------------------------------------

# Strips alternate source, drain, source from the left of each cell. The
# strips tied above get their via1 at the top end and a metal 2 bar over
# the upper gate contacts; the others get theirs at the bottom end. On a
# finger narrower than a via pad and a space the bars move out, so that
# a bar clears the via pads of the other row.
proc unit_wire {unit} {
    set pad [rule via1_pad]
    set bar [rule bar]
    set devices [dict create]
    set all_strips {}
    set top_pads {}
    set bottom_pads {}
    foreach instance [dict get $unit instances] {
        set device [dict get $instance device]
        set index 0
        foreach strip [dict get $instance strips] {
            set role [expr {$index % 2 == 0 ? "source" : "drain"}]
            set place [expr {$role eq [dict get $instance upper] ? "upper" : "lower"}]
            dict lappend devices $device $place $strip
            lappend all_strips $strip
            incr index
        }
        lappend top_pads {*}[dict get $instance top]
        lappend bottom_pads {*}[dict get $instance bottom]
    }

    # strip vias and bars
    set bars [dict create]
    dict for {device entries} $devices {
        set upper {}
        set lower {}
        foreach {place strip} $entries {
            lappend $place $strip
        }
        foreach place {upper lower} {
            set strips [set $place]
            if {[llength $strips] == 0} { continue }
            set reach [bounds $strips]
            set offset [expr {max(0, $pad + [rule m2_space] - [height_of $reach])}]
            set half [expr {[rule via1] / 2}]
            foreach strip $strips {
                set x [centre_x $strip]
                if {$place eq "upper"} {
                    set y [expr {[lindex $strip 3] - $pad / 2}]
                    set finger [list [lindex $strip 3] [expr {[lindex $strip 3] + $offset}]]
                } else {
                    set y [expr {[lindex $strip 1] + $pad - $pad / 2}]
                    set finger [list [expr {[lindex $strip 1] - $offset}] [lindex $strip 1]]
                }
                via1_on_line $x $y vertical
                paint_rect m2 [expr {$x - $half}] [lindex $finger 0] \
                    [expr {$x - $half + [rule via1]}] [lindex $finger 1]
            }
            set x0 [expr {[centre_x [lindex $strips 0]] - $half}]
            set x1 [expr {[centre_x [lindex $strips end]] - $half + [rule via1]}]
            if {$place eq "upper"} {
                set y0 [expr {[lindex $reach 3] + $offset}]
                set rectangle [list $x0 $y0 $x1 [expr {$y0 + $bar}]]
            } else {
                set y1 [expr {[lindex $reach 1] - $offset}]
                set rectangle [list $x0 [expr {$y1 - $bar}] $x1 $y1]
            }
            paint_list m2 $rectangle
            dict set bars $device $place $rectangle
        }
    }

    # gate line on the chosen side and bars over both rows of contacts
    set reach [bounds $all_strips]
    set line [rule gate_line]
    if {[dict get $unit side] eq "left"} {
        set x1 [expr {[lindex $reach 0] - [rule gate_clearance]}]
        set x0 [expr {$x1 - $line}]
        set band [lindex [dict get $unit ring] 0]
    } else {
        set x0 [expr {[lindex $reach 2] + [rule gate_clearance]}]
        set x1 [expr {$x0 + $line}]
        set band [lindex [dict get $unit ring] 2]
    }
    set top [bounds $top_pads]
    set bottom [bounds $bottom_pads]
    set gate [list $x0 [lindex $bottom 1] $x1 [lindex $top 3]]
    paint_list m1 $gate
    foreach row [list $top $bottom] {
        paint_rect m1 [expr {min($x0, [lindex $row 0])}] [lindex $row 1] \
            [expr {max($x1, [lindex $row 2])}] [lindex $row 3]
    }

    dict set unit bars $bars
    dict set unit gate $gate
    dict set unit band $band
    dict set unit middle [centre_y [dict get $unit ring]]
    return $unit
}

proc bar {unit device place} {
    return [dict get [dict get $unit bars] $device $place]
}

# gate line to the ring band, at mid height unless told otherwise
proc gate_tap {unit {y ""}} {
    set gate [dict get $unit gate]
    set band [dict get $unit band]
    if {$y eq ""} {
        set y [dict get $unit middle]
    }
    set half [expr {[rule pad_m1] / 2}]
    paint_rect m1 [expr {min($band - $half, [lindex $gate 0])}] [expr {$y - $half}] \
        [expr {max($band + $half, [lindex $gate 2])}] [expr {$y + $half}]
    return [list $band $y]
}

# Metal 2 bridge between a bar above and a bar below. Where the bars and
# the space between them would make a plate past the wide metal 2 size,
# they reach the bridge on one strap in the middle of their overlap,
# because Magic flags the via pads along the edge of a wide plate.
proc join_bars {above below height {middle ""}} {
    if {$middle eq ""} {
        set middle [expr {([lindex $above 1] + [lindex $below 3]) / 2}]
    }
    set low [expr {$middle - $height / 2}]
    set high [expr {$low + $height}]
    lassign $above above_x0 above_y0 above_x1 above_y1
    lassign $below below_x0 below_y0 below_x1 below_y1
    set x0 [expr {min($above_x0, $below_x0)}]
    set x1 [expr {max($above_x1, $below_x1)}]

    set left [expr {max($above_x0, $below_x0)}]
    set right [expr {min($above_x1, $below_x1)}]
    if {$above_y1 - $below_y0 >= [rule wide_m2] && $right - $left >= [rule wide_m2]} {
        set above_x0 [expr {($left + $right - [rule join_strap]) / 2}]
        set above_x1 [expr {$above_x0 + [rule join_strap]}]
        set below_x0 $above_x0
        set below_x1 $above_x1
    }

    paint_rect m2 $above_x0 $low $above_x1 $above_y0
    paint_rect m2 $below_x0 $below_y1 $below_x1 $high
    paint_rect m2 $x0 $low $x1 $high
    return [list $x0 $low $x1 $high]
}

# Diode connection. The via1 to the gate line is held inside the line,
# which ends short of the bar on a narrow finger.
proc bar_to_gate {unit device place} {
    set rectangle [bar $unit $device $place]
    set gate [dict get $unit gate]
    set band [dict get $unit band]
    set half [expr {[rule pad_m2] / 2}]
    paint_rect m2 [expr {min([lindex $rectangle 0], $band - $half)}] [lindex $rectangle 1] \
        [expr {max([lindex $rectangle 2], $band + $half)}] [lindex $rectangle 3]
    set y [centre_y $rectangle]
    set half [expr {[rule via1_pad] / 2}]
    set y_via [expr {min(max($y, [lindex $gate 1] + $half), [lindex $gate 3] - $half)}]
    paint_rect m2 [lindex $gate 0] [expr {min($y_via - $half, [lindex $rectangle 1])}] \
        [lindex $gate 2] [expr {max($y_via + $half, [lindex $rectangle 3])}]
    via1_on_line [centre_x $gate] $y_via vertical
    return [list $band $y]
}

# A via stack at the band of a diode unit that comes close to the drain
# bar of the diode joins the bar on metal 2, because the two pads would
# otherwise stand closer than the metal 2 spacing.
proc join_diode {unit device place y} {
    set drain [bar $unit $device $place]
    set x [dict get $unit band]
    set low  [expr {min($y, [centre_y $drain])}]
    set high [expr {max($y, [centre_y $drain])}]
    if {$high - $low < [rule pad_m2] + [rule m2_space]} {
        set half [expr {[rule pad_m2] / 2}]
        paint_rect m2 [expr {$x - $half}] $low [expr {$x - $half + [rule pad_m2]}] $high
    }
}

# gate line of an upper unit carried down to the one below
proc join_gates {above below} {
    set top [dict get $above gate]
    set bottom [dict get $below gate]
    if {[lindex $top 0] != [lindex $bottom 0]} {
        error "gate lines of [dict get $above name] and [dict get $below name] are not aligned"
    }
    paint_rect m1 [lindex $top 0] [lindex $bottom 3] [lindex $top 2] [lindex $top 1]
}

# Ring of a stacked unit tied to the ring next to the rail. The metal 1
# of each ring side is painted whole, since the generator leaves it short
# of the corners where copies abut. Rings that overlap too little for a
# bridge share the well or the substrate only.
proc tie_rings {above below} {
    set upper [dict get $above ring]
    set lower [dict get $below ring]
    set inset [rule ring_tie_inset]
    set metal [rule band_metal]
    paint_rect m1 [expr {[lindex $upper 0] + $inset}] [expr {[lindex $upper 1] - $metal}] \
        [expr {[lindex $upper 2] - $inset}] [expr {[lindex $upper 1] + $metal}]
    paint_rect m1 [expr {[lindex $lower 0] + $inset}] [expr {[lindex $lower 3] - $metal}] \
        [expr {[lindex $lower 2] - $inset}] [expr {[lindex $lower 3] + $metal}]
    set x0 [expr {max([lindex $upper 0], [lindex $lower 0]) + $inset}]
    set x1 [expr {min([lindex $upper 2], [lindex $lower 2]) - $inset}]
    if {$x1 - $x0 >= [rule bar]} {
        paint_rect m1 $x0 [expr {[lindex $lower 3] - $metal}] $x1 [expr {[lindex $upper 1] + $metal}]
    }
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

# widest unit of a column
proc column_width {args} {
    return [tcl::mathfunc::max {*}[lmap unit $args {dict get $unit width}]]
}

# units side by side in a stacked row
proc row_width {units} {
    set width [expr {([llength $units] - 1) * [rule row_gap]}]
    foreach unit $units {
        set width [expr {$width + [dict get $unit width]}]
    }
    return $width
}

proc row_height {units} {
    return [tcl::mathfunc::max {*}[lmap unit $units {dict get $unit height}]]
}

proc place_on_vdd {unit x} {
    return [unit_place $unit $x [expr {$::y_top - [dict get $unit height]}]]
}

proc place_on_vss {unit x} {
    return [unit_place $unit $x $::y_bottom]
}

# A p unit below another keeps its own n-well, a well gap away. The body
# terminals of devices in one well are linked densely in the extracted
# supply network, and the input device has no other in its well.
proc place_below {unit above} {
    lassign [dict get $above ring] x y
    return [unit_place $unit $x [expr {$y - [rule well_gap] - [dict get $unit height]}]]
}

proc place_above {unit below} {
    set ring [dict get $below ring]
    return [unit_place $unit [lindex $ring 0] [expr {[lindex $ring 3] + [rule stack_gap]}]]
}

# Unit east of another in a stacked row, flush with its top or bottom.
# The row gap stays under twice the 0.265 um n-well overhang of the
# generated cells, so that the wells of p units side by side merge.
proc place_beside {unit neighbour flush} {
    set ring [dict get $neighbour ring]
    set x [expr {[lindex $ring 2] + [rule row_gap]}]
    if {$flush eq "top"} {
        set y [expr {[lindex $ring 3] - [dict get $unit height]}]
    } else {
        set y [lindex $ring 1]
    }
    return [unit_place $unit $x $y]
}

# ----------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------

proc head {side index} {
    return [lindex [set ::heads_$side] $index]
}

proc head_joint {side first} {
    set a [head $side $first]
    set b [head $side [expr {$first + 1}]]
    set height [rule via1_pad]
    if {$side eq "top"} {
        set y1 [lindex $a 3]
        set y0 [expr {$y1 - $height}]
    } else {
        set y0 [lindex $a 1]
        set y1 [expr {$y0 + $height}]
    }
    paint_rect m1 [lindex $a 0] $y0 [lindex $b 2] $y1
}

# Each chain starts on the top head of its first segment and alternates
# between bottom and top joints, so it ends on a top head for an even
# count of segments.
proc chain {first count} {
    for {set i 0} {$i < $count - 1} {incr i} {
        head_joint [expr {$i % 2 == 0 ? "bottom" : "top"}] [expr {$first + $i}]
    }
    set last [expr {$first + $count - 1}]
    set end_side [expr {$count % 2 == 0 ? "top" : "bottom"}]
    return [list [list top $first] [list $end_side $last]]
}

# ----------------------------------------------------------------------
# Routing on metal 3 and metal 4
# ----------------------------------------------------------------------

# Metal 3 runs up and down and metal 4 across. Both are claimed by net,
# and a shape is drawn only where it keeps the spacing to every other
# net. A shape of the same net either touches it or keeps the spacing
# too, since the gap between them would be a notch.
proc clear_of {layer net rectangle} {
    set margin [rule ${layer}_space]
    foreach {owner shape} [dict get $::claims $layer] {
        if {[overlapping [grow $rectangle $margin] $shape]
                && ($owner ne $net || ![touching $rectangle $shape])} {
            return 0
        }
    }
    return 1
}

proc claim {layer net rectangle} {
    if {![clear_of $layer $net $rectangle]} {
        error "$net: [dict get {m3 "metal 3" m4 "metal 4"} $layer] at\
            [lmap value $rectangle {microns $value}] is too close to another net"
    }
    dict lappend ::claims $layer $net $rectangle
}

# via stack whose metal 3 and metal 4 pads are claimed
proc pin {net x y from to} {
    set levels {m1 m2 m3 m4}
    set first [lsearch $levels $from]
    set last  [lsearch $levels $to]
    if {$first > $last} {
        lassign [list $from $to $last $first] to from first last
    }
    foreach layer {m3 m4} {
        set level [lsearch $levels $layer]
        if {$level >= $first && $level <= $last} {
            claim $layer $net [wire $x $y $x $y [rule pad_$layer]]
        }
    }
    if {$from eq "m2" && $to ne "m2"} {
        via2_on_bar $x $y
        via_stack $x $y m3 $to
    } else {
        via_stack $x $y $from $to
    }
}

# A via2 on a bar keeps its metal 2 pad within the height of the bar, so
# that the pad stands no nearer to a finger stub than the bar itself.
proc via2_on_bar {x y} {
    set low  [expr {[rule pad_m2] / 2}]
    set half [expr {[rule bar] / 2}]
    paint_rect m2 [expr {$x - $low}] [expr {$y - $half}] \
        [expr {$x - $low + [rule pad_m2]}] [expr {$y - $half + [rule bar]}]
    paint_square m3 $x $y [rule pad_m3]
    paint_square via2 $x $y [rule via2]
}

proc riser {net x y0 y1} {
    set rectangle [wire $x $y0 $x $y1 [rule track_m3]]
    claim m3 $net $rectangle
    paint_list m3 $rectangle
}

proc track {net x0 x1 y} {
    set rectangle [wire $x0 $y $x1 $y [rule line_m4]]
    claim m4 $net $rectangle
    paint_list m4 $rectangle
}

# Path through the given corners, from a pin on one layer to a pin on
# another, with a via3 wherever it turns.
proc route {net from points to} {
    set layers {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x0 == $x1} {
            riser $net $x0 $y0 $y1
            lappend layers m3
        } elseif {$y0 == $y1} {
            track $net $x0 $x1 $y0
            lappend layers m4
        } else {
            error "$net: path from $x0,$y0 to $x1,$y1 is not straight"
        }
    }
    pin $net {*}[lrange $points 0 1] $from [lindex $layers 0]
    for {set i 1} {$i < [llength $layers]} {incr i} {
        if {[lindex $layers $i] ne [lindex $layers [expr {$i - 1}]]} {
            pin $net {*}[lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] m3 m4
        }
    }
    pin $net {*}[lrange $points end-1 end] [lindex $layers end] $to
}

# shapes of one path, clear of the claims and of each other
proc all_clear {net shapes} {
    set saved $::claims
    set clear 1
    foreach {layer shape} $shapes {
        if {![clear_of $layer $net $shape]} {
            set clear 0
            break
        }
        dict lappend ::claims $layer $net $shape
    }
    set ::claims $saved
    return $clear
}

proc crowds {x places} {
    foreach place $places {
        if {abs($x - $place) < [rule pad_m3] + [rule m3_space]} { return 1 }
    }
    return 0
}

# Place along a bar for a metal 3 riser to height y, tried from the given
# end of the bar or from its centre. A riser keeps a pad and a space from
# the pins of its own net at the given places on the line at height y,
# where their via3 cuts would otherwise stand too close.
proc free_x {net bar y start {pins {}}} {
    lassign $bar x0 y0 x1 y1
    set low  [expr {$x0 + [rule via1] / 2}]
    set high [expr {$x1 - [rule via1] / 2}]
    set from [dict get [list low $low high $high centre [expr {($low + $high) / 2}]] $start]
    set y_bar [centre_y $bar]
    set pad [rule pad_m3]
    set reach [expr {max($from - $low, $high - $from)}]
    for {set offset 0} {$offset <= $reach} {incr offset [steps 0.05]} {
        foreach x [list [expr {$from - $offset}] [expr {$from + $offset}]] {
            if {$x < $low || $x > $high || [crowds $x $pins]} { continue }
            if {[all_clear $net [list \
                    m3 [wire $x $y_bar $x $y [rule track_m3]] \
                    m3 [wire $x $y_bar $x $y_bar $pad] \
                    m3 [wire $x $y $x $y $pad]]]} {
                return $x
            }
        }
    }
    error "$net: no room on metal 3 for a riser from the bar at\
        [lmap value $bar {microns $value}]"
}

# Height for a metal 4 track from x0 to x1 and the metal 3 risers that
# meet it, tried outwards from y. Each riser is given as its x and the
# height of its other end.
proc free_height {net x0 x1 y risers} {
    set pad [rule pad_m3]
    for {set offset 0} {$offset <= $::y_top - $::y_bottom} {incr offset [steps 0.05]} {
        foreach height [list [expr {$y - $offset}] [expr {$y + $offset}]] {
            set shapes [list m4 [wire $x0 $height $x1 $height [rule line_m4]]]
            foreach {x y_end} $risers {
                lappend shapes \
                    m3 [wire $x $height $x $y_end [rule track_m3]] \
                    m3 [wire $x $height $x $height $pad] \
                    m3 [wire $x $y_end $x $y_end $pad]
            }
            if {[all_clear $net $shapes]} {
                return $height
            }
        }
    }
    error "$net: no height in the block is clear for a track from\
        [microns $x0] to [microns $x1] um"
}

# Path from a pin at x0, y0 up or down to a track at height y and along
# it to a pin at x1, y1. A pin at the height of the track takes no riser.
proc dogleg {net from x0 y0 y x1 y1 to} {
    set points [list $x0 $y0]
    if {$y0 == $y} {
        set points {}
    }
    lappend points $x0 $y $x1 $y
    if {$y1 != $y} {
        lappend points $x1 $y1
    }
    route $net $from $points $to
}

# Sources of a unit away from its rail. The source bars of its devices
# are joined into one, which reaches the rail on a metal 3 riser.
proc sources_to_rail {net unit place rail} {
    set bars {}
    dict for {device entries} [dict get $unit bars] {
        lappend bars [dict get $entries $place]
    }
    set source [bounds $bars]
    paint_list m2 $source
    set y [centre_y $rail]
    set x [free_x $net $source $y centre]
    route $net m2 [list $x [centre_y $source] $x $y] m2
}

# ----------------------------------------------------------------------
# Resistor nets
# ----------------------------------------------------------------------

# Head via at the outer end of the head and the drop to the metal 4 line
# at height y. Both ends of a one-segment chain sit on one column, where
# the metal 3 drop of the second end would run into that of the first.
# The second end then runs on metal 4 instead.
proc head_drop {net end y} {
    lassign $end side index
    set rectangle [head $side $index]
    set x [centre_x $rectangle]
    set y_head [head_via $side $index]
    set pad [rule pad_m3]
    set drop [wire $x $y_head $x $y $pad]
    set riser [wire $x $y_head $x $y [rule pad_m4]]
    set head_pad [wire $x $y_head $x $y_head $pad]
    set line_pad [wire $x $y $x $y [rule pad_m4]]

    if {[clear_of m3 $net $drop] && [clear_of m4 $net $line_pad]} {
        claim m3 $net $drop
        claim m4 $net $line_pad
        via_stack $x $y_head m1 m3
        paint_list m3 $drop
        paint_square via3 $x $y [rule via3]
        paint_square m3 $x $y $pad
        paint_square m4 $x $y [rule pad_m4]
    } elseif {[clear_of m3 $net $head_pad] && [clear_of m4 $net $riser]} {
        claim m3 $net $head_pad
        claim m4 $net $riser
        via_stack $x $y_head m1 m4
        paint_list m4 $riser
    } else {
        error "resistor segment $index: no room for the drop of $net on metal 3 or metal 4"
    }
    return $x
}

# height of the via at the outer end of a head
proc head_via {side index} {
    set rectangle [head $side $index]
    set half [expr {[rule pad_m3] / 2}]
    if {$side eq "top"} {
        return [expr {[lindex $rectangle 3] - $half}]
    }
    return [expr {[lindex $rectangle 1] + $half}]
}

# drain bar to one end of R_dz and on to the gate of an output device
proc drain_to_gate {net unit device place end gate_unit} {
    set rectangle [bar $unit $device $place]
    set x [lindex [dict get $unit ring] 2]
    set y [centre_y $rectangle]
    paint_rect m2 [lindex $rectangle 0] [lindex $rectangle 1] \
        [expr {$x + [rule pad_m2] / 2}] [lindex $rectangle 3]
    pin $net $x $y m2 m4
    set x_head [head_drop $net $end $y]
    lassign [gate_tap $gate_unit] x_gate y_gate
    track $net [expr {min($x_head, $x)}] $x_gate $y
    route $net m4 [list $x_gate $y $x_gate $y_gate] m1
}

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

# Any failing step exits with status 1. Magic would otherwise print the
# error and wait for commands, and a build would take that as success.
if {[catch {

    # ----------------------------------------------------------------------
    # Inputs
    # ----------------------------------------------------------------------

    source lib/staramp/netlist.tcl

    set root   [pwd]
    set sizes  [::staramp::netlist::read_sizes [file join $root design ringamp.sizes.tcl]]
    set cell   [dict get $sizes cell]
    set floor  [::staramp::netlist::present $sizes M18]
    set output [file join $root build layout]
    set cells  [file join $output mag]

    file delete -force $cells [file join $output $cell.gds]
    file mkdir $cells
    cd $cells

    # ----------------------------------------------------------------------
    # Cells
    # ----------------------------------------------------------------------

    load $cell

    # Rails and ring ties run on metal 1 over the top or bottom side of the
    # rings, so those sides get contacts from the generator. A mirror sits
    # beside its diode, and the diode at the gate side of its unit, where
    # its drain bar meets the gate line.
    set clamp_p [unit clamp_p left  {viagt viagb} source {M14 M17 M12}]
    set M2      [unit M2      left  viagt         source M2]
    set M1      [unit M1      left  viagb         drain  M1]
    set clamp_n [unit clamp_n left  {viagb viagt} drain  {M13 M15 M11}]

    set bias_p  [unit bias_p  right {viagt viagb} source {M8 M9}]
    set M4      [unit M4      left  viagt         source M4]
    set M3      [unit M3      left  viagb         drain  M3]
    set bias_n  [unit bias_n  right {viagb viagt} drain  {M7 M16 M10}]
    set second_p [list $M4]
    set second_n [list $M3]
    if {$floor} {
        set floor_p [unit floor_p right viagt source {M22 M20}]
        set floor_n [unit floor_n right viagb drain  {M21 M19 M18}]
        lappend second_p $floor_p
        lappend second_n $floor_n
    }

    set M5 [unit M5 left viagt source M5]
    set M6 [unit M6 left viagb drain  M6]

    # resistor array of dummy, R_f, R_b, R_dz, dummy
    set segment [dict get $sizes segment]
    if {[steps [dict get $segment l]] < [rule shortest_segment]} {
        error "resistor segment length [dict get $segment l] um is under\
            [microns [rule shortest_segment]] um, where the generated array fails P+poly.1a"
    }
    set reference_count [dict get $sizes rf_segments]
    set bias_count [dict get $sizes rb_segments]
    set dead_zone_count [::staramp::netlist::dead_zone_segments $sizes]
    set segment_count [expr {$reference_count + $bias_count + $dead_zone_count + 2}]
    set array_cell [generate [::staramp::netlist::segment_model [dict get $segment w]] \
        w [dict get $segment w] l [dict get $segment l] nx $segment_count m 1 \
        guard 1 viagb 100 viagt 100]
    units microns
    set array_shapes [resistor_shapes $array_cell]
    if {[llength [dict get $array_shapes top]] != $segment_count} {
        error "resistor array: found [llength [dict get $array_shapes top]] heads, expected $segment_count"
    }

    # ----------------------------------------------------------------------
    # Floorplan
    # ----------------------------------------------------------------------

    # Columns from the west: the input stage under the clamp with the
    # resistor array beside the inverter, the second stage under the bias
    # mirrors with the floor beside it, and the output stage. Units tied to
    # a supply sit on its rail, and the floor units reach theirs on metal 3.
    # A stacked unit keeps its own ring a short gap away, because two rings
    # of different length that share a side give contact cuts that do not
    # line up.

    set array_ring [dict get $array_shapes ring]
    set array_width [width_of $array_ring]
    set array_height [height_of $array_ring]

    set x_input  0
    set x_array  [expr {$x_input + [column_width $M2 $M1] + [rule gap_array]}]
    set x_second [expr {max($x_input + [column_width $clamp_p $clamp_n], $x_array + $array_width) \
                        + [rule gap_supply]}]
    set x_output [expr {$x_second + max([column_width $bias_p $bias_n], [row_width $second_p], \
                        [row_width $second_n]) + [rule gap_supply]}]
    set x_end    [expr {$x_output + [column_width $M5 $M6]}]

    set stack_n [expr {max([dict get $clamp_n height] + [rule stack_gap] + [dict get $M1 height], \
                           [dict get $bias_n height] + [rule stack_gap] + [row_height $second_n], \
                           [dict get $M6 height])}]
    set stack_p [expr {max([dict get $clamp_p height] + [rule well_gap] + [dict get $M2 height], \
                           [dict get $bias_p height] + [rule well_gap] + [row_height $second_p], \
                           [dict get $M5 height])}]

    set y_bottom 0
    set y_array [expr {$y_bottom + [dict get $clamp_n height] + [rule stack_gap]}]
    set y_top [expr {max($y_bottom + $stack_n + [rule channel] + $stack_p, \
                         $y_array + $array_height + [rule gap_array] + [dict get $clamp_p height])}]
    set y_channel [expr {($y_bottom + $stack_n + $y_top - $stack_p) / 2}]

    set array_dx [expr {$x_array - [lindex $array_ring 0]}]
    set array_dy [expr {$y_array - [lindex $array_ring 1]}]
    getcell $array_cell child 0 0 parent [microns $array_dx] [microns $array_dy]
    identify XR
    set heads_top [shift_all [dict get $array_shapes top] $array_dx $array_dy]
    set heads_bottom [shift_all [dict get $array_shapes bottom] $array_dx $array_dy]
    set array_ring [shift $array_ring $array_dx $array_dy]

    # Node a crosses the array on metal 2 in the channel. Where it would
    # pass a head via, the channel moves up clear of the via and the block
    # grows to keep it.
    set reach [expr {[rule gate_line] / 2 + [rule m2_space] + [rule pad_m2] / 2}]
    foreach side {bottom top} {
        set y_via [head_via $side 0]
        if {abs($y_channel - $y_via) < $reach} {
            set y_channel [expr {$y_via + $reach}]
        }
    }
    set y_top [expr {max($y_top, $y_channel + [rule channel] / 2 + $stack_p)}]

    set clamp_p [place_on_vdd $clamp_p $x_input]
    set M2      [place_below $M2 $clamp_p]
    set clamp_n [place_on_vss $clamp_n $x_input]
    set M1      [place_above $M1 $clamp_n]
    set bias_p  [place_on_vdd $bias_p $x_second]
    set M4      [place_below $M4 $bias_p]
    set bias_n  [place_on_vss $bias_n $x_second]
    set M3      [place_above $M3 $bias_n]
    set M5      [place_on_vdd $M5 $x_output]
    set M6      [place_on_vss $M6 $x_output]
    set units {clamp_p M2 M1 clamp_n bias_p bias_n M4 M3 M5 M6}
    if {$floor} {
        set floor_p [place_beside $floor_p $M4 top]
        set floor_n [place_beside $floor_n $M3 bottom]
        lappend units floor_p floor_n
    }

    foreach name $units {
        set $name [unit_wire [set $name]]
    }

    # ----------------------------------------------------------------------
    # Supply rails
    # ----------------------------------------------------------------------

    set x_west [expr {$x_input - [rule well_margin]}]
    set x_east [expr {$x_end + [rule well_margin]}]

    set rail_vdd [list $x_west [expr {$y_top - [rule band_metal]}] \
        $x_east [expr {$y_top - [rule band_metal] + [rule rail]}]]
    set rail_vss [list $x_west [expr {$y_bottom + [rule band_metal] - [rule rail]}] \
        $x_east [expr {$y_bottom + [rule band_metal]}]]

    # The metal 1 and metal 2 rails meet in one row of vias at each end.
    # A row along the whole rail would put a loop between every two cuts
    # and make a dense mesh of the extracted supply network.
    foreach rail [list $rail_vdd $rail_vss] {
        paint_list m1 $rail
        paint_list m2 $rail
        lassign $rail x0 y0 x1 y1
        set inset [expr {([rule rail] - [rule via1]) / 2}]
        paint_rect via1 [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x0 + $inset + [rule rail_stitch]}] [expr {$y1 - $inset}]
        paint_rect via1 [expr {$x1 - $inset - [rule rail_stitch]}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }

    # sources on the rails
    foreach unit [list $clamp_p $bias_p $M5] {
        dict for {device bars} [dict get $unit bars] {
            set rectangle [dict get $bars upper]
            paint_rect m2 [lindex $rectangle 0] [lindex $rectangle 3] \
                [lindex $rectangle 2] [lindex $rail_vdd 1]
        }
    }
    foreach unit [list $clamp_n $bias_n $M6] {
        dict for {device bars} [dict get $unit bars] {
            set rectangle [dict get $bars lower]
            paint_rect m2 [lindex $rectangle 0] [lindex $rail_vss 3] \
                [lindex $rectangle 2] [lindex $rectangle 1]
        }
    }

    # ----------------------------------------------------------------------
    # Stacked devices
    # ----------------------------------------------------------------------

    tie_rings $clamp_p $M2
    tie_rings $M1 $clamp_n
    tie_rings $bias_p $M4
    tie_rings $M3 $bias_n
    if {$floor} {
        tie_rings $bias_p $floor_p
        tie_rings $floor_n $bias_n
    }

    set bridge [rule bar]

    set join_p1  [join_bars [bar $clamp_p M12 lower] [bar $M2 M2 upper] $bridge]
    set join_n1  [join_bars [bar $M1 M1 lower] [bar $clamp_n M11 upper] $bridge]
    set join_t2p [join_bars [bar $bias_p M8 lower] [bar $M4 M4 upper] $bridge]
    set join_t2n [join_bars [bar $M3 M3 lower] [bar $bias_n M7 upper] $bridge]

    bar_to_gate $clamp_p M14 lower
    bar_to_gate $clamp_n M13 upper
    set tap_bp [bar_to_gate $bias_p M9 lower]
    set tap_bn [bar_to_gate $bias_n M10 upper]
    if {$floor} {
        bar_to_gate $floor_p M20 lower
        bar_to_gate $floor_n M18 upper
    }

    # ----------------------------------------------------------------------
    # Input stage
    # ----------------------------------------------------------------------

    # in: one gate line through M2 and M1, entering from the west
    join_gates $M2 $M1
    set gate_input [dict get $M2 gate]
    set half [expr {[rule gate_line] / 2}]
    set input_wire [list $x_west [expr {$y_channel - $half}] \
        [lindex $gate_input 2] [expr {$y_channel + $half}]]
    paint_list m1 $input_wire
    port_label in metal1 [list $x_west [lindex $input_wire 1] \
        [expr {$x_west + [rule pin]}] [lindex $input_wire 3]]

    # a: the drains of M2 and M1 and the gate line of M4 and M3
    join_gates $M4 $M3
    set node_a [join_bars [bar $M2 M2 lower] [bar $M1 M1 upper] [rule bar] $y_channel]
    set gate_second [dict get $M4 gate]
    paint_rect m2 [lindex $node_a 0] [lindex $node_a 1] \
        [expr {[centre_x $gate_second] + [rule via1_pad] / 2}] [lindex $node_a 3]
    via1_on_line [centre_x $gate_second] [centre_y $node_a] horizontal

    # ----------------------------------------------------------------------
    # Resistor array
    # ----------------------------------------------------------------------

    # segment 0 and the last segment are dummies
    set reference_ends [chain 1 $reference_count]
    set bias_ends [chain [expr {$reference_count + 1}] $bias_count]
    set dead_zone_ends [chain [expr {$reference_count + $bias_count + 1}] $dead_zone_count]

    # dummies tied to the top and bottom sides of the ring
    foreach index [list 0 [expr {$segment_count - 1}]] {
        set rectangle [head top $index]
        paint_rect m1 [lindex $rectangle 0] [lindex $rectangle 1] \
            [lindex $rectangle 2] [lindex $array_ring 3]
        set rectangle [head bottom $index]
        paint_rect m1 [lindex $rectangle 0] [lindex $array_ring 1] \
            [lindex $rectangle 2] [lindex $rectangle 3]
    }

    # ring tied to the n clamp, and beyond the clamp down to the rail
    tie_rings [dict create ring $array_ring] $clamp_n
    set inset [rule ring_tie_inset]
    set x_strap [expr {[lindex $array_ring 2] - $inset}]
    if {$x_strap - [rule rail] - [lindex [dict get $clamp_n ring] 2] >= $inset} {
        paint_rect m1 [expr {$x_strap - [rule rail]}] [lindex $rail_vss 1] \
            $x_strap [lindex $array_ring 1]
    }

    set claims [dict create m3 {} m4 {}]

    # ----------------------------------------------------------------------
    # Bias and dead zone nets
    # ----------------------------------------------------------------------

    # vp and vn: from M4 and M3 to R_dz and the gates of M5 and M6
    drain_to_gate vp $M4 M4 lower [lindex $dead_zone_ends 0] $M5
    drain_to_gate vn $M3 M3 upper [lindex $dead_zone_ends 1] $M6

    # bp and bn: from the diodes to the ends of R_b
    foreach {net tap end} [list bp $tap_bp [lindex $bias_ends 0] bn $tap_bn [lindex $bias_ends 1]] {
        lassign $tap x y
        pin $net $x $y m2 m4
        track $net [head_drop $net $end $y] $x $y
    }

    # ----------------------------------------------------------------------
    # Clamp reference
    # ----------------------------------------------------------------------

    # R_f from the vdd rail to bf, the gate line of the n clamp
    lassign [lindex $reference_ends 0] side index
    set x [centre_x [head $side $index]]
    route vdd m1 [list $x [head_via $side $index] $x [centre_y $rail_vdd]] m2
    lassign [gate_tap $clamp_n] x y
    join_diode $clamp_n M13 upper $y
    pin bf $x $y m1 m4
    track bf $x [head_drop bf [lindex $reference_ends 1] $y] $y

    # bpf: the gate line of the p clamp down to the drain of M15, turning
    # above the n clamp, where the n1 bridge runs on metal 2
    lassign [gate_tap $clamp_p] x y
    join_diode $clamp_p M14 lower $y
    set drain [bar $clamp_n M15 upper]
    set y_turn [centre_y $join_n1]
    route bpf m1 [list $x $y $x $y_turn [centre_x $drain] $y_turn \
        [centre_x $drain] [centre_y $drain]] m2

    # ----------------------------------------------------------------------
    # Floor
    # ----------------------------------------------------------------------

    if {$floor} {
        # bpl: the gate line of the p floor diode to the drain of M19
        set drain [bar $floor_n M19 upper]
        set x_drain [centre_x $drain]
        lassign [gate_tap $floor_p] x_tap y_tap
        join_diode $floor_p M20 lower $y_tap

        # The tap moves east on metal 1 onto the column of the drain, or
        # clear of it where the two risers would stand too close.
        set apart [expr {[rule pad_m3] + [rule m3_space]}]
        if {$x_drain >= $x_tap} {
            set x_stub $x_drain
        } elseif {$x_tap - $x_drain < $apart} {
            set x_stub [expr {$x_drain + $apart}]
        } else {
            set x_stub $x_tap
        }
        line m1 $x_tap $y_tap $x_stub $y_tap [rule pad_m1]
        if {$x_stub == $x_drain} {
            route bpl m1 [list $x_stub $y_tap $x_drain [centre_y $drain]] m2
        } else {
            set y [free_height bpl $x_stub $x_drain $y_tap \
                [list $x_stub $y_tap $x_drain [centre_y $drain]]]
            dogleg bpl m1 $x_stub $y_tap $y $x_drain [centre_y $drain] m2
        }

        # bfl: the drains of M17 and M16 to the gate line of the n floor diode
        set drain [bar $clamp_p M17 lower]
        set x_first [centre_x $drain]
        lassign [gate_tap $floor_n] x_tap y_tap
        join_diode $floor_n M18 upper $y_tap
        set y_line [free_height bfl $x_first $x_tap $y_tap \
            [list $x_first [centre_y $drain] $x_tap $y_tap]]
        dogleg bfl m2 $x_first [centre_y $drain] $y_line $x_tap $y_tap m1
        set x_last $x_tap
        if {[has_device $bias_n M16]} {
            set drain [bar $bias_n M16 upper]
            set x [free_x bfl $drain $y_line centre [list $x_tap]]
            route bfl m2 [list $x [centre_y $drain] $x $y_line] m4
            set x_last [expr {max($x_last, $x)}]
        }
        track bfl $x_first $x_last $y_line

        # floor tails onto the bridges of t2p and t2n
        foreach {net unit device place join} [list \
                t2p $floor_p M22 lower $join_t2p \
                t2n $floor_n M21 upper $join_t2n] {
            set drain [bar $unit $device $place]
            set y [centre_y $join]
            set x [free_x $net $drain $y low]
            paint_rect m2 [lindex $join 0] [lindex $join 1] \
                [expr {max([lindex $join 2], $x + [rule pad_m2] / 2)}] [lindex $join 3]
            route $net m2 [list $x [centre_y $drain] $x $y] m2
        }

        sources_to_rail vdd $floor_p upper $rail_vdd
        sources_to_rail vss $floor_n lower $rail_vss
    }

    # ----------------------------------------------------------------------
    # Output stage
    # ----------------------------------------------------------------------

    # out: a wide strap from the drains of M5 to those of M6, leaving east
    set drain_p [bar $M5 M5 lower]
    set drain_n [bar $M6 M6 upper]
    set strap [join_bars $drain_p $drain_n [rule output_strap] $y_channel]
    set half [expr {[rule output_strap] / 2}]
    set x_strap [centre_x $drain_p]
    paint_rect m2 [expr {$x_strap - $half}] [lindex $drain_n 1] \
        [expr {$x_strap - $half + [rule output_strap]}] [lindex $drain_p 3]
    set y_out [centre_y $strap]
    set output_wire [list [lindex $strap 0] [expr {$y_out - $half}] \
        $x_east [expr {$y_out + $half}]]
    paint_list m2 $output_wire
    port_label out metal2 [list [expr {$x_east - [rule pin]}] [lindex $output_wire 1] \
        $x_east [lindex $output_wire 3]]

    # ----------------------------------------------------------------------
    # Ports and output
    # ----------------------------------------------------------------------

    port_label vdd metal1 $rail_vdd
    port_label vss metal1 $rail_vss

    select top cell
    writeall force
    gds write [file join $output $cell.gds]
    puts "wrote build/layout/$cell.gds"

} message]} {
    puts stderr "ringamp.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
