# ----------------------------------------------------------------------
# four_floor.sizes.tcl  floor tails of four copies
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes floor 4
set sizes
