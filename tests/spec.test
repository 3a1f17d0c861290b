# ----------------------------------------------------------------------
# spec.test           specification reader and the locked limits
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
lappend auto_path [file join $root lib]
package require staramp::spec

close [file tempfile scratch staramp-spec]
file delete $scratch
set cases [file join $scratch cases]
file mkdir $cases

set default_spec [file join $root specs ringamp_g2.tcl]
set gain4_spec   [file join $root specs ringamp_g4_1p.tcl]
set limits_toml  [file join $root signoff ringamp.limits.toml]
set staramp      [file join $root bin staramp]
set compare      [file join $root specs compare_limits.py]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# message and error code of a failed read, or "read" if it passed
proc refusal {path} {
    if {[catch {::staramp::spec::read $path} message options]} {
        return [list $message [dict get $options -errorcode]]
    }
    return read
}

proc case {name} {
    return [file join $::cases $name]
}

# Replaces the value at WHERE in the spec text, which must match once.
# WHERE is a top-level key, limits.KEY or corners(NAME).FIELD.
proc with_value {text where value} {
    if {[regexp {^corners\((\w+)\)\.(\w+)$} $where -> name field]} {
        set pattern [format {(\{name %s\s[^\n]*\m%s )[^\s\}]+} $name $field]
    } else {
        set key [lindex [split $where .] end]
        set pattern [format {^(\s+%s\s+)(\{[^\}]*\}|\S+)} $key]
    }
    set replacement [string map {\\ \\\\ & \\&} [list $value]]
    set count [regsub -line -all $pattern $text "\\1$replacement" edited]
    if {$count != 1} {
        error "$where matches $count times in the spec text"
    }
    return $edited
}

# default spec with EDITS applied, written to the scratch folder
proc edited_spec {name edits} {
    set text [read_text $::default_spec]
    foreach {where value} $edits {
        set text [with_value $text $where $value]
    }
    set path [file join $::scratch $name.tcl]
    write_text $path $text
    return $path
}

# TEXT with OLD, found once, replaced by NEW
proc replaced_text {text old new} {
    set start [string first $old $text]
    if {$start < 0 || [string first $old $text [expr {$start + 1}]] >= 0} {
        error "\"$old\" is not found exactly once in the spec text"
    }
    return [string replace $text $start [expr {$start + [string length $old] - 1}] $new]
}

# default spec with the text OLD, found once, replaced by NEW
proc replaced_spec {name old new} {
    set path [file join $::scratch $name.tcl]
    write_text $path [replaced_text [read_text $::default_spec] $old $new]
    return $path
}

# one case file of the default spec for each row of name, old text and new text
proc write_cases {rows} {
    set text [read_text $::default_spec]
    foreach {name old new} $rows {
        if {[catch {replaced_text $text $old $new} edited]} {
            error "case $name: $edited"
        }
        write_text [case $name] $edited
    }
}

# exit status, output and error output of a command
proc run {args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output [string trim [read_text $errors]]]
}

proc spec_json {path} {
    return [run [info nameofexecutable] $::staramp spec $path]
}

# spec piped into the comparison against a limits file
proc compare_piped {spec_path toml_path} {
    return [run [info nameofexecutable] $::staramp spec $spec_path \
        | [python] $::compare - $toml_path]
}

proc corner_names {corners} {
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    return $names
}

# ----------------------------------------------------------------------
# Committed specifications
# ----------------------------------------------------------------------

test spec-1.1 {the default specification reads with 29 corners} -body {
    set spec [::staramp::spec::read $default_spec]
    list [llength [dict get $spec corners]] \
        [dict get $spec load] [dict get $spec clock] [dict get $spec limits area]
} -result {29 5e-13 50000000.0 2.5e-9}

test spec-1.2 {the gain-4 specification reads with 29 corners} -body {
    set spec [::staramp::spec::read $gain4_spec]
    list [llength [dict get $spec corners]] \
        [dict get $spec load] [dict get $spec gain] [dict get $spec clock] \
        [dict get $spec limits area]
} -result {29 1e-12 4.0 50000000.0 2.5e-9}

