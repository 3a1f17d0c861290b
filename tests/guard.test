# ----------------------------------------------------------------------
# guard.test          guard ring check of the input inverter
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases guard]
set check [file join $root layout check_guard.py]

close [file tempfile scratch staramp-guard]
file delete $scratch
file mkdir $scratch

# The case scripts import parts.py from their folder, and Python would
# leave its byte code beside them in the repository.
set saved_bytecode [expr {[info exists env(PYTHONDONTWRITEBYTECODE)] ? $env(PYTHONDONTWRITEBYTECODE) : ""}]
set env(PYTHONDONTWRITEBYTECODE) 1

set passing "M1: closed p+ ring\nM2: closed n+ ring in n-well"

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

# exit status and output of a command run in a folder, without the
# line that exec adds for a non-zero status
proc run_in {folder args} {
    set before [pwd]
    cd $folder
    set status 0
    if {[catch {exec {*}$args < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        } else {
            set status -1
            set output [dict get $options -errorinfo]
        }
    }
    cd $before
    return [list $status $output]
}

proc check {path} {
    return [run_in $::scratch [python] $::check $path]
}

# GDS file written by a case script
proc case_gds {name} {
    set path [file join $::scratch $name.gds]
    lassign [run_in $::scratch [python] [file join $::cases $name.py] $path] status text
    if {$status != 0 || ![file exists $path]} {
        error "case $name did not write its GDS: $text"
    }
    return $path
}

proc write_bytes {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# Layout of the design sizes, built once in a copy of the sources so
# that the project's build folder is never touched.
proc design_gds {} {
    set folder [file join $::scratch design]
    set path [file join $folder build layout ringamp.gds]
    if {[file exists $path]} {
        return $path
    }
    file mkdir $folder
    foreach part {bin lib layout design} {
        file copy -force [file join $::root $part] $folder
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    lassign [run_in $folder magic -dnull -noconsole -rcfile $rc layout/ringamp.tcl] status text
    if {$status != 0 || ![file exists $path]} {
        error "layout build failed with status $status: [string range $text end-2000 end]"
    }
    return $path
}

# ----------------------------------------------------------------------
# Design layout
# ----------------------------------------------------------------------

test guard-design {the layout of the design sizes passes} -body {
    check [design_gds]
} -result [list 0 $passing]

# ----------------------------------------------------------------------
# Drawn cases
# ----------------------------------------------------------------------

test guard-both-rings {closed rings around M1 and a turned M2 pass} -body {
    check [case_gds both_rings]
} -result [list 0 $passing]

test guard-missing-ring {M1 without a ring fails} -body {
    check [case_gds missing_ring]
} -result [list 1 "M1: no p+ ring around the gates\nM2: closed n+ ring in n-well"]

test guard-ring-gap {a ring with a gap fails} -body {
    check [case_gds ring_gap]
} -result [list 1 "M1: p+ tap around the gates is open\nM2: closed n+ ring in n-well"]

test guard-wrong-devices {closed rings around other transistors fail} -body {
    check [case_gds wrong_devices]
} -result [list 1 "M1: no p+ ring around the gates\nM2: no n+ ring around the gates"]

test guard-n-ring-m1 {an n+ ring around M1 fails} -body {
    check [case_gds n_ring_m1]
} -result [list 1 "M1: no closed p+ ring, the gates sit in an n+ ring\nM2: closed n+ ring in n-well"]

test guard-ring-outside-well {an n+ ring of M2 outside the n-well fails} -body {
    check [case_gds ring_outside_well]
} -result [list 1 "M1: closed p+ ring\nM2: n+ ring is not inside an n-well"]

test guard-missing-device {a layout without an instance named XM2 fails} -body {
    check [case_gds missing_device]
} -result [list 2 "M1: closed p+ ring\nM2: no instance named XM2 in the layout"]

# ----------------------------------------------------------------------
# Files that cannot be checked
# ----------------------------------------------------------------------

test guard-missing-file {a missing GDS file fails} -body {
    check [file join $scratch absent.gds]
} -result [list 2 "check_guard.py: [file join $scratch absent.gds]: no such file"]

test guard-text-file {a text file fails} -body {
    set path [write_bytes [file join $scratch text.gds] "ringamp layout\n"]
    check $path
} -result [list 2 "check_guard.py: [file join $scratch text.gds]: not a GDS file"]

test guard-garbled-file {a GDS header followed by garbage fails} -body {
    set path [case_gds garbled]
    check $path
} -match glob -result [list 2 "check_guard.py: [file join $scratch garbled.gds]: unreadable GDS: *"]

test guard-truncated-file {a GDS file cut in half fails} -body {
    set channel [open [case_gds both_rings] rb]
    set data [read $channel]
    close $channel
    set path [write_bytes [file join $scratch truncated.gds] \
        [string range $data 0 [expr {[string length $data] / 2}]]]
    check $path
} -match glob -result [list 2 "check_guard.py: [file join $scratch truncated.gds]: unreadable GDS: *"]

test guard-no-argument {a run without a file fails} -body {
    run_in $scratch [python] $check
} -result {2 {check_guard.py: usage: check_guard.py LAYOUT.gds}}

# ----------------------------------------------------------------------
# Cleanup
# ----------------------------------------------------------------------

if {$saved_bytecode eq ""} {
    unset env(PYTHONDONTWRITEBYTECODE)
} else {
    set env(PYTHONDONTWRITEBYTECODE) $saved_bytecode
}
file delete -force $scratch
cleanupTests
