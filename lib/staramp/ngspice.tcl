# ----------------------------------------------------------------------
# ngspice.tcl         batch ngspice runs and their measured figures
# ----------------------------------------------------------------------

package require Tcl 8.6
package provide staramp::ngspice 1.0

namespace eval ::staramp::ngspice {
    namespace export workers run_folder run run_all parse

    variable root [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]]
    if {![info exists [namespace current]::runs_root]} {
        variable runs_root [file join $root build runs]
    }

    # A run that outlasts this many seconds is killed and counted as failed.
    variable time_limit 1800

    variable spiceinit {
        * .spiceinit   one thread for each ngspice run
        set num_threads=1
        set ngbehavior=hsa
    }

    # Signoff's start-up lines, for runs that must print its figures. Its
    # ng_nomodcheck alone moved the extracted step run's final error at
    # ff_1v62_125 by 0.009 mV.
    variable signoff_spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }

    # error line openings
    variable error_starts {error fatal pperror}

    # error phrases
    variable error_phrases {
        "timestep too small"
        "simulation(s) aborted"
        "simulation interrupted"
        "no simulations run"
        "no such command"
        "is not a valid"
        "undefined parameter"
        "unable to open"
        "could not find include file"
        "too few parameters for subcircuit"
        "too many parameters for subcircuit"
    }

    variable number_pattern {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable serial 0
}

# ----------------------------------------------------------------------
# Workers and run folders
# ----------------------------------------------------------------------

proc ::staramp::ngspice::workers {} {
    global env
    if {[info exists env(STARAMP_JOBS)]} {
        set jobs $env(STARAMP_JOBS)
        if {![regexp {^[0-9]+$} $jobs] || [scan $jobs %d] < 1} {
            error "STARAMP_JOBS = \"$jobs\" is not a positive whole number"
        }
        return [scan $jobs %d]
    }
    return [core_count]
}

proc ::staramp::ngspice::core_count {} {
    if {![catch {exec nproc} cores] && [regexp {^[0-9]+$} [string trim $cores]]} {
        set cores [scan [string trim $cores] %d]
        if {$cores >= 1} {
            return $cores
        }
    }

    if {![catch {open /proc/cpuinfo r} channel]} {
        set text [read $channel]
        close $channel
        set cores [regexp -all -line {^processor\s*:} $text]
        if {$cores >= 1} {
            return $cores
        }
    }

    # one worker as fallback
    return 1
}

proc ::staramp::ngspice::check_name {name} {
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.+-]*$} $name]} {
        error "run name \"$name\" is not a plain folder name"
    }
}

# A run folder with its start-up file, the tool's own unless SPICEINIT
# gives other lines.
proc ::staramp::ngspice::run_folder {name {spiceinit ""}} {
    variable runs_root
    check_name $name
    if {$spiceinit eq ""} {
        set spiceinit $::staramp::ngspice::spiceinit
    }

    set folder [file join $runs_root $name]
    file delete -force -- $folder
    file mkdir $folder

    set lines {}
    foreach line [split [string trim $spiceinit] \n] {
        lappend lines [string trim $line]
    }
    write_text [file join $folder .spiceinit] "[join $lines \n]\n"
    return $folder
}

proc ::staramp::ngspice::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    if {![string match *\n $text]} {
        puts $channel ""
    }
    close $channel
}

# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

proc ::staramp::ngspice::error_line {line} {
    variable error_starts
    variable error_phrases
    set lower [string tolower [string trim $line]]

    foreach word $error_starts {
        if {[string match $word* $lower]
            && ![regexp "^${word}\\w" $lower]
            && ![regexp "^${word}\\s*=" $lower]} {
            return 1
        }
    }
    foreach phrase $error_phrases {
        if {[string first $phrase $lower] >= 0} {
            return 1
        }
    }
    return 0
}

# failed measure name
proc ::staramp::ngspice::failed_measure {line} {
    if {[regexp -nocase {^\s*\.?meas(ure)?\s+\S+\s+(\S+)\s.*failed!\s*$} \
            $line -> _ name]} {
        return [string tolower $name]
    }
    return ""
}

