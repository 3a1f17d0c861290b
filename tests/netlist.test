# ----------------------------------------------------------------------
# netlist.test        block netlist and switched-capacitor stage
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases netlist]
lappend auto_path [file join $root lib]
package require staramp::netlist

close [file tempfile scratch staramp-netlist]
file delete $scratch
file mkdir $scratch

set design_sizes [file join $root design ringamp.sizes.tcl]

# ----------------------------------------------------------------------
# Kit facts
# ----------------------------------------------------------------------

# nominal sw_cap_mim_ca in fF/um2 and sw_cap_mim_dw in um
set mim_area_fF 2.0
set mim_grow    0.15

set fixed_widths {0.35 0.69 1.41 2.85 5.73}

# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

proc sizes {name} {
    return [::staramp::netlist::read_sizes [file join $::cases $name]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# element lines between .subckt CELL and its .ends
proc element_lines {text cell} {
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M" $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase "^\\.ends\\M" $line]} {
            set inside 0
            continue
        }
        if {$inside && $line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# instance line as name, nodes, model and parameters
proc instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set parameters [dict create]
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    return [dict create \
        name       [lindex $words 0] \
        nodes      [lrange $positional 0 end-1] \
        model      [lindex $positional end] \
        parameters $parameters]
}

proc instances {lines pattern} {
    set found {}
    foreach line $lines {
        regexp {^\S+} $line name
        if {[regexp -nocase $pattern $name]} {
            lappend found [instance $line]
        }
    }
    return $found
}

proc parameter {record key {default ""}} {
    set parameters [dict get $record parameters]
    if {[dict exists $parameters $key]} {
        return [dict get $parameters $key]
    }
    if {$default eq ""} {
        error "[dict get $record name] has no $key"
    }
    return $default
}

# ----------------------------------------------------------------------
# Resistor strings and mirror ratio
# ----------------------------------------------------------------------

# Segments must run as one series chain from FROM to TO with the body on
# vss, and all share one model and one L.
proc resistor_string {lines label from to} {
    set segments [instances $lines "^X${label}\[0-9\]+$"]
    if {[llength $segments] == 0} {
        error "no X$label segments"
    }

    set ordered {}
    foreach record $segments {
        regexp {[0-9]+$} [dict get $record name] index
        lappend ordered [list [scan $index %d] $record]
    }
    set ordered [lsort -integer -index 0 $ordered]

    set node $from
    set expected 1
    set model ""
    set length ""
    foreach pair $ordered {
        lassign $pair index record
        set name [dict get $record name]
        if {$index != $expected} {
            error "$name is out of sequence"
        }
        lassign [dict get $record nodes] a b body
        if {[llength [dict get $record nodes]] != 3 || $body ne "vss"} {
            error "$name is not a segment from a to b over vss"
        }
        if {$a ne $node} {
            error "$name starts at $a, not at $node"
        }
        if {$model eq ""} {
            set model  [dict get $record model]
            set length [parameter $record l]
        }
        if {[dict get $record model] ne $model || [parameter $record l] != $length} {
            error "$name differs in model or L from the first segment"
        }
        set node $b
        incr expected
    }
    if {$node ne $to} {
        error "X$label string ends at $node, not at $to"
    }
    return [list [llength $segments] $model $length]
}

# tail copies m over the bias device
proc mirror_ratio {lines tail bias} {
    set tail_record [lindex [instances $lines "^X$tail$"] 0]
    set bias_record [lindex [instances $lines "^X$bias$"] 0]
    if {$tail_record eq "" || $bias_record eq ""} {
        error "X$tail or X$bias is missing"
    }
    foreach key {l w nf} {
        if {[parameter $tail_record $key] != [parameter $bias_record $key]} {
            error "X$tail and X$bias differ in $key"
        }
    }
    if {[dict get $tail_record model] ne [dict get $bias_record model]} {
        error "X$tail and X$bias differ in model"
    }
    return [expr {double([parameter $tail_record m 1]) / [parameter $bias_record m 1]}]
}

# R_dz = k R_b / m read back from the written block
proc dead_zone {sizes} {
    set lines [element_lines [::staramp::netlist::block $sizes] [dict get $sizes cell]]
    lassign [resistor_string $lines RB  bp bn] rb  rb_model  rb_length
    lassign [resistor_string $lines RDZ vp vn] rdz rdz_model rdz_length
    if {$rb_model ne $rdz_model || $rb_length != $rdz_length} {
        error "XRB and XRDZ segments differ in model or L"
    }
    set m7 [mirror_ratio $lines M7 M10]
    set m8 [mirror_ratio $lines M8 M9]
    if {$m7 != $m8} {
        error "XM7 has m = $m7 but XM8 has m = $m8"
    }
    set k [dict get $sizes k]
    set ratio [expr {$k * $rb / ($m7 * $rdz)}]
    return [dict create \
        rb     $rb \
        rdz    $rdz \
        m      $m7 \
        model  $rb_model \
        length $rb_length \
        ratio  [expr {abs($ratio - 1) < 1e-9}]]
}

# m of the tails in whole copies
proc tail_copies {sizes} {
    set lines [element_lines [::staramp::netlist::block $sizes] [dict get $sizes cell]]
    set copies {}
    foreach name {XM7 XM8} {
        set m [parameter [lindex [instances $lines "^$name$"] 0] m 1]
        lappend copies [expr {$m == round($m)}]
    }
    return $copies
}

# ----------------------------------------------------------------------
# Capacitor units of the stage
# ----------------------------------------------------------------------

proc unit_fF {record} {
    global mim_area_fF mim_grow
    set w [parameter $record w]
    set l [parameter $record l]
    return [expr {$mim_area_fF * ($w + $mim_grow) * ($l + $mim_grow)}]
}

# count, nodes, models and the total of one capacitor bank
proc bank {text prefix} {
    set units [instances [element_lines $text sc_stage] "^$prefix\[0-9\]+$"]
    set total 0.0
    set off 0
    set terminals {}
    set models {}
    foreach record $units {
        set value [unit_fF $record]
        if {abs($value / 32.0 - 1) > 1e-3} {
            incr off
        }
        set total [expr {$total + $value}]
        lappend terminals [dict get $record nodes]
        lappend models [dict get $record model]
    }
    return [dict create \
        count     [llength $units] \
        off_unit  $off \
        total     [format %.1f $total] \
        terminals [lsort -unique $terminals] \
        models    [lsort -unique $models]]
}

# ----------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------

test netlist-1.1 {the sampling array totals 512 fF} -body {
    ::staramp::netlist::sampling_total_fF
} -result 512.0

test netlist-1.2 {the feedback capacitor is 256 fF for gain 2} -body {
    ::staramp::netlist::feedback_total_fF 2
} -result 256.0

test netlist-1.3 {the feedback capacitor is 128 fF for gain 4} -body {
    ::staramp::netlist::feedback_total_fF 4
} -result 128.0

set number 0
foreach gain {3 0 -2 x} {
    test netlist-1.4.[incr number] "gain $gain gives no whole number of units" -body {
        ::staramp::netlist::feedback_total_fF $gain
    } -returnCodes error -match glob -result *
}

set number 0
foreach gain {3 0 -2 x} {
    test netlist-1.5.[incr number] "the stage refuses gain $gain" -body {
        ::staramp::netlist::fixture \
            [::staramp::netlist::read_sizes $design_sizes] $gain
    } -returnCodes error -match glob -result *
}

test netlist-1.6 {a refused gain is named in the error} -body {
    set unclear {}
    foreach gain {3 0 -2 x} {
        catch {::staramp::netlist::feedback_total_fF $gain} message
        if {![string match "gain $gain *" $message]} {
            lappend unclear $gain $message
        }
    }
    set unclear
} -result {}

# ----------------------------------------------------------------------
# Written capacitor units
# ----------------------------------------------------------------------

set number 0
foreach {gain feedback_count feedback_total} {2 8 256.0 4 4 128.0} {
    test netlist-2.[incr number] "written units for gain $gain" -body {
        set text [::staramp::netlist::fixture \
            [::staramp::netlist::read_sizes $design_sizes] $gain]
        set sampling [bank $text xcs]
        set feedback [bank $text xcf]
        list \
            [dict get $sampling count] [dict get $sampling off_unit] \
            [dict get $sampling total] [dict get $sampling terminals] \
            [dict get $feedback count] [dict get $feedback off_unit] \
            [dict get $feedback total] [dict get $feedback terminals] \
            [lsort -unique [concat [dict get $sampling models] [dict get $feedback models]]]
    } -result [list \
        16 0 512.0 {{sum cs_b}} \
        $feedback_count 0 $feedback_total {{sum cf_b}} \
        sky130_fd_pr__cap_mim_m3_1]
}

# ----------------------------------------------------------------------
# Dead-zone resistor
# ----------------------------------------------------------------------

test netlist-3.1 {R_dz = k R_b / m for the design sizes} -body {
    set sizes [::staramp::netlist::read_sizes $design_sizes]
    set found [dead_zone $sizes]
    set width [string map {. p} [format %.2f [dict get $sizes segment w]]]
    list [dict get $found ratio] \
        [expr {[dict get $found model] eq "sky130_fd_pr__res_xhigh_po_$width"}] \
        [expr {[dict get $found length] == [dict get $sizes segment l]}]
} -result {1 1 1}

test netlist-3.2 {R_dz = k R_b / m for k 2, m 4, 8 segments of R_b} -body {
    dead_zone [sizes k2_m4.sizes.tcl]
} -result {rb 8 rdz 4 m 4.0 model sky130_fd_pr__res_xhigh_po_0p69 length 2 ratio 1}

test netlist-3.3 {R_dz = k R_b / m for k 1, m 2, 6 segments of R_b} -body {
    dead_zone [sizes k1_m2.sizes.tcl]
} -result {rb 6 rdz 3 m 2.0 model sky130_fd_pr__res_xhigh_po_1p41 length 2 ratio 1}

test netlist-3.4 {every fixed segment width has its own model} -body {
    set sizes [::staramp::netlist::read_sizes $design_sizes]
    set models {}
    foreach width $fixed_widths {
        dict set sizes segment w $width
        lappend models [dict get [dead_zone $sizes] model]
    }
    set models
} -result [list \
    sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__res_xhigh_po_0p69 \
    sky130_fd_pr__res_xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_2p85 \
    sky130_fd_pr__res_xhigh_po_5p73]

test netlist-3.5 {m that leaves a fractional R_dz fails} -body {
    ::staramp::netlist::block [sizes k1_m3.sizes.tcl]
} -returnCodes error -match glob -result {R_dz = k R_b / m gives 2.666* segments,*}

test netlist-3.6 {m of zero fails} -body {
    ::staramp::netlist::block [sizes m0.sizes.tcl]
} -returnCodes error -match glob -result {*m = 0 is not a whole number*}

test netlist-3.7 {a segment width off the fixed widths fails} -body {
    ::staramp::netlist::block [sizes width.sizes.tcl]
} -returnCodes error \
  -result {segment width 0.5 um is not one of the fixed res_xhigh_po widths}

test netlist-3.8 {tails of a fractional number of copies fail} -body {
    ::staramp::netlist::block [sizes m_half.sizes.tcl]
} -returnCodes error -match glob -result {*m*2.5*}

test netlist-3.9 {R_b of a fractional number of segments fails} -body {
    ::staramp::netlist::block [sizes rb_half.sizes.tcl]
} -returnCodes error -match glob -result {*2.5*}

test netlist-3.10 {the tails of the design sizes are whole copies} -body {
    tail_copies [::staramp::netlist::read_sizes $design_sizes]
} -result {1 1}

# ----------------------------------------------------------------------
# Sizes files
# ----------------------------------------------------------------------

test netlist-4.1 {a missing key fails} -body {
    sizes no_segment.sizes.tcl
} -returnCodes error -match glob -result {sizes file *no_segment.sizes.tcl: key segment is missing}

test netlist-4.2 {a missing switches key fails when the file is read} -body {
    sizes no_switches.sizes.tcl
} -returnCodes error -match glob -result {sizes file *no_switches.sizes.tcl: key switches is missing}

test netlist-4.3 {a device without w fails} -body {
    ::staramp::netlist::block [sizes no_width.sizes.tcl]
} -returnCodes error -result {sizes: device M1 has no w}

test netlist-4.4 {a sizes file that does not exist fails} -body {
    sizes absent.sizes.tcl
} -returnCodes error -match glob -result {sizes file *absent.sizes.tcl: cannot be read}

test netlist-4.5 {a garbled sizes file fails and is named} -body {
    sizes garbled.sizes.tcl
} -returnCodes error -match glob -result {sizes file *garbled.sizes.tcl: *}

test netlist-4.6 {a k of zero fails and names the dead-zone resistor} -body {
    sizes k0.sizes.tcl
} -returnCodes error -match glob \
  -result {sizes file *k0.sizes.tcl: k = 0 shorts R_dz, and the block must keep its dead-zone resistor}

test netlist-4.7 {a garbled k fails} -body {
    sizes k_garbled.sizes.tcl
} -returnCodes error -match glob -result {sizes file *k_garbled.sizes.tcl: k = 1.o is not a number}

test netlist-4.8 {a missing k fails} -body {
    sizes no_k.sizes.tcl
} -returnCodes error -match glob -result {sizes file *no_k.sizes.tcl: key k is missing}

set number 0
foreach {name reason} {
    k0.sizes.tcl        {k = 0 shorts R_dz, and the block must keep its dead-zone resistor}
    k_garbled.sizes.tcl {k = 1.o is not a number}
    no_k.sizes.tcl      {key k is missing}
} {
    test netlist-4.9.[incr number] "bin/staramp netlist stops on $name" -body {
        set path [file join $cases $name]
        list [catch {exec [info nameofexecutable] [file join $root bin staramp] \
            netlist $path} message] $message
    } -result [list 1 "staramp netlist: sizes file [file join $cases $name]: $reason"]
}

# ----------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------

# AD, AS, PD and PS of a written device in um2 and um
proc junctions {sizes name} {
    set lines [element_lines [::staramp::netlist::block $sizes] [dict get $sizes cell]]
    set record [lindex [instances $lines "^X$name$"] 0]
    set values {}
    foreach key {ad as pd ps} {
        lappend values [format %.4f [parameter $record $key]]
    }
    return $values
}

# Hand count from the generated cells. The strips run source, drain,
# source from the left. At L = 0.15 um with more than one finger the
# gates sit 0.48 um apart, so an end strip is 0.31 um long and a shared
# strip 0.33 um. At L = 0.25 um every strip is 0.29 um. A perimeter is
# the whole outline of its strips, gate edges included.
#
#   nf  L     finger  source strips      drain strips   AS    PS     AD    PD
#   1   0.25  2       one end            one end        0.58  4.58   0.58  4.58
#   1   0.25  4       one end            one end        1.16  8.58   1.16  8.58
#   2   0.15  4       two ends           one shared     2.48  17.24  1.32  8.66
#   2   0.25  2       two ends           one shared     1.16  9.16   0.58  4.58
#   3   0.15  2       end and shared     end and shared 1.28  9.28   1.28  9.28
#
# AS = finger x strip lengths, PS = 2 x (strips x finger + strip lengths),
# so for nf = 2 at 0.15 um AS = 4 x 2 x 0.31 and PS = 2 x (8 + 0.62),
# and for nf = 3 AS = 2 x (0.31 + 0.33) and PS = 2 x (4 + 0.64).
set number 0
foreach {name kind fingers ad as pd ps} {
    M6  n 1 0.58 0.58 4.58 4.58
    M5  p 1 1.16 1.16 8.58 8.58
    M1  n 2 1.32 2.48 8.66 17.24
    M2  p 2 1.32 2.48 8.66 17.24
    M10 n 2 0.58 1.16 4.58 9.16
    M3  n 3 1.28 1.28 9.28 9.28
    M4  p 3 1.28 1.28 9.28 9.28
} {
    test netlist-8.[incr number] "junctions of $name, $kind device of $fingers fingers" -body {
        junctions [sizes fingers.sizes.tcl] $name
    } -result [lmap value [list $ad $as $pd $ps] {format %.4f $value}]
}

test netlist-8.8 {a tail gets the junctions of one copy} -body {
    set sizes [sizes fingers.sizes.tcl]
    list [junctions $sizes M7] [parameter [lindex [instances \
        [element_lines [::staramp::netlist::block $sizes] ringamp] {^XM7$}] 0] m]
} -result {{0.5800 1.1600 4.5800 9.1600} 4}

test netlist-8.9 {every device of the design sizes carries its junctions} -body {
    set sizes [::staramp::netlist::read_sizes $design_sizes]
    set lines [element_lines [::staramp::netlist::block $sizes] ringamp]
    set missing {}
    foreach record [instances $lines {^XM[0-9]+$}] {
        foreach key {ad as pd ps} {
            if {[parameter $record $key 0] <= 0} {
                lappend missing [dict get $record name] $key
            }
        }
    }
    set missing
} -result {}

# ----------------------------------------------------------------------
# No ideal element in the block
# ----------------------------------------------------------------------

# element lines that are not X instances of a kit device
proc ideal_lines {text cell} {
    set lines [element_lines $text $cell]
    if {[llength $lines] == 0} {
        error "subcircuit $cell has no elements"
    }
    set ideal {}
    foreach line $lines {
        if {[string match {+*} $line]} {
            lappend ideal $line
            continue
        }
        set record [instance $line]
        if {![string match -nocase {x*} [dict get $record name]]
            || ![string match {sky130_fd_pr__*} [dict get $record model]]} {
            lappend ideal $line
        }
    }
    return $ideal
}

proc block_ideal_lines {sizes} {
    return [ideal_lines [::staramp::netlist::block $sizes] [dict get $sizes cell]]
}

test netlist-5.1 {the design block holds kit devices only} -body {
    block_ideal_lines [::staramp::netlist::read_sizes $design_sizes]
} -result {}

set number 1
foreach name {k2_m4.sizes.tcl k1_m2.sizes.tcl} {
    test netlist-5.[incr number] "the block of $name holds kit devices only" -body {
        block_ideal_lines [sizes $name]
    } -result {}
}

test netlist-5.4 {an ideal resistor or a foreign model is found} -body {
    set text [::staramp::netlist::block \
        [::staramp::netlist::read_sizes $design_sizes]]
    set text [string map [list ".ends ringamp" \
        "rdz vp vn 10k\nXRX vp vn vss ideal_res L=2\n.ends ringamp"] $text]
    ideal_lines $text ringamp
} -result {{rdz vp vn 10k} {XRX vp vn vss ideal_res L=2}}

# ----------------------------------------------------------------------
# Committed netlist
# ----------------------------------------------------------------------

test netlist-6.1 {bin/staramp netlist writes the committed netlist} -setup {
    set copy [file join $scratch repository]
    file mkdir $copy
    foreach folder {bin lib design} {
        file copy [file join $root $folder] $copy
    }
} -body {
    exec [info nameofexecutable] [file join $copy bin staramp] netlist
    expr {[read_text [file join $copy build netlist ringamp.spice]]
        eq [read_text [file join $root design ringamp.spice]]}
} -cleanup {
    file delete -force $copy
} -result 1

test netlist-6.2 {the committed body is the block of the design sizes} -body {
    set lines [split [read_text [file join $root design ringamp.spice]] \n]
    while {[llength $lines] > 0 && [string match {\**} [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    set body [string trimright [join $lines \n] \n]
    expr {$body eq [::staramp::netlist::block \
        [::staramp::netlist::read_sizes $design_sizes]]}
} -result 1

# ----------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------

# every number of a sizes dict, in order, for a comparison by value
proc numbers {sizes} {
    set values {}
    foreach key {k m rb_segments} {
        lappend values [expr {double([dict get $sizes $key])}]
    }
    foreach group {segment} {
        dict for {key value} [dict get $sizes $group] {
            lappend values $key [expr {double($value)}]
        }
    }
    foreach group {devices switches} {
        dict for {name size} [dict get $sizes $group] {
            dict for {key value} $size {
                lappend values $name $key [expr {double($value)}]
            }
        }
    }
    return $values
}

test netlist-7.1 {a written sizes file reads back with the same values} -body {
    set sizes [sizes width.sizes.tcl]
    set path [file join $scratch again.sizes.tcl]
    set channel [open $path w]
    puts -nonewline $channel [::staramp::netlist::sizes_text $sizes \
        {again.sizes.tcl "sizes written by the test"} {"Written by netlist.test."}]
    close $channel
    set again [::staramp::netlist::read_sizes $path]
    list [expr {[numbers $again] eq [numbers $sizes]}] [dict get $again cell] \
        [regexp -line {^# again\.sizes\.tcl +sizes written by the test$} [read_text $path]]
} -result {1 ringamp 1}

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------

file delete -force $scratch
cleanupTests
