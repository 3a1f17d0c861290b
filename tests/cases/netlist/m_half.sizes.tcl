# ----------------------------------------------------------------------
# m_half.sizes.tcl    tails of two and a half copies
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes m 2.5
dict set sizes rb_segments 5
set sizes
