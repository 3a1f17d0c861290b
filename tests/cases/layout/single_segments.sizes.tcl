# ----------------------------------------------------------------------
# single_segments.sizes.tcl  one segment each for R_b and R_dz
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes m 1
dict set sizes rb_segments 1
set sizes
