# ----------------------------------------------------------------------
# datasheet.tcl       datasheet of the block from a sign-off run
# ----------------------------------------------------------------------

package require Tcl 8.6
package provide staramp::datasheet 1.0
package require json
package require sha256
package require staramp::spec
package require staramp::benches
package require staramp::mc
package require staramp::ngspice
package require staramp::views

namespace eval ::staramp::datasheet {
    namespace export read_run generate document lef_pins

    variable root [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]]

    # rows and bench that the datasheet reads by name
    variable settle_row   settle
    variable yield_row    settle_yield
    variable area_row     area
    variable settle_bench step

    variable table_header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    variable values_header "row,where,value,unit,netlist"
    variable statuses {met missed "met (stretch)" "missed (stretch)"}
    variable statistics {mean sigma sigma/mean 3sigma}

    # pin descriptions, with the supply range filled in from the specification
    variable pin_uses {
        vdd "supply, SUPPLY"
        vss "ground and substrate tie"
        in  "summing node of the switched-capacitor stage"
        out "residue output"
    }

    # conditions that the benches set and the specification does not name
    variable bench_conditions {
        {"Wiring on out" "none beyond the stage's switches and capacitors"}
    }

    # What the committed block does outside the conditions, after the
    # conditions table. These are runs of signoff's extracted static and step
    # decks with supply, temperature, phase 1 or the capacitance on in and out
    # changed, on the block of commit fccd1cb; commit 89f74a1 gives their
    # figures. Rewrite them when the block changes.
    variable condition_notes {
        "The figures hold at the 29 corners. Between them, at a lower supply or\
        temperature than a corner that meets a row, the static row fails (for example\
        at tt, 1.62 V and 27 C, and at ss, 1.8 V and -40 C), because the auto-zero\
        does not settle within the 50 MHz phase 1 when the stage 2 current is low, and\
        so does the settle row (at tt, 1.7 V and -40 C), where the low stage 2 current\
        also leaves the step ringing past the window."
        "Capacitance from out to ground raises the static error, and with 10 fF the\
        static row fails at tt_1v62_125 and fs_1v62_125."
    }

    variable verbose 0
}

proc ::staramp::datasheet::fail {text} {
    return -code error -errorcode {STARAMP DATASHEET} $text
}

proc ::staramp::datasheet::say {text} {
    variable verbose
    if {$verbose} {
        puts $text
        flush stdout
    }
}

# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

# the same reader and number check as the views package
interp alias {} ::staramp::datasheet::read_text {} ::staramp::views::read_text
interp alias {} ::staramp::datasheet::number {} ::staramp::views::number

proc ::staramp::datasheet::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc ::staramp::datasheet::sha256 {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    return [string tolower [::sha2::sha256 -hex -filename $path]]
}

# a path as the reader of the datasheet knows it, from the root if inside it
proc ::staramp::datasheet::shown_path {path} {
    variable root
    set path [file normalize $path]
    set prefix [file normalize $root]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# ----------------------------------------------------------------------
# Run record
# ----------------------------------------------------------------------

# The record that make signoff writes beside the run folder, three lines
# of commit, command and the hash of report.json.
proc ::staramp::datasheet::read_record {path report_path} {
    set text [read_text $path]
    set record [dict create]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {![regexp {^(commit|command|report_sha256) = (\S.*?)\s*$} $line -> key value]} {
            fail "$path line $number is not a run record line: $line"
        }
        if {[dict exists $record $key]} {
            fail "$path line $number gives $key a second time"
        }
        dict set record $key $value
    }
    foreach key {commit command report_sha256} {
        if {![dict exists $record $key]} {
            fail "$path has no $key"
        }
    }
    set recorded [string tolower [dict get $record report_sha256]]
    if {![regexp {^[0-9a-f]{64}$} $recorded]} {
        fail "$path: report_sha256 \"$recorded\" is not a sha256 hash"
    }
    if {$recorded ne [sha256 $report_path]} {
        fail "$path is stale, its report_sha256 is not the hash of $report_path"
    }
    return $record
}

# ----------------------------------------------------------------------
# report.json
# ----------------------------------------------------------------------

proc ::staramp::datasheet::read_report {path} {
    set text [read_text $path]
    if {[catch {::json::json2dict $text} report]} {
        fail "$path is no JSON: [lindex [split $report \n] 0]"
    }
    if {[catch {dict size $report}]} {
        fail "$path holds no JSON object"
    }
    foreach key {name verdict figures checks inputs} {
        if {![dict exists $report $key]} {
            fail "$path has no $key"
        }
    }
    if {![dict exists $report checks spec]} {
        fail "$path has no checks.spec"
    }
    if {![dict exists $report checks spec status]} {
        fail "$path has no status under checks.spec"
    }
    foreach key {figures inputs} {
        if {[catch {dict size [dict get $report $key]}]} {
            fail "$path: $key is no JSON object"
        }
    }
    if {![regexp {^[A-Za-z0-9_]+$} [dict get $report name]]} {
        fail "$path: name \"[dict get $report name]\" is not a cell name"
    }
    return $report
}

proc ::staramp::datasheet::report_figure {report path key} {
    if {![dict exists [dict get $report figures] $key]} {
        fail "$path has no figure $key"
    }
    set value [dict get $report figures $key]
    if {![number $value]} {
        fail "$path: figure $key \"$value\" is not a number"
    }
    return $value
}

# the hash that the run recorded for one of its inputs
proc ::staramp::datasheet::recorded_input {report path input} {
    if {![dict exists [dict get $report inputs] $input]} {
        fail "$path records no hash of $input"
    }
    return [string tolower [dict get $report inputs $input]]
}

# ----------------------------------------------------------------------
# spec/table.md
# ----------------------------------------------------------------------

