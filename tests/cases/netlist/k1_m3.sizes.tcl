# ----------------------------------------------------------------------
# k1_m3.sizes.tcl     m 3 leaves a fractional R_dz
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes m 3
set sizes
