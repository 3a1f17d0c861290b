# ----------------------------------------------------------------------
# subtract_off.sizes.tcl floor without the subtraction of the bias current
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes subtract 0
set sizes