test spec-1.3 {every number of the default specification is a double} -body {
    set spec [::staramp::spec::read $default_spec]
    set values [concat \
        [dict values [dict filter $spec key load gain step settle_window settle_band clock]] \
        [dict get $spec output_range] [dict values [dict get $spec limits]]]
    foreach corner [dict get $spec corners] {
        lappend values [dict get $corner vdd] [dict get $corner temp]
    }
    set undoubled {}
    foreach value $values {
        if {![string is double -strict $value] || [string is entier -strict $value]} {
            lappend undoubled $value
        }
    }
    list [llength $values] $undoubled
} -result {73 {}}

test spec-1.4 {limits, range and design corners of the default} -body {
    set spec [::staramp::spec::read $default_spec]
    list [dict get $spec limits] [dict get $spec output_range] \
        [dict get $spec design_corners] [dict get $spec settle_window] \
        [dict get $spec settle_band]
} -result {{static_error 0.001 noise 0.00025 supply_current 0.001 settle_yield 0.95\
area 2.5e-9 settle_in_phase 0.001 startup 2.0} {0.4 1.4}\
{tt ss_1v62_m40 sf_1v62_m40 ff_1v98_125 ff_1v62_125} 2.5e-8 0.001}

test spec-1.5 {res and cap appear only in the parasitic corners} -body {
    set spec [::staramp::spec::read $default_spec]
    list [::staramp::spec::corner $spec tt] \
        [::staramp::spec::corner $spec ss_1v62_m40_rlow]
} -result {{name tt process tt vdd 1.8 temp 27.0}\
{name ss_1v62_m40_rlow process ss vdd 1.62 temp -40.0 res low cap low}}

test spec-1.6 {a corner that is not there fails} -body {
    ::staramp::spec::corner [::staramp::spec::read $default_spec] tt_1v50_27
} -returnCodes error -result {no corner named tt_1v50_27}

# ----------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------

# corner list of the default spec
set default_text [read_text $default_spec]
if {![regexp {    corners \{\n.*?\n    \}} $default_text corner_list]} {
    error "no corner list in $default_spec"
}

# name and the text of the default spec, then the text that replaces it
write_cases [list \
    unknown_key.tcl            "    output_range" \
                               "    supply         1.8 \\\n    output_range" \
    unknown_limit.tcl          "startup         2\n" \
                               "startup         2\n        offset          1m\n" \
    unknown_corner_key.tcl     "vdd 1.8  temp 27" \
                               "vdd 1.8  temp 27 vcm 0.9" \
    missing_key.tcl            "    settle_band    1m \\\n" \
                               "" \
    missing_limit.tcl          "        startup         2\n" \
                               "" \
    missing_corner_key.tcl     "ss_1v62_125       process ss vdd 1.62 temp 125" \
                               "ss_1v62_125       process ss vdd 1.62" \
    no_number.tcl              "gain           2" \
                               "gain           two" \
    bad_suffix.tcl             "50meg" \
                               "50mhz" \
    process_nokit.tcl          "ff_1v62_m40       process ff" \
                               "ff_1v62_m40       process nokit" \
    res_without_cap.tcl        "ss vdd 1.62 temp -40 res low  cap low" \
                               "ss vdd 1.62 temp -40 res low" \
    cap_without_res.tcl        "ff vdd 1.98 temp 125 res high cap high" \
                               "ff vdd 1.98 temp 125 cap high" \
    res_low_cap_high.tcl       "ss vdd 1.62 temp -40 res low  cap low" \
                               "ss vdd 1.62 temp -40 res low  cap high" \
    duplicate_corner.tcl       "sf_1v98_m40" \
                               "sf_1v62_m40" \
    unknown_design_corner.tcl  "{tt ss_1v62_m40" \
                               "{tt ss_1v50_m40" \
    empty_corners.tcl          $corner_list \
                               "    corners {}" \
    tcl_error.tcl              "50meg \\" \
                               "50meg" \
    not_dict.tcl               "dict create" \
                               "list ringamp" \
]

# ----------------------------------------------------------------------
# Bad specification files
# ----------------------------------------------------------------------