proc ::staramp::datasheet::read_table {path} {
    variable table_header
    variable statuses
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne $table_header} {
        fail "$path does not start with the header $table_header"
    }
    if {![regexp {^\|(---\|){8}$} [lindex $lines 1]]} {
        fail "$path line 2 is not the rule under the header"
    }

    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\| (.*) \|$} $line -> inner]} {
            fail "$path line $number is not a table line: $line"
        }
        set cells [split [string map [list " | " \x1f] $inner] \x1f]
        if {[llength $cells] != 8} {
            fail "$path line $number has [llength $cells] cells, not 8: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        if {![regexp {^at (most|least) (\S+)$} $limit -> sense bound] || ![number $bound]} {
            fail "$path line $number: limit \"$limit\" is not \"at most N\" or \"at least N\""
        }
        foreach {name value} [list Worst $worst Least $least Greatest $greatest] {
            if {![number $value]} {
                fail "$path line $number: $name \"$value\" is not a number"
            }
        }
        if {$status ni $statuses} {
            fail "$path line $number: status \"$status\" is none of [join $statuses {, }]"
        }
        if {$about eq "" || $where eq ""} {
            fail "$path line $number has an empty Row or Where cell: $line"
        }
        lappend rows [dict create about $about sense $sense limit $bound worst $worst \
            unit $unit where $where least $least greatest $greatest status $status line $number]
    }
    if {[llength $rows] == 0} {
        fail "$path holds no row"
    }
    return $rows
}

# ----------------------------------------------------------------------
# spec/values.csv
# ----------------------------------------------------------------------

# The entries of each row in the order of the file: a dict from row name
# to a list of dicts of where, value, unit and line.
proc ::staramp::datasheet::read_values {path} {
    variable values_header
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne $values_header} {
        fail "$path does not start with the header $values_header"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {::staramp::mc::csv_fields $line} fields]} {
            fail "$path line $number: $fields"
        }
        if {[llength $fields] != 5} {
            fail "$path line $number has [llength $fields] fields, not 5: $line"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[A-Za-z0-9_]+$} $row] || $where eq ""} {
            fail "$path line $number has no row name or no place: $line"
        }
        if {![number $value]} {
            fail "$path line $number: $row value \"$value\" is not a number"
        }
        if {$netlist ne "layout"} {
            fail "$path line $number: $row is measured on the $netlist netlist, not the layout"
        }
        if {[dict exists $values $row]} {
            set first [lindex [dict get $values $row] 0]
            if {[dict get $first unit] ne $unit} {
                fail "$path line $number: $row in \"$unit\", but line [dict get $first line] in\
                    \"[dict get $first unit]\""
            }
        }
        dict lappend values $row [dict create where $where value $value unit $unit line $number]
    }
    if {[dict size $values] == 0} {
        fail "$path holds no value"
    }
    return $values
}

# Where a value was measured: a corner of the specification with the
# bench's load and clock, and the statistic of a Monte Carlo entry, or a
# place without a corner such as the bounding box of the layout.
proc ::staramp::datasheet::place {spec path entry} {
    variable statistics
    set where [dict get $entry where]
    set line [dict get $entry line]
    set statistic ""
    set samples ""
    set head $where
    if {[regexp {^(.*), (\S+) of ([0-9]+) samples$} $where -> head statistic samples]} {
        if {$statistic ni $statistics} {
            fail "$path line $line: statistic \"$statistic\" is none of [join $statistics {, }]"
        }
    }

    set words [split $head " "]
    set corner [lindex $words 0]
    set names {}
    foreach item [dict get $spec corners] {
        lappend names [dict get $item name]
    }
    if {$corner ni $names} {
        if {[string first = $where] < 0 && $statistic eq ""} {
            return [dict create corner "" statistic "" samples "" text $where]
        }
        fail "$path line $line: corner $corner is unknown to the specification"
    }

    foreach word [lrange $words 1 end] {
        if {![regexp {^(cload|fclk)=(\S+)$} $word -> key text]} {
            fail "$path line $line: cannot read \"$word\" in \"$where\""
        }
        set expected [dict get $spec [dict get {cload load fclk clock} $key]]
        if {[catch {::staramp::spec::number $text} value]
                || abs($value - $expected) > 1e-9 * abs($expected)} {
            fail "$path line $line: $key=$text is not the specification's $expected"
        }
    }
    set text $corner
    if {$statistic ne ""} {
        append text ", $statistic of $samples samples"
    }
    return [dict create corner $corner statistic $statistic samples $samples text $text]
}

# ----------------------------------------------------------------------
# Limits and margins
# ----------------------------------------------------------------------

proc ::staramp::datasheet::outside {sense limit value} {
    if {$sense eq "most"} {
        return [expr {$value > $limit}]
    }
    return [expr {$value < $limit}]
}

# index of the worst entry, the first of equal ones
proc ::staramp::datasheet::worst {sense entries} {
    set best -1
    set index 0
    foreach entry $entries {
        set value [dict get $entry value]
        if {$best < 0
                || ($sense eq "most"  && $value > $worst_value)
                || ($sense eq "least" && $value < $worst_value)} {
            set best $index
            set worst_value $value
        }
        incr index
    }
    return $best
}

# margin to the limit, positive inside, and the same in percent of the limit
proc ::staramp::datasheet::margin {sense limit value} {
    if {$sense eq "most"} {
        set margin [expr {double($limit) - $value}]
    } else {
        set margin [expr {$value - double($limit)}]
    }
    if {$limit == 0} {
        return [list $margin ""]
    }
    return [list $margin [expr {100.0 * $margin / abs($limit)}]]
}

