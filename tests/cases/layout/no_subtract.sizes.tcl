# ----------------------------------------------------------------------
# no_subtract.sizes.tcl  floor without the subtract mirror M16
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes subtract 0
set sizes