set number 0
foreach {name key reason} {
    unknown_key.tcl            supply
        {unknown key}
    unknown_limit.tcl          limits.offset
        {unknown limit}
    unknown_corner_key.tcl     {corners (tt)}
        {unknown key vcm}
    missing_key.tcl            settle_band
        missing
    missing_limit.tcl          limits.startup
        missing
    missing_corner_key.tcl     {corners (ss_1v62_125)}
        {temp is missing}
    no_number.tcl              gain
        {"two" has no number}
    bad_suffix.tcl             clock
        {"50mhz" has unknown suffix mhz}
    process_nokit.tcl          {corners (ff_1v62_m40)}
        {process nokit is not one of tt ss ff sf fs}
    res_without_cap.tcl        {corners (ss_1v62_m40_rlow)}
        {res is given without cap}
    cap_without_res.tcl        {corners (ff_1v98_125_rhigh)}
        {cap is given without res}
    res_low_cap_high.tcl       {corners (ss_1v62_m40_rlow)}
        {res low and cap high differ}
    duplicate_corner.tcl       {corners (sf_1v62_m40)}
        {name given twice}
    unknown_design_corner.tcl  design_corners
        {ss_1v50_m40 names no corner}
    empty_corners.tcl          corners
        {no corner given}
} {
    test spec-2.[incr number] "$name stops the reader at key $key" -body {
        refusal [case $name]
    } -result [list "specification [case $name]: key $key: $reason" {STARAMP SPEC}]
}

# The Tcl error is reported at the line after clock in the default spec and
# moves with it.
set number 20
foreach {name reason} {
    absent.tcl    {no such file}
    tcl_error.tcl {Tcl error at line 12: invalid command name "output_range"}
    not_dict.tcl  {does not give a dict}
} {
    test spec-2.[incr number] "$name stops the reader" -body {
        refusal [case $name]
    } -result [list "specification [case $name]: $reason" {STARAMP SPEC}]
}

test spec-2.24 {the absent case file is really absent} -body {
    file exists [case absent.tcl]
} -result 0

test spec-2.25 {a folder in place of the file cannot be read} -body {
    refusal $cases
} -result [list "specification $cases: cannot be read" {STARAMP SPEC}]

test spec-2.26 {a case whose text is not in the default spec is not written} -body {
    list [catch {write_cases {lost_text.tcl "clock          50mhz" "clock          50meg"}} message] \
        $message [file exists [case lost_text.tcl]]
} -result {1 {case lost_text.tcl: "clock          50mhz" is not found exactly once in the spec text} 0}

# ----------------------------------------------------------------------
# Ranges
# ----------------------------------------------------------------------

# where, least, greatest, just below, just above, edits the case needs
set ranges {
    load                    10f    10p     9.9f    10.1p   {}
    gain                    1      16      0.99    16.1    {}
    step                    0.05   1.2     0.049   1.21    {output_range {0.2 1.6}}
    settle_window           1n     1u      0.99n   1.01u   {}
    settle_band             10u    10m     9.9u    10.1m   {}
    clock                   1meg   500meg  0.99meg 501meg  {}
    corners(tt).vdd         1.5    2.0     1.49    2.01    {}
    corners(tt).temp        -55    150     -55.1   150.1   {}
    limits.static_error     10u    100m    9.9u    101m    {}
    limits.noise            1u     10m     0.99u   10.1m   {}
    limits.supply_current   1u     100m    0.99u   101m    {}
    limits.settle_yield     0      1       -0.01   1.01    {}
    limits.area             1p     1u      0.99p   1.01u   {}
    limits.settle_in_phase  10u    100m    9.9u    101m    {}
    limits.startup          1      100     0       101     {}
}

proc range_message {path where text bound limit} {
    if {[regexp {^corners\((\w+)\)\.(\w+)$} $where -> name field]} {
        set key   "corners ($name)"
        set label "$field "
    } else {
        set key   $where
        set label ""
    }
    set side [expr {$bound eq "least" ? "is below the minimum" : "is above the maximum"}]
    return [list "specification $path: key $key: $label$text $side $limit" {STARAMP SPEC}]
}

set number 0
foreach {where least greatest below above extra} $ranges {
    set tag [string map {( _ ) _ . _} $where]

    test spec-3.[incr number] "$where at its minimum $least reads" -body {
        refusal [edited_spec ${tag}_least [concat $extra [list $where $least]]]
    } -result read

    test spec-3.[incr number] "$where at its maximum $greatest reads" -body {
        refusal [edited_spec ${tag}_greatest [concat $extra [list $where $greatest]]]
    } -result read

    test spec-3.[incr number] "$where just below its minimum, at $below, fails" -body {
        refusal [edited_spec ${tag}_below [concat $extra [list $where $below]]]
    } -result [range_message [file join $scratch ${tag}_below.tcl] $where $below least $least]

    test spec-3.[incr number] "$where just above its maximum, at $above, fails" -body {
        refusal [edited_spec ${tag}_above [concat $extra [list $where $above]]]
    } -result [range_message [file join $scratch ${tag}_above.tcl] $where $above greatest $greatest]
}

