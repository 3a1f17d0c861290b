# ----------------------------------------------------------------------
# sixteen_tails.sizes.tcl  sixteen tail copies, R_dz of one segment
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes m 16
dict set sizes rb_segments 16
set sizes
