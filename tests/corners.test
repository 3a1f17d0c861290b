# ----------------------------------------------------------------------
# corners.test        corner headers of the tool's own runs
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require staramp::ngspice
package require staramp::benches

close [file tempfile scratch staramp-corners]
file delete $scratch
file mkdir $scratch
set ::staramp::ngspice::runs_root [file join $scratch runs]

set saved_jobs [expr {[info exists env(STARAMP_JOBS)] ? $env(STARAMP_JOBS) : ""}]
set saved_pdk  $env(PDK_ROOT)
set env(STARAMP_JOBS) 2

set plain {name ss_1v62_125       process ss vdd 1.62 temp 125}
set low   {name ss_1v62_125_rlow  process ss vdd 1.62 temp 125 res low  cap low}
set high  {name ss_1v62_125_rhigh process ss vdd 1.62 temp 125 res high cap high}

# resistor and capacitor files of a header, relative to the combined library
proc rescap_files {header} {
    set files {}
    foreach line [split $header \n] {
        if {[regexp {^\.include .*/combined/((continuous/parameters_(res|cap)_|rescap/res_)\S+)$} \
                $line -> path]} {
            lappend files $path
        }
    }
    return $files
}

# a kit under the scratch folder that holds only the given library text
proc stand_in_kit {name library} {
    set folder [file join $::scratch $name sky130A libs.tech combined]
    file mkdir $folder
    set channel [open [file join $folder sky130.lib.spice] w]
    puts -nonewline $channel $library
    close $channel
    return [file join $::scratch $name]
}

proc restore {} {
    global env saved_jobs saved_pdk
    set env(PDK_ROOT) $saved_pdk
    if {$saved_jobs eq ""} {
        unset -nocomplain env(STARAMP_JOBS)
    } else {
        set env(STARAMP_JOBS) $saved_jobs
    }
}

# ----------------------------------------------------------------------
# Header lines
# ----------------------------------------------------------------------

test corners-1.1 {a plain corner loads the nominal resistor and capacitor files} -body {
    rescap_files [::staramp::benches::corner_header $plain]
} -result {continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice\
    rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice}

test corners-1.2 {res low and cap low swap in the low files} -body {
    rescap_files [::staramp::benches::corner_header $low]
} -result {continuous/parameters_res_low.spice continuous/parameters_cap_low.spice\
    rescap/res_low__cap_low.spice rescap/res_low__cap_low__lin.spice}

test corners-1.3 {res high and cap high swap in the high files} -body {
    rescap_files [::staramp::benches::corner_header $high]
} -result {continuous/parameters_res_high.spice continuous/parameters_cap_high.spice\
    rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice}

test corners-1.4 {res low and cap high take each level from its own key} -body {
    rescap_files [::staramp::benches::corner_header \
        {name ss_1v62_125_mixed process ss vdd 1.62 temp 125 res low cap high}]
} -result {continuous/parameters_res_low.spice continuous/parameters_cap_high.spice\
    rescap/res_low__cap_high.spice rescap/res_low__cap_high__lin.spice}

test corners-1.5 {an R and C corner keeps the rest of its FET corner's section} -body {
    set plain_lines [split [::staramp::benches::corner_header $plain] \n]
    set corner_lines {}
    foreach corner [list $low $high] {
        set lines [split [::staramp::benches::corner_header $corner] \n]
        lappend corner_lines [llength $lines] \
            [expr {[lsearch -all -inline -regexp $lines {_(res|cap)_|/rescap/}] ne ""}] \
            [expr {[lsearch -all -inline -not -regexp $lines {_(res|cap)_|/rescap/}]
                   eq [lsearch -all -inline -not -regexp $plain_lines {_(res|cap)_|/rescap/}]}]
    }
    list [llength $plain_lines] {*}$corner_lines
} -result {20 20 1 1 20 1 1}

test corners-1.6 {the header includes files with absolute paths and no .lib} -body {
    set header [::staramp::benches::corner_header $low]
    set missing {}
    foreach line [split $header \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]
            && (![string match /* $path] || ![file exists $path])} {
            lappend missing $path
        }
    }
    list [regexp -all -line {^\.include } $header] [regexp -all -line {^\.lib } $header] \
        [regexp -all -line {^\.include .*/continuous/parameters_fet_ss\.spice$} $header] \
        [regexp -all -line {^\.include .*/corners/ss\.spice$} $header] $missing
} -result {13 0 1 1 {}}

test corners-1.7 {the header ends with the corner's temperature and supply} -body {
    list [lrange [split [::staramp::benches::corner_header $low] \n] end-1 end] \
        [lrange [split [::staramp::benches::corner_header \
            {name ff_1v98_m40_rhigh process ff vdd 1.98 temp -40 res high cap high}] \n] end-1 end]
} -result {{{.temp 125} {.param vdd = 1.62}} {{.temp -40} {.param vdd = 1.98}}}

# ----------------------------------------------------------------------
# Refused corners
# ----------------------------------------------------------------------

test corners-2.1 {a res level other than low or high fails} -body {
    ::staramp::benches::corner_header \
        {name ss_1v62_125_rlow process ss vdd 1.62 temp 125 res medium cap low}
} -returnCodes error -result {corner ss_1v62_125_rlow sets res medium, which is not low or high}

test corners-2.2 {a cap level other than low or high fails} -body {
    ::staramp::benches::corner_header \
        {name ss_1v62_125_rhigh process ss vdd 1.62 temp 125 res high cap nom}
} -returnCodes error -result {corner ss_1v62_125_rhigh sets cap nom, which is not low or high}

test corners-2.3 {a process without a section fails} -body {
    ::staramp::benches::corner_header \
        {name nokit_1v62_125_rlow process nokit vdd 1.62 temp 125 res low cap low}
} -returnCodes error -result {the combined library has no section nokit for corner nokit_1v62_125_rlow}

