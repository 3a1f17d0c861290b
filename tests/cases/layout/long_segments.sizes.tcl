# ----------------------------------------------------------------------
# long_segments.sizes.tcl  long single segments for R_b and R_dz
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes m 1
dict set sizes segment {w 0.35 l 20.0}
dict set sizes rb_segments 1
set sizes