set number 100
foreach {name edits reason} {
    range_full      {output_range {0 1.98}}
        read
    range_low       {output_range {-0.01 1.4}}
        {key output_range: low end -0.01 is below the minimum 0}
    range_high      {output_range {0.4 1.99}}
        {key output_range: high end 1.99 is above the maximum 1.98}
    range_reversed  {output_range {1.4 0.4}}
        {key output_range: low end 1.4 is not below high end 0.4}
    range_single    {output_range {0.4}}
        {key output_range: needs two values, the low end and the high end}
    step_equal      {step 1.0}
        read
    step_wider      {step 1.01}
        {key step: 1.01 is wider than the output range 0.4 to 1.4}
    startup_half    {limits.startup 2.5}
        {key limits.startup: 2.5 is not a whole number}
    design_twice    {design_corners {tt ss_1v62_m40 tt}}
        {key design_corners: tt given twice}
    design_empty    {design_corners {}}
        {key design_corners: no corner given}
    res_medium      {corners(ss_1v62_m40_rlow).res medium}
        {key corners (ss_1v62_m40_rlow): res medium is not low or high}
    vdd_word        {corners(tt).vdd high}
        {key corners (tt): vdd "high" has no number}
} {
    set path [file join $scratch $name.tcl]
    set expected [expr {$reason eq "read" ? "read"
        : [list "specification $path: $reason" {STARAMP SPEC}]}]
    test spec-3.[incr number] "$name: [lindex $edits 0] [lindex $edits 1]" -body {
        refusal [edited_spec $name $edits]
    } -result $expected
}

# Braces of the names stay out of the test body, where they would count.
set plain_name "{name tt                process"
set two_words  "{name {t t}             process"

test spec-3.120 {a corner name of two words fails by its place} -body {
    refusal [replaced_spec two_words $plain_name $two_words]
} -result [list "specification [file join $scratch two_words.tcl]:\
key corners (#1): name \"t t\" is not a plain word" {STARAMP SPEC}]

# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

set number 0
foreach {text value} {
    0.5p    5e-13
    2500p   2.5e-9
    10f     1e-14
    3n      3e-9
    4u      4e-6
    1m      0.001
    1M      0.001
    50meg   50000000.0
    50MEG   50000000.0
    1.5k    1500.0
    2g      2000000000.0
    1t      1000000000000.0
    2       2.0
    -40     -40.0
    .5      0.5
    1e-3    0.001
    1.5e3k  1500000.0
    08      8.0
} {
    test spec-4.[incr number] "number $text" -body {
        ::staramp::spec::number $text
    } -result $value
}

set number 50
foreach {text reason} {
    {}      {"" has no number}
    abc     {"abc" has no number}
    25q     {"25q" has unknown suffix q}
    0.5pp   {"0.5pp" has unknown suffix pp}
    1.8V    {"1.8V" has unknown suffix V}
    {5 m}   {"5 m" has a space in it}
    1e400   {"1e400" is too large}
} {
    test spec-4.[incr number] "number refuses \"$text\"" -body {
        ::staramp::spec::number $text
    } -returnCodes error -result $reason
}

# ----------------------------------------------------------------------
# Worst and noise corners
# ----------------------------------------------------------------------

proc corners_spec {args} {
    return [dict create corners $args]
}

set hot    {name hot    process tt vdd 1.62 temp 125.0}
set warm   {name warm   process tt vdd 1.98 temp 27.0}
set low    {name low    process ss vdd 1.62 temp 125.0 res low cap low}
set high   {name high   process ss vdd 1.62 temp 125.0 res high cap high}
set cool   {name cool   process ss vdd 1.62 temp 27.0 res low cap low}
set hot2   {name hot2   process ff vdd 1.80 temp 125.0}

