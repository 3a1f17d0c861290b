# ----------------------------------------------------------------------
# faults.test         the planted fault patches fit the tree
# ----------------------------------------------------------------------

# signoff applies only the patches that have a [[fault]] entry. The others
# wait in signoff/pending for a row that they can fail, and a change of
# the tree could leave them unable to apply unseen. Each patch is tried
# with patch --dry-run, which changes no file.

package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set faults [file join $here faults]

# exit status and output of patch --dry-run of PATCH in FOLDER
proc dry_run {folder patch} {
    set before [pwd]
    cd $folder
    set status [catch {exec patch -p1 --dry-run --batch -i $patch 2>@1} output]
    cd $before
    return [list $status $output]
}

# the first comment line of PATCH
proc banner {patch} {
    set channel [open $patch r]
    set line [gets $channel]
    close $channel
    return $line
}

test faults-1.1 {the folder holds the five planted patches} -body {
    lsort [lmap path [glob -directory $faults *.patch] {file tail $path}]
} -result {missing_guard_ring.patch open_output_strap.patch poly_spacing_cut.patch\
quarter_input.patch short_dead_zone.patch}

set number 1
foreach path [lsort [glob -directory $faults *.patch]] {
    set name [file rootname [file tail $path]]
    incr number
    test faults-1.$number "$name applies to the tree" -body {
        lindex [dry_run $root $path] 0
    } -result 0
    test faults-2.$number "$name opens as a deliberate test bug" -body {
        string match {# This patch plants a deliberate test bug for *} [banner $path]
    } -result 1
}

test faults-3.1 {a patch whose context is not in the tree fails} -setup {
    close [file tempfile stale staramp-stale.patch]
    set channel [open $stale w]
    puts $channel "--- a/lib/staramp/netlist.tcl\n+++ b/lib/staramp/netlist.tcl"
    puts $channel "@@ -1,3 +1,3 @@\n no such line one\n-no such line two\n+changed\n no such line three"
    close $channel
} -body {
    lindex [dry_run $root $stale] 0
} -cleanup {
    file delete $stale
} -result 1

test faults-3.2 {a missing patch fails} -body {
    lindex [dry_run $root [file join $faults no_such.patch]] 0
} -result 1

cleanupTests
