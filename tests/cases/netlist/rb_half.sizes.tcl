# ----------------------------------------------------------------------
# rb_half.sizes.tcl   R_b of two and a half segments
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes k 2
dict set sizes m 1
dict set sizes rb_segments 2.5
set sizes
