# ----------------------------------------------------------------------
# floor_negative.sizes.tcl floor count just under the least
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes floor -1
set sizes