proc ::staramp::ngspice::parse {text figures} {
    variable number_pattern

    set declared [dict create]
    foreach figure $figures {
        dict set declared [string tolower $figure] $figure
    }

    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]

        # measure failures
        set failed [failed_measure $line]
        if {$failed ne ""} {
            if {[dict exists $declared $failed]} {
                fail MEASURE "measure [dict get $declared $failed] failed\
                    (line $number: [string trim $line])"
            }
            continue
        }

        # A measure that cannot be taken prints an Error line and then a
        # failed! line, so the failed! line alone decides.
        if {[regexp -nocase {^\s*error:\s*measure\M} $line]} {
            continue
        }

        # error lines
        if {[error_line $line]} {
            fail ERROR "line $number: [string trim $line]"
        }

        # figures
        if {[regexp {^\s*([^\s=]+)\s*=\s*(\S*)} $line -> name value]} {
            set key [string tolower $name]
            if {[dict exists $declared $key]} {
                dict set values $key $value
            }
        }
    }

    set missing {}
    dict for {key figure} $declared {
        if {![dict exists $values $key]} {
            lappend missing $figure
        }
    }
    if {[llength $missing] == 1} {
        fail MISSING "figure [lindex $missing 0] is missing"
    } elseif {[llength $missing] > 1} {
        fail MISSING "figures [join $missing {, }] are missing"
    }

    set result [dict create]
    dict for {key figure} $declared {
        set value [dict get $values $key]
        if {![regexp $number_pattern $value]} {
            fail GARBLED "figure $figure is not a number: \"$value\""
        }
        dict set result $figure $value
    }
    return $result
}