# five significant digits, as signoff's table.md prints its figures
proc ::staramp::datasheet::figure {value} {
    set text [format %.5g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ::staramp::datasheet::same_figure {value text} {
    return [expr {[figure $value] == $text}]
}

# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

# The rows of table.md paired in order with the rows of values.csv, each
# with its entries placed, its worst entry and margin. The pairing holds
# only if the unit, the worst value and its place, the least and the
# greatest value, the status and the figure of report.json agree.
proc ::staramp::datasheet::rows {spec report paths table values} {
    lassign $paths report_path table_path values_path
    if {[llength $table] != [dict size $values]} {
        fail "$table_path has [llength $table] rows, $values_path [dict size $values]"
    }
    set rows {}
    foreach line $table name [dict keys $values] {
        set number [dict get $line line]
        set sense [dict get $line sense]
        set limit [dict get $line limit]
        set entries {}
        foreach entry [dict get $values $name] {
            lappend entries [dict merge $entry [place $spec $values_path $entry]]
        }
        set unit [dict get [lindex $entries 0] unit]
        if {$unit ne [dict get $line unit]} {
            fail "$table_path line $number is in \"[dict get $line unit]\", row $name of\
                $values_path in \"$unit\""
        }

        # kind
        set kinds {}
        foreach entry $entries {
            if {[dict get $entry corner] eq ""} {
                lappend kinds layout
            } elseif {[dict get $entry statistic] ne ""} {
                lappend kinds samples
            } else {
                lappend kinds corners
            }
        }
        set kind [lindex $kinds 0]
        if {[llength [lsort -unique $kinds]] != 1} {
            fail "row $name of $values_path mixes corners, samples and places without a corner"
        }
        if {$kind eq "layout" && [llength $entries] != 1} {
            fail "row $name of $values_path has [llength $entries] places without a corner"
        }
        if {$kind eq "corners"} {
            set seen {}
            foreach entry $entries {
                if {[dict get $entry corner] in $seen} {
                    fail "$values_path line [dict get $entry line]: a second $name value at\
                        [dict get $entry corner]"
                }
                lappend seen [dict get $entry corner]
            }
        }

        # worst against the Worst and Where columns
        set index [worst $sense $entries]
        set worst_value [dict get [lindex $entries $index] value]
        if {![same_figure $worst_value [dict get $line worst]]} {
            fail "$table_path line $number: Worst [dict get $line worst] disagrees with $worst_value,\
                the worst $name value of $values_path"
        }
        set named -1
        set position 0
        foreach entry $entries {
            if {[dict get $entry where] eq [dict get $line where]
                    && [dict get $entry value] == $worst_value} {
                set named $position
                break
            }
            incr position
        }
        if {$named < 0} {
            fail "$table_path line $number: Where \"[dict get $line where]\" disagrees with\
                \"[dict get [lindex $entries $index] where]\", the worst $name place of $values_path"
        }
        set sorted [lsort -real [lmap entry $entries {dict get $entry value}]]
        set least [lindex $sorted 0]
        set greatest [lindex $sorted end]
        if {![same_figure $least [dict get $line least]]
                || ![same_figure $greatest [dict get $line greatest]]} {
            fail "$table_path line $number: Least and Greatest [dict get $line least] and\
                [dict get $line greatest] disagree with $least and $greatest in $values_path"
        }
        set missed [outside $sense $limit $worst_value]
        if {$missed != [string match missed* [dict get $line status]]} {
            fail "$table_path line $number: status \"[dict get $line status]\" disagrees with\
                the worst $name value $worst_value against at $sense $limit"
        }
        set reported [report_figure $report $report_path spec.$name]
        if {abs($reported - $worst_value) > 1e-9 * max(1.0, abs($worst_value))} {
            fail "$report_path: figure spec.$name $reported disagrees with $worst_value,\
                the worst $name value of $values_path"
        }

        lassign [margin $sense $limit $worst_value] margin percent
        lappend rows [dict create name $name about [dict get $line about] sense $sense \
            limit $limit unit $unit status [dict get $line status] kind $kind \
            entries $entries worst [lindex $entries $named] margin $margin percent $percent]
    }
    return $rows
}

proc ::staramp::datasheet::row {rows name path} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    fail "$path has no $name row"
}

# ----------------------------------------------------------------------
# LEF abstract
# ----------------------------------------------------------------------

# The pins of a LEF file: a dict from name to a dict of direction, use and
# the routing layers (met1 to met5) of its ports. A pin without DIRECTION
# or USE stops the read.
proc ::staramp::datasheet::lef_pins {path} {
    set text [read_text $path]
    set pins [dict create]
    foreach {whole name body} [regexp -all -inline {  PIN (\S+)\n(.*?)\n  END \1\n} $text] {
        if {![regexp {DIRECTION (\S+) ;} $body -> direction]} {
            fail "pin $name has no DIRECTION"
        }
        if {![regexp {USE (\S+) ;} $body -> use]} {
            fail "pin $name has no USE"
        }
        set layers {}
        foreach {line layer} [regexp -all -inline {LAYER (met[1-5]) ;} $body] {
            lappend layers $layer
        }
        dict set pins $name [dict create direction $direction use $use layers $layers]
    }
    if {[dict size $pins] == 0} {
        fail "$path holds no pin"
    }
    return $pins
}

proc ::staramp::datasheet::lef_size {path} {
    if {![regexp {\n  SIZE (\S+) BY (\S+) ;} [read_text $path] -> width height]
            || ![number $width] || ![number $height]} {
        fail "$path has no SIZE"
    }
    return [list $width $height]
}

# ----------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------

# A value with the largest SI prefix that leaves it at 0.1 or more, so
# that 0.5p reads 0.5 pF and 0.6 reads 0.6 V.
proc ::staramp::datasheet::engineering {value unit} {
    set prefixes {-12 p -9 n -6 u -3 m 0 "" 3 k 6 M 9 G}
    set chosen {-12 p}
    foreach {exponent prefix} $prefixes {
        if {$value == 0 && $exponent == 0 || abs($value) >= 0.1 * 10.0 ** $exponent * (1 - 1e-12)} {
            set chosen [list $exponent $prefix]
        }
    }
    lassign $chosen exponent prefix
    set scaled [format %.4g [expr {$value / 10.0 ** $exponent}]]
    return "$scaled $prefix$unit"
}

proc ::staramp::datasheet::values_text {values unit} {
    set texts [lmap value [lsort -real -unique $values] {format %g $value}]
    if {[llength $texts] == 1} {
        return "[lindex $texts 0] $unit"
    }
    return "[join [lrange $texts 0 end-1] {, }] and [lindex $texts end] $unit"
}

proc ::staramp::datasheet::supply {spec} {
    set nominal [dict get [::staramp::spec::corner $spec tt] vdd]
    set supplies [lmap corner [dict get $spec corners] {dict get $corner vdd}]
    set low [tcl::mathfunc::min {*}$supplies]
    set high [tcl::mathfunc::max {*}$supplies]
    return [format "%g V nominal, %g V to %g V" $nominal $low $high]
}

# Table of the operating conditions: a list of pairs of name and value.
proc ::staramp::datasheet::conditions {spec} {
    set corners [dict get $spec corners]
    set processes {}
    foreach corner $corners {
        if {[dict get $corner process] ni $processes} {
            lappend processes [dict get $corner process]
        }
    }
    set parasitic {}
    foreach corner $corners {
        if {[dict exists $corner res]} {
            lappend parasitic [dict get $corner name]
        }
    }
    lassign [dict get $spec output_range] low high
    set vcm [::staramp::spec::number [::staramp::benches::value vcm]]

    set lines [list \
        "Supply vdd"            [supply $spec] \
        "Temperature"           [values_text [lmap corner $corners {dict get $corner temp}] C] \
        "Process corners"       [join $processes {, }] \
        "Corners"               "[llength $corners], of which [llength $parasitic] with low or high R and C" \
        "Design corners"        [join [dict get $spec design_corners] {, }] \
        "Clock"                 [engineering [dict get $spec clock] Hz] \
        "Load"                  [engineering [dict get $spec load] F] \
        "Closed-loop gain"      [format %g [dict get $spec gain]] \
        "Common-mode level vcm" [engineering $vcm V] \
        "Output range"          [format "%g V to %g V" $low $high] \
        "Output step"           [engineering [dict get $spec step] V] \
        "Settling window"       [engineering [dict get $spec settle_window] s] \
        "Settling band"         [engineering [dict get $spec settle_band] V]]
    return $lines
}

# ----------------------------------------------------------------------
# Loading a run
# ----------------------------------------------------------------------

# Everything that the datasheet reads from a sign-off run folder, the
# run record beside it, the specification and the LEF abstract.
proc ::staramp::datasheet::read_run {signoff spec_path lef_path} {
    variable pin_uses
    variable settle_row
    variable yield_row
    variable area_row
    set signoff [file normalize $signoff]
    set report_path [file join $signoff report.json]
    set table_path  [file join $signoff spec table.md]
    set values_path [file join $signoff spec values.csv]
    set record_path "$signoff.run.txt"

    if {![file isfile $report_path]} {
        fail "$report_path is missing"
    }
    set record [read_record $record_path $report_path]
    set report [read_report $report_path]
    set name [dict get $report name]
    if {[catch {::staramp::spec::read $spec_path} spec]} {
        fail $spec
    }

    set table  [read_table $table_path]
    set values [read_values $values_path]
    set rows [rows $spec $report [list $report_path $table_path $values_path] $table $values]
    foreach key [list $settle_row $yield_row $area_row] {
        row $rows $key $table_path
    }
    if {[catch {::staramp::mc::read_yields $values_path} yields]} {
        fail $yields
    }

    # area
    set area [report_figure $report $report_path $name.area_um2]
    set drawn [dict get [row $rows $area_row $table_path] worst value]
    if {abs($area - $drawn) > 1e-9 * abs($area)} {
        fail "$report_path: figure $name.area_um2 $area disagrees with the $area_row row's\
            $drawn in $values_path"
    }

    # pins of the abstract that the run judged
    set lef_input "views/$name.lef"
    if {[sha256 $lef_path] ne [recorded_input $report $report_path $lef_input]} {
        fail "$lef_path is not the $lef_input of the sign-off run"
    }
    set pins [lef_pins $lef_path]
    foreach pin [dict keys $pin_uses] {
        if {![dict exists $pins $pin]} {
            fail "$lef_path has no pin $pin"
        }
    }
    foreach pin [dict keys $pins] {
        if {![dict exists $pin_uses $pin]} {
            fail "$lef_path has a pin $pin that the datasheet does not describe"
        }
    }

    return [dict create \
        name $name signoff $signoff record $record report $report spec $spec \
        spec_path $spec_path lef_path $lef_path rows $rows yields $yields \
        area $area size [lef_size $lef_path] pins $pins \
        paths [dict create report $report_path table $table_path values $values_path]]
}

# ----------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------

# The .param assignments of a deck by name in lower case, the last one of
# a name holding.
proc ::staramp::datasheet::deck_parameters {text} {
    set parameters [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach {whole name value} [regexp -all -inline \
                {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|[^\s\{]+)} $assignments] {
            dict set parameters [string tolower $name] $value
        }
    }
    return $parameters
}

proc ::staramp::datasheet::deck_value {parameters name {depth 0}} {
    set name [string tolower $name]
    if {$depth > 40} {
        fail "step deck parameter $name refers to itself"
    }
    if {![dict exists $parameters $name]} {
        fail "the step deck sets no parameter $name"
    }
    set text [string trim [dict get $parameters $name] "{} "]
    set expression ""
    foreach token [regexp -all -inline \
            {[A-Za-z_][A-Za-z0-9_]*|[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?[A-Za-z]*|\S} $text] {
        if {[regexp {^[A-Za-z_]} $token]} {
            append expression "([deck_value $parameters $token [expr {$depth + 1}]])"
        } elseif {[regexp {^[0-9.]} $token]} {
            if {[catch {::staramp::spec::number $token} value]} {
                fail "step deck parameter $name: $value"
            }
            append expression $value
        } elseif {$token in {+ - * / ( )}} {
            append expression $token
        } else {
            fail "step deck parameter $name: cannot read \"$text\""
        }
    }
    # The expression holds only numbers and operators by now, so it is
    # handed to expr unbraced.
    if {[catch {expr "double($expression)"} value]} {
        fail "step deck parameter $name: cannot evaluate \"$text\""
    }
    return $value
}

# The sign-off run folder of the step deck at the place of an entry.
proc ::staramp::datasheet::step_folder {signoff entry} {
    variable settle_bench
    set name [string map {" " _ = _} [dict get $entry where]]
    return [file join $signoff spec $settle_bench $name]
}

# Runs the step deck of a sign-off run folder again in the run folder NAME
# with v(load) written out, and holds its settling time to signoff's.
proc ::staramp::datasheet::rerun_step {source name} {
    foreach file {run.sp cells.spice run.log} {
        if {![file isfile [file join $source $file]]} {
            fail "[file join $source $file] is missing"
        }
    }
    set deck [read_text [file join $source run.sp]]
    set lines [split $deck \n]
    set at [lsearch -all -exact [lmap line $lines {string trim $line}] linearize]
    if {[llength $at] != 1} {
        fail "[file join $source run.sp] has [llength $at] linearize lines, not one"
    }
    set lines [linsert $lines [expr {[lindex $at 0] + 1}] "wrdata load.txt v(load)"]
    set cells [lsearch -all -exact $lines ".include cells.spice"]
    if {[llength $cells] != 1} {
        fail "[file join $source run.sp] includes cells.spice [llength $cells] times, not once"
    }
    lset lines [lindex $cells 0] ".include [file join $source cells.spice]"

    if {[catch {::staramp::ngspice::run $name [join $lines \n] settle_ns \
            $::staramp::ngspice::signoff_spiceinit} figures]} {
        fail $figures
    }
    set rerun [dict get $figures settle_ns]
    set folder [file join $::staramp::ngspice::runs_root $name]
    if {[catch {
        set signed [dict get [::staramp::ngspice::parse \
            [read_text [file join $source run.log]] settle_ns] settle_ns]
    } message]} {
        fail "[file join $source run.log]: $message"
    }
    if {$rerun != $signed} {
        fail "the rerun in $folder settles in $rerun ns, signoff's run in $source in $signed ns"
    }

    set parameters [deck_parameters $deck]
    set timing [dict create]
    foreach name {t5 e5 t9 e9 tedge settle_window} {
        dict set timing $name [deck_value $parameters $name]
    }

    # The deck reads its final values one clock edge before phase 2 ends.
    dict set timing rise_end [expr {[dict get $timing e5] - [dict get $timing tedge]}]
    dict set timing fall_end [expr {[dict get $timing e9] - [dict get $timing tedge]}]
    set data [file join $folder load.txt]
    if {![file isfile $data] || [file size $data] == 0} {
        fail "the rerun in $folder wrote no $data"
    }
    return [dict create folder $folder data $data settle_ns $rerun timing $timing]
}

# The two measured phases 2 of a rerun against time from their start.
proc ::staramp::datasheet::plot_step {rerun title picture} {
    set timing [dict get $rerun timing]
    set script [list \
        "set terminal pngcairo noenhanced size 480,340 font \"Sans,9\"" \
        "set output \"$picture\"" \
        "set title \"$title\"" \
        "set xlabel \"time from the start of phase 2 (ns)\"" \
        "set ylabel \"v(load) (V)\"" \
        "set grid" \
        "set key outside top center horizontal" \
        "set xtics 10" \
        [format "rise_start = %.12g" [dict get $timing t5]] \
        [format "rise_end = %.12g" [dict get $timing rise_end]] \
        [format "fall_start = %.12g" [dict get $timing t9]] \
        [format "fall_end = %.12g" [dict get $timing fall_end]] \
        [format "window = %.12g" [expr {1e9 * [dict get $timing settle_window]}]] \
        [format "set xrange \[0:%.12g\]" \
            [expr {1e9 * max([dict get $timing rise_end] - [dict get $timing t5], \
                [dict get $timing fall_end] - [dict get $timing t9])}]] \
        "set arrow from window, graph 0 to window, graph 1 nohead dashtype 2" \
        "set label \"settling window\" at window, graph 0.06 offset 0.5, 0" \
        "plot \"[dict get $rerun data]\" using ((\$1 >= rise_start && \$1 <= rise_end) ?\
            (\$1 - rise_start) * 1e9 : 1/0):2 with lines linewidth 1.5 title \"rising output\", \\" \
        "     \"[dict get $rerun data]\" using ((\$1 >= fall_start && \$1 <= fall_end) ?\
            (\$1 - fall_start) * 1e9 : 1/0):2 with lines linewidth 1.5 title \"falling output\""]
    set path [file join [dict get $rerun folder] step.gp]
    write_text $path "[join $script \n]\n"
    file delete -- $picture
    if {[catch {exec gnuplot $path < /dev/null 2>@1} message]} {
        fail "gnuplot failed on $path: [lindex [split $message \n] 0]"
    }
    if {![file isfile $picture] || [file size $picture] == 0} {
        fail "gnuplot wrote no $picture"
    }
}

# ----------------------------------------------------------------------
# Layout picture
# ----------------------------------------------------------------------

proc ::staramp::datasheet::render_layout {gds picture} {
    variable root
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    file delete -- $picture
    if {[catch {exec $python [file join $root layout render.py] $gds $picture < /dev/null 2>@1} \
            message]} {
        fail "layout/render.py failed on $gds: [lindex [split [string trim $message] \n] end]"
    }
    if {![file isfile $picture] || [file size $picture] == 0} {
        fail "layout/render.py wrote no $picture"
    }
}

# ----------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------

proc ::staramp::datasheet::heading {text character {over 0}} {
    set rule [string repeat $character [string length $text]]
    if {$over} {
        return "$rule\n$text\n$rule\n"
    }
    return "$text\n$rule\n"
}

# A simple table whose columns are as wide as their widest cell. HEADS is
# a list of header rows; every row's first cell must be filled, because
# an empty one continues the row above.
proc ::staramp::datasheet::table {heads rows} {
    set widths {}
    foreach line [concat $heads $rows] {
        set column 0
        foreach cell $line {
            set width [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text "$rule\n"
    foreach line $heads {
        append text [table_line $widths $line]
    }
    append text "$rule\n"
    foreach line $rows {
        append text [table_line $widths $line]
    }
    append text "$rule\n"
    return $text
}

proc ::staramp::datasheet::table_line {widths cells} {
    set parts {}
    foreach width $widths cell $cells {
        lappend parts [format %-*s $width $cell]
    }
    return "[string trimright [join $parts {  }]]\n"
}

proc ::staramp::datasheet::paragraph {text} {
    set words [regexp -all -inline {[^\s`]*``[^`]*``[^\s`]*|\S+} $text]
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

proc ::staramp::datasheet::sense_text {row} {
    return "at [dict get $row sense] [figure [dict get $row limit]]"
}

proc ::staramp::datasheet::marked {row value} {
    set text [figure $value]
    if {[outside [dict get $row sense] [dict get $row limit] $value]} {
        append text *
    }
    return $text
}

proc ::staramp::datasheet::percent_text {percent} {
    if {$percent eq ""} {
        return "n/a"
    }
    return [format %.1f $percent]
}

# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------

proc ::staramp::datasheet::run_phrase {model} {
    set record [dict get $model record]
    return "the sign-off run at commit ``[dict get $record commit]``\
        (``[dict get $record command]``)"
}

proc ::staramp::datasheet::design_section {model} {
    set spec [dict get $model spec]
    set record [dict get $model record]
    set report [dict get $model report]
    set name [dict get $model name]
    set text [heading "1 Design" =]
    append text \n [paragraph "The ring amplifier ``$name`` is a single-ended amplifier\
        for the SKY130 process. Three inverting stages close a ring through the\
        switched-capacitor feedback network, and a bias branch sets the current of\
        stage 2 and its dead-zone voltage. The block serves as the residue amplifier\
        of a gain-of-[format %g [dict get $spec gain]] switched-capacitor stage clocked at\
        [engineering [dict get $spec clock] Hz] into a [engineering [dict get $spec load] F]\
        load. Every figure below was measured by signoff on the extracted layout, at each\
        corner of the specification and under mismatch at the corners of its Monte Carlo\
        rows."]
    append text \n [paragraph "This file is generated by ``bin/staramp datasheet`` from\
        [run_phrase $model], whose report.json has the sha256 hash\
        ``[dict get $record report_sha256]``. The run's verdict is\
        [dict get $report verdict], and its spec check is\
        [dict get $report checks spec status]."]
    return $text
}

proc ::staramp::datasheet::pins_section {model} {
    variable pin_uses
    set pins [dict get $model pins]
    set lef [shown_path [dict get $model lef_path]]
    set rows {}
    dict for {name use} $pin_uses {
        set pin [dict get $pins $name]
        lappend rows [list $name [string tolower [dict get $pin direction]] \
            [string tolower [dict get $pin use]] \
            [string map [list SUPPLY [supply [dict get $model spec]]] $use]]
    }
    set text [heading "2 Pins" =]
    append text \n [paragraph "The pins of the block are listed below. Direction and use are\
        read from the LEF abstract ``$lef``, the one that [run_phrase $model] judged."]
    append text \n [table {{Pin Direction Use Description}} $rows]
    return $text
}

proc ::staramp::datasheet::conditions_section {model} {
    set spec_path [shown_path [dict get $model spec_path]]
    set rows {}
    foreach {name value} [conditions [dict get $model spec]] {
        lappend rows [list $name $value]
    }
    set text [heading "3 Operating conditions" =]
    append text \n [paragraph "The block is specified under the conditions below, read\
        from the specification ``$spec_path``. The testbenches of\
        [run_phrase $model] apply each corner with this load and clock."]
    variable bench_conditions
    variable condition_notes
    lappend rows {*}$bench_conditions
    append text \n [table {{Condition Value}} $rows]
    foreach note $condition_notes {
        append text \n [paragraph $note]
    }
    return $text
}

proc ::staramp::datasheet::specification_section {model} {
    set lines {}
    foreach row [dict get $model rows] {
        set worst [dict get $row worst]
        lappend lines [list [dict get $row name] [sense_text $row] \
            [figure [dict get $worst value]] [dict get $row unit] [dict get $worst text] \
            [figure [dict get $row margin]] [percent_text [dict get $row percent]] \
            [dict get $row status] [dict get $row about]]
    }
    set text [heading "4 Specification" =]
    append text \n [paragraph "Each row of the specification is listed below with its\
        limit, its worst value over the corners and samples of [run_phrase $model],\
        the place of that value, and its margin. The margin is the limit minus the worst\
        value for a row of at most, and the worst value minus the limit for a row of at\
        least, so that a negative margin is a miss. The status is the one that signoff\
        wrote, and a stretch row gates nothing."]
    append text \n [table {{Row Limit Worst Unit "Worst at" Margin "Margin %" Status Description}} \
        $lines]
    return $text
}

proc ::staramp::datasheet::corners_section {model} {
    set spec [dict get $model spec]
    set design [dict get $spec design_corners]
    set columns {}
    set sampled {}
    foreach row [dict get $model rows] {
        switch -- [dict get $row kind] {
            corners { lappend columns $row }
            samples { lappend sampled $row }
        }
    }

    # corners as rows
    set present {}
    foreach row $columns {
        foreach entry [dict get $row entries] {
            dict set present [dict get $entry corner] 1
        }
    }
    set lines {}
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        if {![dict exists $present $name]} {
            continue
        }
        set line [list $name [expr {$name in $design ? "yes" : ""}]]
        foreach row $columns {
            set cell ""
            foreach entry [dict get $row entries] {
                if {[dict get $entry corner] eq $name} {
                    set cell [marked $row [dict get $entry value]]
                }
            }
            lappend line $cell
        }
        lappend lines $line
    }
    set heads [list [list Corner Design {*}[lmap row $columns {
        expr {[dict get $row unit] eq "" ? [dict get $row name] : "[dict get $row name] ([dict get $row unit])"}
    }]]]

    set text [heading "5 Figures at every corner" =]
    append text \n [paragraph "The table below gives each row's value at every corner of\
        [run_phrase $model]. A value outside its limit is marked with a trailing ``*``, and\
        the design corners of the specification, at which the block was sized, are\
        marked yes. A miss at a corner without that mark lies outside the corners that\
        the sizing method saw."]
    append text \n [table $heads $lines]

    # Monte Carlo entries
    set lines {}
    foreach row $sampled {
        foreach entry [dict get $row entries] {
            lappend lines [list [dict get $row name] [dict get $entry corner] \
                [expr {[dict get $entry corner] in $design ? "yes" : ""}] \
                [dict get $entry statistic] [dict get $entry samples] \
                [marked $row [dict get $entry value]] [dict get $row unit]]
        }
    }
    append text \n [paragraph "The Monte Carlo entries of [run_phrase $model] are listed\
        below, one for each statistic that signoff wrote, with the same marks."]
    append text \n [table {{Row Corner Design Statistic Samples Value Unit}} $lines]
    return $text
}

proc ::staramp::datasheet::yield_section {model} {
    variable yield_row
    set row [row [dict get $model rows] $yield_row table.md]
    set design [dict get $model spec design_corners]
    set lines {}
    foreach entry [dict get $row entries] {
        set corner [dict get $entry corner]
        if {![dict exists [dict get $model yields] $corner]} {
            fail "values.csv has no settle_yield entry at $corner"
        }
        set yield [dict get $model yields $corner]
        lassign [::staramp::mc::wilson [dict get $yield passed] [dict get $yield samples]] low high
        lappend lines [list $corner [expr {$corner in $design ? "yes" : ""}] \
            [dict get $yield samples] [dict get $yield passed] \
            [marked $row [dict get $yield yield]] [format "%.3f to %.3f" $low $high]]
    }
    set text [heading "6 Monte Carlo yield" =]
    append text \n [paragraph "The yield is the share of mismatch samples that settle\
        within the settling window to within the band of the ideal output, [sense_text $row]\
        at each corner. The table gives each corner of [run_phrase $model] with its\
        samples, the samples that settled and the 95 % Wilson score interval of the\
        yield. A yield below its limit is marked with ``*``."]
    append text \n [table {{Corner Design Samples Settled Yield "95 % interval"}} $lines]
    return $text
}

proc ::staramp::datasheet::area_section {model} {
    variable area_row
    set row [row [dict get $model rows] $area_row table.md]
    set name [dict get $model name]
    set area [dict get $model area]
    lassign [margin [dict get $row sense] [dict get $row limit] $area] margin percent
    lassign [dict get $model size] width height
    set text [heading "7 Area" =]
    append text \n [paragraph "The area of the block is the figure $name.area_um2 of\
        [run_phrase $model], the bounding box of its layout, against the area row. Its\
        LEF abstract measures [format %g $width] um by [format %g $height] um."]
    append text \n [table {{Figure Value Unit Limit Margin "Margin %" Status}} [list [list \
        $name.area_um2 [figure $area] [dict get $row unit] [sense_text $row] \
        [figure $margin] [percent_text $percent] [dict get $row status]]]]
    return $text
}

proc ::staramp::datasheet::layout_section {model pictures} {
    set text [heading "8 Layout" =]
    append text \n [paragraph "The layout of the block, as [run_phrase $model] checked and\
        extracted it, is drawn below with the layer colours of the PDK."]
    append text \n ".. figure:: [dict get $pictures layout file]\n"
    append text "   :alt: layout of [dict get $model name]\n"
    append text \n [indented [paragraph "Layout of ``[dict get $model name]`` from\
        ``[dict get $pictures layout gds]``, drawn by ``layout/render.py``."]]
    return $text
}

proc ::staramp::datasheet::indented {text} {
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        lappend lines "   $line"
    }
    return "[join $lines \n]\n"
}

proc ::staramp::datasheet::step_section {model pictures} {
    variable settle_row
    set row [row [dict get $model rows] $settle_row table.md]
    set steps [dict get $pictures steps]
    set text [heading "9 Step response" =]
    if {[llength $steps] == 1} {
        set which "at tt, which is also the worst corner of the $settle_row row,"
    } else {
        set which "at tt and at [dict get $row worst corner], the worst corner of the\
            $settle_row row,"
    }
    append text \n [paragraph "The plots below show the output of the block $which over\
        the two measured phases 2 of the step testbench, one with a rising and one with\
        a falling output step, against time from the start of each phase. Each comes\
        from signoff's own deck of that corner, run again with its settings and with\
        v(load) written out."]
    foreach step $steps {
        append text \n ".. figure:: [dict get $step file]\n"
        append text "   :alt: step response at [dict get $step corner]\n"
        append text \n [indented [paragraph "Step response at [dict get $step corner].\
            The rerun in ``[dict get $step folder]`` repeats the deck\
            ``[dict get $step deck]`` of [run_phrase $model], and reads a settling\
            time of [dict get $step settle_ns] ns, as signoff's run did."]]
    }
    return $text
}

# ----------------------------------------------------------------------
# Settling model
# ----------------------------------------------------------------------

# The record of bin/staramp views --check: the hash of the sign-off report
# that it read, then a line of corner, figure, extracted figure and model
# figure each. A record of another report fails.
proc ::staramp::datasheet::read_check {path report_path} {
    set text [read_text $path]
    set hash ""
    set lines {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string match "\\**" $line]} {
            continue
        }
        if {[regexp {^report_sha256 = ([0-9a-f]{64})$} $line -> value]} {
            if {$hash ne ""} {
                fail "$path line $number gives report_sha256 a second time"
            }
            set hash $value
        } elseif {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> corner figure extracted value]
                  && [number $extracted] && [number $value]} {
            lappend lines [dict create corner $corner figure $figure extracted $extracted model $value]
        } else {
            fail "$path line $number is not a check line: $line"
        }
    }
    if {$hash eq ""} {
        fail "$path has no report_sha256"
    }
    if {$hash ne [sha256 $report_path]} {
        fail "$path is stale, its report_sha256 is not the hash of $report_path"
    }
    if {[llength $lines] == 0} {
        fail "$path holds no figure"
    }
    return $lines
}

proc ::staramp::datasheet::model_section {model check} {
    set tolerance $::staramp::views::tolerance
    set text [heading "10 Settling model" =]
    append text \n [paragraph "The Verilog-A model ``views/ringamp_settle.va`` has a\
        slew-limited output current for each edge, an internal delay that sets the\
        damping with the load, a static error on each side of the auto-zero level, and\
        the supply current. OpenVAF compiles it for ngspice's ``pre_osdi``. Its defaults\
        are fitted at tt by ``bin/staramp views``, and ``views/ringamp_settle.spice``\
        holds a card for tt and one for the design corner that settles slowest within\
        the window."]
    append text \n [paragraph "The model reproduces the block's settling times within\
        [expr {round(100 * $tolerance)}] % and its supply current inside the step\
        testbench's stage. Its output is an ideal current source without conductance,\
        capacitance or limit at the rails, so out runs past the rails whenever no switch\
        holds it, in each non-overlap gap and at an operating point with every switch\
        open. Its final errors hold only in that stage with nothing else on out. The\
        block's static error is the one of section 5."]
    append text \n [paragraph "The table compares each card, run inside the\
        switched-capacitor stage of the step testbench by ``bin/staramp views\
        --check``, with signoff's extracted step run at that corner in\
        [run_phrase $model]. A model figure more than [expr {round(100 * $tolerance)}] %\
        of the extracted figure away from it is marked with ``*``."]
    set rows {}
    foreach line $check {
        set extracted [dict get $line extracted]
        set value [dict get $line model]
        set share ""
        if {$extracted != 0} {
            set share [format %+.1f [expr {100.0 * ($value - $extracted) / abs($extracted)}]]
        }
        if {abs($value - $extracted) > $tolerance * abs($extracted)} {
            append value *
        }
        lappend rows [list [dict get $line corner] [dict get $line figure] $extracted $value $share]
    }
    append text \n [table [list {Corner Figure Extracted Model "Difference %"}] $rows]
    return $text
}

proc ::staramp::datasheet::document {model pictures} {
    set name [dict get $model name]
    set text [heading "Ring amplifier $name datasheet" = 1]
    foreach section [list \
            [design_section $model] \
            [pins_section $model] \
            [conditions_section $model] \
            [specification_section $model] \
            [corners_section $model] \
            [yield_section $model] \
            [area_section $model] \
            [layout_section $model $pictures] \
            [step_section $model $pictures] \
            [model_section $model [dict get $pictures check]]] {
        append text \n $section
    }
    return $text
}

# ----------------------------------------------------------------------
# Generation
# ----------------------------------------------------------------------

# Writes NAME_datasheet.rst and its pictures into OUTPUT and returns the
# paths written.
proc ::staramp::datasheet::generate {signoff output {spec_path ""} {lef_path ""} {gds_path ""} {check_path ""}} {
    variable root
    variable settle_row
    set signoff [file normalize $signoff]
    set output [file normalize $output]
    if {$spec_path eq ""} {
        set spec_path [file join $root specs ringamp_g2.tcl]
    }
    if {$check_path eq ""} {
        set check_path [file join $root build views ringamp_settle.check.txt]
    }
    if {$lef_path eq ""} {
        set report [read_report [file join $signoff report.json]]
        set lef_path [file join $root views [dict get $report name].lef]
    }
    set model [read_run $signoff $spec_path $lef_path]
    set name [dict get $model name]
    set report_path [dict get $model paths report]
    set check [read_check $check_path $report_path]

    # the layout that the run judged, beside the run folder or in build
    if {$gds_path eq ""} {
        set gds_path [file join $signoff $name.gds]
        if {![file isfile $gds_path]} {
            set gds_path [file join $root build layout $name.gds]
        }
    }
    set gds_input "build/layout/$name.gds"
    if {[sha256 $gds_path] ne [recorded_input [dict get $model report] $report_path $gds_input]} {
        fail "$gds_path is not the $gds_input of the sign-off run"
    }

    file mkdir $output
    set written {}
    set layout_file ${name}_layout.png
    say "datasheet: drawing $layout_file"
    render_layout $gds_path [file join $output $layout_file]
    lappend written [file join $output $layout_file]

    # step reruns at tt and the worst corner of the settle row
    set row [row [dict get $model rows] $settle_row [dict get $model paths table]]
    set places {}
    foreach entry [dict get $row entries] {
        if {[dict get $entry corner] eq "tt"} {
            lappend places $entry
        }
    }
    if {[llength $places] != 1} {
        fail "the $settle_row row has no value at tt"
    }
    if {[dict get $row worst corner] ne "tt"} {
        lappend places [dict get $row worst]
    }
    set steps {}
    foreach entry $places {
        set corner [dict get $entry corner]
        set source [step_folder $signoff $entry]
        set folder [file join $::staramp::ngspice::runs_root datasheet_step_$corner]
        say "datasheet: step deck at $corner again in [shown_path $folder]"
        set rerun [rerun_step $source datasheet_step_$corner]
        set file ${name}_step_$corner.png
        plot_step $rerun "$name step response at $corner" [file join $output $file]
        lappend written [file join $output $file]
        lappend steps [dict create corner $corner file $file folder [shown_path $folder] \
            deck [shown_path [file join $source run.sp]] settle_ns [dict get $rerun settle_ns]]
    }

    set pictures [dict create \
        layout [dict create file $layout_file gds [shown_path $gds_path]] \
        steps $steps \
        check $check]
    set path [file join $output ${name}_datasheet.rst]
    write_text $path [document $model $pictures]
    lappend written $path
    return $written
}
