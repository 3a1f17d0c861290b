# ----------------------------------------------------------------------
# mc.test             yield and interval of the Monte Carlo runs
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases mc]
lappend auto_path [file join $root lib]
package require staramp::mc

close [file tempfile scratch staramp-mc]
file delete $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

# A folder of sample logs like signoff's spec/step, from the written
# template sample_log.txt, which has the lines of a run log and a .txt
# name because the repository ignores .log files. FIGURES is a list of
# {folder settle_ok settle_ns final_error_mv} for each sample, and a
# settle_ok of "none" leaves the line out.
proc sample_folder {name figures} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set channel [open [case sample_log.txt] r]
    set template [read $channel]
    close $channel
    foreach entry $figures {
        lassign $entry run ok settle error
        file mkdir [file join $folder $run]
        set text [string map [list SETTLE $settle ERROR $error] $template]
        if {$ok eq "none"} {
            regsub -line {^settle_ok = OK\n} $text "" text
        } else {
            set text [string map [list OK $ok] $text]
        }
        set channel [open [file join $folder $run run.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# four samples at tt, of which the second missed
proc tt_samples {{second {0 30.5 2.1}}} {
    set figures {}
    foreach sample {1 2 3 4} values [list {1 12.9 0.48} $second {1 13.1 0.5} {1 12.7 0.47}] {
        lappend figures [list tt_cload_0.5p_fclk_50meg_sample_$sample {*}$values]
    }
    return $figures
}

proc near_pair {pair low high tolerance} {
    lassign $pair a b
    expr {abs($a - $low) <= $tolerance && abs($b - $high) <= $tolerance ? "near" : $pair}
}

# ----------------------------------------------------------------------
# Wilson interval
# ----------------------------------------------------------------------

# By hand with z = 1.96: at 495 of 500, p = 0.99 and z^2 / n = 0.0076832,
# the centre (p + z^2 / 2n) / (1 + z^2 / n) = 0.98627 and the half width
# z / (1 + z^2 / n) sqrt(p (1 - p) / n + z^2 / 4n^2) = 0.00946, so 0.97681
# to 0.99573. At 40 of 40 the centre is 1.048019 / 1.096040 = 0.95619 and
# the half width 1.78826 * 0.024500 = 0.04381, so 0.91238 to 1.
test mc-1.1 {the interval at 495 of 500 against the hand value} -body {
    near_pair [::staramp::mc::wilson 495 500] 0.97681 0.99573 2e-4
} -result near

test mc-1.2 {the interval at 40 of 40 against the hand value} -body {
    near_pair [::staramp::mc::wilson 40 40] 0.91238 1.0 2e-4
} -result near

test mc-1.3 {the interval at 0 of 40 mirrors 40 of 40} -body {
    near_pair [::staramp::mc::wilson 0 40] 0.0 0.08762 2e-4
} -result near

test mc-1.4 {more passes than samples stop the interval} -body {
    ::staramp::mc::wilson 41 40
} -returnCodes error -result {no interval for 41 of 40 samples}

test mc-1.5 {no samples stop the interval} -body {
    ::staramp::mc::wilson 0 0
} -returnCodes error -result {no interval for 0 of 0 samples}

# ----------------------------------------------------------------------
# signoff's values.csv
# ----------------------------------------------------------------------

test mc-2.1 {the yields of two corners are read with their samples and folders} -body {
    set yields [::staramp::mc::read_yields [case two_corners.csv]]
    list [dict keys $yields] [dict get $yields tt] [dict get $yields ss_1v62_m40 passed]
} -result {{tt ss_1v62_m40} {yield 0.75 samples 4 passed 3 folder tt_cload_0.5p_fclk_50meg} 2}

test mc-2.2 {a missing values.csv fails} -body {
    ::staramp::mc::read_yields [file join $scratch no_such.csv]
} -returnCodes error -match glob -result {*no_such.csv is missing}

test mc-2.3 {a yield row without its figure fails} -body {
    ::staramp::mc::read_yields [case no_figure.csv]
} -returnCodes error -match glob -result {*line 5: yield "" is not a share from 0 to 1}

test mc-2.4 {a garbled yield fails} -body {
    ::staramp::mc::read_yields [case garbled_figure.csv]
} -returnCodes error -match glob -result {*line 5: yield "0.5x" is not a share from 0 to 1}

test mc-2.5 {a yield that is no whole share of the samples fails} -body {
    ::staramp::mc::read_yields [case partial_share.csv]
} -returnCodes error -match glob -result {*line 5: yield 0.6 is no whole share of 4 samples}

test mc-2.6 {another header fails} -body {
    ::staramp::mc::read_yields [case bad_header.csv]
} -returnCodes error -match glob -result {*does not start with the header row,where,value,unit,netlist}

test mc-2.7 {a yield row without its sample count fails} -body {
    ::staramp::mc::read_yields [case no_count.csv]
} -returnCodes error -match glob -result {*line 5: no corner and sample count in*}

# ----------------------------------------------------------------------
# Sample logs
# ----------------------------------------------------------------------

test mc-3.1 {the sample that missed is named with its settling time and final error} -body {
    set folder [sample_folder one_miss [tt_samples]]
    set yields [::staramp::mc::read_yields [case two_corners.csv]]
    ::staramp::mc::sample_misses $folder [dict get $yields tt]
} -result {{sample 2 settle_ns 30.5 final_error_mv 2.1}}

test mc-3.2 {a sample log without settle_ok fails} -body {
    set folder [sample_folder no_ok [tt_samples {none 30.5 2.1}]]
    set yields [::staramp::mc::read_yields [case two_corners.csv]]
    ::staramp::mc::sample_misses $folder [dict get $yields tt]
} -returnCodes error -match glob -result {*sample_2*run.log has no settle_ok}

test mc-3.3 {a garbled settling time of a missed sample fails} -body {
    set folder [sample_folder garbled_settle [tt_samples {0 ns 2.1}]]
    set yields [::staramp::mc::read_yields [case two_corners.csv]]
    ::staramp::mc::sample_misses $folder [dict get $yields tt]
} -returnCodes error -match glob -result {*settle_ns "ns" is not a number}

test mc-3.4 {a missing sample log fails} -body {
    set folder [sample_folder three_only [lrange [tt_samples] 0 2]]
    set yields [::staramp::mc::read_yields [case two_corners.csv]]
    ::staramp::mc::sample_misses $folder [dict get $yields tt]
} -returnCodes error -match glob -result {*sample_4*run.log is missing}

test mc-3.5 {a settle_ok of 2 fails} -body {
    set folder [sample_folder ok_two [tt_samples {2 30.5 2.1}]]
    set yields [::staramp::mc::read_yields [case two_corners.csv]]
    ::staramp::mc::sample_misses $folder [dict get $yields tt]
} -returnCodes error -match glob -result {*settle_ok "2" is neither 0 nor 1}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

set yields [::staramp::mc::read_yields [case two_corners.csv]]
set misses [dict create \
    tt {{sample 2 settle_ns 30.5 final_error_mv 2.1}} \
    ss_1v62_m40 {{sample 1 settle_ns 49.8 final_error_mv 267} {sample 3 settle_ns 49.7 final_error_mv 217}}]

test mc-4.1 {two corners print in the order given, tt first} -body {
    ::staramp::mc::report {tt ss_1v62_m40} $yields $misses
} -result {tt              3 of    4 settled, yield 0.7500, 95 % interval 0.3006 to 0.9544
    sample    2: settles in 30.5 ns, final error 2.1 mV
ss_1v62_m40     2 of    4 settled, yield 0.5000, 95 % interval 0.1500 to 0.8500
    sample    1: settles in 49.8 ns, final error 267 mV
    sample    3: settles in 49.7 ns, final error 217 mV}

test mc-4.2 {two corners print in the order given, ss_1v62_m40 first} -body {
    set lines [split [::staramp::mc::report {ss_1v62_m40 tt} $yields $misses] \n]
    list [lindex $lines 0] [lindex $lines 3]
} -result {{ss_1v62_m40     2 of    4 settled, yield 0.5000, 95 % interval 0.1500 to 0.8500}\
{tt              3 of    4 settled, yield 0.7500, 95 % interval 0.3006 to 0.9544}}

test mc-4.3 {a corner that signoff's output lacks fails} -body {
    ::staramp::mc::report {tt sf_1v62_m40} $yields $misses
} -returnCodes error -result {signoff's output has no settle_yield row for sf_1v62_m40}

test mc-4.4 {misses that disagree with signoff's yield fail} -body {
    ::staramp::mc::report {tt} $yields [dict create tt {}]
} -returnCodes error -result {tt: 0 sample logs miss, but signoff's yield counts 1}

test mc-4.5 {a file without one of the corners fails at the report} -body {
    ::staramp::mc::report {tt ss_1v62_m40} [::staramp::mc::read_yields [case no_ss.csv]] $misses
} -returnCodes error -result {signoff's output has no settle_yield row for ss_1v62_m40}

# ----------------------------------------------------------------------
# make mc
# ----------------------------------------------------------------------

# the command line of make mc, printed by make -n without running it
proc mc_line {args} {
    set before [pwd]
    cd $::root
    set lines [split [exec env -u CORNERS make -n --no-print-directory mc {*}$args 2>@1] \n]
    cd $before
    return [lsearch -inline -glob $lines {tclsh bin/staramp mc *}]
}

test mc-5.1 {without CORNERS make mc runs the four yield corners} -body {
    mc_line
} -result {tclsh bin/staramp mc --samples 500 --corners "tt ss_1v62_m40 sf_1v62_m40 ff_1v98_125"}

test mc-5.2 {CORNERS runs fewer} -body {
    mc_line CORNERS=tt
} -result {tclsh bin/staramp mc --samples 500 --corners "tt"}

test mc-5.3 {staramp mc without corners prints the usage and exits 2} -body {
    set status [catch {exec tclsh [file join $root bin staramp] mc 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] end]
} -result {1 2}

file delete -force $scratch
cleanupTests
