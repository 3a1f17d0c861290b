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
    m3_space          [steps 0.30] \
    m4_space          [steps 0.30] \
    gate_line         [steps 0.26] \
    gate_clearance    [steps 0.20] \
    band_metal        [steps 0.115] \
    well_margin       [steps 0.30] \
    channel           [steps 0.80] \
    stack_gap         [steps 0.50] \
    ring_tie_inset    [steps 0.30] \
    gap_supply        [steps 2.00] \
    gap_array         [steps 0.80] \
    track_offset      [steps 0.65] \
    track_pitch       [steps 0.75] \
    track_m3          [steps 0.34] \
    line_m4           [steps 0.50] \
    rail              [steps 0.70] \
    output_strap      [steps 1.00] \
    pin               [steps 0.40] \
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

# A port with its LEF direction (input, output, inout) and use (signal,
# power, ground), which lef write turns into the pin's DIRECTION and USE.
proc port_label {name layer rectangle class use} {
    box values {*}[lmap value $rectangle {microns $value}]
    label $name c $layer
    port make
    port class $class
    port use $use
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

proc device_kind {name} {
    foreach {device kind drain gate source bulk} $::staramp::netlist::devices {
        if {$device eq $name} { return $kind }
    }
    error "device $name is not in the netlister's table"
}

# transistor cell with contacts on the given ring sides
proc transistor_cell {name ring_vias} {
    set size [::staramp::netlist::device_size $::sizes $name]
    set fingers [dict get $size nf]
    set finger [expr {double([dict get $size w]) / $fingers}]
    if {abs($finger / $::step - round($finger / $::step)) > 1e-6} {
        error "$name: finger width $finger um is off the 5 nm grid"
    }
    set arguments [list \
        w [microns [steps $finger]] \
        l [dict get $size l] \
        nf $fingers \
        m 1 \
        guard 1]
    foreach ring_via $ring_vias {
        lappend arguments $ring_via 100
    }
    return [generate [dict get $::generator [device_kind $name]] {*}$arguments]
}

proc copies_of {name} {
    set mult [dict get [::staramp::netlist::device_size $::sizes $name] mult]
    if {$mult != round($mult) || $mult < 1} {
        error "$name: mirror ratio $mult is not a whole number of copies"
    }
    return [expr {int(round($mult))}]
}

# A unit is a row of abutted transistor cells that share one gate. Each
# member names a device, its cell, the number of copies and which of its
# source or drain strips are tied above the device.
proc unit_create {name side members} {
    set instances {}
    set width 0
    set height 0
    foreach member $members {
        lassign $member device cellname count upper
        set shapes [transistor_shapes $cellname]
        for {set copy 1} {$copy <= $count} {incr copy} {
            set instance X$device
            if {$count > 1} { append instance _$copy }
            lappend instances [dict create \
                instance $instance device $device cell $cellname \
                shapes $shapes upper $upper]
            set width [expr {$width + [width_of [dict get $shapes ring]]}]
            set height [expr {max($height, [height_of [dict get $shapes ring]])}]
        }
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

# gate line to the ring band at mid height
proc gate_tap {unit} {
    set gate [dict get $unit gate]
    set band [dict get $unit band]
    set y [dict get $unit middle]
    set half [expr {[rule pad_m1] / 2}]
    paint_rect m1 [expr {min($band - $half, [lindex $gate 0])}] [expr {$y - $half}] \
        [expr {max($band + $half, [lindex $gate 2])}] [expr {$y + $half}]
    return [list $band $y]
}

# metal 2 bridge between a bar above and a bar below
proc join_bars {above below height {middle ""}} {
    if {$middle eq ""} {
        set middle [expr {([lindex $above 1] + [lindex $below 3]) / 2}]
    }
    set low [expr {$middle - $height / 2}]
    set high [expr {$low + $height}]
    paint_rect m2 [lindex $above 0] $low [lindex $above 2] [lindex $above 1]
    paint_rect m2 [lindex $below 0] [lindex $below 3] [lindex $below 2] $high
    set x0 [expr {min([lindex $above 0], [lindex $below 0])}]
    set x1 [expr {max([lindex $above 2], [lindex $below 2])}]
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

# gate line of an upper unit carried down to the one below
proc join_gates {above below} {
    set top [dict get $above gate]
    set bottom [dict get $below gate]
    if {[lindex $top 0] != [lindex $bottom 0]} {
        error "gate lines of [dict get $above name] and [dict get $below name] are not aligned"
    }
    paint_rect m1 [lindex $top 0] [lindex $bottom 3] [lindex $top 2] [lindex $top 1]
}

# Ring of a stacked transistor tied to the ring next to the rail. The
# metal 1 of each ring side is painted whole, since the generator leaves
# it short of the corners where copies abut.
proc tie_rings {above below} {
    set upper [dict get $above ring]
    set lower [dict get $below ring]
    set inset [rule ring_tie_inset]
    set metal [rule band_metal]
    paint_rect m1 [expr {[lindex $upper 0] + $inset}] [expr {[lindex $upper 1] - $metal}] \
        [expr {[lindex $upper 2] - $inset}] [expr {[lindex $upper 1] + $metal}]
    paint_rect m1 [expr {[lindex $lower 0] + $inset}] [expr {[lindex $lower 3] - $metal}] \
        [expr {[lindex $lower 2] - $inset}] [expr {[lindex $lower 3] + $metal}]
    paint_rect m1 [expr {max([lindex $upper 0], [lindex $lower 0]) + $inset}] \
        [expr {[lindex $lower 3] - $metal}] \
        [expr {min([lindex $upper 2], [lindex $lower 2]) - $inset}] \
        [expr {[lindex $upper 1] + $metal}]
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

# widest unit of a column
proc column_width {args} {
    return [tcl::mathfunc::max {*}[lmap unit $args {dict get $unit width}]]
}

proc place_on_vdd {unit x} {
    return [unit_place $unit $x [expr {$::y_top - [dict get $unit height]}]]
}

proc place_on_vss {unit x} {
    return [unit_place $unit $x $::y_bottom]
}

proc place_below {unit above} {
    lassign [dict get $above ring] x y
    return [unit_place $unit $x [expr {$y - [rule stack_gap] - [dict get $unit height]}]]
}

proc place_above {unit below} {
    set ring [dict get $below ring]
    return [unit_place $unit [lindex $ring 0] [expr {[lindex $ring 3] + [rule stack_gap]}]]
}

# ----------------------------------------------------------------------
# Resistor array and its nets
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

# Metal 3 and metal 4 over the array are claimed by net, and a shape is
# drawn only where it keeps the spacing to every other net.
proc clear_of {layer net rectangle} {
    set margin [rule ${layer}_space]
    foreach {owner shape} [dict get $::claims $layer] {
        if {$owner ne $net && [overlapping [grow $rectangle $margin] $shape]} {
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

# metal 4 line of a net across the array
proc array_line {net x0 x1 y} {
    set rectangle [wire $x0 $y $x1 $y [rule line_m4]]
    claim m4 $net $rectangle
    paint_list m4 $rectangle
}

# Head via at the outer end of the head and the drop to the metal 4 line
# at height y. Both ends of a one-segment chain sit on one column, where
# the metal 3 drop of the second end would run into that of the first.
# The second end then runs on metal 4 instead.
proc head_drop {net end y} {
    lassign $end side index
    set rectangle [head $side $index]
    set x [centre_x $rectangle]
    set pad [rule pad_m3]
    set half [expr {$pad / 2}]
    if {$side eq "top"} {
        set y_head [expr {[lindex $rectangle 3] - $half}]
    } else {
        set y_head [expr {[lindex $rectangle 1] + $half}]
    }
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

# drain bar over the array to a gate
proc drain_to_gate {net unit device place end gate_unit} {
    set rectangle [bar $unit $device $place]
    set x [lindex [dict get $unit ring] 2]
    set y [centre_y $rectangle]
    paint_rect m2 [lindex $rectangle 0] [lindex $rectangle 1] \
        [expr {$x + [rule pad_m2] / 2}] [lindex $rectangle 3]
    via_stack $x $y m2 m4
    head_drop $net $end $y
    lassign [gate_tap $gate_unit] x_gate y_gate
    array_line $net $x $x_gate $y
    paint_square via3 $x_gate $y [rule via3]
    paint_square m3 $x_gate $y [rule pad_m3]
    line m3 $x_gate $y $x_gate $y_gate [rule pad_m3]
    via_stack $x_gate $y_gate m1 m3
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

    # The make variable SIZES reaches the generator as STARAMP_SIZES.
    set root   [pwd]
    set sizes_path [file join $root design ringamp.sizes.tcl]
    if {[info exists ::env(STARAMP_SIZES)]} {
        set sizes_path [file join $root $::env(STARAMP_SIZES)]
    }
    set sizes  [::staramp::netlist::read_sizes $sizes_path]
    set cell   [dict get $sizes cell]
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
    # rings, so those sides get contacts from the generator.
    set M12 [unit_create M12 right [list [list M12 [transistor_cell M12 {viagt viagb}] 1 source]]]
    set M2  [unit_create M2  left  [list [list M2  [transistor_cell M2  viagt] 1 source]]]
    set M1  [unit_create M1  left  [list [list M1  [transistor_cell M1  viagb] 1 drain]]]
    set M11 [unit_create M11 right [list [list M11 [transistor_cell M11 {viagb viagt}] 1 drain]]]

    set mirror_p [transistor_cell M9 {viagt viagb}]
    set mirror_n [transistor_cell M10 {viagb viagt}]
    set bias_p [unit_create bias_p right [list \
        [list M8 $mirror_p [copies_of M8] source] \
        [list M9 $mirror_p 1 source]]]
    set bias_n [unit_create bias_n right [list \
        [list M7 $mirror_n [copies_of M7] drain] \
        [list M10 $mirror_n 1 drain]]]
    set M4 [unit_create M4 left [list [list M4 [transistor_cell M4 viagt] 1 source]]]
    set M3 [unit_create M3 left [list [list M3 [transistor_cell M3 viagb] 1 drain]]]

    set M5 [unit_create M5 left [list [list M5 [transistor_cell M5 viagt] 1 source]]]
    set M6 [unit_create M6 left [list [list M6 [transistor_cell M6 viagb] 1 drain]]]

    # resistor array of dummy, R_b, R_dz, dummy
    set segment [dict get $sizes segment]
    if {[steps [dict get $segment l]] < [steps $::staramp::netlist::shortest_segment]} {
        error "resistor segment length [dict get $segment l] um is under\
            $::staramp::netlist::shortest_segment um, where the generated array fails P+poly.1a"
    }
    set bias_count [dict get $sizes rb_segments]
    set dead_zone_count [::staramp::netlist::dead_zone_segments $sizes]
    set segment_count [expr {$bias_count + $dead_zone_count + 2}]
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

    # Columns from the west: the input stage, the second stage with the bias
    # mirrors, the resistor array and the output stage. Transistors tied to
    # a supply sit on its rail. A stacked transistor keeps its own ring a
    # short gap away, because two rings of different length that share a
    # side give contact cuts that do not line up.

    set array_ring [dict get $array_shapes ring]
    set array_width [width_of $array_ring]
    set array_height [height_of $array_ring]

    set x_input  0
    set x_second [expr {$x_input + [column_width $M12 $M2 $M1 $M11] + [rule gap_supply]}]
    set x_array  [expr {$x_second + [column_width $bias_p $M4 $M3 $bias_n] + [rule gap_array]}]
    set x_output [expr {$x_array + $array_width + [rule gap_array]}]
    set x_end    [expr {$x_output + [column_width $M5 $M6]}]

    set stack_n [expr {max([dict get $M11 height] + [rule stack_gap] + [dict get $M1 height], \
                           [dict get $bias_n height] + [rule stack_gap] + [dict get $M3 height], \
                           [dict get $M6 height])}]
    set stack_p [expr {max([dict get $M12 height] + [rule stack_gap] + [dict get $M2 height], \
                           [dict get $bias_p height] + [rule stack_gap] + [dict get $M4 height], \
                           [dict get $M5 height])}]

    set y_bottom 0
    set y_top [expr {max($y_bottom + $stack_n + [rule channel] + $stack_p, \
                         $y_bottom + $array_height + [rule rail] + [rule channel])}]
    set y_channel [expr {($y_bottom + $stack_n + $y_top - $stack_p) / 2}]

    set M12    [place_on_vdd $M12 $x_input]
    set M2     [place_below $M2 $M12]
    set M11    [place_on_vss $M11 $x_input]
    set M1     [place_above $M1 $M11]
    set bias_p [place_on_vdd $bias_p $x_second]
    set M4     [place_below $M4 $bias_p]
    set bias_n [place_on_vss $bias_n $x_second]
    set M3     [place_above $M3 $bias_n]
    set M5     [place_on_vdd $M5 $x_output]
    set M6     [place_on_vss $M6 $x_output]

    set array_dx [expr {$x_array - [lindex $array_ring 0]}]
    set array_dy [expr {$y_bottom - [lindex $array_ring 1]}]
    getcell $array_cell child 0 0 parent [microns $array_dx] [microns $array_dy]
    identify XR
    set heads_top [shift_all [dict get $array_shapes top] $array_dx $array_dy]
    set heads_bottom [shift_all [dict get $array_shapes bottom] $array_dx $array_dy]
    set array_ring [shift $array_ring $array_dx $array_dy]

    foreach name {M12 M2 M1 M11 bias_p bias_n M4 M3 M5 M6} {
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

    foreach rail [list $rail_vdd $rail_vss] {
        paint_list m1 $rail
        paint_list m2 $rail
        lassign $rail x0 y0 x1 y1
        set inset [expr {([rule rail] - [rule via1]) / 2}]
        paint_rect via1 [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }

    # sources on the rails
    foreach {unit device} {M12 M12 bias_p M8 bias_p M9 M5 M5} {
        set rectangle [bar [set $unit] $device upper]
        paint_rect m2 [lindex $rectangle 0] [lindex $rectangle 3] \
            [lindex $rectangle 2] [lindex $rail_vdd 1]
    }
    foreach {unit device} {M11 M11 bias_n M7 bias_n M10 M6 M6} {
        set rectangle [bar [set $unit] $device lower]
        paint_rect m2 [lindex $rectangle 0] [lindex $rail_vss 3] \
            [lindex $rectangle 2] [lindex $rectangle 1]
    }

    # ----------------------------------------------------------------------
    # Stacked devices
    # ----------------------------------------------------------------------

    tie_rings $M12 $M2
    tie_rings $M1 $M11
    tie_rings $bias_p $M4
    tie_rings $M3 $bias_n

    set bridge [rule bar]

    join_bars [bar $M12 M12 lower] [bar $M2 M2 upper] $bridge
    join_bars [bar $M1 M1 lower] [bar $M11 M11 upper] $bridge
    join_bars [bar $bias_p M8 lower] [bar $M4 M4 upper] $bridge
    join_bars [bar $M3 M3 lower] [bar $bias_n M7 upper] $bridge

    set tap_bp [bar_to_gate $bias_p M9 lower]
    set tap_bn [bar_to_gate $bias_n M10 upper]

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
        [expr {$x_west + [rule pin]}] [lindex $input_wire 3]] input signal

    # a: the drains of M2 and M1 and the gate line of M4 and M3
    join_gates $M4 $M3
    set node_a [join_bars [bar $M2 M2 lower] [bar $M1 M1 upper] [rule bar] $y_channel]
    set gate_second [dict get $M4 gate]
    paint_rect m2 [lindex $node_a 0] [lindex $node_a 1] \
        [expr {[centre_x $gate_second] + [rule via1_pad] / 2}] [lindex $node_a 3]
    via1_on_line [centre_x $gate_second] [centre_y $node_a] horizontal

    # clamp gates: M12 to vss and M11 to vdd on metal 3 tracks
    set track_vss [expr {$x_input + [column_width $M12 $M2 $M1 $M11] + [rule track_offset]}]
    set track_vdd [expr {$track_vss + [rule track_pitch]}]
    foreach {unit track rail} [list $M12 $track_vss $rail_vss $M11 $track_vdd $rail_vdd] {
        lassign [gate_tap $unit] x y
        set half [expr {[rule pad_m1] / 2}]
        paint_rect m1 $x [expr {$y - $half}] $track [expr {$y + $half}]
        via_stack $track $y m1 m3
        set y_rail [centre_y $rail]
        line m3 $track $y $track $y_rail [rule track_m3]
        via_stack $track $y_rail m2 m3
    }

    # ----------------------------------------------------------------------
    # Resistor array
    # ----------------------------------------------------------------------

    # segment 0 and the last segment are dummies
    set bias_ends [chain 1 $bias_count]
    set dead_zone_ends [chain [expr {$bias_count + 1}] $dead_zone_count]

    # dummies tied to the top and bottom sides of the ring
    foreach index [list 0 [expr {$segment_count - 1}]] {
        set rectangle [head top $index]
        paint_rect m1 [lindex $rectangle 0] [lindex $rectangle 1] \
            [lindex $rectangle 2] [lindex $array_ring 3]
        set rectangle [head bottom $index]
        paint_rect m1 [lindex $rectangle 0] [lindex $array_ring 1] \
            [lindex $rectangle 2] [lindex $rectangle 3]
    }

    set claims [dict create m3 {} m4 {}]

    # ----------------------------------------------------------------------
    # Bias and dead zone nets
    # ----------------------------------------------------------------------

    # bp and bn: from the diodes to the ends of R_b
    foreach {net tap end} [list bp $tap_bp [lindex $bias_ends 0] bn $tap_bn [lindex $bias_ends 1]] {
        lassign $tap x y
        via_stack $x $y m2 m4
        set x_head [head_drop $net $end $y]
        array_line $net $x $x_head $y
    }

    # vp and vn: from M4 and M3 to R_dz and the gates of M5 and M6
    drain_to_gate vp $M4 M4 lower [lindex $dead_zone_ends 0] $M5
    drain_to_gate vn $M3 M3 upper [lindex $dead_zone_ends 1] $M6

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
        $x_east [lindex $output_wire 3]] output signal

    # ----------------------------------------------------------------------
    # Ports and output
    # ----------------------------------------------------------------------

    port_label vdd metal1 $rail_vdd inout power
    port_label vss metal1 $rail_vss inout ground

    select top cell
    writeall force
    gds write [file join $output $cell.gds]
    puts "wrote build/layout/$cell.gds"

} message]} {
    puts stderr "ringamp.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
