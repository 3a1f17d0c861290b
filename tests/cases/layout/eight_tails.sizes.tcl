# ----------------------------------------------------------------------
# eight_tails.sizes.tcl  eight tail copies, R_dz of one segment
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes m 8
set sizes
