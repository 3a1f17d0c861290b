# ----------------------------------------------------------------------
# width.sizes.tcl     segment width off the fixed widths
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes segment {w 0.5 l 2.0}
dict set sizes devices M5 l 0.15
dict set sizes devices M6 l 0.15
dict set sizes devices M9 l 0.15
dict set sizes devices M10 l 0.15
set sizes
