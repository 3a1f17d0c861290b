# ----------------------------------------------------------------------
# all.tcl             runs every test suite beside it
# ----------------------------------------------------------------------

package require Tcl 8.6

set folder [file dirname [file normalize [info script]]]

array set tally {passed 0 failed 0 skipped 0}
set failures {}
set misses_seen {}
set misses_passed {}

# ----------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    return $misses
}

set misses [read_misses [file join $folder misses.txt]]

# ----------------------------------------------------------------------
# Outcome of one test
# ----------------------------------------------------------------------

proc record {suite name outcome} {
    global tally failures misses misses_seen misses_passed
    upvar #0 suite_tally($suite) counts

    if {$outcome eq "failed" && [dict exists $misses $name]} {
        lappend misses_seen $name
        dict incr counts misses
        return
    }
    if {$outcome eq "passed" && [dict exists $misses $name]} {
        lappend misses_passed $name
    }
    if {$outcome eq "failed"} {
        lappend failures $name
    }
    incr tally($outcome)
    dict incr counts $outcome
}

proc refuse_exit {args} {
    error "the test file called exit"
}

# ----------------------------------------------------------------------
# One suite
# ----------------------------------------------------------------------

# Each suite is sourced in a child interpreter whose tcltest reports
# every test back here, so failures are counted by name in any file.
set child_setup {
    package require tcltest 2.5
    set ::tcltest::testSingleFile false
    rename ::tcltest::test ::tcltest::SuiteTest
    proc ::tcltest::test {name args} {
        variable numTests
        set passed  $numTests(Passed)
        set skipped $numTests(Skipped)
        set failed  $numTests(Failed)
        set code [catch {uplevel 1 [list ::tcltest::SuiteTest $name {*}$args]} \
            result options]
        if {$numTests(Failed) > $failed} {
            suite_record $name failed
        } elseif {$numTests(Passed) > $passed} {
            suite_record $name passed
        } elseif {$numTests(Skipped) > $skipped} {
            suite_record $name skipped
        }
        return -options $options $result
    }
}

proc run_suite {path} {
    global argv child_setup
    set suite [file tail $path]
    upvar #0 suite_tally($suite) counts
    set counts [dict create passed 0 failed 0 skipped 0 misses 0]

    set child [interp create]
    $child eval [list set argv $argv]
    $child eval [list set argc [llength $argv]]
    $child eval [list set argv0 $path]
    $child eval {rename exit {}}
    interp alias $child exit {} refuse_exit
    interp alias $child suite_record {} record $suite

    set here [pwd]
    set start [clock milliseconds]
    if {[catch {
        $child eval $child_setup
        $child eval [list source $path]
    } message]} {
        puts "==== $suite could not be sourced: $message"
        record $suite $suite failed
    }
    cd $here
    interp delete $child

    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format {%-24s passed %4d   failed %4d   skipped %4d   misses %4d   %6.1f s} \
        $suite [dict get $counts passed] [dict get $counts failed] \
        [dict get $counts skipped] [dict get $counts misses] $seconds]
    flush stdout
}

# ----------------------------------------------------------------------
# All suites
# ----------------------------------------------------------------------

foreach path [lsort [glob -nocomplain -directory $folder -type f *.test]] {
    run_suite $path
}

set ran [expr {$tally(passed) + $tally(failed) + [llength $misses_seen]}]

if {[llength $misses_seen] > 0} {
    puts "\nlisted misses"
    foreach name $misses_seen {
        puts [format {    %-28s %s} $name [dict get $misses $name]]
    }
}
if {[llength $misses_passed] > 0} {
    puts "\nlisted in misses.txt but passed"
    foreach name $misses_passed {
        puts "    $name"
    }
}
if {[llength $failures] > 0} {
    puts "\nfailures"
    foreach name $failures {
        puts "    $name"
    }
}
if {$ran == 0} {
    puts "\nno test ran"
}

set closing "$tally(passed) passed, $tally(failed) failed"
if {$tally(skipped) > 0} {
    append closing ", $tally(skipped) skipped"
}
puts "\n$closing"
flush stdout

exit [expr {$tally(failed) > 0 || $ran == 0 ? 1 : 0}]
