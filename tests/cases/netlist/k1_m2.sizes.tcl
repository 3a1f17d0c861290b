# ----------------------------------------------------------------------
# k1_m2.sizes.tcl     dead-zone ratio k 1 with m 2
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes m 2
dict set sizes segment {w 1.41 l 2.0}
dict set sizes rb_segments 6
set sizes
