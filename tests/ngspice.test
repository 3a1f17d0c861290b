# ----------------------------------------------------------------------
# ngspice.test        batch runner, parser and worker pool
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases ngspice]
lappend auto_path [file join [file dirname $here] lib]
package require staramp::ngspice

# ----------------------------------------------------------------------
# Scratch folder and environment
# ----------------------------------------------------------------------

close [file tempfile scratch staramp-ngspice]
file delete $scratch
file mkdir $scratch
set ::staramp::ngspice::runs_root [file join $scratch runs]

set saved_path $env(PATH)
set saved_jobs [expr {[info exists env(STARAMP_JOBS)] ? $env(STARAMP_JOBS) : ""}]
set saved_limit $::staramp::ngspice::time_limit

# The runs here share the machine, so at most two go at once.
set env(STARAMP_JOBS) 2

proc deck {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc echo_deck {value} {
    return [string map [list @VALUE@ $value] [deck echo_value.sp]]
}

# failing run message
proc run_failure {name deck figures} {
    if {![catch {::staramp::ngspice::run $name $deck $figures} message]} {
        return "no failure, figures $message"
    }
    return $message
}

# failing parse reason
proc parse_failure {text figures} {
    if {![catch {::staramp::ngspice::parse $text $figures} message options]} {
        return "no failure, figures $message"
    }
    return [list [lindex [dict get $options -errorcode] 2] $message]
}

# stand-in ngspice folder
proc stand_in {script} {
    set bin [file join $::scratch bin-[file rootname $script]]
    file mkdir $bin
    file copy -force [file join $::cases $script] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}

proc restore {} {
    global env saved_path saved_jobs saved_limit
    set env(PATH) $saved_path
    set env(STARAMP_JOBS) 2
    set ::staramp::ngspice::time_limit $saved_limit
}

# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

test ngspice-1.1 {print lines give figures} -body {
    ::staramp::ngspice::parse "v(mid) = 1.200000e+00\ngain = 6.666667e-01\n" \
        {gain v(mid)}
} -result {gain 6.666667e-01 v(mid) 1.200000e+00}

test ngspice-1.2 {tabs and spaces around the equal sign} -body {
    ::staramp::ngspice::parse "  gain\t=\t2.5\noffset=-3e-3\n" {gain offset}
} -result {gain 2.5 offset -3e-3}

test ngspice-1.3 {measure lines with trailing words} -body {
    ::staramp::ngspice::parse \
        "trise               =  2.361323e-09 targ=  3.843218e-09 trig=  1.481894e-09\n" \
        {trise}
} -result {trise 2.361323e-09}

test ngspice-1.4 {names match without regard to case} -body {
    ::staramp::ngspice::parse "vmax = 9.958335e-01 at=  1.700000e-08\n" {Vmax}
} -result {Vmax 9.958335e-01}

test ngspice-1.5 {the last value of a figure counts} -body {
    ::staramp::ngspice::parse "gain = 1\ngain = 2\nGAIN = 3\n" {gain}
} -result {gain 3}

test ngspice-1.6 {other lines are passed over} -body {
    ::staramp::ngspice::parse [join {
        "Circuit: divider"
        "No. of Data Rows : 1"
        "Total analysis time (seconds) = 0.00142527"
        "Note: Simulation executed from .control section"
        "other = abc"
        "gain = 1.5"
    } \n] {gain}
} -result {gain 1.5}

test ngspice-1.7 {number forms that are read} -body {
    ::staramp::ngspice::parse \
        "a = -1.5e-09\nb = +2\nc = .5\nd = 3.\ne = 1E3\nf = 0\r\n" {a b c d e f}
} -result {a -1.5e-09 b +2 c .5 d 3. e 1E3 f 0}

set number 0
foreach line {
    "Error: unknown subckt: x1 mid 0 nosuch"
    "error: no such vector xyz"
    "ERROR: fatal error in ngspice, exit(1)"
    "Fatal error: out of memory"
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09"
    "run simulation(s) aborted"
    "frobnicate: no such command available in ngspice"
    "xyz is not a valid parameter"
    "Undefined parameter \[rval\]"
    "Unable to open file models.spice"
    "Too few parameters for subcircuit type \"div\" (instance: xx1)"
    "Too many parameters for subcircuit type \"div\" (instance: xx1)"
    "PPerror: syntax error in line segment"
    "    Simulation interrupted due to error!"
} {
    test ngspice-1.8.[incr number] "error line: $line" -body {
        lindex [parse_failure "gain = 1.5\n$line\n" {gain}] 0
    } -result ERROR
}

test ngspice-1.9 {failed measure of a declared figure} -body {
    parse_failure [join {
        "Error: measure  never  when(WHEN) : out of interval"
        " .meas tran never when v(out)=5 failed!"
        "vmax = 9.958335e-01 at=  1.700000e-08"
    } \n] {Vmax Never}
} -match glob -result {MEASURE {measure Never failed (line 2: *}}

test ngspice-1.10 {failed measure of an undeclared figure is passed over} -body {
    ::staramp::ngspice::parse [join {
        "Error: measure  never  when(WHEN) : out of interval"
        " .meas tran never when v(out)=5 failed!"
        "vmax = 9.958335e-01 at=  1.700000e-08"
    } \n] {Vmax}
} -result {Vmax 9.958335e-01}

test ngspice-1.11 {a missing figure fails} -body {
    parse_failure "gain = 1.5\n" {gain offset}
} -result {MISSING {figure offset is missing}}

test ngspice-1.12 {all missing figures are named} -body {
    parse_failure "" {gain offset}
} -result {MISSING {figures gain, offset are missing}}

set number 0
foreach value {abc 1.2.3 nan -nan inf failed 1.5u 1e 0x10 1.0e+00,2.0e-01 {}} {
    test ngspice-1.13.[incr number] "garbled value \"$value\"" -body {
        parse_failure "gain = $value\n" {gain}
    } -result [list GARBLED "figure gain is not a number: \"$value\""]
}

test ngspice-1.14 {a garbled value printed last counts} -body {
    lindex [parse_failure "gain = 1.5\ngain = nan\n" {gain}] 0
} -result GARBLED

test ngspice-1.15 {a failed measure is never read as zero} -body {
    parse_failure " meas tran gain find v(out) at=1 failed!\ngain = 0\n" {gain}
} -match glob -result {MEASURE *}

# ----------------------------------------------------------------------
# Single runs
# ----------------------------------------------------------------------

test ngspice-2.1 {a good run returns the printed and echoed figures} -body {
    ::staramp::ngspice::run divider [deck divider.sp] {v(mid) gain figure spaced}
} -result {v(mid) 1.200000e+00 gain 6.666667e-01 figure 1.5 spaced -2.5e-3}

test ngspice-2.2 {measure statements with trailing words} -body {
    set figures [::staramp::ngspice::run rise [deck rise.sp] {Trise Vmax}]
    list [expr {abs([dict get $figures Trise] - 2.361e-9) < 0.01e-9}] \
        [expr {abs([dict get $figures Vmax] - 0.9958) < 0.001}]
} -result {1 1}

test ngspice-2.3 {an error line fails a run that exits with status 0} -body {
    run_failure divide [deck divide_by_zero.sp] {figure}
} -match glob -result "ngspice run divide failed: line *: Error: *divide*\
    (log [file join $scratch runs divide run.log])"

test ngspice-2.4 {an unknown command fails} -body {
    run_failure command [deck unknown_command.sp] {figure}
} -match glob -result "ngspice run command failed: *no such command*"

test ngspice-2.5 {a non-zero exit status fails} -body {
    run_failure quit [deck quit_status.sp] {figure}
} -result "ngspice run quit failed: ngspice exited with status 3\
    (log [file join $scratch runs quit run.log])"

test ngspice-2.6 {a netlist error fails with the status and the error line} -body {
    run_failure subcircuit [deck unknown_subcircuit.sp] {figure}
} -match glob -result "ngspice run subcircuit failed: ngspice exited with\
    status 1, line *: Error: unknown subckt*"

test ngspice-2.7 {a missing declared figure fails} -body {
    run_failure missing [deck divider.sp] {gain current}
} -match glob -result "ngspice run missing failed: figure current is missing (log *)"

set number 0
foreach value {abc 1.2.3 nan failed 1.5u} {
    test ngspice-2.8.[incr number] "garbled value \"$value\" fails" -body {
        run_failure garbled [echo_deck $value] {figure}
    } -match glob -result "ngspice run garbled failed:\
        figure figure is not a number: \"$value\" (log *)"
}

test ngspice-2.9 {a good echoed value passes the same deck} -body {
    ::staramp::ngspice::run echoed [echo_deck 4.75e-3] {figure}
} -result {figure 4.75e-3}

test ngspice-2.10 {a declared measure that fails fails the run} -body {
    run_failure never [deck never.sp] {Vmax Never}
} -match glob -result "ngspice run never failed: measure Never failed *"

test ngspice-2.11 {an undeclared measure that fails is passed over} -body {
    ::staramp::ngspice::run never [deck never.sp] {Vmax}
} -match glob -result {Vmax 9.9*e-01}

test ngspice-2.12 {an empty deck fails} -body {
    run_failure empty "" {figure}
} -match glob -result "ngspice run empty failed: ngspice exited with status 1*"

test ngspice-2.13 {a deck whose include is missing fails} -body {
    run_failure include [deck missing_include.sp] {figure}
} -match glob -result "ngspice run include failed: ngspice exited with\
    status 1, line *: Error: Could not find include file*"

test ngspice-2.14 {a missing ngspice fails} -setup {
    set empty [file join $scratch empty-bin]
    file mkdir $empty
    set env(PATH) $empty
} -body {
    run_failure absent [deck divider.sp] {gain}
} -cleanup {
    restore
} -match glob -result "ngspice run absent failed: ngspice cannot be started: *\
    (log [file join $scratch runs absent run.log])"

test ngspice-2.15 {a run past the time limit is killed and fails} -setup {
    set env(PATH) [stand_in hung_ngspice.sh]:$saved_path
    set ::staramp::ngspice::time_limit 1
} -body {
    set started [clock milliseconds]
    set message [run_failure hung [deck divider.sp] {gain}]
    list $message [expr {[clock milliseconds] - $started < 10000}]
} -cleanup {
    restore
} -match glob -result {{ngspice run hung failed: ngspice ran longer than 1 s*} 1}

test ngspice-2.16 {run names that are not plain folder names are refused} -body {
    set refused {}
    foreach name {{} .. ../escape a/b .hidden {a b}} {
        lappend refused [catch {::staramp::ngspice::run $name "" {}}]
    }
    set refused
} -result {1 1 1 1 1 1}

# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------

test ngspice-3.1 {the run folder holds .spiceinit, the deck and the log} -body {
    ::staramp::ngspice::run divider [deck divider.sp] {gain}
    set folder [file join $scratch runs divider]
    set channel [open [file join $folder .spiceinit] r]
    set spiceinit [split [read $channel] \n]
    close $channel
    set names [concat [glob -tails -directory $folder -types f *] \
        [glob -tails -directory $folder -types {f hidden} *]]
    list [lsort $names] \
        [expr {"set num_threads=1" in $spiceinit}] \
        [expr {"set ngbehavior=hsa" in $spiceinit}] \
        [expr {[file size [file join $folder run.log]] > 0}]
} -result {{.spiceinit deck.sp run.log} 1 1 1}

test ngspice-3.2 {ngspice reads the .spiceinit of the run folder} -body {
    ::staramp::ngspice::run threads [deck threads.sp] {threads}
} -result {threads 1}

test ngspice-3.3 {the run folder is emptied before a run} -body {
    set folder [::staramp::ngspice::run_folder stale]
    close [open [file join $folder leftover.raw] w]
    ::staramp::ngspice::run stale [deck divider.sp] {gain}
    file exists [file join $folder leftover.raw]
} -result 0

test ngspice-3.4 {the deck is written as given} -body {
    ::staramp::ngspice::run written [deck divider.sp] {gain}
    set channel [open [file join $scratch runs written deck.sp] r]
    set text [read $channel]
    close $channel
    expr {$text eq [deck divider.sp]}
} -result 1

test ngspice-3.5 {the runs root defaults to build/runs of the repository} -body {
    set child [interp create]
    $child eval [list set auto_path $auto_path]
    set root [$child eval {
        package require staramp::ngspice
        set ::staramp::ngspice::runs_root
    }]
    interp delete $child
    set root
} -result [file join [file dirname $here] build runs]

# ----------------------------------------------------------------------
# Worker pool
# ----------------------------------------------------------------------

test ngspice-4.1 {results come back in job order with the failure marked} -body {
    set jobs {}
    lappend jobs [dict create name first  deck [deck divider.sp]     figures {gain}]
    lappend jobs [dict create name second deck [deck quit_status.sp] figures {figure}]
    lappend jobs [dict create name third  deck [deck rise.sp]        figures {Vmax}]
    lappend jobs [dict create name fourth deck [echo_deck 2.5]       figures {figure}]
    set summary {}
    foreach result [::staramp::ngspice::run_all $jobs] {
        lappend summary [list [dict get $result name] [dict get $result status] \
            [dict keys [dict get $result figures]] \
            [expr {[dict get $result reason] ne ""}] \
            [file tail [file dirname [dict get $result log]]]]
    }
    set summary
} -match glob -output "*run second: failed: ngspice exited with status 3\n*" \
  -result {{first ok gain 0 first} {second failed {} 1 second}\
    {third ok Vmax 0 third} {fourth ok figure 0 fourth}}

test ngspice-4.2 {each finished run prints a progress line} -body {
    ::staramp::ngspice::run_all [list \
        [dict create name alpha deck [deck divider.sp] figures {gain}] \
        [dict create name beta  deck [deck divider.sp] figures {nothing}]]
    return
} -match regexp -output {^(run (alpha: ok|beta: failed: figure nothing is missing)\n){2}$}

test ngspice-4.3 {no more runs go at once than there are workers} -setup {
    set env(PATH) [stand_in slow_ngspice.sh]:$saved_path
} -body {
    set jobs {}
    foreach name {one two three four five} {
        lappend jobs [dict create name $name deck "stand-in\n" figures {start end}]
    }
    set windows {}
    foreach result [::staramp::ngspice::run_all $jobs] {
        lappend windows [dict values [dict get $result figures]]
    }
    set most 0
    foreach window $windows {
        set moment [lindex $window 0]
        set running 0
        foreach other $windows {
            lassign $other start end
            if {$start <= $moment && $moment < $end} {
                incr running
            }
        }
        set most [expr {max($most, $running)}]
    }
    set most
} -cleanup {
    restore
} -match glob -output [string repeat "run *: ok\n" 5] -result 2

test ngspice-4.4 {a missing ngspice marks every run failed} -setup {
    set empty [file join $scratch empty-bin]
    file mkdir $empty
    set env(PATH) $empty
} -body {
    set statuses {}
    foreach result [::staramp::ngspice::run_all [list \
            [dict create name absent1 deck [deck divider.sp] figures {gain}] \
            [dict create name absent2 deck [deck divider.sp] figures {gain}]]] {
        lappend statuses [dict get $result status]
    }
    set statuses
} -cleanup {
    restore
} -match glob -output "run absent1: failed: ngspice cannot be started*" \
  -result {failed failed}

test ngspice-4.5 {an empty batch returns an empty list} -body {
    ::staramp::ngspice::run_all {}
} -result {}

test ngspice-4.6 {a name used twice in one batch is refused} -body {
    set job [dict create name twice deck [deck divider.sp] figures {gain}]
    ::staramp::ngspice::run_all [list $job $job]
} -returnCodes error -result {run name twice appears twice in one batch}

test ngspice-4.7 {a job without figures is refused} -body {
    ::staramp::ngspice::run_all [list [dict create name bare deck ""]]
} -returnCodes error -match glob -result {run job without figures*}

# ----------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------

test ngspice-5.1 {STARAMP_JOBS sets the worker count} -body {
    set env(STARAMP_JOBS) 3
    ::staramp::ngspice::workers
} -cleanup {
    restore
} -result 3

set number 0
foreach jobs {0 x -1 1.5 {} { 2} 08x} {
    test ngspice-5.2.[incr number] "STARAMP_JOBS \"$jobs\" is refused" -body {
        set env(STARAMP_JOBS) $jobs
        ::staramp::ngspice::workers
    } -cleanup {
        restore
    } -returnCodes error -result "STARAMP_JOBS = \"$jobs\" is not a positive whole number"
}

test ngspice-5.3 {without STARAMP_JOBS the core count is used} -body {
    unset env(STARAMP_JOBS)
    expr {[::staramp::ngspice::workers] == [exec nproc]}
} -cleanup {
    restore
} -result 1

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------

if {$saved_jobs eq ""} {
    unset env(STARAMP_JOBS)
} else {
    set env(STARAMP_JOBS) $saved_jobs
}
file delete -force $scratch
cleanupTests
