# ----------------------------------------------------------------------
# short_segments.sizes.tcl  0.52 um segments, R_dz of one segment
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes segment {w 0.35 l 0.52}
dict set sizes rb_segments 4
set sizes
