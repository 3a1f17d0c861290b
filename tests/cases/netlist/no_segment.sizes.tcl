# ----------------------------------------------------------------------
# no_segment.sizes.tcl segment key left out
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict unset sizes segment
dict set sizes devices M5 l 0.15
dict set sizes devices M6 l 0.15
dict set sizes devices M9 l 0.15
dict set sizes devices M10 l 0.15
set sizes