test corners-2.4 {res without cap has no paired file in the kit} -body {
    ::staramp::benches::corner_header \
        {name ss_1v62_125_rlow process ss vdd 1.62 temp 125 res low}
} -returnCodes error \
  -result {the kit has no rescap/res_low__cap_typical.spice for corner ss_1v62_125_rlow}

test corners-2.5 {a kit without the low files fails} -setup {
    set env(PDK_ROOT) [stand_in_kit lowless \
        ".lib ss\n.include continuous/parameters_res_nom.spice\n.endl ss\n"]
} -body {
    ::staramp::benches::corner_header $low
} -cleanup {
    restore
} -returnCodes error \
  -result {the kit has no continuous/parameters_res_low.spice for corner ss_1v62_125_rlow}

test corners-2.6 {a section without the nominal files fails for an R and C corner only} -setup {
    set env(PDK_ROOT) [stand_in_kit bare \
        ".lib ss\n.param mismatch_factor=1\n.include continuous/models_fet.spice\n.endl ss\n"]
} -body {
    list [llength [split [::staramp::benches::corner_header $plain] \n]] \
        [catch {::staramp::benches::corner_header $low} message] $message
} -cleanup {
    restore
} -result {4 1 {section ss of the combined library has no continuous/parameters_res_nom.spice to swap for corner ss_1v62_125_rlow}}

test corners-2.7 {a corner without a name is named by its conditions} -body {
    list [llength [split [::staramp::benches::corner_header {process tt vdd 1.8 temp 27}] \n]] \
        [catch {::staramp::benches::corner_header {process tt vdd 1.8 temp 27 res medium cap low}} message] \
        $message
} -result {20 1 {corner at tt, 1.8 V, 27 C sets res medium, which is not low or high}}

# ----------------------------------------------------------------------
# Resistor and capacitor in ngspice
# ----------------------------------------------------------------------

# One res_xhigh_po_0p35 segment carries 1 uA from a current source, and
# the MIM capacitor's value is read from its element inside the model.
proc rescap_deck {corner} {
    return [join [list \
        "* resistor and capacitor at [dict get $corner name]" \
        [::staramp::benches::corner_header $corner] \
        "" \
        "ir 0 r 1u" \
        "xr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.29" \
        "vc c 0 0" \
        "xc c 0 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85" \
        "" \
        ".control" \
        "op" \
        "let resistance_ohm = v(r) / 1u" \
        "let capacitance_ff = 1e15 * @c.xc.c1\[capacitance\]" \
        "print resistance_ohm capacitance_ff" \
        ".endc" \
        ".end"] \n]
}

# settings of a batch in rising order of one figure, whatever the order of
# the runs; a failed run or a tie fails
proc rising {results figure} {
    set pairs {}
    foreach result $results {
        if {[dict get $result status] ne "ok"} {
            error "run [dict get $result name] failed: [dict get $result reason]"
        }
        lappend pairs [list [lindex [split [dict get $result name] _] end] \
            [dict get $result figures $figure]]
    }
    set sorted [lsort -real -index 1 $pairs]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        if {[lindex $sorted $i 1] == [lindex $sorted $i-1 1]} {
            error "$figure ties at [lindex $sorted $i-1 0] and [lindex $sorted $i 0]"
        }
    }
    set order {}
    foreach pair $sorted {
        lappend order [lindex $pair 0]
    }
    return $order
}

proc rescap_runs {tag settings} {
    set jobs {}
    foreach setting $settings {
        set corner [dict get $::rescap_corners $setting]
        lappend jobs [dict create name ${tag}_$setting deck [rescap_deck $corner] \
            figures {resistance_ohm capacitance_ff}]
    }
    return [::staramp::ngspice::run_all $jobs]
}

set rescap_corners [dict create nominal $plain low $low high $high]

proc stand_in_result {name resistance capacitance} {
    return [dict create name $name status ok reason "" \
        figures [dict create resistance_ohm $resistance capacitance_ff $capacitance]]
}

test corners-3.1 {the order check reads the values, not the order of the results} -body {
    set forward [list [stand_in_result a_low 1 30] [stand_in_result a_nominal 2 20] \
        [stand_in_result a_high 3 10]]
    list [rising $forward resistance_ohm] [rising [lreverse $forward] resistance_ohm] \
        [rising $forward capacitance_ff] [rising [lreverse $forward] capacitance_ff]
} -result {{low nominal high} {low nominal high} {high nominal low} {high nominal low}}

test corners-3.2 {a tie cannot be ordered} -body {
    rising [list [stand_in_result a_low 1 30] [stand_in_result a_nominal 1 20]] resistance_ohm
} -returnCodes error -result {resistance_ohm ties at low and nominal}

test corners-3.3 {a failed run cannot be ordered} -body {
    rising [list [stand_in_result a_low 1 30] \
        [dict create name a_high status failed reason "figure resistance_ohm is missing" \
            figures {}]] resistance_ohm
} -returnCodes error -result {run a_high failed: figure resistance_ohm is missing}

test corners-3.4 {low R and C lie below nominal and high above, run low first} -body {
    set results [rescap_runs rising {low nominal high}]
    list [rising $results resistance_ohm] [rising $results capacitance_ff]
} -match glob -output * -result {{low nominal high} {low nominal high}}

test corners-3.5 {low R and C lie below nominal and high above, run high first} -body {
    set results [rescap_runs falling {high nominal low}]
    list [rising $results resistance_ohm] [rising $results capacitance_ff]
} -match glob -output * -result {{low nominal high} {low nominal high}}

restore
file delete -force $scratch
cleanupTests