set number 0
foreach {corners key sense expected} [list \
    [list $hot $warm]  temp high hot  \
    [list $warm $hot]  temp high hot  \
    [list $hot $warm]  temp low  warm \
    [list $warm $hot]  temp low  warm \
    [list $hot $warm]  vdd  high warm \
    [list $warm $hot]  vdd  high warm \
    [list $hot $warm]  vdd  low  hot  \
    [list $warm $hot]  vdd  low  hot  \
    [list $hot $hot2]  temp high hot  \
    [list $hot2 $hot]  temp high hot2 \
] {
    test spec-5.[incr number] "worst_corner $key $sense of [corner_names $corners]" -body {
        dict get [::staramp::spec::worst_corner [corners_spec {*}$corners] $key $sense] name
    } -result $expected
}

set number 20
foreach {corners expected} [list \
    [list $low $high]        low  \
    [list $high $low]        low  \
    [list $hot $high]        hot  \
    [list $high $hot]        hot  \
    [list $hot $low]         low  \
    [list $cool $hot]        hot  \
    [list $hot $cool]        hot  \
    [list $hot $hot2]        hot  \
    [list $hot2 $hot]        hot2 \
] {
    test spec-5.[incr number] "noise_corner of [corner_names $corners]" -body {
        dict get [::staramp::spec::noise_corner [corners_spec {*}$corners]] name
    } -result $expected
}

test spec-5.40 {worst_corner refuses a key other than vdd or temp} -body {
    ::staramp::spec::worst_corner [corners_spec $hot $warm] process high
} -returnCodes error -result {worst_corner: key process is not vdd or temp}

test spec-5.41 {worst_corner refuses a sense other than high or low} -body {
    ::staramp::spec::worst_corner [corners_spec $hot $warm] temp middle
} -returnCodes error -result {worst_corner: sense middle is not high or low}

test spec-5.42 {corners of the default specification} -body {
    set spec [::staramp::spec::read $default_spec]
    list \
        [dict get [::staramp::spec::worst_corner $spec temp high] name] \
        [dict get [::staramp::spec::worst_corner $spec temp low] name] \
        [dict get [::staramp::spec::worst_corner $spec vdd low] name] \
        [dict get [::staramp::spec::noise_corner $spec] name]
} -result {tt_1v62_125 tt_1v62_m40 tt_1v62_m40 ss_1v62_125_rlow}

# ----------------------------------------------------------------------
# Command and JSON
# ----------------------------------------------------------------------

test spec-6.1 {staramp spec prints the checked spec as JSON} -body {
    lassign [spec_json $default_spec] status output errors
    set parsed [run [python] -c {
import json, sys
spec = json.load(sys.stdin)
print(spec["load"], spec["clock"], spec["limits"]["area"], len(spec["corners"]),
      spec["corners"][21])
} << $output]
    list $status $errors $parsed
} -result {0 {} {0 {5e-13 50000000.0 2.5e-09 29 {'name': 'ss_1v62_m40_rlow',\
'process': 'ss', 'vdd': 1.62, 'temp': -40.0, 'res': 'low', 'cap': 'low'}} {}}}

test spec-6.2 {staramp spec on a bad file prints the reason and exits 1} -body {
    spec_json [case process_nokit.tcl]
} -result [list 1 {} "specification [case process_nokit.tcl]:\
key corners (ff_1v62_m40): process nokit is not one of tt ss ff sf fs"]

test spec-6.3 {staramp spec without a file prints the usage} -body {
    lindex [run [info nameofexecutable] $staramp spec] 0
} -result 2

# ----------------------------------------------------------------------
# Comparison with the locked limits
# ----------------------------------------------------------------------

test spec-7.1 {the default specification matches the locked limits} -body {
    compare_piped $default_spec $limits_toml
} -result [list 0 "specification matches $limits_toml: 29 corners, 8 rows" {}]

test spec-7.2 {a corner at another temperature is named} -body {
    compare_piped [edited_spec corner_temp {corners(ss_1v62_m40).temp -30}] $limits_toml
} -result {1 {corner 6 ss_1v62_m40: temp -30 in the specification, -40 in the limits} {}}

test spec-7.3 {a noise limit of 260 uV names the row} -body {
    compare_piped [edited_spec noise_limit {limits.noise 260u}] $limits_toml
} -result {1 {row noise: max 250 uV rms against limits.noise 260 uV rms} {}}

