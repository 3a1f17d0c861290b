# ----------------------------------------------------------------------
# floor_off.sizes.tcl stage 2 floor left out
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes floor 0
set sizes
