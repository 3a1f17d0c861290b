# ----------------------------------------------------------------------
# k2_m4.sizes.tcl     dead-zone ratio k 2 with m 4
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes k 2
dict set sizes segment {w 0.69 l 2.0}
dict set sizes devices M5 l 0.15
dict set sizes devices M6 l 0.15
dict set sizes devices M9 l 0.15
dict set sizes devices M10 l 0.15
set sizes