proc ::staramp::ngspice::fail {kind message} {
    return -code error -level 2 -errorcode [list STARAMP NGSPICE $kind] $message
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

proc ::staramp::ngspice::run {name deck figures {spiceinit ""}} {
    set job [dict create name $name deck $deck figures $figures spiceinit $spiceinit]
    set result [lindex [execute [list $job] 0] 0]
    if {[dict get $result status] ne "ok"} {
        return -code error -errorcode [list STARAMP NGSPICE FAILED $name] \
            "ngspice run $name failed: [dict get $result reason]\
             (log [dict get $result log])"
    }
    return [dict get $result figures]
}

proc ::staramp::ngspice::run_all {jobs} {
    return [execute $jobs 1]
}

# ----------------------------------------------------------------------
# Worker pool
# ----------------------------------------------------------------------

proc ::staramp::ngspice::execute {jobs progress} {
    variable serial

    set names {}
    foreach job $jobs {
        foreach key {name deck figures} {
            if {![dict exists $job $key]} {
                error "run job without $key: $job"
            }
        }
        set name [dict get $job name]
        check_name $name
        if {$name in $names} {
            error "run name $name appears twice in one batch"
        }
        lappend names $name
    }

    set token [namespace current]::pool[incr serial]
    upvar #0 $token pool
    array set pool [list \
        jobs     $jobs \
        progress $progress \
        next     0 \
        running  0 \
        finished 0 \
        results  [lrepeat [llength $jobs] {}]]

    set limit [workers]
    while {$pool(finished) < [llength $jobs]} {
        while {$pool(running) < $limit && $pool(next) < [llength $jobs]} {
            launch $token $pool(next)
            incr pool(next)
        }
        if {$pool(finished) < [llength $jobs]} {
            vwait ${token}(finished)
        }
    }

    set results $pool(results)
    unset pool
    return $results
}

proc ::staramp::ngspice::launch {token index} {
    variable time_limit
    upvar #0 $token pool
    set job [lindex $pool(jobs) $index]
    incr pool(running)

    set spiceinit [expr {[dict exists $job spiceinit] ? [dict get $job spiceinit] : ""}]
    set folder [run_folder [dict get $job name] $spiceinit]
    set log [file join $folder run.log]
    write_text [file join $folder deck.sp] [dict get $job deck]

    set log_channel [open $log w]
    fconfigure $log_channel -translation binary
    set here [pwd]
    cd $folder
    set refused [catch {
        open |[list ngspice -b deck.sp < /dev/null 2>@1] r
    } channel]
    cd $here
    if {$refused} {
        close $log_channel
        finish $token $index $log [list start $channel]
        return
    }

    fconfigure $channel -blocking 0 -translation binary
    set pool(channel,$index) $channel
    set pool(log,$index)     $log_channel
    set pool(path,$index)    $log
    if {$time_limit > 0} {
        set pool(timer,$index) [after [expr {int($time_limit * 1000)}] \
            [list [namespace current]::time_out $token $index]]
    }
    fileevent $channel readable \
        [list [namespace current]::collect $token $index]
}

proc ::staramp::ngspice::collect {token index} {
    upvar #0 $token pool
    set channel $pool(channel,$index)
    set broken [catch {puts -nonewline $pool(log,$index) [read $channel]} message]
    if {!$broken && ![eof $channel]} {
        return
    }

    fileevent $channel readable {}
    if {[info exists pool(timer,$index)]} {
        after cancel $pool(timer,$index)
    }
    catch {close $pool(log,$index)}

    # Only a blocking close waits for ngspice and reports its exit status.
    fconfigure $channel -blocking 1
    set outcome {exit 0}
    try {
        close $channel
    } trap {CHILDSTATUS} {message options} {
        set outcome [list exit [lindex [dict get $options -errorcode] 2]]
    } trap {CHILDKILLED} {message options} {
        set outcome [list signal [lindex [dict get $options -errorcode] 2]]
    } on error {reason} {
        set outcome [list broken $reason]
    }
    if {$broken} {
        set outcome [list broken $message]
    }
    if {[info exists pool(expired,$index)]} {
        set outcome timeout
    }

    finish $token $index $pool(path,$index) $outcome
}

proc ::staramp::ngspice::time_out {token index} {
    upvar #0 $token pool
    set pool(expired,$index) 1
    foreach process [pid $pool(channel,$index)] {
        catch {exec kill -KILL $process}
    }
}

# ----------------------------------------------------------------------
# Outcome of one run
# ----------------------------------------------------------------------

proc ::staramp::ngspice::finish {token index log outcome} {
    upvar #0 $token pool
    set job [lindex $pool(jobs) $index]
    set name [dict get $job name]
    set reason [judge $log $outcome [dict get $job figures] values]

    set result [dict create \
        name    $name \
        status  [expr {$reason eq "" ? "ok" : "failed"}] \
        figures $values \
        reason  $reason \
        log     $log]
    lset pool(results) $index $result

    if {$pool(progress)} {
        if {$reason eq ""} {
            puts "run $name: ok"
        } else {
            puts "run $name: failed: $reason"
        }
        flush stdout
    }

    array unset pool *,$index
    incr pool(running) -1
    incr pool(finished)
}

# failure reason, empty when good
proc ::staramp::ngspice::judge {log outcome declared values_name} {
    variable time_limit
    upvar 1 $values_name values
    set values [dict create]

    switch -- [lindex $outcome 0] {
        start   { return "ngspice cannot be started: [lindex $outcome 1]" }
        timeout { return "ngspice ran longer than $time_limit s and was killed" }
        signal  { return "ngspice was killed by signal [lindex $outcome 1]" }
        broken  { return "ngspice output was cut off: [lindex $outcome 1]" }
    }

    if {[catch {open $log r} channel]} {
        return "log cannot be read: $channel"
    }
    set text [read $channel]
    close $channel

    set status [lindex $outcome 1]
    if {[catch {parse $text $declared} parsed]} {
        if {$status != 0} {
            return "ngspice exited with status $status, $parsed"
        }
        return $parsed
    }
    if {$status != 0} {
        return "ngspice exited with status $status"
    }
    set values $parsed
    return ""
}