test spec-7.4 {design corners without two yield corners name the yield row} -body {
    compare_piped [edited_spec design_corners {design_corners {tt ss_1v62_m40}}] $limits_toml
} -result {1 {row settle_yield: corners tt ss_1v62_m40 sf_1v62_m40 ff_1v98_125\
against design_corners tt ss_1v62_m40, without sf_1v62_m40 ff_1v98_125} {}}

test spec-7.4a {design corners equal to the yield row's corners match} -body {
    compare_piped [edited_spec design_yield \
        {design_corners {tt ss_1v62_m40 sf_1v62_m40 ff_1v98_125}}] $limits_toml
} -result [list 0 "specification matches $limits_toml: 29 corners, 8 rows" {}]

test spec-7.4b {design corners in another order match} -body {
    compare_piped [edited_spec design_order \
        {design_corners {ff_1v98_125 sf_1v62_m40 ss_1v62_m40 tt}}] $limits_toml
} -result [list 0 "specification matches $limits_toml: 29 corners, 8 rows" {}]

test spec-7.4c {design corners with one more but without ff_1v98_125 name it} -body {
    compare_piped [edited_spec design_swap \
        {design_corners {tt ss_1v62_m40 sf_1v62_m40 ff_1v62_125}}] $limits_toml
} -result {1 {row settle_yield: corners tt ss_1v62_m40 sf_1v62_m40 ff_1v98_125\
against design_corners tt ss_1v62_m40 sf_1v62_m40 ff_1v62_125, without ff_1v98_125} {}}

test spec-7.5 {the gain-4 load differs at every row with conditions} -body {
    lassign [compare_piped $gain4_spec $limits_toml] status output
    list $status [llength [split $output \n]] [lindex [split $output \n] 0]
} -result {1 7 {row settle: at cload 0.5p against load 1e-12}}

test spec-7.6 {a limits row without a counterpart is a difference} -setup {
    set toml [file join $scratch extra_row.toml]
    write_text $toml "[read_text $limits_toml]\n\[\[spec\]\]\nname = \"offset\"\nmax = 5\nunit = \"mV\"\n"
} -body {
    compare_piped $default_spec $toml
} -result {1 {row offset: no counterpart in the specification} {}}

test spec-7.7 {a spec limit without a row is a difference} -setup {
    set toml [file join $scratch no_startup.toml]
    set text [read_text $limits_toml]
    set start [string first "\[\[spec\]\]\nname = \"startup\"" $text]
    if {$start < 0} {
        error "no startup row in $limits_toml"
    }
    write_text $toml [string range $text 0 $start-1]
} -body {
    compare_piped $default_spec $toml
} -result {1 {limits.startup: no row in the limits} {}}

test spec-7.8 {a garbled limits file exits 2} -setup {
    set toml [file join $scratch garbled.toml]
    write_text $toml [string map {"\[\[spec\]\]\nname = \"noise\"" "\[\[spec\]\nname = \"noise\""} \
        [read_text $limits_toml]]
} -body {
    lassign [compare_piped $default_spec $toml] status output errors
    list $status $output [string match "compare_limits.py: $toml: unreadable TOML: *" $errors]
} -result {2 {} 1}

test spec-7.9 {a missing JSON file exits 2} -body {
    set json [file join $scratch absent.json]
    run [python] $compare $json $limits_toml
} -result [list 2 {} "compare_limits.py: [file join $scratch absent.json]:\
cannot be read: No such file or directory"]

test spec-7.10 {a limits row without its max exits 2} -setup {
    set toml [file join $scratch no_max.toml]
    write_text $toml [string map {"max = 250\n" ""} [read_text $limits_toml]]
} -body {
    compare_piped $default_spec $toml
} -result {2 {} {compare_limits.py: row noise: field max is missing}}

set cut_json "{\"load\": 5e-13,"

test spec-7.11 {JSON cut short exits 2} -setup {
    set json [file join $scratch garbled.json]
    write_text $json $cut_json
} -body {
    lassign [run [python] $compare $json $limits_toml] status output errors
    list $status $output [string match "compare_limits.py: $json: unreadable JSON: *" $errors]
} -result {2 {} 1}

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------

file delete -force $scratch
cleanupTests
