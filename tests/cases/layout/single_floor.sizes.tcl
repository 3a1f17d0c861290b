# ----------------------------------------------------------------------
# single_floor.sizes.tcl  one floor tail under a wide subtract mirror
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes floor 1
dict set sizes subtract 12
set sizes
