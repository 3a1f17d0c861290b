# ----------------------------------------------------------------------
# width.sizes.tcl     segment width off the fixed widths
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes segment w 0.5
set sizes
