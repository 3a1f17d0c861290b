# ----------------------------------------------------------------------
# single_reference.sizes.tcl  R_f of one segment
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes rf_segments 1
set sizes
