# ----------------------------------------------------------------------
# m_half.sizes.tcl    tails of two and a half copies
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes m 2.5
dict set sizes segment {w 0.35 l 2.0}
dict set sizes rb_segments 5
dict set sizes devices M5 l 0.15
dict set sizes devices M6 l 0.15
dict set sizes devices M9 l 0.15
dict set sizes devices M10 l 0.15
set sizes
