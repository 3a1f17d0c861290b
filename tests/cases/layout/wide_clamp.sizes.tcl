# ----------------------------------------------------------------------
# wide_clamp.sizes.tcl  clamp of 24 copies, the widest unit
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes clamp 24
set sizes
