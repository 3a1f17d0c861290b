# ----------------------------------------------------------------------
# views.test          LEF abstract and settling model of the block
# ----------------------------------------------------------------------

# signoff's lef check holds the abstract to the layout: size, each pin on
# its own net's metal, all metal covered. The direction and use of each
# pin are the project's, and are read here from the committed file.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set lef  [file join $root views ringamp.lef]

lappend auto_path [file join $root lib]
package require staramp::datasheet
package require staramp::views

close [file tempfile scratch staramp-views]
file delete $scratch
file mkdir $scratch

# the pins of a LEF file, read as the datasheet reads them
interp alias {} lef_pins {} ::staramp::datasheet::lef_pins

proc pin_summary {path} {
    set summary {}
    dict for {name pin} [lef_pins $path] {
        lappend summary $name [dict get $pin direction] [dict get $pin use] \
            [expr {[llength [dict get $pin layers]] > 0}]
    }
    return $summary
}

proc write_case {name text} {
    set path [file join $::scratch $name.lef]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test views-1.1 {each port is a pin on metal with its direction and use} -body {
    pin_summary $lef
} -result {in INPUT SIGNAL 1 out OUTPUT SIGNAL 1 vdd INOUT POWER 1 vss INOUT GROUND 1}

test views-1.2 {the abstract is a block of the cell's name} -body {
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    list [regexp {\nMACRO ringamp\n  CLASS BLOCK ;\n} $text] [regexp {\nEND ringamp\n} $text]
} -result {1 1}

test views-2.1 {a pin without DIRECTION fails} -body {
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    lef_pins [write_case no_direction [regsub {    DIRECTION OUTPUT ;\n} $text ""]]
} -returnCodes error -result {pin out has no DIRECTION}

test views-2.2 {a missing abstract fails} -body {
    lef_pins [file join $scratch no_such.lef]
} -returnCodes error -match glob -result {*no_such.lef is missing}

test views-2.3 {a file without pins fails} -body {
    lef_pins [write_case empty "VERSION 5.7 ;\nEND LIBRARY\n"]
} -returnCodes error -match glob -result {*empty.lef holds no pin}

# ----------------------------------------------------------------------
# Settling model against the extracted step run
# ----------------------------------------------------------------------

set ::staramp::ngspice::runs_root [file join $scratch runs]
set cases [file join $here cases views]

# step figures of signoff's extracted run at a corner, from its run log
proc transistor {corner} {
    set channel [open [file join $::cases ${corner}_step.txt] r]
    set text [read $channel]
    close $channel
    ::staramp::ngspice::parse $text $::staramp::views::compared
}

proc figures {settle_rise settle_fall error_rise error_fall iavg} {
    dict create settle_rise_ns $settle_rise settle_fall_ns $settle_fall \
        error_rise_mv $error_rise error_fall_mv $error_fall iavg_ua $iavg
}

set reference [figures 10.0 20.0 -0.5 1.0 200.0]

test views-3.1 {a model equal to the transistor misses nothing} -body {
    ::staramp::views::compare $reference $reference
} -result {}

test views-3.2 {just within the share on each side misses nothing} -body {
    ::staramp::views::compare [figures 11.99 16.01 -0.5999 0.8001 239.9] \
        [figures 10.0 20.0 -0.5 1.0 200.0]
} -result {}

test views-3.2a {just within the share on the other side misses nothing} -body {
    ::staramp::views::compare [figures 8.01 23.99 -0.4001 1.1999 160.1] $reference
} -result {}

test views-3.3 {just past the share misses, above and below, on every figure} -body {
    list [::staramp::views::compare [figures 12.01 15.99 -0.6001 0.7999 240.1] $reference] \
        [::staramp::views::compare [figures 7.99 24.01 -0.3999 1.2001 159.9] $reference]
} -result {{settle_rise_ns settle_fall_ns error_rise_mv error_fall_mv iavg_ua} {settle_rise_ns settle_fall_ns error_rise_mv error_fall_mv iavg_ua}}

test views-3.4 {a final error of the wrong sign misses} -body {
    ::staramp::views::compare [figures 10.0 20.0 0.5 -1.0 200.0] $reference
} -result {error_rise_mv error_fall_mv}

test views-3.5 {a figure missing from the model stops the comparison} -body {
    ::staramp::views::compare [dict remove $reference settle_fall_ns] $reference
} -returnCodes error -result {the model figures have no settle_fall_ns}

test views-3.6 {a figure missing from the transistor stops the comparison} -body {
    ::staramp::views::compare $reference [dict remove $reference iavg_ua]
} -returnCodes error -result {the transistor figures have no iavg_ua}

test views-3.7 {a garbled figure stops the comparison} -body {
    ::staramp::views::compare [dict replace $reference error_rise_mv 0.4.7] $reference
} -returnCodes error -result {error_rise_mv of the model is not a number: "0.4.7"}

test views-3.8 {a figure of nan stops the comparison} -body {
    ::staramp::views::compare $reference [dict replace $reference settle_rise_ns nan]
} -returnCodes error -result {settle_rise_ns of the transistor is not a number: "nan"}

# ----------------------------------------------------------------------
# Extreme corner
# ----------------------------------------------------------------------

test views-4.1 {the longest settling corner wins, listed last} -body {
    ::staramp::views::extreme_corner {tt {settle_ns 12.9} a {settle_ns 14.5} b {settle_ns 19.1}} 25
} -result b

test views-4.2 {the longest settling corner wins, listed first} -body {
    ::staramp::views::extreme_corner {b {settle_ns 19.1} a {settle_ns 14.5} tt {settle_ns 12.9}} 25
} -result b

test views-4.3 {a corner past the window is not a settling corner} -body {
    ::staramp::views::extreme_corner {tt {settle_ns 12.9} a {settle_ns 25.01} b {settle_ns 19.1}} 25
} -result b

test views-4.4 {a corner at the window still settles} -body {
    ::staramp::views::extreme_corner {tt {settle_ns 12.9} a {settle_ns 25.0} b {settle_ns 19.1}} 25
} -result a

test views-4.5 {tt is never the extreme corner} -body {
    ::staramp::views::extreme_corner {tt {settle_ns 24.0} a {settle_ns 14.5}} 25
} -result a

test views-4.6 {no settling corner besides tt fails} -body {
    ::staramp::views::extreme_corner {tt {settle_ns 12.9} a {settle_ns 48.7}} 25
} -returnCodes error -result {no design corner other than tt settles within 25 ns}

test views-4.7 {a garbled settling time fails} -body {
    ::staramp::views::extreme_corner {tt {settle_ns 12.9} a {settle_ns nan}} 25
} -returnCodes error -result {settle_ns of a is not a number: "nan"}

# ----------------------------------------------------------------------
# Cards, model text and signoff's runs
# ----------------------------------------------------------------------

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test views-5.1 {the committed cards name tt and the extreme corner} -body {
    set cards [::staramp::views::read_cards [file join $root views ringamp_settle.spice]]
    list [dict keys $cards] [dict get $cards ringamp_settle_tt] \
        [lsort [dict keys [lindex [dict values $cards] 1]]]
} -match glob -result {{ringamp_settle_tt ringamp_settle_*} {} {error_fall error_rise gm idd islew_fall islew_rise tdelay trip vout_fall vout_rise}}

test views-5.2 {a card line of an unknown parameter fails} -body {
    ::staramp::views::read_cards [write_text unknown.spice \
        ".model ringamp_settle_tt ringamp_settle\n+ slew = 1e-4\n"]
} -returnCodes error -match glob -result {*unknown.spice line 2 is not a model card line: + slew = 1e-4}

test views-5.3 {a garbled value fails} -body {
    ::staramp::views::read_cards [write_text garbled.spice \
        ".model ringamp_settle_tt ringamp_settle\n+ gm = 4.6.9e-3\n"]
} -returnCodes error -match glob -result {*garbled.spice line 2 is not a model card line*}

test views-5.4 {a file without cards and a missing file fail} -body {
    list [catch {::staramp::views::read_cards [write_text empty.spice "* no card\n"]} message] \
        [string match *empty.spice* $message] \
        [catch {::staramp::views::read_cards [file join $scratch none.spice]} message] \
        [string match {*none.spice is missing} $message]
} -result {1 1 1 1}

test views-5.5 {the written model refuses a parameter that the template lacks} -body {
    ::staramp::views::model_text {gain 1e4} {}
} -returnCodes error -result {the model template has no parameter gain}

test views-5.6 {signoff's run of a corner is found without its samples} -body {
    set folder [file join $scratch signoff]
    foreach name {tt_cload_0.5p_fclk_50meg tt_cload_0.5p_fclk_50meg_sample_1
                  tt_1v62_m40_cload_0.5p_fclk_50meg} {
        file mkdir [file join $folder spec step $name]
    }
    file tail [file dirname [::staramp::views::signoff_log $folder tt]]
} -result tt_cload_0.5p_fclk_50meg

test views-5.7 {a corner without signoff's run fails} -body {
    ::staramp::views::signoff_log [file join $scratch signoff] ss_1v62_m40
} -returnCodes error -match glob -result {signoff's step output in * holds 0 runs at ss_1v62_m40, not one}

test views-5.8 {the corner header holds the combined library's lines of its process} -body {
    set header [::staramp::benches::corner_header {name ff_1v62_125 process ff vdd 1.62 temp 125}]
    list [regexp -all -line {^\.include .*/combined/continuous/parameters_fet_ff\.spice$} $header] \
        [regexp -all -line {^\.include .*/combined/corners/ff\.spice$} $header] \
        [regexp -all -line {^\.include } $header] \
        [regexp -all -line {^\.lib } $header] \
        [lrange [split $header \n] end-1 end]
} -result {1 1 13 0 {{.temp 125} {.param vdd = 1.62}}}

test views-5.9 {an unknown process has no section} -body {
    ::staramp::benches::corner_header {name nokit process nokit vdd 1.8 temp 27}
} -result {the combined library has no section nokit for corner nokit} -returnCodes error

# ----------------------------------------------------------------------
# Committed model in the switched-capacitor stage
# ----------------------------------------------------------------------

# The committed model runs in the step deck of the committed sizes at tt
# and at the extreme corner of its cards, as is, and with the parameters
# of the rising and the falling edge exchanged.
set spec [::staramp::spec::read [file join $root specs ringamp_g2.tcl]]
set sizes [::staramp::netlist::read_sizes [file join $root design ringamp.sizes.tcl]]
set step [::staramp::benches::step $sizes]
set osdi [file join $scratch ringamp_settle.osdi]
::staramp::views::compile [file join $root views ringamp_settle.va] $osdi
set cards [::staramp::views::read_cards [file join $root views ringamp_settle.spice]]

# The card of a corner, with the typical card's defaults written out so
# that its edges can be exchanged.
proc card {corner} {
    set parameters [dict get $::cards ringamp_settle_$corner]
    if {[dict size $parameters] > 0} {
        return $parameters
    }
    set channel [open [file join $::root views ringamp_settle.va] r]
    set text [read $channel]
    close $channel
    foreach {line key value} [regexp -all -inline -line {parameter real (\w+) += ([^ ;]+)} $text] {
        dict set parameters $key $value
    }
    return $parameters
}

proc swapped {parameters} {
    foreach {rise fall} {islew_rise islew_fall error_rise error_fall} {
        set value [dict get $parameters $rise]
        dict set parameters $rise [dict get $parameters $fall]
        dict set parameters $fall $value
    }
    return $parameters
}

set extreme [lindex [regexp -inline {^ringamp_settle_(.+)$} [lindex [dict keys $cards] 1]] 1]
set jobs {}
foreach corner [list tt $extreme] {
    foreach {label parameters} [list as_fitted [card $corner] swapped [swapped [card $corner]]] {
        lappend jobs [dict create name test_views_${corner}_$label \
            deck [::staramp::views::model_deck $step [::staramp::spec::corner $spec $corner] \
                $osdi $parameters]]
    }
}
set models [::staramp::views::run $jobs]

test views-6.1 {the model as fitted holds tt within the share} -body {
    ::staramp::views::compare [lindex $models 0] [transistor tt]
} -result {}

test views-6.2 {the model as fitted holds the extreme corner within the share} -body {
    ::staramp::views::compare [lindex $models 2] [transistor $extreme]
} -result {}

test views-6.3 {the model with its edges exchanged misses at tt} -body {
    expr {[llength [::staramp::views::compare [lindex $models 1] [transistor tt]]] > 0}
} -result 1

test views-6.4 {the model with its edges exchanged misses at the extreme corner} -body {
    expr {[llength [::staramp::views::compare [lindex $models 3] [transistor $extreme]]] > 0}
} -result 1

test views-6.5 {the typical card's defaults are the ones written out} -body {
    dict size [card tt]
} -result 10

file delete -force $scratch
cleanupTests
