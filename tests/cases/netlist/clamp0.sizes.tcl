# ----------------------------------------------------------------------
# clamp0.sizes.tcl    clamp count just under the least
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes clamp 0
set sizes
