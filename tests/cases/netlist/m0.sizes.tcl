# ----------------------------------------------------------------------
# m0.sizes.tcl        mirror ratio m of zero
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes m 0
set sizes
