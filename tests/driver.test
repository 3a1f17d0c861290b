# ----------------------------------------------------------------------
# driver.test         exit status and counts of tests/all.tcl
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set samples [file join $here cases driver]

close [file tempfile scratch staramp-driver]
file delete $scratch
file mkdir $scratch

# ----------------------------------------------------------------------
# Driver runs on sample suites
# ----------------------------------------------------------------------

# sample suite folder
proc suite_folder {name suites {misses {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy [file join $::here all.tcl] $folder
    foreach suite $suites {
        file copy [file join $::samples $suite] $folder
    }
    if {$misses ne ""} {
        file copy [file join $::samples $misses] [file join $folder misses.txt]
    }
    return $folder
}

# driver status and output
proc drive {folder} {
    set status 0
    try {
        set output [exec [info nameofexecutable] [file join $folder all.tcl] \
            < /dev/null 2>@1]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $message {} output
    }
    return [list $status $output]
}

proc closing {output} {
    return [lindex [split [string trimright $output \n] \n] end]
}

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test driver-1.1 {passing suites exit 0} -body {
    lassign [drive [suite_folder pass {passing.test}]] status output
    list $status [closing $output]
} -result {0 {2 passed, 0 failed}}

test driver-1.2 {an unlisted failure exits 1} -body {
    lassign [drive [suite_folder fail {passing.test failing.test}]] status output
    list $status [closing $output] [regexp {\nfailures\n    failing-2\n} $output]
} -result {1 {3 passed, 1 failed} 1}

test driver-1.3 {a listed miss exits 0 and is printed} -body {
    lassign [drive [suite_folder listed {passing.test failing.test} \
        misses_listed.txt]] status output
    list $status [closing $output] \
        [regexp {\nlisted misses\n +failing-2 +sample test whose} $output]
} -result {0 {3 passed, 0 failed} 1}

test driver-1.4 {no suite at all exits 1} -body {
    lassign [drive [suite_folder empty {}]] status output
    list $status [closing $output] [string match "*no test ran*" $output]
} -result {1 {0 passed, 0 failed} 1}

test driver-1.5 {only skipped tests exit 1} -body {
    lassign [drive [suite_folder skip {skipped.test}]] status output
    list $status [closing $output]
} -result {1 {0 passed, 0 failed, 1 skipped}}

test driver-1.6 {a suite that errors when sourced counts as failed} -body {
    lassign [drive [suite_folder broken {passing.test broken.test}]] status output
    list $status [closing $output] [string match "*broken.test could not be sourced*" $output]
} -result {1 {3 passed, 1 failed} 1}

test driver-1.7 {failures in several suites all count} -body {
    lassign [drive [suite_folder several \
        {passing.test failing.test broken.test skipped.test}]] status output
    list $status [closing $output]
} -result {1 {4 passed, 2 failed, 1 skipped}}

test driver-1.8 {a suite that calls exit counts as failed and the rest still run} -body {
    lassign [drive [suite_folder exiting {exiting.test passing.test}]] status output
    list $status [closing $output]
} -result {1 {3 passed, 1 failed}}

test driver-1.9 {each suite prints its own line} -body {
    lassign [drive [suite_folder lines {passing.test failing.test}]] status output
    list [regexp -line {^failing.test +passed +1 +failed +1 +skipped +0 +misses +0 +[0-9.]+ s$} $output] \
        [regexp -line {^passing.test +passed +2 +failed +0 +skipped +0 +misses +0 +[0-9.]+ s$} $output]
} -result {1 1}

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------

file delete -force $scratch
cleanupTests
