# ----------------------------------------------------------------------
# k2_m4.sizes.tcl     dead-zone ratio k 2 with m 4
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes k 2
dict set sizes segment {w 0.69 l 2.0}
set sizes
