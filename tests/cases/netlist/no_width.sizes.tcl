# ----------------------------------------------------------------------
# no_width.sizes.tcl  M1 without a width
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes segment {w 0.35 l 2.0}
dict unset sizes devices M1 w
dict set sizes devices M5 l 0.15
dict set sizes devices M6 l 0.15
dict set sizes devices M9 l 0.15
dict set sizes devices M10 l 0.15
set sizes
