# ----------------------------------------------------------------------
# mc.tcl              yield of signoff's Monte Carlo runs
# ----------------------------------------------------------------------

# Reads what `signoff sim CONFIG step --corner C --samples N` leaves in
# its run folder: the settle_yield row of spec/values.csv and the run log
# of each sample. signoff judges the samples; this package only takes the
# yield that signoff wrote, puts the 95 % Wilson score interval around it,
# and names the samples that missed with their settling time and final
# error. Anything it cannot read stops it: a corner without a yield row, a
# figure that is missing or not a number, a sample without its log.

package require Tcl 8.6
package provide staramp::mc 1.0

namespace eval ::staramp::mc {
    namespace export wilson read_yields sample_misses report

    # two-sided 95 % quantile of the normal distribution
    variable z 1.959963984540054
}

proc ::staramp::mc::fail {text} {
    return -code error -errorcode {STARAMP MC} $text
}

# The 95 % Wilson score interval of K passes out of N samples.
proc ::staramp::mc::wilson {passed samples} {
    variable z
    if {![string is entier -strict $passed] || ![string is entier -strict $samples]
            || $samples < 1 || $passed < 0 || $passed > $samples} {
        fail "no interval for $passed of $samples samples"
    }
    set p [expr {double($passed) / $samples}]
    set z2 [expr {$z * $z}]
    set scale [expr {1.0 + $z2 / $samples}]
    set centre [expr {($p + $z2 / (2.0 * $samples)) / $scale}]
    set half [expr {$z / $scale * sqrt($p * (1.0 - $p) / $samples + $z2 / (4.0 * $samples * $samples))}]
    return [list [expr {max(0.0, $centre - $half)}] [expr {min(1.0, $centre + $half)}]]
}

# One CSV line split into its fields, with double quotes around a field
# that holds a comma.
proc ::staramp::mc::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        fail "unclosed quote in \"$line\""
    }
    lappend fields $field
    return $fields
}

# The settle_yield rows of a values.csv: a dict from corner to a dict of
# yield, samples and passed. A row that does not read as
# "CORNER ..., mean of N samples" with a yield from 0 to 1 stops the read.
proc ::staramp::mc::read_yields {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set yields [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            fail "$path line $number has [llength $fields] fields, not 5: $line"
        }
        lassign $fields row where value
        if {$row ne "settle_yield"} {
            continue
        }
        if {![regexp {^((\S+)[^,]*), mean of ([0-9]+) samples$} $where -> place corner samples]} {
            fail "$path line $number: no corner and sample count in \"$where\""
        }
        if {![string is double -strict $value] || $value < 0 || $value > 1} {
            fail "$path line $number: yield \"$value\" is not a share from 0 to 1"
        }
        set passed [expr {round($value * $samples)}]
        if {abs($passed - $value * $samples) > 1e-6 * $samples} {
            fail "$path line $number: yield $value is no whole share of $samples samples"
        }
        if {[dict exists $yields $corner]} {
            fail "$path line $number: a second settle_yield row for $corner"
        }
        dict set yields $corner [dict create yield $value samples $samples passed $passed \
            folder [string map {" " _ = _} $place]]
    }
    return $yields
}

# A figure of a sample's run log, which must be a number.
proc ::staramp::mc::log_figure {path text name} {
    if {![regexp -line "^$name = (\\S*)\\s*\$" $text -> value]} {
        fail "$path has no $name"
    }
    if {![string is double -strict $value]} {
        fail "$path: $name \"$value\" is not a number"
    }
    return $value
}

# The samples of a corner that missed: a list of dicts of sample,
# settle_ns and final_error_mv, in sample order. FOLDER is signoff's
# spec/step folder, and ENTRY the corner's entry of read_yields, whose
# folder names the runs: for "tt cload=0.5p fclk=50meg" the samples run in
# tt_cload_0.5p_fclk_50meg_sample_N.
proc ::staramp::mc::sample_misses {folder entry} {
    set misses {}
    set samples [dict get $entry samples]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set path [file join $folder "[dict get $entry folder]_sample_$sample" run.log]
        if {![file exists $path]} {
            fail "$path is missing"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set ok [log_figure $path $text settle_ok]
        if {$ok != 0 && $ok != 1} {
            fail "$path: settle_ok \"$ok\" is neither 0 nor 1"
        }
        if {$ok == 0} {
            lappend misses [dict create sample $sample \
                settle_ns [log_figure $path $text settle_ns] \
                final_error_mv [log_figure $path $text final_error_mv]]
        }
    }
    return $misses
}

# The report of the corners in the order given: one line per corner with
# its yield and interval, and a line for each sample that missed. A
# corner missing from the yields stops it, as does a count of misses that
# disagrees with signoff's yield.
proc ::staramp::mc::report {corners yields misses} {
    set lines {}
    foreach corner $corners {
        if {![dict exists $yields $corner]} {
            fail "signoff's output has no settle_yield row for $corner"
        }
        set entry [dict get $yields $corner]
        set samples [dict get $entry samples]
        set passed [dict get $entry passed]
        set missed [dict get $misses $corner]
        if {[llength $missed] != $samples - $passed} {
            fail "$corner: [llength $missed] sample logs miss, but signoff's yield counts\
                [expr {$samples - $passed}]"
        }
        lassign [wilson $passed $samples] low high
        lappend lines [format "%-12s %4d of %4d settled, yield %.4f, 95 %% interval %.4f to %.4f" \
            $corner $passed $samples [dict get $entry yield] $low $high]
        foreach miss $missed {
            lappend lines [format "    sample %4d: settles in %s ns, final error %s mV" \
                [dict get $miss sample] [dict get $miss settle_ns] [dict get $miss final_error_mv]]
        }
    }
    return [join $lines \n]
}
