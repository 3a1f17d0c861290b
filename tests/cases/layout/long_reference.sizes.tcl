# ----------------------------------------------------------------------
# long_reference.sizes.tcl  R_f of twenty segments
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes rf_segments 20
set sizes
