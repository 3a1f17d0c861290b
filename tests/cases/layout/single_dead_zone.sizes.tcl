# ----------------------------------------------------------------------
# single_dead_zone.sizes.tcl  R_dz of one segment, on four of R_b
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes segment {w 0.35 l 1.0}
dict set sizes rb_segments 4
set sizes
